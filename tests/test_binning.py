"""Eq. 3.5.5, the edges and bins of the checker, its findings and report, and one edge against ngspice."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from kavth.device import binning, sweep
from kavth.spice import pool

CASES = Path(__file__).parent / "cases"
UM = 1e-6

# the chapter's worked example (section 3.5, binning of VTH0)
VTH0, LVTH0, WVTH0, LEFF, WEFF = 0.6, 0.01, 0.02, 0.25, 1.0
PRINTED_PVTH0 = 0.03

NO_OFFSETS = {key: value for key, value in binning.DEFAULTS.items() if key not in ("lvth0", "wvth0", "pvth0")}


def card(vth0, lvth0=0.0, wvth0=0.0, pvth0=0.0, binunit=2.0, **sizes):
    return dict(NO_OFFSETS, vth0=vth0, lvth0=lvth0, wvth0=wvth0, pvth0=pvth0, binunit=binunit, **sizes)


# Eq. 3.5.5

@pytest.mark.parametrize("binunit, unit", [(1, 1.0), (2, UM)], ids=["um", "m"])
def test_worked_value(binunit, unit):
    # the chapter prints PVTH0 = 0.03 um^2 V, but its 0.672 V is 0.6 + 0.04 + 0.02 + 0.012, so PVTH0 = 0.003
    value = binning.binned(VTH0, LVTH0 * unit, WVTH0 * unit, 0.003 * unit ** 2, LEFF * UM, WEFF * UM, binunit)
    assert value == pytest.approx(0.672, abs=1e-12)


@pytest.mark.parametrize("binunit, unit", [(1, 1.0), (2, UM)], ids=["um", "m"])
def test_printed_inputs(binunit, unit):
    value = binning.binned(VTH0, LVTH0 * unit, WVTH0 * unit, PRINTED_PVTH0 * unit ** 2, LEFF * UM, WEFF * UM,
                           binunit)
    assert value == pytest.approx(0.780, abs=1e-12)


@pytest.mark.parametrize("binunit, unit", [(1, 1.0), (2, UM)], ids=["um", "m"])
def test_worked_value_through_a_card(binunit, unit):
    # no LINT or WINT, so Leff and Weff are the drawn sizes
    terms = card(VTH0, LVTH0 * unit, WVTH0 * unit, 0.003 * unit ** 2, binunit)
    assert binning.binned_vth0(terms, LEFF, WEFF) == pytest.approx(0.672, abs=1e-12)


def test_a_unit_setting_read_the_wrong_way_misses():
    # cards in metres read as if in um put the L, W and P terms a million times too small
    value = binning.binned(VTH0, LVTH0 * UM, WVTH0 * UM, 0.003 * UM ** 2, LEFF * UM, WEFF * UM, 1)
    assert abs(value - 0.672) > 0.05


@pytest.mark.parametrize("binunit", [0, 3, 1.5, -1])
def test_binunit_other_than_1_or_2_fails(binunit):
    with pytest.raises(binning.BinningError, match="neither 1 .* nor 2"):
        binning.binned(VTH0, 0, 0, 0, LEFF * UM, WEFF * UM, binunit)


@pytest.mark.parametrize("leff, weff", [(0.0, 1e-6), (1e-6, 0.0), (-1e-9, 1e-6)])
def test_non_positive_effective_size_fails(leff, weff):
    with pytest.raises(binning.BinningError, match="must both be positive"):
        binning.binned(VTH0, 0, 0, 0, leff, weff, 2)


def test_effective_size_takes_twice_lint_and_wint():
    terms = card(0.5, lint=0.01 * UM, wint=0.02 * UM)
    leff, weff = binning.effective_size(terms, 0.5, 1.0)
    assert leff == pytest.approx(0.48 * UM) and weff == pytest.approx(0.96 * UM)
    # the length terms: dL = LINT + LL/L + LW/W + LWL/(L W)
    terms = card(0.5, lint=0.01 * UM, ll=0.01 * UM * 0.5 * UM, lw=0.02 * UM * 1.0 * UM, xl=0.1 * UM)
    leff, _ = binning.effective_size(terms, 0.4, 1.0)
    assert leff == pytest.approx((0.5 - 2 * (0.01 + 0.01 + 0.02)) * UM)


# made-up pair of cards

def test_made_up_pair_gives_its_vth0_step():
    lower, upper = card(0.500), card(0.503)
    assert binning.predicted_step(1, lower, upper, 0.5, 1.0) == pytest.approx(0.003, abs=1e-12)
    assert binning.predicted_step(-1, lower, upper, 0.5, 1.0) == pytest.approx(-0.003, abs=1e-12)


def test_made_up_pair_step_uses_each_cards_leff():
    # only the upper card has LVTH0: 2e-9 m V over Leff = 0.5 - 2 x 0.05 um is 5 mV (4 mV on the drawn L)
    lower = card(0.5, lint=0.05 * UM)
    upper = card(0.5, lvth0=2e-9, lint=0.05 * UM)
    assert binning.predicted_step(1, lower, upper, 0.5, 1.0) == pytest.approx(0.005, abs=1e-12)
    # in um: 2e-3 um V over 0.4 um
    upper_um = card(0.5, lvth0=2e-3, binunit=1.0, lint=0.05 * UM)
    assert binning.predicted_step(1, lower, upper_um, 0.5, 1.0) == pytest.approx(0.005, abs=1e-12)


# A listed miss, kept with its bound: strict, so that a pass shows as a failure.
@pytest.mark.xfail(strict=True, reason="pending model:special_nfet_01v8: kit cards meet 1.15e-9 V apart, past the test's 1e-9 V bound")
def test_kit_cards_are_continuous_in_vth0_at_a_known_edge():
    # the two special_nfet_01v8 cards are held to meet at W = 0.39 um within 1e-9 V
    model = binning.SPECIAL
    edge = binning.edges(model, binning.cards.bins(model))[0]
    lower = binning.card_terms(model, edge.lower, 0.164, 0.39)
    upper = binning.card_terms(model, edge.upper, 0.164, 0.39)
    assert abs(binning.predicted_step(1, lower, upper, 0.164, 0.39)) < 1e-9
    assert binning.binned_vth0(lower, 0.164, 0.39) == pytest.approx(0.4, abs=0.3)


def test_kit_vth0_step_by_hand():
    # special_nfet_01v8 at L = 0.164 um, W = 0.39 um, LINT = 1.1932e-8 m and WINT = 2.1859e-8 m on both cards
    leff, weff = 0.164e-6 - 2 * 1.1932e-8, 0.39e-6 - 2 * 2.1859e-8
    lower = -0.2993931675 + 1.161798869e-07 / leff + 3.796036009e-07 / weff - 5.926978783e-14 / (leff * weff)
    upper = -1.552765479 + 3.118764262e-07 / leff + 8.136238717e-07 / weff - 1.270359768e-13 / (leff * weff)
    model = binning.SPECIAL
    found = binning.predicted_step(1, binning.card_terms(model, f"{model}__model.1", 0.164, 0.39),
                                   binning.card_terms(model, f"{model}__model.0", 0.164, 0.39), 0.164, 0.39)
    assert found == pytest.approx(upper - lower, abs=1e-13)


# edges and devices

def ranges(*rows):
    return [dict(zip(("lmin", "lmax", "wmin", "wmax", "card"), row)) for row in rows]


GRID = ranges((0.15, 0.18, 0.42, 0.55, "a"), (0.18, 0.25, 0.42, 0.55, "b"),
              (0.15, 0.18, 0.55, 1.0, "c"), (0.18, 0.25, 0.55, 1.0, "d"))


def test_grid_edges():
    found = {(edge.axis, edge.size_um, edge.other_um, edge.lower, edge.upper) for edge in binning.edges("m", GRID)}
    assert found == {("L", 0.18, 0.481, "a", "b"), ("L", 0.18, 0.742, "c", "d"),
                     ("W", 0.55, 0.164, "a", "c"), ("W", 0.55, 0.212, "b", "d")}


def test_edges_in_both_orders_of_the_cards():
    assert binning.edges("m", GRID) == binning.edges("m", list(reversed(GRID)))


def test_bins_that_only_touch_at_a_corner_share_no_edge():
    corner = ranges((0.15, 0.18, 0.42, 0.55, "a"), (0.18, 0.25, 0.55, 1.0, "d"))
    assert binning.edges("m", corner) == []


def test_bins_just_apart_share_no_edge():
    apart = ranges((0.15, 0.18, 0.42, 0.55, "a"), (0.18 + 2e-9, 0.25, 0.42, 0.55, "b"))
    assert binning.edges("m", apart) == []
    within = ranges((0.15, 0.18, 0.42, 0.55, "a"), (0.18 + 0.5e-9, 0.25, 0.42, 0.55, "b"))
    assert len(binning.edges("m", within)) == 1


THREE_LENGTHS = GRID + ranges((0.25, 1.0, 0.42, 0.55, "e"), (0.25, 1.0, 0.55, 1.0, "f"))


@pytest.mark.parametrize("order", [1, -1])
def test_ci_sample_is_the_least_length_bins_and_their_edges(order):
    every = THREE_LENGTHS[::order]
    model_edges = binning.edges("m", every)
    kept_edges, kept = binning.sample(model_edges, every, "ci")
    assert sorted(item["card"] for item in kept) == ["a", "c"]
    assert {(edge.axis, edge.lower, edge.upper) for edge in kept_edges} == {("L", "a", "b"), ("L", "c", "d"),
                                                                            ("W", "a", "c")}
    assert binning.sample(model_edges, every, "full") == (model_edges, every)
    with pytest.raises(binning.BinningError, match="no binning plan named 'nokit'"):
        binning.sample(model_edges, every, "nokit")


def test_ci_sample_misses_compare_only_with_their_own_plan(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING_ROW)
    binning.check_misses({}, path, binning.PLANS["ci"])
    with pytest.raises(binning.pending.PendingError, match="on plan binning-ci and has no pending row"):
        binning.check_misses({"gm_ext/pfet_01v8_hvt": (8, 660)}, path, binning.PLANS["ci"])


def test_overlapping_w_ranges_put_the_device_in_the_overlap():
    shifted = ranges((0.15, 0.18, 0.42, 1.0, "a"), (0.18, 0.25, 0.55, 3.0, "b"))
    (edge,) = binning.edges("m", shifted)
    assert 0.55 < edge.other_um < 1.0
    assert edge.other_um == pytest.approx((0.55 * 1.0) ** 0.5, abs=1e-3)


def test_a_narrow_overlap_takes_more_digits():
    narrow = ranges((0.15, 0.18, 0.39, 0.391, "a"), (0.18, 0.25, 0.39, 0.391, "b"))
    (edge,) = binning.edges("m", narrow)
    assert 0.39 < edge.other_um < 0.391
    with pytest.raises(binning.BinningError, match="too narrow"):
        binning.bin_width({"wmin": 0.39, "wmax": 0.39 + 1e-9})


def test_edge_devices_sit_five_hundredths_of_a_percent_either_side():
    edge = binning.Edge("m", "L", 0.18, 0.481, "a", "b")
    assert edge.sides() == (0.17991, 0.18009)
    assert edge.size(0.17991) == (0.17991, 0.481)
    assert binning.Edge("m", "W", 0.55, 0.164, "a", "c").size(0.55) == (0.164, 0.55)


def test_bin_lengths_are_even_in_inverse_length():
    lengths = binning.bin_lengths(GRID[1])
    assert len(lengths) == binning.BIN_LENGTHS + 2
    assert lengths[0] == pytest.approx(0.18 * 1.0005) and lengths[-1] == pytest.approx(0.25 * 0.9995)
    assert np.allclose(np.diff(1 / np.array(lengths)), (1 / lengths[-1] - 1 / lengths[0]) / 8, rtol=1e-6)


def test_devices_are_shared_between_edges_and_bins():
    edges = binning.edges("m", GRID)
    found = binning.devices(edges, GRID)
    keys = [(item["l_um"], item["w_um"], item["vds"], item["vbs"]) for item in found]
    assert len(keys) == len(set(keys))
    # the L edge devices at the bins' three biases are also the ends of the bins' lines
    assert (0.17991, 0.481, 0.05, 0.0) in keys and (0.18009, 0.481, 1.8, -1.2) in keys
    edge_only = 4 * 2 * 2 * 2
    bins_only = 4 * 9 * 3
    assert len(keys) == edge_only + bins_only - 2 * 2 * 3


# findings

class FakeValues:
    def __init__(self, function):
        self.function = function

    def get(self, definition, l_um, w_um, vds, vbs):
        return self.function(definition, l_um, w_um, vds, vbs)


def test_edge_step_is_above_less_below():
    edge = binning.Edge("m", "L", 0.18, 0.481, "a", "b")
    values = FakeValues(lambda definition, l_um, w_um, vds, vbs: 0.5 + (0.002 if l_um > 0.18 else 0.0))
    rows = binning.edge_findings(edge, values, 1.5)
    # cc at four biases and gm_ext at the two with Vds = 0.05 V
    assert len(rows) == 6
    assert {row["definition"] for row in rows} == {"cc", "gm_ext"}
    assert all(row["value_mv"] == pytest.approx(2.0) and row["size_mv"] == pytest.approx(2.0) for row in rows)
    assert all(row["predicted_mv"] == 1.5 and row["l_um"] == 0.18 and row["w_um"] == 0.481 for row in rows)


def test_departure_of_a_straight_line_is_zero():
    x = np.linspace(1 / 0.18, 1 / 0.25, 9)
    off, _ = binning.departure(x, 0.5 + 0.01 * x)
    assert off == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("first, second", [(-0.004, 0.003), (0.003, -0.004)])
def test_departure_picks_the_larger_of_two_bumps_in_either_order(first, second):
    x = np.linspace(1 / 0.18, 1 / 0.25, 9)
    y = 0.5 + 0.01 * x
    y[2] += first
    y[6] += second
    off, index = binning.departure(x, y)
    assert off == pytest.approx(-0.004)
    assert index == (2 if first == -0.004 else 6)


@pytest.mark.parametrize("x, y, says", [
    ([1.0, 2.0], [0.1, 0.2], "at least one length"),
    ([1.0, 2.0, 3.0], [0.1, np.nan, 0.2], "NaN or inf"),
    ([1.0, 2.0, 1.0], [0.1, 0.2, 0.3], "same Leff"),
    ([1.0, 2.0, 3.0], [0.1, 0.2], "at least one length"),
])
def test_departure_of_bad_input_fails(x, y, says):
    with pytest.raises(binning.BinningError, match=says):
        binning.departure(x, y)


def finding(size, model="m", finding="L edge", card="a"):
    return {"model": model, "finding": finding, "card": card, "other_card": "b", "l_um": 0.18, "w_um": 0.5,
            "bin_lmin_um": np.nan, "bin_lmax_um": np.nan, "definition": "cc", "vds": 0.05, "vbs": 0.0,
            "size_mv": abs(size), "value_mv": size, "predicted_mv": 0.0}


def test_two_findings_sort_the_same_way_in_both_orders():
    small, large = finding(0.2, card="small"), finding(-0.3, card="large")
    for rows in ([small, large], [large, small]):
        assert list(binning.sort_findings(rows)["card"]) == ["large", "small"]


def test_equal_sizes_keep_a_fixed_order():
    one, two = finding(0.2, model="m1"), finding(-0.2, model="m2")
    assert list(binning.sort_findings([two, one])["model"]) == ["m1", "m2"]
    assert list(binning.sort_findings([one, two])["model"]) == ["m1", "m2"]


@pytest.mark.parametrize("size", [np.nan, "big", -0.1, None])
def test_a_finding_without_a_usable_size_fails(size):
    row = dict(finding(0.2), size_mv=size)
    with pytest.raises(binning.BinningError, match="size is missing, not a number or negative"):
        binning.sort_findings([finding(0.3), row])


def test_no_findings_fail():
    with pytest.raises(binning.BinningError, match="no findings"):
        binning.sort_findings([])


# thresholds

DEVICE = {"l_um": 0.18, "w_um": 0.5, "vds": 0.05, "vbs": 0.0}
NO_GM = {"vth": {"cc": 0.5}, "errors": {"gm_ext": "gm_ext: no gm peak"}}


def test_a_threshold_not_taken_is_none_and_an_absent_device_fails():
    values = binning.Thresholds("m", [DEVICE], [NO_GM])
    assert values.get("cc", 0.18, 0.5, 0.05, 0.0) == 0.5
    assert values.get("gm_ext", 0.18, 0.5, 0.05, 0.0) is None
    with pytest.raises(binning.BinningError, match="no device was simulated for m at L = 0.25 um"):
        values.get("cc", 0.25, 0.5, 0.05, 0.0)
    with pytest.raises(binning.BinningError, match="m at L = 0.18 um.*: sqrt_sat was not taken"):
        values.get("sqrt_sat", 0.18, 0.5, 0.05, 0.0)


def test_failures_and_their_counts():
    devices = {"sky130_fd_pr__pfet_01v8_hvt": [DEVICE, dict(DEVICE, vds=1.8), dict(DEVICE, l_um=0.2)]}
    found = [NO_GM, {"vth": {"cc": 0.4}, "errors": {}}, NO_GM]
    failed = binning.failures("sky130_fd_pr__pfet_01v8_hvt", found, devices["sky130_fd_pr__pfet_01v8_hvt"])
    assert [(row["l_um"], row["definition"], row["reason"]) for row in failed] == [
        (0.18, "gm_ext", "gm_ext: no gm peak"), (0.2, "gm_ext", "gm_ext: no gm peak")]
    # gm_ext applies at the two devices with Vds = 0.05 V only
    assert binning.misses(failed, devices) == {"gm_ext/pfet_01v8_hvt": (2, 2)}


PENDING_ROW = "extract:binning/gm_ext/pfet_01v8_hvt  plan binning: 8 of 660 thresholds have no value\n"


@pytest.mark.parametrize("measured, says", [
    ({"gm_ext/pfet_01v8_hvt": (9, 660)}, "listed as 8 of 660 on plan binning, the run found 9 of 660"),
    ({}, "listed for plan binning but the run found no miss"),
    ({"gm_ext/pfet_01v8_hvt": (8, 660), "cc/nfet_01v8": (1, 1320)}, "cc/nfet_01v8 misses 1 of 1320 on plan "
                                                                    "binning and has no pending row"),
], ids=["one more", "none", "unlisted"])
def test_misses_must_match_pending(tmp_path, measured, says):
    path = tmp_path / "pending"
    path.write_text(PENDING_ROW)
    with pytest.raises(binning.pending.PendingError, match=says):
        binning.check_misses(measured, path)


def test_misses_that_match_pending_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING_ROW + "extract:sqrt_sat/pfet_01v8  plan full: 12 of 1260 points have no value\n")
    binning.check_misses({"gm_ext/pfet_01v8_hvt": (8, 660)}, path)
    with pytest.raises(binning.pending.PendingError, match="no such file"):
        binning.check_misses({}, tmp_path / "absent")


def test_a_step_without_both_thresholds_is_left_out_and_named():
    edge = binning.Edge("m", "L", 0.18, 0.481, "a", "b")

    def value(definition, l_um, w_um, vds, vbs):
        return None if (definition == "gm_ext" and vbs == 0.0 and l_um > 0.18) else 0.5

    left_out = []
    rows = binning.edge_findings(edge, FakeValues(value), 0.0, left_out)
    assert len(rows) == 5
    assert left_out == [{"model": "m", "definition": "gm_ext",
                         "what": "L edge at 0.18 um (a, b), Vds = 0.05 V, Vbs = 0 V"}]


def test_a_bin_line_with_a_threshold_missing_is_left_out_and_named():
    item = dict(GRID[1])
    terms = card(0.5)

    def value(definition, l_um, w_um, vds, vbs):
        return None if (definition == "cc" and vds == 1.8 and l_um == binning.bin_lengths(item)[4]) else 0.5

    left_out = []
    rows = binning.bin_findings("m", item, FakeValues(value), lambda l_um, w_um: terms, left_out)
    assert [(row["definition"], row["vds"]) for row in rows] == [("cc", 0.05), ("gm_ext", 0.05)]
    assert left_out == [{"model": "m", "definition": "cc", "what": "bin b, Vds = 1.8 V, Vbs = 0 V"},
                        {"model": "m", "definition": "cc", "what": "bin b, Vds = 1.8 V, Vbs = -1.2 V"}]


def test_results_that_do_not_match_the_devices_fail():
    with pytest.raises(binning.BinningError, match="1 results for 2 devices"):
        binning.Thresholds("m", [{"l_um": 1, "w_um": 1, "vds": 0.05, "vbs": 0}] * 2, [{"vth": {}, "errors": {}}])


def test_curve_that_never_turns_on_gives_messages_not_values():
    vgs = np.linspace(0, 1.8, 1801)
    found = binning.thresholds(vgs, np.full_like(vgs, 1e-12), {"l_um": 0.18, "w_um": 0.5, "vds": 0.05, "vbs": 0})
    assert found["vth"] == {}
    assert set(found["errors"]) == {"cc", "gm_ext"}


@pytest.mark.parametrize("value, taken", [(1.8, True), (1.8001, False), (0.0, True), (-0.0001, False)])
def test_a_threshold_outside_the_sweep_is_not_taken(monkeypatch, value, taken):
    monkeypatch.setitem(binning.extract.VTH, "gm_ext", lambda vgs, current, vds: value)
    vgs = np.linspace(0, 1.8, 1801)
    current = 1e-9 * np.exp(vgs / 0.05)
    found = binning.thresholds(vgs, current, {"l_um": 1.0, "w_um": 1.0, "vds": 0.05, "vbs": 0})
    assert ("gm_ext" in found["vth"]) is taken
    assert ("gm_ext" in found["errors"]) is not taken
    if not taken:
        assert "lies outside the sweep" in found["errors"]["gm_ext"]


# files and report

def made_up_findings():
    rows = [finding(0.29, model="sky130_fd_pr__nfet_01v8", finding="W edge", card="n.9"),
            finding(-0.1, model="sky130_fd_pr__pfet_01v8", card="p.2"),
            dict(finding(-18.5, model="sky130_fd_pr__nfet_01v8", finding="in bin", card="n.15"),
                 other_card="", l_um=0.201, bin_lmin_um=0.18, bin_lmax_um=0.25, predicted_mv=np.nan,
                 definition="cc", vds=1.8),
            dict(finding(42.0, model="sky130_fd_pr__pfet_01v8", finding="in bin", card="p.15"),
                 other_card="", l_um=0.201, bin_lmin_um=0.18, bin_lmax_um=0.25, predicted_mv=np.nan)]
    return binning.sort_findings(rows)


def made_up_run(folder):
    summary = [{"model": model, "bins": 48, "devices": 1352, "l_edges": 42, "w_edges": 40, "parses": 1,
                "analyses": 1}
               for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")]
    return binning.write_run(summary, 120.0, "45", "kavth binning", folder)


def test_report_from_made_up_findings(tmp_path):
    findings = binning.write_findings(made_up_findings(), tmp_path)
    run = made_up_run(tmp_path)
    out = binning.write_report(findings, run, tmp_path / "binning.md", rows_shown=3)
    text = out.read_text()
    assert "Made by `kavth binning`" in text and "ngspice 45" in text and "all 164 shared edges" in text
    assert "The 3 largest of 4 findings" in text and "build/binning/findings.csv" in text
    table = [line for line in text.splitlines() if re.match(r"\| \d", line)]
    assert [line.split("|")[1].strip() for line in table] == ["42.00", "18.50", "0.29"]
    assert "The largest edge step of all is +0.29 mV on nfet_01v8" in text
    assert "Eq. 3.5.5 predicts 0.00 mV" in text


def test_report_names_thresholds_without_a_value(tmp_path):
    findings = binning.write_findings(made_up_findings(), tmp_path)
    left_out = [{"model": "sky130_fd_pr__pfet_01v8", "definition": "gm_ext", "what": "L edge at 8 um"},
                {"model": "sky130_fd_pr__pfet_01v8", "definition": "gm_ext", "what": "bin p.42"},
                {"model": "sky130_fd_pr__pfet_01v8", "definition": "cc", "what": "bin p.41"}]
    run = made_up_run(tmp_path)
    record = json.loads(run.read_text())
    record.update(misses={"gm_ext/pfet_01v8": [2, 676], "cc/pfet_01v8": [1, 1352]}, left_out=left_out)
    run.write_text(json.dumps(record))
    text = binning.write_report(findings, run, tmp_path / "binning.md").read_text()
    assert "## Thresholds without a value" in text
    assert "| gm_ext/pfet_01v8 | 2 of 676 | 2 |" in text and "| cc/pfet_01v8 | 1 of 1352 | 1 |" in text
    clean = binning.write_report(findings, made_up_run(tmp_path), tmp_path / "clean.md").read_text()
    assert "without a value" not in clean


def test_predicted_steps_just_either_side_of_flat(tmp_path):
    nfet = "sky130_fd_pr__nfet_01v8"
    rows = [dict(finding(0.2, model=nfet, card="a"), predicted_mv=binning.FLAT_MV * 0.99),
            dict(finding(0.3, model=nfet, card="b"), predicted_mv=-binning.FLAT_MV * 1.01)]
    rows += [row for row in made_up_findings().to_dict("records") if row["finding"] == "in bin"]
    findings = binning.write_findings(binning.sort_findings(rows), tmp_path)
    text = binning.write_report(findings, made_up_run(tmp_path), tmp_path / "binning.md").read_text()
    assert f"At 1 of 2 edges the two cards' VTH0 terms agree within {binning.FLAT_MV} mV" in text
    assert "The largest step that Eq. 3.5.5 predicts is -0.010 mV" in text


def test_findings_round_trip(tmp_path):
    frame = made_up_findings()
    back = binning.read_findings(binning.write_findings(frame, tmp_path))
    assert list(back["size_mv"]) == pytest.approx(list(frame["size_mv"]))
    assert list(back["card"]) == list(frame["card"])


@pytest.mark.parametrize("change, says", [
    (lambda frame: frame.drop(columns=["size_mv"]), "no column size_mv"),
    (lambda frame: frame.assign(finding="corner"), "finding 'corner' is none of"),
    (lambda frame: frame.assign(value_mv="lots"), "value_mv holds a value that is not a number"),
    (lambda frame: frame.assign(size_mv=frame["size_mv"] * 2), "size is not the magnitude"),
    (lambda frame: frame.assign(predicted_mv=np.nan), "edge step has no predicted step"),
    (lambda frame: frame.iloc[0:0], "holds no findings"),
], ids=["column", "finding", "value", "size", "predicted", "empty"])
def test_garbled_findings_fail(tmp_path, change, says):
    path = tmp_path / "findings.csv"
    change(made_up_findings()).to_csv(path, index=False)
    with pytest.raises(binning.BinningError, match=says):
        binning.read_findings(path)


def test_missing_findings_or_run_fail(tmp_path):
    with pytest.raises(binning.BinningError, match="no findings at"):
        binning.read_findings(tmp_path / "findings.csv")
    findings = binning.write_findings(made_up_findings(), tmp_path)
    with pytest.raises(binning.BinningError, match="no run record"):
        binning.write_report(findings, tmp_path / "run.json", tmp_path / "binning.md")


def test_run_and_findings_naming_different_models_fail(tmp_path):
    findings = binning.write_findings(made_up_findings(), tmp_path)
    run = made_up_run(tmp_path)
    record = json.loads(run.read_text())
    record["models"][1]["model"] = "sky130_fd_pr__pfet_01v8_lvt"
    run.write_text(json.dumps(record))
    with pytest.raises(binning.BinningError, match="name different models"):
        binning.write_report(findings, run, tmp_path / "binning.md")


# one edge against a plain ngspice batch deck

# the nfet_01v8 W edge at 7 um, where the cards' VTH0 terms step by about 0.29 mV
EDGE_MODEL = "sky130_fd_pr__nfet_01v8"
EDGE_L, EDGE_W = 12.7, 7.0
VDS = 0.05
# both sides interpolate the same 1 mV samples; a factor of 2 or a swapped side misses by the whole step
STEP_AGREEMENT = 0.1
LEAST_STEP_MV = 0.1
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.MULTILINE | re.IGNORECASE)


def batch(folder, template, names, **fields):
    """Renders tests/cases/TEMPLATE.sp, runs `ngspice -b` on it and returns the named measurements."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "no ngspice executable on PATH"
    kit_folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    shutil.copy(kit_folder / "ngspice" / "spinit", folder / ".spiceinit")
    deck = (CASES / f"{template}.sp").read_text().format(library=kit_folder / "combined" / "sky130.lib.spice",
                                                          **fields)
    path = folder / f"{template}.sp"
    path.write_text(deck)
    run = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice exited {run.returncode} on {template}:\n{output[-3000:]}"
    assert "Compatibility modes selected: hs a" in output, "the kit's spinit was not read"
    values = {name.lower(): float(value) for name, value in MEASURED.findall(output)}
    missing = [name for name in names if name not in values]
    assert not missing, f"{template} gave no {missing}:\n{output[-3000:]}"
    return values


