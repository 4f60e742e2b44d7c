"""Energy windows, their leakage and the row-jump check, on made-up runs and tables."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from common import THRESHOLDS
from kavth.cell import characterise, recipes
from kavth.cell.bench import Edge, pwl
from kavth.cell.characterise import CharacteriseError
from kavth.cell.recipes import NS, Arc

VDD = 1.8
FJ = 1e-15
FF = 1e-15


def ramps_of(points):
    """(start, end) of every ramp in a PWL point list."""
    pairs = list(zip(points[::2], points[1::2]))
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]


# windows of the delay recipes

@pytest.mark.parametrize("start", [0, 1])
@pytest.mark.parametrize("slew", [0.01 * NS, 0.863 * NS, 1.5 * NS])
@pytest.mark.parametrize("load", [0.5 * FF, 181 * FF])
def test_combinational_windows_hold_each_ramp(start, slew, load):
    arc = Arc("Y", "A", "combinational", "negative_unate", start=start)
    initial, edges, stop, windows, marks = recipes.combinational(arc, ["A"], slew, load, THRESHOLDS)
    ramps = ramps_of(pwl(initial["A"], edges, THRESHOLDS, VDD))
    assert len(ramps) == len(windows) == 2
    for (ramp_start, ramp_end), (open_, close) in zip(ramps, windows):
        assert open_ == pytest.approx(ramp_start, abs=1e-15)
        assert close == pytest.approx(ramp_end + recipes.energy_hold(load), abs=1e-15)
    assert ramps[1][0] >= windows[0][1] - 1e-15, "the second ramp starts inside the first window"
    assert stop == windows[-1][1]
    assert marks["edges"] == [edge.time for edge in edges]


@pytest.mark.parametrize("slew", [0.01 * NS, 1.5 * NS])
@pytest.mark.parametrize("load", [0.5 * FF, 160 * FF])
def test_latch_windows_hold_each_opening(slew, load):
    arc = Arc("Q", "GATE", "rising_edge", "non_unate", data="D")
    initial, edges, stop, windows, marks = recipes.latch_rising_edge(arc, ["D", "GATE"], slew, load, THRESHOLDS)
    gate = ramps_of(pwl(initial["GATE"], [e for e in edges if e.pin == "GATE"], THRESHOLDS, VDD))
    data = ramps_of(pwl(initial["D"], [e for e in edges if e.pin == "D"], THRESHOLDS, VDD))

    # GATE falls, D moves, GATE opens: the openings are ramps 1 and 3
    openings = [gate[1], gate[3]]
    for (ramp_start, ramp_end), (open_, close), data_ramp in zip(openings, windows, data):
        assert open_ == pytest.approx(ramp_start, abs=1e-15)
        assert close == pytest.approx(ramp_end + recipes.energy_hold(load), abs=1e-15)
        assert data_ramp[1] < open_, "D moves inside the window"
    assert gate[2][0] >= windows[0][1] - 1e-15, "GATE closes again inside the first window"
    assert stop == windows[-1][1]


# one window's supply energy and end state

BENCH = SimpleNamespace(info={"name": "cell_x", "inputs": ["A"]}, vdd=VDD, outputs=["Y"])
PEAK = 100e-6
SETTLED_BOUND = characterise.SUPPLY_SETTLED_SHARE * (PEAK + 1e-6) + characterise.SUPPLY_SETTLED_FLOOR


def window(tail=0.0, last=0.0, peak=PEAK):
    return {"start": 1 * NS, "end": 4 * NS, "charge": {"vvpwr": -5 * FJ, "vvpb": -0.1 * FJ},
            "settled": {"vvpwr": tail, "vvpb": 0.0}, "peak": {"vvpwr": peak, "vvpb": 1e-6},
            "last": {"y": last}}


RISING_A = [Edge("A", 2 * NS, 1, 0.1 * NS), Edge("A", 5 * NS, 0, 0.1 * NS)]


def test_window_energy_is_raw_supply_energy():
    raw = characterise._window_energy(BENCH, {"A": 0}, RISING_A, window(), "A->Y fall")
    assert raw["supply"] == pytest.approx(VDD * 5.1 * FJ, rel=1e-9, abs=0)
    assert raw["length"] == pytest.approx(3 * NS, rel=1e-9, abs=0)
    # the edge after the window's end is not part of its state
    assert raw["when"] == "A&!Y"


def test_window_end_state_reads_the_output():
    raw = characterise._window_energy(BENCH, {"A": 1}, [Edge("A", 2 * NS, 0, 0.1 * NS)], window(last=VDD), "")
    assert raw["when"] == "!A&Y"


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_window_must_have_settled(sign, share, passes):
    tail = sign * share * SETTLED_BOUND
    if passes:
        characterise._window_energy(BENCH, {"A": 0}, RISING_A, window(tail=tail), "A->Y fall")
    else:
        with pytest.raises(CharacteriseError, match="cell_x A->Y fall: supply current is still"):
            characterise._window_energy(BENCH, {"A": 0}, RISING_A, window(tail=tail), "A->Y fall")


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_settled_floor_serves_a_small_peak(share, passes):
    bound = characterise.SUPPLY_SETTLED_SHARE * 1e-6 + characterise.SUPPLY_SETTLED_FLOOR
    quiet = window(tail=share * bound, peak=0.0)
    if passes:
        characterise._window_energy(BENCH, {"A": 0}, RISING_A, quiet, "")
    else:
        with pytest.raises(CharacteriseError):
            characterise._window_energy(BENCH, {"A": 0}, RISING_A, quiet, "")


@pytest.mark.parametrize("changed", [{"tail": math.nan}, {"peak": math.nan}, {"last": 0.5 * VDD},
                                     {"last": math.nan}])
def test_garbled_window_fails(changed):
    with pytest.raises(CharacteriseError):
        characterise._window_energy(BENCH, {"A": 0}, RISING_A, window(**changed), "")


def test_window_without_peak_fails():
    broken = window()
    del broken["peak"]
    with pytest.raises(KeyError):
        characterise._window_energy(BENCH, {"A": 0}, RISING_A, broken, "")


# leakage taken off

# microwatts, so that the two states differ by whole fJ over a window
LEAKY = {"A&!Y": 3e-6, "!A&Y": 1e-6}


@pytest.mark.parametrize("when, other", [("A&!Y", "!A&Y"), ("!A&Y", "A&!Y")])
def test_energy_takes_its_own_states_leakage(when, other):
    raw = {"supply": 10 * FJ, "length": 2 * NS, "when": when}
    energy = characterise._energy(raw, LEAKY, "x")
    assert math.isclose(energy, 10 * FJ - LEAKY[when] * 2 * NS, rel_tol=1e-9)
    assert not math.isclose(energy, 10 * FJ - LEAKY[other] * 2 * NS, rel_tol=0.1)


def test_energy_without_its_state_fails():
    with pytest.raises(CharacteriseError, match="A&!Y"):
        characterise._energy({"supply": 1 * FJ, "length": 1 * NS, "when": "A&!Y"}, {"!A&Y": 1e-9}, "x")


# neighbouring slew rows

EVEN = [0.1 * NS * (row + 1) for row in range(6)]


def column(slopes, start=5 * FJ):
    """Energies over EVEN whose intervals have these slopes (fJ/ns)."""
    values = [start]
    for slope in slopes:
        values.append(values[-1] + slope * FJ * 0.1)
    return values


def limit(steepest):
    """The largest step over a 0.1 ns interval next to intervals at most `steepest` fJ/ns."""
    return characterise.ROW_JUMP_SLOPE * steepest * 0.1 * FJ + characterise.ROW_JUMP_FLOOR


def with_step(slopes, row, step):
    values = column(slopes)
    return values[:row + 1] + [value + step for value in values[row + 1:]]


def test_smooth_table_passes():
    slews = [0.01 * NS, 0.05 * NS, 0.2 * NS, 0.6 * NS, 1.5 * NS]
    table = [[5 * FJ + 2 * FJ / NS * s, 7 * FJ - 1 * FJ / NS * s] for s in slews]
    characterise.check_energy_rows("x", slews, table)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_interior_step_limit(share, passes, sign):
    table = with_step([1, 1, 0, 1, 1], 2, sign * share * limit(1))
    if passes:
        characterise.check_energy_rows("x", EVEN, table)
    else:
        with pytest.raises(CharacteriseError, match="from the 0.3 ns row to the 0.4 ns row"):
            characterise.check_energy_rows("x", EVEN, table)


@pytest.mark.parametrize("slopes", [[3, 1, 0, 1, 1], [1, 1, 0, 1, 3]])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_steepest_neighbour_sets_the_limit_either_side(slopes, share, passes):
    table = with_step(slopes, 2, share * limit(3))
    if passes:
        characterise.check_energy_rows("x", EVEN, table)
    else:
        with pytest.raises(CharacteriseError):
            characterise.check_energy_rows("x", EVEN, table)


def test_neighbours_three_away_do_not_count():
    slews = [0.1 * NS * (row + 1) for row in range(8)]
    values = [5 * FJ]
    for slope in [6, 1, 1, 0, 1, 1, 6]:
        values.append(values[-1] + slope * FJ * 0.1)
    values = values[:4] + [value + 1.01 * limit(1) for value in values[4:]]
    with pytest.raises(CharacteriseError, match="from the 0.4 ns row to the 0.5 ns row"):
        characterise.check_energy_rows("x", slews, values)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_last_row_limit(share, passes):
    table = with_step([1, 1, 1, 1, 0], 4, share * limit(1))
    if passes:
        characterise.check_energy_rows("x", EVEN, table)
    else:
        with pytest.raises(CharacteriseError, match="to the 0.6 ns row"):
            characterise.check_energy_rows("x", EVEN, table)


@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_floor_between_flat_rows(share, passes):
    table = with_step([0, 0, 0, 0, 0], 2, share * characterise.ROW_JUMP_FLOOR)
    if passes:
        characterise.check_energy_rows("x", EVEN, table)
    else:
        with pytest.raises(CharacteriseError):
            characterise.check_energy_rows("x", EVEN, table)


def test_jump_in_one_load_column_is_named():
    smooth = column([1, 1, 1, 1, 1])
    jumped = with_step([1, 1, 0, 1, 1], 2, 1.01 * limit(1))
    with pytest.raises(CharacteriseError, match="cell_x A->Y fall_power: .* load column 1"):
        characterise.check_energy_rows("cell_x A->Y fall_power", EVEN, np.column_stack([smooth, jumped]))


# inv_1 fall_power at 0.5 fF over the characterised slews: with the window closing 0.6 ns after the
# input's 50% point (short-circuit current taken as leakage above 0.65 ns), and as now measured
INV_SLEWS = [0.01, 0.0230506, 0.0531329, 0.0878034, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743,
             0.8630573, 1.0753715, 1.5]
INV_BEFORE = [-0.578, -0.8079, -1.0506, -1.1557, -1.1945, -1.1887, -1.1282, -0.8994, -0.6748, 2.6552, 2.983,
              3.8599]
INV_AFTER = [-0.578, -0.808, -1.051, -1.156, -1.195, -1.189, -1.127, -0.899, -0.606, -0.226, 0.187, 1.071]


def test_inverter_table_before_and_after():
    slews = [s * NS for s in INV_SLEWS]
    characterise.check_energy_rows("inv_1", slews, [v * FJ for v in INV_AFTER])
    with pytest.raises(CharacteriseError, match="from the 0.6507 ns row to the 0.8631 ns row"):
        characterise.check_energy_rows("inv_1", slews, [v * FJ for v in INV_BEFORE])


@pytest.mark.parametrize("slews, table", [
    (EVEN, column([1, 1, 1, 1, 1])[:5]),
    (EVEN[:2], [1 * FJ, 2 * FJ]),
    (EVEN, column([1, 1, math.nan, 1, 1])),
    (EVEN[::-1], column([1, 1, 1, 1, 1])),
    (EVEN, [[1 * FJ] * 2] * 3 + [[1 * FJ]] * 3),
], ids=["short", "two rows", "nan", "falling slews", "ragged"])
def test_garbled_table_fails(slews, table):
    with pytest.raises((CharacteriseError, ValueError)):
        characterise.check_energy_rows("x", slews, table)


# the record's groups

def raw(supply, when, length=2 * NS):
    return {"supply": supply * FJ, "length": length, "when": when}


def test_internal_power_groups():
    slews = [0.01 * NS, 0.1 * NS, 1.5 * NS]
    leakage = [{"when": "!A&Y", "value": 500.0}, {"when": "A&!Y", "value": 2000.0}]
    arc = ({"pin": "Y", "related_pin": "A", "index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.01]}, slews,
           [[raw(7, "!A&Y"), raw(8, "!A&Y")]] * 3, [[raw(-1, "A&!Y"), raw(-0.5, "A&!Y")]] * 3)
    pin = ({"pin": "A", "index_1": [0.01, 0.1, 1.5]}, slews,
           [raw(3, "A&!Y"), raw(3.1, "A&!Y"), raw(3.2, "A&!Y")], [raw(4, "!A&Y"), raw(4.1, "!A&Y"), raw(4.2, "!A&Y")])
    groups = characterise.internal_power("cell_x", [arc, pin], leakage)

    # 500 nW over 2 ns is 1 fJ, 2000 nW is 4 fJ; the record holds pJ
    assert [group["pin"] for group in groups] == ["Y", "A"]
    np.testing.assert_allclose(groups[0]["rise_power"], [[6e-3, 7e-3]] * 3, rtol=1e-9)
    np.testing.assert_allclose(groups[0]["fall_power"], [[-5e-3, -4.5e-3]] * 3, rtol=1e-9)
    np.testing.assert_allclose(groups[1]["rise_power"], [-1e-3, -0.9e-3, -0.8e-3], rtol=1e-9)
    np.testing.assert_allclose(groups[1]["fall_power"], [3e-3, 3.1e-3, 3.2e-3], rtol=1e-9)
    assert groups[0]["index_2"] == [0.001, 0.01] and "index_2" not in groups[1]


def test_internal_power_fails_on_a_missing_state_and_a_jump():
    slews = [0.01 * NS, 0.1 * NS, 1.5 * NS]
    group = {"pin": "A", "index_1": [0.01, 0.1, 1.5]}
    smooth = [raw(1, "A"), raw(1, "A"), raw(1, "A")]
    with pytest.raises(CharacteriseError, match="cell_x pin A rise_power: no leakage run for the end state A"):
        characterise.internal_power("cell_x", [(group, slews, smooth, smooth)], [{"when": "!A", "value": 1.0}])
    jumped = [raw(1, "A"), raw(1, "A"), raw(9, "A")]
    with pytest.raises(CharacteriseError, match="cell_x pin A fall_power: energy steps"):
        characterise.internal_power("cell_x", [(group, slews, smooth, jumped)], [{"when": "A", "value": 1.0}])
