"""Committed constraint tables against kavth's own search between their index points."""

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kavth.cell import characterise, kitindex
from kavth.spice import pool

ROOT = Path(__file__).parent.parent
NOMINAL = ROOT / "liberty" / "kavth_sc_hd__tt_025C_1v80.lib"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"

RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
NS = 1e-9
PS = 1e-12

# the specification's bound against direct transistor-level runs
BOUND_SHARE = 0.05
BOUND_FLOOR = 2 * PS

# CLK halfway between the kit's first two slews, D on its first
CLOCK_SLEW, DATA_SLEW = 0.25, 0.01


def committed_table(cell, pin, related_pin, timing_type, table):
    library = parse_liberty(NOMINAL.read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin_group = next(found for found in group.get_groups("pin") if found.args[0] == pin)
    timing = next(found for found in pin_group.get_groups("timing")
                  if found["related_pin"] == related_pin and found["timing_type"] == timing_type)
    values = timing.get_group(table)
    return [values.get_array(name).ravel().tolist() if name != "values" else values.get_array(name).tolist()
            for name in ("index_1", "index_2", "values")]


def constraint_load(cell):
    """The output load of kavth's constraint searches: the second load of the cell's first delay table."""
    arc = characterise.ARCS[cell][0]
    return kitindex.index(cell, arc.pin, arc.related_pin, arc.timing_type, "cell_rise")[1][1] * 1e-12


def setup_search(session, setup, load):
    bench = characterise._bench(session, setup)
    check = next(check for check in characterise.CHECKS[RESET_FLOP]
                 if (check.pin, check.timing_type) == ("D", "setup_rising"))
    return characterise.search(bench, check, characterise.LEVELS["rise_constraint"], CLOCK_SLEW * NS,
                               DATA_SLEW * NS, load)


@pytest.mark.xfail(strict=True, reason="pending arc:sky130_fd_sc_hd__dfrtp_1/tt/CLK->D/setup_rising: the committed "
                   "table interpolates 40.0 ps where the search finds 19.2 ps")
def test_reset_flop_setup_between_clock_slews(tmp_path):
    index_1, index_2, values = committed_table(RESET_FLOP, "D", "CLK", "setup_rising", "rise_constraint")
    assert CLOCK_SLEW not in index_1 and index_1[0] < CLOCK_SLEW < index_1[-1]
    table = characterise.bilinear(index_1, index_2, values, CLOCK_SLEW, DATA_SLEW) * NS

    setup = characterise.setup_for(RESET_FLOP, "tt", EXTRACTED / f"{RESET_FLOP}.spice", tmp_path / "cache")
    [(found, _)] = pool.run_jobs([(setup_search, (setup, constraint_load(RESET_FLOP)))],
                                 run_root=str(tmp_path / "run"))
    direct = found["value"]
    assert abs(table - direct) <= max(BOUND_SHARE * abs(direct), BOUND_FLOOR), (
        f"D setup_rising rise at CLK {CLOCK_SLEW} ns, D {DATA_SLEW} ns: table {table / PS:.2f} ps, "
        f"search {direct / PS:.2f} ps")
