"""The cell plan against the cells' own netlists."""

import tomllib
from pathlib import Path

import pytest

from kavth import plan
from kavth.cell import characterise

ROOT = Path(__file__).parent.parent
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
FLOP = "sky130_fd_sc_hd__dfrtp_1"


def committed():
    return tomllib.loads(characterise.PLAN.read_text())


def write_plan(tmp_path, change):
    found = committed()
    change(found["cell"])
    lines = []
    for name, corner in found["corner"].items():
        lines.append(f"[corner.{name}]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
    for name, entry in found["cell"].items():
        lines += table_lines(f"cell.{name}", entry)
    path = tmp_path / "cells.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def table_lines(section, table):
    lines = [f"[{section}]"]
    nested = []
    for key, value in table.items():
        if isinstance(value, dict):
            nested += table_lines(f"{section}.{key}", value)
        else:
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    return lines + nested


def test_every_cell_matches_its_netlist():
    found = characterise.load_plan()
    assert len(found["cell"]) == 8
    for name, entry in found["cell"].items():
        characterise.check_ports(name, entry, EXTRACTED / f"{name}.spice")


def test_rewritten_plan_loads_as_committed(tmp_path):
    assert characterise.load_plan(write_plan(tmp_path, lambda cells: None))["cell"] == committed()["cell"]


@pytest.mark.parametrize("change, says", [
    (lambda cells: cells[FLOP].update(inputs=["CLK", "D"]), r"ports \['RESET_B'\] are neither inputs nor outputs"),
    (lambda cells: cells[FLOP].update(inputs=["CLK", "D", "RESET_B", "SET_B"]), r"pins \['SET_B'\] are not among"),
    (lambda cells: cells[FLOP]["outputs"]["Q"].update(function="IQ_X"), r"output Q function 'IQ_X' names"),
    (lambda cells: cells[FLOP]["ff"].update(clear="!RESET"), r"ff clear '!RESET' names \['RESET'\]"),
    (lambda cells: cells[FLOP].update(clocks=["CLOCK"]), r"clock CLOCK is not an input"),
    (lambda cells: cells["sky130_fd_sc_hd__sdfxtp_4"]["test_cell"]["signal_types"].update(SCE="scan_enable"),
     r"sdfxtp_4\] test_cell pin SCE has no signal_type 'scan_enable'"),
    (lambda cells: cells["sky130_fd_sc_hd__sdfxtp_4"]["test_cell"]["signal_types"].update(SI="test_scan_in"),
     r"sdfxtp_4\] test_cell pin SI is not a pin"),
], ids=["pin missing from the entry", "pin not a port", "function", "clear", "clock", "signal type", "scan pin"])
def test_plan_that_does_not_fit_fails_naming_the_cell(tmp_path, change, says):
    with pytest.raises(plan.PlanError, match=says) as caught:
        characterise.load_plan(write_plan(tmp_path, change))
    assert "[cell." in str(caught.value)


def test_ports_in_another_order_fail_naming_the_cell(tmp_path):
    entry = dict(committed()["cell"][FLOP], ports=["D", "CLK", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
    with pytest.raises(characterise.CharacteriseError, match=f"{FLOP}: the plan's ports"):
        characterise.check_ports(FLOP, entry, EXTRACTED / f"{FLOP}.spice")


def test_netlist_of_another_cell_fails(tmp_path):
    entry = committed()["cell"][FLOP]
    with pytest.raises(characterise.CharacteriseError, match=f"not {FLOP}"):
        characterise.check_ports(FLOP, entry, EXTRACTED / "sky130_fd_sc_hd__dfxbp_1.spice")


def test_netlist_without_a_subckt_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* nothing here\n")
    with pytest.raises(characterise.CharacteriseError, match="no .subckt line"):
        characterise.check_ports(FLOP, committed()["cell"][FLOP], garbled)


def test_setup_refuses_a_netlist_that_does_not_fit(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match=f"not {FLOP}"):
        characterise.setup_for(FLOP, "tt", EXTRACTED / "sky130_fd_sc_hd__edfxtp_1.spice", tmp_path)
