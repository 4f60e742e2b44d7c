"""Committed constraint tables against kavth's own search between their index points."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kavth.cell import characterise, kitindex, measure
from kavth.spice import pool

ROOT = Path(__file__).parent.parent
NOMINAL = ROOT / "liberty" / "kavth_sc_hd__tt_025C_1v80.lib"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"

NS = 1e-9
PS = 1e-12

# the specification's bound against direct transistor-level runs
BOUND_SHARE = 0.05
BOUND_FLOOR = 2 * PS

# (cell, pin, timing_type, table, clock slew in ns, data slew in ns or None for a pulse width); each sat
# 8 to 21 ps off when the tables held the kit's three slews only
POINTS = {
    "dfrtp_1 D setup, CLK between": ("sky130_fd_sc_hd__dfrtp_1", "D", "setup_rising", "rise_constraint", 0.25, 0.01),
    "dlxtp_1 D hold, GATE between": ("sky130_fd_sc_hd__dlxtp_1", "D", "hold_falling", "rise_constraint", 0.25, 0.01),
    "dlclkp_2 GATE setup, both between": ("sky130_fd_sc_hd__dlclkp_2", "GATE", "setup_rising", "fall_constraint",
                                          0.25, 0.25),
    "dfrtp_1 CLK high pulse, last interval": ("sky130_fd_sc_hd__dfrtp_1", "CLK", "min_pulse_width",
                                              "rise_constraint", 0.9, None),
}


def committed_table(cell, pin, timing_type, table):
    """index_1, index_2 (None for one index) and values of a table of the committed nominal library."""
    library = parse_liberty(NOMINAL.read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin_group = next(found for found in group.get_groups("pin") if found.args[0] == pin)
    timing = next(found for found in pin_group.get_groups("timing") if found["timing_type"] == timing_type)
    values = timing.get_group(table)
    index_1 = values.get_array("index_1").ravel().tolist()
    if timing_type == "min_pulse_width":
        return index_1, None, values.get_array("values").ravel().tolist()
    return index_1, values.get_array("index_2").ravel().tolist(), values.get_array("values").tolist()


def constraint_load(cell):
    """The output load of kavth's constraint searches: the second load of the cell's first delay table."""
    arc = characterise.ARCS[cell][0]
    return kitindex.index(cell, arc.pin, arc.related_pin, arc.timing_type, "cell_rise")[1][1] * 1e-12


def search_at(session, setup, pin, timing_type, table, point, load):
    """kavth's value of one table entry: the worst of its searches, as characterise writes it."""
    bench = characterise._bench(session, setup)
    [check] = [check for check in characterise.CHECKS[setup["cell"]]
               if (check.pin, check.timing_type) == (pin, timing_type) and table in check.tables]
    clock, data = point
    data = characterise.PULSE_DATA_SLEW if data is None else data * NS
    values = [characterise.search(bench, check, level, clock * NS, data, load, stored=stored)["value"]
              for name, level, stored, _ in characterise.search_entries(check, [point]) if name == table]
    return measure.worst(values)


@pytest.mark.parametrize("cell, pin, timing_type, table, clock, data", POINTS.values(), ids=POINTS.keys())
def test_committed_table_between_its_points(cell, pin, timing_type, table, clock, data, tmp_path):
    index_1, index_2, values = committed_table(cell, pin, timing_type, table)
    assert clock not in index_1 or data not in (index_2 or [None]), "the point sits on the table's grid"
    interpolated = characterise.interpolate(index_1, index_2, values, clock, data) * NS

    setup = characterise.setup_for(cell, "tt", EXTRACTED / f"{cell}.spice", tmp_path / "cache")
    [(direct, _)] = pool.run_jobs([(search_at, (setup, pin, timing_type, table, (clock, data),
                                                constraint_load(cell)))], run_root=str(tmp_path / "run"))
    assert abs(interpolated - direct) <= max(BOUND_SHARE * abs(direct), BOUND_FLOOR), (
        f"{cell} {pin} {timing_type} {table} at {clock} ns, {data} ns: table {interpolated / PS:.2f} ps, "
        f"search {direct / PS:.2f} ps")
