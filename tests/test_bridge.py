"""The bridge: interpolation, gates, picks and direction rules, and its runs against ngspice."""

import json
import math
import re
from dataclasses import asdict
from pathlib import Path

import pytest

from kavth import cli
from kavth.cell import bridge, characterise, recipes
from kavth.cell.netlist import Transistor, read_netlist, write_shifted
from kavth.spice import pool
from test_second_simulation import batch, ramps

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
INVERTER = "sky130_fd_sc_hd__inv_1"
SOURCE = EXTRACTED / f"{INVERTER}.spice"
ARC = characterise.ARCS[INVERTER][0]

NS = 1e-9
PF = 1e-12
PS = 1e-12


# a made-up arc: nominal tables whose corners all differ, and changes that scale one shape per line

NOMINAL_SLEWS = [0.01, 0.03, 0.1, 0.4]
NOMINAL_LOADS = [0.001, 0.004, 0.01, 0.05]
REDUCED_SLEWS = [0.01, 0.1, 0.4]
REDUCED_LOADS = [0.001, 0.01, 0.05]
# change along the knots -40 ... +60 mV, ps, before scaling
SHAPE = {"n": [-4.0, -2.0, 0.0, 1.0, 3.0, 7.0], "p": [-5.0, -3.0, 0.0, 2.0, 4.0, 7.0],
         bridge.DIAGONAL: [-10.0, -5.5, 0.0, 3.5, 8.0, 16.0]}
# scale at each reduced point (rows are slews), a different number at every corner
SCALE = {"n": [[1.0, 1.5, 2.5], [1.2, 1.9, 3.1], [1.7, 2.6, 4.3]],
         "p": [[0.8, 1.1, 2.0], [0.9, 1.6, 2.9], [1.3, 2.2, 3.7]],
         bridge.DIAGONAL: [[1.9, 2.7, 4.6], [2.2, 3.6, 6.1], [3.1, 4.9, 8.2]]}


def nominal_table(name):
    offset = TABLE_OFFSET[name]
    return [[offset + 0.02 + 0.7 * s + 3.1 * c + 2.3 * s * c + 0.001 * (i + 1) * (j + 2) ** 2
             for j, c in enumerate(NOMINAL_LOADS)] for i, s in enumerate(NOMINAL_SLEWS)]


TABLE_OFFSET = {"cell_rise": 0.0, "cell_fall": 0.01, "rise_transition": 0.02, "fall_transition": 0.03}


def made_up():
    nominal = {"pin": "Y", "related_pin": "A", "timing_type": "combinational",
               "index_1": NOMINAL_SLEWS, "index_2": NOMINAL_LOADS}
    nominal.update({name: nominal_table(name) for name in bridge.TABLES})
    changes = {axis: {name: [[[SCALE[axis][i][j] * value / 1000 for j in range(3)] for i in range(3)]
                             for value in SHAPE[axis]] for name in bridge.TABLES} for axis in bridge.LINES}
    bridged = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "tables": list(bridge.TABLES), "index_1": REDUCED_SLEWS,
               "index_2": REDUCED_LOADS, "changes": changes}
    return nominal, bridged


def shifted():
    nominal, bridged = made_up()
    return bridge.Shifted("made-up A->Y", nominal, bridged, bridge.KNOTS_MV)


def hermite_last_interval(values, x):
    """PCHIP on the last interval of six knots 20 mV apart, in closed form.

    The derivative at +40 mV is the harmonic mean of the two slopes beside it (equal spacing),
    and at +60 mV the three-point end formula, which here keeps the sign of the last slope and
    stays under three times it.
    """
    h = 20.0
    before, last = (values[4] - values[3]) / h, (values[5] - values[4]) / h
    start = 2 / (1 / before + 1 / last)
    end = ((2 * h + h) * last - h * before) / (2 * h)
    t = (x - 40.0) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[4] + (t ** 3 - 2 * t ** 2 + t) * h * start
            + (-2 * t ** 3 + 3 * t ** 2) * values[5] + (t ** 3 - t ** 2) * h * end)


def by_hand_bilinear(low_x, high_x, low_y, high_y, corners, x, y):
    """corners: ((at low x, low y), (low x, high y)), ((high x, low y), (high x, high y))."""
    u = (x - low_x) / (high_x - low_x)
    v = (y - low_y) / (high_y - low_y)
    return ((1 - u) * (1 - v) * corners[0][0] + u * (1 - v) * corners[1][0]
            + (1 - u) * v * corners[0][1] + u * v * corners[1][1])


