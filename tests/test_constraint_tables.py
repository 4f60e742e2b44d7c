"""Constraint tables: index points added between the kit's, the lookup of a table with one index, and
CI's carried tables against fresh searches."""

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from common import THRESHOLDS
from kavth.cell import characterise, liberty
from kavth.cell.lef import cell_area
from kavth.spice import kit
from kavth.cell.characterise import CharacteriseError, interpolate
from kavth.cell.recipes import NS, Check

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = {"name": "tt_025C_1v80", "process": 1.0, "vdd": 1.8, "temp": 25}
PS = 1e-12
SETUP = Check("D", "CLK", "setup_rising", "flop_setup")
CLOCK_HIGH = Check("CLK", "CLK", "min_pulse_width", "clock_high", ("rise_constraint",), "Q")
CLOCK_LOW = Check("CLK", "CLK", "min_pulse_width", "clock_low", ("fall_constraint",), "Q")
KIT = [0.01 * NS, 0.5 * NS, 1.5 * NS]


# refinement of a group, on made-up searches

def fake_searches(monkeypatch, value_of):
    """_search_points replaced by value_of(table, clock, data) at every point; records each start."""
    starts = []

    def search_points(setup, checks, points, load, workers, start_of=None, bracket=None):
        names = [table for check in checks for table in check.tables]
        for point in points:
            for table in names:
                starts.append((table, point, start_of(table, point) if start_of else None))
        found = {point: {table: value_of(table, *point) for table in names} for point in points}
        return found, [], {"searches": len(points) * len(names), "steps": 0, "trials": 0}

    monkeypatch.setattr(characterise, "_search_points", search_points)
    return starts


def convex(table, clock, data):
    """A setup that falls convexly with the clock slew, like dfrtp_1's D setup, and rises with the data slew."""
    base = 76 * PS if table == "rise_constraint" else 112 * PS
    return base * math.exp(-clock / (0.18 * NS)) + 0.2 * (data or 0) - 8 * PS