def edge_job(session, edge, plan, cache, root):
    devices = binning.devices([edge], [])
    return devices, binning.binning_job(session, edge.model, devices, plan, cache, root)


def test_one_edge_against_a_batch_deck(tmp_path):
    edge = [edge for edge in binning.edges(EDGE_MODEL, binning.cards.bins(EDGE_MODEL))
            if edge.axis == "W" and edge.size_um == EDGE_W and edge.other_um == EDGE_L][0]
    plan = sweep.load_plan()
    (devices, result), stats = pool.run_jobs([(edge_job, (edge, plan, str(tmp_path / "cache"), str(tmp_path)))],
                                             run_root=str(tmp_path / "run"))[0]
    assert stats["parses"] == 1
    values = binning.Thresholds(EDGE_MODEL, devices, result["thresholds"])
    rows = binning.edge_findings(edge, values, 0.0)
    ours = [row for row in rows if row["definition"] == "cc" and row["vds"] == VDS and row["vbs"] == 0.0][0]

    below, above = edge.sides()
    theirs = batch(tmp_path, "binning_edge", ["below", "above"], model=EDGE_MODEL, l=EDGE_L, w_below=below,
                   w_above=above, vds=VDS, stop=1.8, step=0.001,
                   current_below=f"{-0.1e-6 * below / EDGE_L:.9g}", current_above=f"{-0.1e-6 * above / EDGE_L:.9g}")
    step = (theirs["above"] - theirs["below"]) * 1000
    assert abs(step) >= LEAST_STEP_MV, f"the batch deck's step of {step:.3f} mV is too small to check a side"
    assert ours["value_mv"] == pytest.approx(step, rel=STEP_AGREEMENT)
    assert values.get("cc", EDGE_L, below, VDS, 0.0) == pytest.approx(theirs["below"], abs=20e-6)