def by_hand(line, slew, load, shift):
    """One line's change at a point of the reduced cell (0.1, 0.4) x (0.01, 0.05), in the knots' last interval."""
    scale = SCALE[line]
    weight = by_hand_bilinear(0.1, 0.4, 0.01, 0.05, ((scale[1][1], scale[1][2]), (scale[2][1], scale[2][2])),
                              slew, load)
    return weight * hermite_last_interval(SHAPE[line], shift) / 1000


def test_interpolation_off_every_grid_in_the_last_interval():
    slew, load, dvn, dvp = 0.25, 0.02, 47.0, 55.0
    found = shifted()

    # 0.25 ns and 0.02 pF sit inside the nominal cell (0.1, 0.4) x (0.01, 0.05) and the same reduced cell
    nominal = nominal_table("cell_fall")
    table = by_hand_bilinear(0.1, 0.4, 0.01, 0.05, ((nominal[2][2], nominal[2][3]), (nominal[3][2], nominal[3][3])),
                             slew, load)
    # both share 47 mV, so the NMOS axis at 47 mV drops out against the diagonal's interaction
    change = (by_hand("p", slew, load, dvp) + by_hand(bridge.DIAGONAL, slew, load, dvn)
              - by_hand("p", slew, load, dvn))

    assert found.change("cell_fall", slew, load, dvn, dvp) == pytest.approx(change, rel=1e-12)
    assert found.value("cell_fall", slew, load, dvn, dvp) == pytest.approx(table + change, rel=1e-12)
    interaction = (by_hand(bridge.DIAGONAL, slew, load, dvn) - by_hand("n", slew, load, dvn)
                   - by_hand("p", slew, load, dvn))
    assert found.interaction("cell_fall", slew, load, dvn, dvp) == pytest.approx(interaction, rel=1e-12)


@pytest.mark.parametrize("dvn, dvp, lines", [
    (45.0, 45.0, {bridge.DIAGONAL: 45.0}),                                   # the diagonal itself
    (55.0, 42.0, {"n": 55.0, bridge.DIAGONAL: 42.0, "n@": 42.0}),             # same sign, NMOS the larger
    (42.0, 55.0, {"p": 55.0, bridge.DIAGONAL: 42.0, "p@": 42.0}),             # same sign, PMOS the larger
    (0.0, 47.0, {"p": 47.0}),                                                # one axis at zero
    (51.0, 0.0, {"n": 51.0}),
])
def test_pair_rule_on_the_table_in_the_last_interval(dvn, dvp, lines):
    """lines: each line's shift that adds to the change, and with @ one that subtracts."""
    slew, load = 0.25, 0.02
    expected = sum((-1 if line.endswith("@") else 1) * by_hand(line.rstrip("@"), slew, load, shift)
                   for line, shift in lines.items())
    assert shifted().change("cell_rise", slew, load, dvn, dvp) == pytest.approx(expected, rel=1e-12)


def along_closed_form(line, shift):
    """Made-up lines in closed form, each a different polynomial."""
    return {"n": 0.3 * shift + 0.002 * shift ** 2, "p": 0.5 * shift - 0.001 * shift ** 2,
            bridge.DIAGONAL: 0.9 * shift + 0.004 * shift ** 2}[line]