def test_a_convex_table_gains_points_until_it_holds(monkeypatch):
    starts = fake_searches(monkeypatch, convex)
    index_1, index_2, tables, history, _, counts = characterise.characterise_constraint(
        {"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)
    assert history[-1]["added_index_1"] == [] and len(history) > 2
    assert len(index_1) > 3 and index_2 == KIT

    # every midpoint of the final grid within half the bound
    for clock, data in characterise.midpoints(index_1, index_2):
        for table, values in tables.items():
            guess = characterise.bilinear(index_1, index_2, values, clock, data)
            truth = convex(table, clock, data)
            assert abs(guess - truth) <= max(characterise.REFINE_PCT / 100 * abs(truth), characterise.REFINE_PS * PS)

    # the kit's grid bisects; every later search starts from the table found so far
    first = [start for _, point, start in starts if point[0] in KIT and point[1] in KIT]
    assert first[:18] == [None] * 18
    assert all(start is not None for _, point, start in starts[18:])
    assert counts["searches"] == len(starts)


def test_the_case_of_the_issue_misses_between_the_kit_points(monkeypatch):
    # the committed setup of dfrtp_1 gave 76.2 and 2.3 ps at 0.01 and 0.5 ns and 40 ps between them,
    # where the search finds 19 ps; the first round must add 0.255 ns
    fake_searches(monkeypatch, convex)
    _, _, _, history, _, _ = characterise.characterise_constraint({"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)
    assert 0.255 * NS in history[0]["added_index_1"]
    assert history[0]["worst_ps"] > 10


def test_a_flat_table_keeps_the_kits_points(monkeypatch):
    fake_searches(monkeypatch, lambda table, clock, data: 50 * PS + 10 * clock + 20 * data)
    index_1, index_2, _, history, _, _ = characterise.characterise_constraint(
        {"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)
    assert (index_1, index_2) == (KIT, KIT)
    assert len(history) == 1 and history[0]["probes"] == 12


@pytest.mark.parametrize("rounds, converges", [(None, True), (2, False)])
def test_round_limit(monkeypatch, rounds, converges):
    fake_searches(monkeypatch, convex)
    if rounds is not None:
        monkeypatch.setattr(characterise, "CHECK_REFINE_ROUNDS", rounds)
    if converges:
        characterise.characterise_constraint({"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)
    else:
        with pytest.raises(CharacteriseError, match="after 2 rounds"):
            characterise.characterise_constraint({"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)


def test_a_clocks_pulse_widths_share_one_index(monkeypatch):
    # only the high pulse curves, so both tables gain its point at 0.255 ns, the last interval none
    def widths(table, clock, data):
        assert data is None
        if table == "rise_constraint":
            return 180 * PS + 60 * PS * math.exp(-clock / (0.1 * NS))
        return 250 * PS + 20 * clock

    starts = fake_searches(monkeypatch, widths)
    index_1, index_2, tables, history, _, _ = characterise.characterise_constraint(
        {"cell": "made_up"}, [CLOCK_HIGH, CLOCK_LOW], KIT, None, 1e-15)
    assert index_2 is None and 0.255 * NS in index_1 and 1.0 * NS not in index_1
    assert set(tables) == {"rise_constraint", "fall_constraint"}
    assert len(tables["fall_constraint"]) == len(index_1)
    assert {table for table, _, _ in starts} == {"rise_constraint", "fall_constraint"}


def test_a_miss_in_the_last_interval_adds_its_midpoint(monkeypatch):
    fake_searches(monkeypatch, lambda table, clock, data: 100 * PS + 60 * PS * ((data - 1.0 * NS) / NS) ** 2)
    _, index_2, _, _, _, _ = characterise.characterise_constraint({"cell": "made_up"}, [SETUP], KIT, KIT, 1e-15)
    assert 1.0 * NS in index_2


@pytest.mark.parametrize("start, inside", [(0.9 * NS, True), (1.1 * NS, False), (-1.1 * NS, False), (None, False)])
def test_a_start_outside_the_full_bracket_bisects(start, inside):
    # a 10 ps setup bracket reaches 1 ns plus both full ramps (about 17 ps each) either side
    point = (0.01 * NS, 0.01 * NS)
    found = characterise._inside(SETUP, point, start, THRESHOLDS)
    assert found == (start if inside else None)


# the between-points rule on constraints, which may be negative or zero

def grid(values):
    clocks, datas = [1e-11, 3e-11], [1e-11, 3e-11]
    found = {(c, d): {"rise_constraint": value} for (c, d), value in zip([(c, d) for c in clocks for d in datas],
                                                                          values)}
    return found, clocks, datas


@pytest.mark.parametrize("miss_ps, added", [(1.01, True), (0.99, False)])
def test_floor_on_a_negative_constraint(miss_ps, added):
    found, clocks, datas = grid([-10 * PS] * 4)
    probe = (2e-11, 1e-11)
    found[probe] = {"rise_constraint": -10 * PS + miss_ps * PS}
    add_1, add_2, _, worst = characterise._misses_between(found, {probe: found[probe]}, clocks, datas,
                                                          ["rise_constraint"])
    assert (2e-11 in add_1) is added and not add_2
    assert worst == pytest.approx(miss_ps * PS, rel=1e-6)


@pytest.mark.parametrize("miss_pct, added", [(2.45, False), (2.55, True)])
def test_share_on_a_large_constraint(miss_pct, added):
    found, clocks, datas = grid([400 * PS] * 4)
    probe = (1e-11, 2e-11)
    found[probe] = {"rise_constraint": 400 * PS / (1 - miss_pct / 100)}
    add_1, add_2, _, _ = characterise._misses_between(found, {probe: found[probe]}, clocks, datas,
                                                      ["rise_constraint"])
    assert (2e-11 in add_2) is added and not add_1


def test_a_probe_at_zero_is_judged_by_its_floor():
    found, clocks, datas = grid([-2 * PS, -2 * PS, 2 * PS, 2 * PS])
    probe = (2e-11, 1e-11)
    found[probe] = {"rise_constraint": 0.0}
    add_1, _, _, worst = characterise._misses_between(found, {probe: found[probe]}, clocks, datas,
                                                      ["rise_constraint"])
    assert not add_1 and worst == pytest.approx(0.0, abs=1e-18)
    found[probe] = {"rise_constraint": 0.0}
    found[(1e-11, 1e-11)]["rise_constraint"] = -5 * PS
    add_1, _, _, _ = characterise._misses_between(found, {probe: found[probe]}, clocks, datas, ["rise_constraint"])
    assert add_1 == {2e-11}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_largest_miss_over_probes_in_either_order(order):
    found, clocks, datas = grid([100 * PS] * 4)
    probes = [((2e-11, 1e-11), {"rise_constraint": 103 * PS}), ((1e-11, 2e-11), {"rise_constraint": 94 * PS})]
    if order == "reversed":
        probes.reverse()
    probes = dict(probes)
    found.update(probes)
    _, _, share, worst = characterise._misses_between(found, probes, clocks, datas, ["rise_constraint"])
    assert worst == pytest.approx(6 * PS)
    assert share == pytest.approx(6 / 94 * 100)


def test_a_probe_without_a_value_fails():
    found, clocks, datas = grid([100 * PS] * 4)
    probe = (2e-11, 1e-11)
    found[probe] = {"rise_constraint": float("nan")}
    with pytest.raises((ValueError, CharacteriseError)):
        characterise._misses_between(found, {probe: found[probe]}, clocks, datas, ["rise_constraint"])
    found[probe] = {}
    with pytest.raises(KeyError):
        characterise._misses_between(found, {probe: found[probe]}, clocks, datas, ["rise_constraint"])


# Liberty's lookup of a pulse-width table, with one index

WIDTH_INDEX = [0.01, 0.5, 1.5]
WIDTHS = [0.16, 0.23, 0.41]


@pytest.mark.parametrize("x, expected", [(0.25, 0.16 + 0.07 * 0.24 / 0.49), (1.0, 0.23 + 0.18 * 0.5),
                                         (0.5, 0.23), (1.5, 0.41)],
                         ids=["first interval", "last interval", "grid point", "last point"])
def test_lookup_of_one_index(x, expected):
    assert interpolate(WIDTH_INDEX, None, WIDTHS, x) == pytest.approx(expected, rel=1e-12)


def test_lookup_of_one_index_catches_the_wrong_interval():
    # the last interval's line through 0.25 ns gives another value
    wrong = 0.23 + 0.18 * (0.25 - 0.5)
    assert interpolate(WIDTH_INDEX, None, WIDTHS, 0.25) != pytest.approx(wrong, rel=1e-3)


@pytest.mark.parametrize("index, values, x, says", [
    (WIDTH_INDEX, WIDTHS, 1.6, "outside the table"),
    (WIDTH_INDEX, WIDTHS, float("nan"), "outside the table"),
    (WIDTH_INDEX, WIDTHS[:2], 0.3, "does not match"),
    ([0.01, 1.5, 0.5], WIDTHS, 0.3, "rising"),
    (WIDTH_INDEX, [0.16, float("nan"), 0.41], 0.3, "not finite"),
], ids=["past the end", "nan point", "short table", "falling index", "nan value"])
def test_lookup_of_one_index_refuses(index, values, x, says):
    with pytest.raises(ValueError, match=says):
        interpolate(index, None, values, x)


def test_two_indices_go_to_the_bilinear_lookup():
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 7.0, 13.0]]
    assert interpolate(WIDTH_INDEX, WIDTH_INDEX, table, 1.0, 1.0) == pytest.approx(
        characterise.bilinear(WIDTH_INDEX, WIDTH_INDEX, table, 1.0, 1.0))


# CI's carried tables against its fresh searches at the kit's points

def carried_record(fresh_offset_ps=0.0, at=(0, 0)):
    committed = [[0.0762, 0.15, 0.27], [0.04, 0.0843, 0.19], [0.0022, 0.1058, 0.1687], [-0.0039, 0.0947, 0.1523]]
    fresh = [list(committed[0]), list(committed[2]), list(committed[3])]
    fresh[at[0]][at[1]] += fresh_offset_ps / 1000
    return {"cell": "made_up", "scenario": "tt",
            "timing": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                        "index_1": [0.01, 0.255, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
                        "rise_constraint": committed}],
            "searches": [{"check": "setup_rising D/CLK", "carried": "liberty/made_up.lib",
                          "kit_index_1": [0.01, 0.5, 1.5], "kit_index_2": [0.01, 0.5, 1.5],
                          "kit_points": {"rise_constraint": fresh}}]}


@pytest.mark.parametrize("offset_ps, at, misses", [
    (0.49, (2, 0), False), (0.51, (2, 0), True), (-0.51, (2, 0), True),
    (0.75, (0, 2), False), (0.80, (0, 2), True),
], ids=["floor inside", "floor past", "floor past below", "share inside", "share past"])
def test_carried_table_limits(offset_ps, at, misses):
    # at -3.9 ps (1.5 ns, 0.01 ns) the 0.5 ps floor governs; at 77 ps (0.01 ns, 1.5 ns) the 1% share does
    record = carried_record(offset_ps, at)
    if at == (0, 2):
        record["timing"][0]["rise_constraint"][0][2] = 0.077
        record["searches"][0]["kit_points"]["rise_constraint"][0][2] = 0.077 + offset_ps / 1000
    problems = characterise.check_carried(record)
    assert bool(problems) is misses
    if misses:
        assert "setup_rising D/CLK rise_constraint" in problems[0]


def test_carried_table_ignores_its_own_points_between_the_kits():
    # the committed row at 0.255 ns is none of the kit's points, so nothing fresh stands against it
    record = carried_record()
    record["timing"][0]["rise_constraint"][1] = [9.0, 9.0, 9.0]
    assert characterise.check_carried(record) == []


def test_carried_table_without_its_table_or_entry_fails():
    record = carried_record()
    record["searches"][0]["kit_points"]["fall_constraint"] = [[0.0] * 3] * 3
    with pytest.raises(CharacteriseError, match="no carried fall_constraint"):
        characterise.check_carried(record)
    record = carried_record()
    record["timing"] = []
    with pytest.raises(CharacteriseError, match="0 carried entries"):
        characterise.check_carried(record)


def test_searched_tables_are_not_judged_as_carried():
    record = carried_record(5.0)
    del record["searches"][0]["carried"]
    assert characterise.check_carried(record) == []


# the committed tables a CI build carries

LIBRARY = """library (made_up) {
  cell ("made_up_flop") {
    pin ("CLK") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        related_output_pin : "Q";
        rise_constraint ("pulse_template_4") {
          index_1 ("0.01, 0.255, 0.5, 1.5");
          values ("0.16, 0.19, 0.23, 0.41");
        }
        fall_constraint ("pulse_template_4") {
          index_1 ("0.01, 0.255, 0.5, 1.5");
          values ("0.24, 0.25, 0.26, 0.3");
        }
      }
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.07, 0.2", "-0.01, 0.15");
        }
        fall_constraint ("constraint_template_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.11, 0.6", "-0.05, 0.47");
        }
      }
    }
  }
}
"""


def test_committed_tables_in_record_form(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(LIBRARY)
    entries = characterise.committed_constraints(path, "made_up_flop", [[CLOCK_HIGH, CLOCK_LOW], [SETUP]])
    assert entries[0] == {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
                          "related_output_pin": "Q", "index_1": [0.01, 0.255, 0.5, 1.5],
                          "rise_constraint": [0.16, 0.19, 0.23, 0.41], "fall_constraint": [0.24, 0.25, 0.26, 0.3]}
    assert entries[1]["index_2"] == [0.01, 1.5]
    assert entries[1]["rise_constraint"] == [[0.07, 0.2], [-0.01, 0.15]]
    assert np.asarray(entries[1]["fall_constraint"]).shape == (2, 2)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("setup_rising", "hold_rising"), "0 timing groups"),
    (lambda text: text.replace('values ("0.07, 0.2", "-0.01, 0.15")', 'values ("0.07, 0.2")'), "not a table"),
    (lambda text: text.replace('"0.24, 0.25, 0.26, 0.3"', '"0.24, 0.25, 0.26"'), "not a table"),
    (lambda text: text.replace("made_up_flop", "other_flop"), "0 groups of cell"),
], ids=["missing group", "short table", "short pulse table", "missing cell"])
def test_committed_tables_that_do_not_fit_fail(tmp_path, change, says):
    path = tmp_path / "made_up.lib"
    path.write_text(change(LIBRARY))
    with pytest.raises(CharacteriseError, match=says):
        characterise.committed_constraints(path, "made_up_flop", [[CLOCK_HIGH, CLOCK_LOW], [SETUP]])


def test_no_committed_library_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no committed library"):
        characterise.committed_constraints(tmp_path / "none.lib", "made_up_flop", [[SETUP]])


def test_committed_tables_read_back_from_the_writer(tmp_path):
    # what the writer wrote from a record is what a CI build carries, to the writer's six digits
    cell = "sky130_fd_sc_hd__dfrtp_1"
    record = json.loads((CASES / "char_dfrtp_1.json").read_text())
    plan = tomllib.loads((ROOT / "kavth" / "plans" / "cells.toml").read_text())["cell"]
    info = dict(plan[cell], name=cell, area=cell_area(kit.lef(), cell))
    path = liberty.write_library(tmp_path / "made_up.lib", "made_up", CORNER, THRESHOLDS, [(info, record)],
                                 sources=["tests/cases/char_dfrtp_1.json"])
    groups = characterise.constraint_groups(cell)
    entries = characterise.committed_constraints(path, cell, groups)
    assert len(entries) == len(groups)
    for entry in entries:
        written = next(timing for timing in record["timing"] if all(
            timing.get(key) == entry.get(key) for key in ("pin", "related_pin", "timing_type")))
        for key, value in entry.items():
            if key in ("rise_constraint", "fall_constraint", "index_1", "index_2"):
                assert np.asarray(value) == pytest.approx(np.asarray(written[key]), rel=1e-5, abs=1e-9), key
            else:
                assert value == written[key]
