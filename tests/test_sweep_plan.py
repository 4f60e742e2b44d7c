import copy
from collections import Counter

import pytest

from kavth.device import cards, sweep_plan
from kavth.device.sweep_plan import PlanError

PLAN = sweep_plan.load_plan()


def test_committed_plan_is_the_generated_one():
    assert sweep_plan.PLAN.read_text() == sweep_plan.make_plan()


@pytest.mark.parametrize("flavour", list(PLAN["flavour"]))
def test_plan_passes_its_check(flavour):
    sweep_plan.check_plan(PLAN, flavour)


def test_six_models():
    assert [entry["model"] for entry in PLAN["flavour"].values()] == list(sweep_plan.FLAVOURS.values())


@pytest.mark.parametrize("share, expected", [(0.0, 0.18), (1.0, 0.15), (0.5, 2 / (1 / 0.15 + 1 / 0.18))])
def test_length_at_a_share_of_the_bin(share, expected):
    assert sweep_plan.length_at(share, 0.15, 0.18) == pytest.approx(expected, rel=1e-12)


def test_training_length_on_a_bin_edge_fails():
    plan = copy.deepcopy(PLAN)
    plan["flavour"]["nfet_01v8"]["l_train"][0] = 0.18
    with pytest.raises(PlanError, match="training L = 0.18 um lies on a bin edge"):
        sweep_plan.check_plan(plan, "nfet_01v8")


def test_bin_with_two_training_lengths_fails():
    plan = copy.deepcopy(PLAN)
    entry = plan["flavour"]["nfet_01v8"]
    inside = [value for value in entry["l_train"] if 0.25 < value < 0.5]
    entry["l_train"].remove(inside[1])
    with pytest.raises(PlanError, match="bin 0.25 to 0.5 um has 2 training lengths, fewer than 3"):
        sweep_plan.check_plan(plan, "nfet_01v8")


@pytest.mark.parametrize("share, passes", [(0.98, True), (0.96, False)])
def test_gate_length_placed_at_its_share(share, passes):
    plan = copy.deepcopy(PLAN)
    entry = plan["flavour"]["nfet_01v8"]
    index = entry["l_gate"].index(round(sweep_plan.length_at(0.98, 0.25, 0.5), 4))
    entry["l_gate"][index] = round(sweep_plan.length_at(share, 0.25, 0.5), 4)
    if passes:
        sweep_plan.check_plan(plan, "nfet_01v8")
    else:
        with pytest.raises(PlanError, match="gate lengths of bin 0.25 to 0.5 um sit at"):
            sweep_plan.check_plan(plan, "nfet_01v8")


def test_width_on_a_bin_edge_fails():
    plan = copy.deepcopy(PLAN)
    plan["flavour"]["nfet_01v8"]["w"][0] = 0.55
    with pytest.raises(PlanError, match="W = 0.55 um lies on a W bin edge"):
        sweep_plan.check_plan(plan, "nfet_01v8")


def test_every_cell_width_bin_has_a_training_width():
    for entry in PLAN["flavour"].values():
        items = cards.bins(entry["model"])
        trained = {cards.serving(items, entry["l_train"][0], w_um)["wmin"] for w_um in entry["w"]}
        for l_um, w_um in entry.get("cell_sizes", []):
            assert cards.serving(items, entry["l_train"][0], w_um)["wmin"] in trained


@pytest.mark.parametrize("l_um, w_um, card", [
    (0.15, 1.0, "phighvt_model.32"),    # ngspice takes the upper bin at an edge
    (0.18, 0.42, "phighvt_model.47"),
    (0.1799, 0.9999, None),
])
def test_serving_card_follows_ngspice(l_um, w_um, card):
    items = cards.bins("sky130_fd_pr__pfet_01v8_hvt")
    found = cards.serving(items, l_um, w_um)
    if card:
        assert found["card"] == card
    else:
        assert (found["lmin"], found["wmin"]) == (0.15, 0.55)


def test_split_of_every_point():
    entry = PLAN["flavour"]["nfet_01v8"]
    bias = PLAN["bias"]
    _, found = sweep_plan.points(PLAN, "nfet_01v8")
    drawn = [tuple(point) for point in entry["random"]]
    for point in found:
        selection_bias = point["vds"] in bias["vds_selection"] or point["vbs"] in bias["vbs_selection"]
        unseen_bias = point["vds"] in bias["vds_unseen"] or point["vbs"] in bias["vbs_unseen"]
        if ([point["l_um"], point["w_um"]] in entry["cell_sizes"] or point["l_um"] in entry["l_gate"]
                or (point["l_um"], point["w_um"], point["vds"], point["vbs"]) in drawn):
            expected = "gate"
        elif point["l_um"] in entry["l_selection"]:
            expected = "selection"
        else:
            expected = "selection" if selection_bias else "gate" if unseen_bias else "train"
        assert point["split"] == expected, point


@pytest.mark.parametrize("vds, vbs, split", [
    (0.45, 0.0, "selection"), (0.05, -0.6, "selection"), (0.45, -0.2, "selection"), (1.2, -0.6, "selection"),
    (1.2, 0.0, "gate"), (0.05, -1.0, "gate"), (0.3, -0.4, "train"), (0.6, -1.2, "train")])
def test_bias_split_of_a_training_length(vds, vbs, split):
    assert sweep_plan.bias_split(PLAN["bias"], vds, vbs) == split