@pytest.mark.parametrize("dvn, dvp, expected", [
    # same sign, both orders: the smaller magnitude is shared
    (30.0, 10.0, 0.3 * 30 + 0.002 * 900 + (0.9 - 0.3) * 10 + (0.004 - 0.002) * 100),
    (10.0, 30.0, 0.5 * 30 - 0.001 * 900 + (0.9 - 0.5) * 10 + (0.004 + 0.001) * 100),
    # both negative: the shared part keeps the sign
    (-30.0, -10.0, -0.3 * 30 + 0.002 * 900 - (0.9 - 0.3) * 10 + (0.004 - 0.002) * 100),
    # opposite signs: no shared part, the sum of the axes
    (30.0, -10.0, 0.3 * 30 + 0.002 * 900 - 0.5 * 10 - 0.001 * 100),
    (-30.0, 10.0, -0.3 * 30 + 0.002 * 900 + 0.5 * 10 - 0.001 * 100),
    # one axis at zero
    (0.0, 25.0, 0.5 * 25 - 0.001 * 625),
    (25.0, 0.0, 0.3 * 25 + 0.002 * 625),
    # the diagonal itself
    (20.0, 20.0, 0.9 * 20 + 0.004 * 400),
    (-40.0, -40.0, -0.9 * 40 + 0.004 * 1600),
])
def test_pair_rule_in_closed_form(dvn, dvp, expected):
    assert bridge.pair_change(along_closed_form, dvn, dvp) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_interpolation_on_a_knot_and_a_reduced_point():
    found = shifted()
    assert found.change("cell_rise", 0.1, 0.01, 40.0, 0.0) == pytest.approx(SCALE["n"][1][1] * 3.0 / 1000, rel=1e-12)
    assert found.change("cell_rise", 0.4, 0.05, 0.0, -20.0) == pytest.approx(-SCALE["p"][2][2] * 3.0 / 1000,
                                                                            rel=1e-12)


@pytest.mark.parametrize("point, wording", [
    ((0.2, 0.02, 65.0, 0.0), r"dVn 65 mV lies 5 mV above"),
    ((0.2, 0.02, 0.0, -41.0), r"dVp -41 mV lies 1 mV below"),
    ((0.5, 0.02, 0.0, 0.0), r"slew 0\.5 ns lies 0\.1 ns above"),
    ((0.2, 0.0005, 0.0, 0.0), r"load 0\.0005 pF lies 0\.0005 pF below"),
    ((0.2, 0.02, math.nan, 0.0), r"dVn is nan"),
])
def test_outside_the_knots_or_the_table_fails_and_says_how_far(point, wording):
    with pytest.raises(bridge.BridgeError, match=wording):
        shifted().value("cell_rise", *point)


def test_garbled_bridge_entries_fail():
    nominal, bridged = made_up()
    bridged["changes"]["p"]["cell_rise"] = bridged["changes"]["p"]["cell_rise"][:5]
    with pytest.raises(bridge.BridgeError, match="shape"):
        bridge.Shifted("made-up", nominal, bridged, bridge.KNOTS_MV)

    nominal, bridged = made_up()
    bridged["changes"]["n"]["cell_fall"][2][1][1] = math.nan
    with pytest.raises(bridge.BridgeError, match="not all finite"):
        bridge.Shifted("made-up", nominal, bridged, bridge.KNOTS_MV)

    nominal, bridged = made_up()
    bridged["index_1"] = [0.01, 0.1, 0.3]
    with pytest.raises(bridge.BridgeError, match="does not span"):
        bridge.Shifted("made-up", nominal, bridged, bridge.KNOTS_MV)

    nominal, bridged = made_up()
    del bridged["changes"][bridge.DIAGONAL]
    with pytest.raises(bridge.BridgeError, match="no both cell_rise changes"):
        bridge.Shifted("made-up", nominal, bridged, bridge.KNOTS_MV)

    nominal, bridged = made_up()
    with pytest.raises(bridge.BridgeError, match="do not rise"):
        bridge.Shifted("made-up", nominal, bridged, [-40.0, -20.0, 0.0, 40.0, 20.0, 60.0])


# gates

def test_change_of_zero_double_or_wrong_sign_fails():
    direct, change = 200.0, 10.0
    assert bridge.judge(direct, direct, change, change)["passed"]
    for wrong in (0.0, 2 * change, -change):
        row = bridge.judge(direct, direct - change + wrong, change, wrong)
        assert not row["passed"], f"an interpolated change of {wrong} ps passed against {change} ps"


@pytest.mark.parametrize("direct, inside, past", [
    (100.0, 104.99, 105.01),   # 5% of 100 ps is larger than 2 ps
    (100.0, 95.01, 94.99),
    (20.0, 21.99, 22.01),      # 2 ps is larger than 5% of 20 ps
    (20.0, 18.01, 17.99),
])
def test_delay_bound(direct, inside, past):
    assert bridge.judge(direct, inside, 1.0, 1.0)["passed"]
    assert not bridge.judge(direct, past, 1.0, 1.0)["passed"]


@pytest.mark.parametrize("change, inside, past", [
    (40.0, 41.99, 42.01),      # 5% of 40 ps is larger than 0.5 ps
    (40.0, 38.01, 37.99),
    (4.0, 4.49, 4.51),         # 0.5 ps is larger than 5% of 4 ps
    (-4.0, -3.51, -3.49),
])
def test_change_bound(change, inside, past):
    assert bridge.judge(300.0, 300.0, change, inside)["passed"]
    assert not bridge.judge(300.0, 300.0, change, past)["passed"]


@pytest.mark.parametrize("figures", [(math.nan, 1.0, 1.0, 1.0), (1.0, None, 1.0, 1.0), (1.0, 1.0, "1", 1.0),
                                     (1.0, 1.0, 1.0, math.inf)])
def test_garbled_gate_figures_fail(figures):
    with pytest.raises(bridge.BridgeError, match="not a finite number"):
        bridge.judge(*figures)


def test_only_delay_misses_count():
    rows = [dict(bridge.judge(100.0, 120.0, 5.0, 5.0), table=name) for name in bridge.TABLES]
    assert [row["table"] for row in bridge.misses(rows)] == ["cell_rise", "cell_fall"]


def test_library_change_only_where_both_tables_hold_the_point():
    nominal, bridged = made_up()
    entry = {"cell": "made_up", "arcs": [bridged]}
    found = {("A", "Y", "combinational"): bridge.Shifted("made-up", nominal, bridged, bridge.KNOTS_MV)}
    library = dict(nominal, index_1=[0.01, 0.05, 0.4])
    for name in bridge.TABLES:
        library[name] = [[found[("A", "Y", "combinational")].value(name, s, c, 30.0, 30.0) for c in NOMINAL_LOADS]
                         for s in library["index_1"]]
    record = {"cell": "made_up", "timing": [nominal]}
    rows = bridge.library_rows(entry, found, record, {"cell": "made_up", "timing": [library]})
    assert len(rows) == 3 * 4 * len(bridge.TABLES)
    assert all(row["change_judged"] == (row["slew_ns"] != 0.05) for row in rows)
    assert not bridge.misses(rows)

    library["cell_fall"][2][3] *= 1.06
    missed = bridge.misses(bridge.library_rows(entry, found, record, {"cell": "made_up", "timing": [library]}))
    assert [(row["table"], row["slew_ns"], row["load_pf"]) for row in missed] == [("cell_fall", 0.4, 0.05)]


# reduced grid

def test_change_misses_adds_the_midpoints_that_miss():
    slews, loads = [0.0, 1.0], [0.0, 1.0]

    def grid(function):
        return {name: [[function(s, c) / 1000 for c in loads] for s in slews] for name in bridge.DELAYS}

    def probes(function):
        points = [(0.5, 0.0), (0.5, 1.0), (0.0, 0.5), (1.0, 0.5)]
        return {point: {name: function(*point) / 1000 for name in bridge.DELAYS} for point in points}

    plane = lambda s, c: 10 + 4 * s + 3 * c + 2 * s * c
    assert bridge.change_misses(slews, loads, grid(plane), probes(plane))[:2] == (set(), set())

    # at s = 0.5 the bilinear guess is 14 ps against 12 ps, past 2.5% and 0.25 ps
    bowed = lambda s, c: 10 + 8 * s * s
    assert bridge.change_misses(slews, loads, grid(bowed), probes(bowed))[:2] == ({0.5}, set())

    # 1.4 ps against 1.2 ps misses by 0.2 ps, inside the 0.25 ps floor; 1.6 against 1.3 ps is past it
    small = lambda s, c: 1 + 0.8 * s * s
    assert bridge.change_misses(slews, loads, grid(small), probes(small))[:2] == (set(), set())
    past = lambda s, c: 1 + 1.2 * s * s
    assert bridge.change_misses(slews, loads, grid(past), probes(past))[:2] == ({0.5}, set())

    # 100 ps at both ends and 100 - bow at s = 0.5: a 2.4 ps miss is inside 2.5% of 97.6 ps (2.44 ps),
    # a 2.6 ps miss past 2.5% of 97.4 ps (2.435 ps)
    for bow, added in ((2.4, set()), (2.6, {0.5})):
        curved = lambda s, c, bow=bow: 100 - 4 * bow * (s - s * s)
        assert bridge.change_misses(slews, loads, grid(curved), probes(curved))[:2] == (added, set())

    broken = probes(plane)
    broken[(0.5, 0.0)]["cell_rise"] = math.nan
    with pytest.raises(bridge.BridgeError, match="not finite"):
        bridge.change_misses(slews, loads, grid(plane), broken)