def test_ci_plan_is_the_least_bin():
    _, found = sweep_plan.points(PLAN, "nfet_01v8", "ci")
    entry = PLAN["flavour"]["nfet_01v8"]
    lmin, lmax = entry["bins"][0]
    assert all(lmin <= point["l_um"] < lmax for point in found)
    drawn = {point[1] for point in entry["random"] if lmin <= point[0] < lmax and point[1] < 1.0}
    assert {point["w_um"] for point in found} == set(entry["ci_w"]) | {w for _, w in entry["cell_sizes"]} | drawn
    counts = Counter(point["split"] for point in found)
    assert counts["train"] == 3 * len(entry["ci_w"]) * len(PLAN["bias"]["vds_train"]) * len(PLAN["bias"]["vbs_train"])


# widths

@pytest.mark.parametrize("flavour", list(PLAN["flavour"]))
def test_every_w_bin_has_two_training_widths_and_a_cell_bin_a_third(flavour):
    entry = PLAN["flavour"][flavour]
    items = cards.bins(entry["model"])
    holding = {(item["wmin"], item["wmax"]) for item in
               (cards.serving(items, l_um, w_um) for l_um, w_um in entry.get("cell_sizes", []))}
    for low, high in entry["w_bins"]:
        inside = [w_um for w_um in entry["w"] if low - 1e-9 <= w_um < high - 1e-9]
        cell_bin = any(abs(low - item[0]) < 1e-9 and abs(high - item[1]) < 1e-9 for item in holding)
        assert len(inside) == (3 if cell_bin else 2), (low, high, inside)


def test_w_bins_reach_the_wide_bin():
    entry = PLAN["flavour"]["nfet_01v8"]
    assert [bin_[0] for bin_ in entry["w_bins"]] == pytest.approx([0.42, 0.55, 1.0, 3.0])
    assert any(1.0 < w_um < 3.0 for w_um in entry["w"])


def test_w_bin_with_one_training_width_fails():
    plan = copy.deepcopy(PLAN)
    entry = plan["flavour"]["nfet_01v8"]
    entry["w"] = [w_um for w_um in entry["w"] if not 1.0 <= w_um < 3.0][:] + [2.5]
    with pytest.raises(PlanError, match="W bin 1 to 3 um has 1 training widths, fewer than 2"):
        sweep_plan.check_plan(plan, "nfet_01v8")


# random gate points

@pytest.mark.parametrize("flavour", list(PLAN["flavour"]))
def test_random_points_per_bin_and_definition(flavour):
    entry = PLAN["flavour"][flavour]
    bias = PLAN["bias"]
    for l_um, w_um, vds, vbs in entry["random"]:
        assert l_um not in entry["l_train"] and w_um not in entry["w"]
        assert vds not in bias["vds_train"] and vbs not in bias["vbs_train"]
        assert min(bias["vbs_train"]) <= vbs <= max(bias["vbs_train"])
    bins = [(tuple(l_bin), tuple(w_bin)) for l_bin in entry["bins"] for w_bin in entry["w_bins"]]
    assert len(entry["random"]) == len(bins) * sweep_plan.RANDOM_COUNT * len(sweep_plan.RANDOM_VDS)
    linear = [point for point in entry["random"] if point[2] <= 0.1]
    saturated = [point for point in entry["random"] if point[2] >= 0.9]
    assert len(linear) >= 2 * sweep_plan.RANDOM_COUNT * len(bins)
    assert len(saturated) >= sweep_plan.RANDOM_COUNT * len(bins)


def test_random_points_of_a_bin_ignore_other_bins():
    model = "sky130_fd_pr__nfet_01v8"
    taken = {"l": [0.1636], "w": [0.43], "vds": sweep_plan.BIAS["vds_train"], "vbs": sweep_plan.BIAS["vbs_train"]}
    one = sweep_plan.random_points(model, (0.15, 0.18), (0.42, 0.55), taken)
    again = sweep_plan.random_points(model, (0.15, 0.18), (0.42, 0.55), taken)
    other = sweep_plan.random_points(model, (0.15, 0.18), (0.55, 1.0), taken)
    assert one == again and one != other
    assert all(0.15 < l_um < 0.18 and 0.42 < w_um < 0.55 for l_um, w_um, _, _ in one)
    bands = [point[2] for point in one]
    count = sweep_plan.RANDOM_COUNT
    assert all(0.05 <= vds <= 0.1 for vds in bands[count:3 * count])
    assert all(0.9 <= vds <= 1.8 for vds in bands[3 * count:])


def test_random_point_on_a_training_value_fails():
    plan = copy.deepcopy(PLAN)
    entry = plan["flavour"]["nfet_01v8"]
    entry["random"][0] = [entry["random"][0][0], entry["random"][0][1], 0.3, entry["random"][0][3]]
    with pytest.raises(PlanError, match="repeats a training value"):
        sweep_plan.check_plan(plan, "nfet_01v8")
    entry["random"][0] = [9.5, 0.5, 0.07, -0.5]
    with pytest.raises(PlanError, match="lies in no fitted bin"):
        sweep_plan.check_plan(plan, "nfet_01v8")


def test_unknown_plan_name_fails():
    with pytest.raises(PlanError, match="no plan named 'reduced'"):
        sweep_plan.points(PLAN, "nfet_01v8", "reduced")


def test_cell_sizes_from_the_kit():
    sizes = sweep_plan.cell_sizes()
    assert sizes["sky130_fd_pr__special_nfet_01v8"] == [(0.15, 0.36), (0.15, 0.39)]
    assert (0.15, 1.0) in sizes["sky130_fd_pr__pfet_01v8_hvt"]


def test_cell_netlist_without_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    with pytest.raises(PlanError, match="has no cell"):
        sweep_plan.cell_sizes(netlist)