# picks and direction rules

def test_largest_and_smallest_in_both_orders():
    rows = [{"arc": "A->Y", "change_ps": 3.0}, {"arc": "D->Q", "change_ps": -1.0},
            {"arc": "CLK->GCLK", "change_ps": 7.5}]
    for order in (rows, rows[::-1]):
        largest, smallest = bridge.extremes(order, "change_ps")
        assert (largest["arc"], smallest["arc"]) == ("CLK->GCLK", "D->Q")


@pytest.mark.parametrize("rows", [[], [{"change_ps": 1.0}, {"change_ps": math.nan}], [{"change_ps": "2"}], [{}]])
def test_picks_from_missing_or_garbled_rows_fail(rows):
    with pytest.raises(bridge.BridgeError):
        bridge.extremes(rows, "change_ps")


def sign_row(**changes):
    """inv_1's changes at +20 mV (ps), as the bridge found them at 0.053 ns and 3.6 and 181 fF."""
    row = {"cell": INVERTER, "arc": "A->Y", "slew_ns": 0.053, "load_pf": 0.0036, "largest_load_pf": 0.18,
           "n_cell_rise_ps": 0.045, "n_cell_fall_ps": 0.996, "p_cell_rise_ps": 1.579, "p_cell_fall_ps": -0.006,
           "n_cell_rise_largest_ps": -0.040, "n_cell_fall_largest_ps": 13.554,
           "p_cell_rise_largest_ps": 37.869, "p_cell_fall_largest_ps": -0.036}
    row.update(changes)
    return row


def test_direction_rules():
    assert bridge.check_signs(sign_row()) == []

    # a PMOS source turned round: the PMOS axis speeds the cell up
    flipped = sign_row(p_cell_rise_ps=-1.579, p_cell_fall_ps=0.006, p_cell_rise_largest_ps=-37.869,
                       p_cell_fall_largest_ps=0.036)
    reasons = bridge.check_signs(flipped)
    assert len(reasons) == 2 and all("PMOS" in reason for reason in reasons)

    assert bridge.check_signs(sign_row(n_cell_rise_ps=-0.996, n_cell_fall_ps=0.996))


@pytest.mark.parametrize("edge, own, other", [("cell_rise", "p", "n"), ("cell_fall", "n", "p")])
def test_dominant_edge_in_both_orders(edge, own, other):
    high, low = 6.0, 5.0
    assert not bridge.check_signs(sign_row(**{f"{own}_{edge}_largest_ps": high, f"{other}_{edge}_largest_ps": low}))
    assert bridge.check_signs(sign_row(**{f"{own}_{edge}_largest_ps": low, f"{other}_{edge}_largest_ps": high}))


def clear_row(**changes):
    """A fall-only arc (a clear): its rise columns are empty, as in signs.csv."""
    row = sign_row(n_cell_rise_ps="", p_cell_rise_ps="", n_cell_rise_largest_ps="", p_cell_rise_largest_ps="",
                   n_cell_fall_ps=1.5, p_cell_fall_ps=1.0, n_cell_fall_largest_ps=12.0, p_cell_fall_largest_ps=3.0)
    row.update(changes)
    return row


def test_direction_rules_of_a_one_edge_arc():
    assert bridge.check_signs(clear_row()) == []
    # both orders of the falling edge's dominance at the largest load
    assert bridge.check_signs(clear_row(n_cell_fall_largest_ps=3.0, p_cell_fall_largest_ps=12.0))
    # the PMOS axis speeding the only edge up
    [reason] = bridge.check_signs(clear_row(p_cell_fall_ps=-0.2))
    assert "PMOS" in reason and "cell_fall" in reason
    assert bridge.check_signs(clear_row(n_cell_fall_ps="", p_cell_fall_ps=""))


@pytest.mark.parametrize("names, expected", [
    (bridge.TABLES, bridge.TABLES),
    (("cell_fall", "fall_transition"), ("cell_fall", "fall_transition")),
    (("cell_rise", "fall_transition"), ()),
    (("cell_rise", "cell_fall", "rise_transition"), ()),
    ((), ()),
])
def test_arc_tables(names, expected):
    assert bridge.arc_tables(dict.fromkeys(names)) == expected


# files

def test_gate_sources_follow_the_writer(tmp_path):
    written = bridge.bridge_netlist(INVERTER, SOURCE, tmp_path)
    # the NMOS gate sits 40 mV below A and the PMOS gate 20 mV above it, through 10 ohm
    assert bridge.source_commands(SOURCE, written, 40.0, 20.0) == [
        "alter @i.xdut.idvth_x0[dc] = -0.004", "alter @i.xdut.idvth_x1[dc] = 0.002"]
    assert bridge.source_commands(SOURCE, written, 0.0, -40.0) == [
        "alter @i.xdut.idvth_x0[dc] = 0", "alter @i.xdut.idvth_x1[dc] = -0.004"]

    lines = written.read_text().splitlines()
    for element in ("Idvth_X1", "Rdvth_X1"):
        turned = [re.sub(rf"^({element}) (\S+) (\S+)", r"\1 \3 \2", line) for line in lines]
        (tmp_path / "turned.sp").write_text("\n".join(turned) + "\n")
        with pytest.raises(bridge.BridgeError, match=f"{element} is missing or turned"):
            bridge.source_commands(SOURCE, tmp_path / "turned.sp", 40.0, 20.0)
    for element in ("Idvth_X0", "Rdvth_X0"):
        (tmp_path / "missing.sp").write_text("\n".join(line for line in lines if not line.startswith(element)) + "\n")
        with pytest.raises(bridge.BridgeError, match=f"{element} is missing"):
            bridge.source_commands(SOURCE, tmp_path / "missing.sp", 40.0, 20.0)
    (tmp_path / "extra.sp").write_text("\n".join(lines[:-1] + ["Iextra A Y 0", lines[-1]]) + "\n")
    with pytest.raises(bridge.BridgeError, match="sources on no transistor .*iextra"):
        bridge.source_commands(SOURCE, tmp_path / "extra.sp", 40.0, 20.0)


def test_a_missing_record_names_the_cell(tmp_path, capsys):
    with pytest.raises(bridge.BridgeError, match=INVERTER):
        bridge.records([INVERTER], tmp_path, "tt")
    with pytest.raises(bridge.BridgeError, match="sky130_fd_sc_hd__buf_1"):
        bridge.records(["sky130_fd_sc_hd__buf_1"], tmp_path, "tt")
    assert cli.main(["bridge", INVERTER, "--char-dir", str(tmp_path)]) == 1
    assert INVERTER in capsys.readouterr().err


def test_garbled_or_missing_bridge_files_fail(tmp_path):
    with pytest.raises(bridge.BridgeError, match="no bridge"):
        bridge.load_entry(INVERTER, tmp_path)
    (tmp_path / f"{INVERTER}.json").write_text('{"cell": ')
    with pytest.raises(bridge.BridgeError, match="not a bridge record"):
        bridge.load_entry(INVERTER, tmp_path)
    (tmp_path / f"{INVERTER}.json").write_text(json.dumps({"cell": INVERTER, "arcs": [], "knots_mv": [],
                                                           "netlist": str(tmp_path / "gone.sp"),
                                                           "netlist_sha256": ""}))
    with pytest.raises(bridge.BridgeError, match="missing or has changed"):
        bridge.load_entry(INVERTER, tmp_path)
    with pytest.raises(bridge.BridgeError, match="run kavth bridge first"):
        bridge.write_report(tmp_path / "bridge.md", tmp_path)


# in ngspice

# the kit's third index points of inv_1, and its largest load
SLEW, LOAD, LARGEST = 0.0531329, 0.00356533, 0.181284
POINTS = [(SLEW * NS, LOAD * PF), (SLEW * NS, LARGEST * PF)]
STATES = [(0.0, 0.0), (20.0, 0.0), (0.0, 20.0), (40.0, 0.0), (0.0, 40.0), (40.0, 20.0)]
ALTERED = (40.0, 20.0)

# the alter and the written netlist are the same circuit, so only the solver's own noise is left
SAME_CIRCUIT_PS = 0.01
# the batch deck runs reltol 1e-4 and a 1 ps step; a factor of 2 on either change is far outside
BATCH_SHARE, BATCH_FLOOR_PS = 0.05, 0.1


def bridge_states(session, setup, source, written, states, points):
    """Every state on one loaded bridge circuit, each by alter of every gate source."""
    return {state: bridge.knot_job(session, setup, bridge.source_commands(source, written, *state), asdict(ARC),
                                   points)
            for state in states}


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bridge")
    written = bridge.bridge_netlist(INVERTER, SOURCE, folder).resolve()
    direct = write_shifted(SOURCE, folder / "direct.sp", *ALTERED).resolve()
    cache = folder / "cache"
    jobs = [(bridge_states, (characterise.setup_for(INVERTER, "bridge", written, cache), str(SOURCE.resolve()),
                             str(written), STATES, POINTS)),
            (bridge.knot_job, (characterise.setup_for(INVERTER, "direct", direct, cache), [], asdict(ARC),
                               POINTS[:1]))]
    (states, state_stats), (written_values, _) = pool.run_jobs(jobs, run_root=str(folder / "run"))
    assert state_stats["parses"] == 1, "the bridge circuit was loaded more than once"
    return {"states": states, "direct": written_values[0], "folder": folder}


def test_alter_moves_the_device_as_a_written_netlist(inverter):
    altered, nominal = inverter["states"][ALTERED][0], inverter["states"][(0.0, 0.0)][0]
    for name in bridge.TABLES:
        assert altered[name] == pytest.approx(inverter["direct"][name], abs=SAME_CIRCUIT_PS * PS), name
    for name in bridge.DELAYS:
        assert abs(altered[name] - nominal[name]) > 1 * PS, f"{name} hardly moved, so the sources do not act"


def test_directions_of_inv_1(inverter):
    states = inverter["states"]
    row = {"slew_ns": SLEW, "load_pf": LOAD, "largest_load_pf": LARGEST}
    for axis, state in (("n", (20.0, 0.0)), ("p", (0.0, 20.0))):
        for name in bridge.DELAYS:
            for position, suffix in ((0, ""), (1, "_largest")):
                change = states[state][position][name] - states[(0.0, 0.0)][position][name]
                row[f"{axis}_{name}{suffix}_ps"] = change / PS
    assert bridge.check_signs(row) == []


def shifted_by_hand(name, kind, shift_mv):
    """inv_1 as extracted, renamed, with the gate of its one `kind` transistor behind a source
    written here: an NMOS gate sits the shift below A and a PMOS gate the shift above it."""
    netlist = read_netlist(SOURCE)
    lines = [f".subckt {name} {' '.join(netlist.ports)}"]
    moved = 0
    for card in netlist.cards:
        if isinstance(card, Transistor) and f"{kind}fet" in card.model:
            inner = f"{card.gate}_inner"
            lines.append(card.text().replace(f" {card.gate} ", f" {inner} ", 1))
            plus, minus = (card.gate, inner) if kind == "n" else (inner, card.gate)
            lines.append(f"vshift {plus} {minus} {shift_mv / 1000:g}")
            moved += 1
        else:
            lines.append(card.text())
    assert moved == 1
    return "\n".join(lines + [f".ends {name}"])


def test_against_batch_deck(inverter):
    thresholds = characterise.setup_for(INVERTER, "bridge", SOURCE, inverter["folder"] / "cache")["thresholds"]
    initial, edges, stop, _, _ = recipes.combinational(ARC, ["A"], SLEW * NS, LOAD * PF, thresholds)
    values = batch(inverter["folder"], "bridge_inverter", netlist=SOURCE,
                   shifted=shifted_by_hand("inv_1_dvn", "n", 40.0) + "\n" + shifted_by_hand("inv_1_dvp", "p", 40.0),
                   a=ramps(initial["A"], [(edge.time, edge.level, edge.slew) for edge in edges]),
                   load=f"{LOAD * PF:.6g}", stop=f"{stop + 10 * PS:.9g}", max_step="1p")

    states = inverter["states"]
    for axis, state in (("dvn", (40.0, 0.0)), ("dvp", (0.0, 40.0))):
        for edge in ("rise", "fall"):
            theirs = (values[f"{axis}_{edge}"] - values[f"nominal_{edge}"]) / PS
            ours = (states[state][0][f"cell_{edge}"] - states[(0.0, 0.0)][0][f"cell_{edge}"]) / PS
            bound = max(BATCH_SHARE * abs(theirs), BATCH_FLOOR_PS)
            assert abs(ours - theirs) <= bound, f"{axis} {edge}: bridge {ours:+.3f} ps, batch deck {theirs:+.3f} ps"
