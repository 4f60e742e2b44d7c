"""The register bank mapped by Yosys and timed by OpenSTA, and the checks on both (kavth.mapping)."""

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kavth import mapping

NOMINAL = Path("liberty/kavth_sc_hd__tt_025C_1v80.lib")
FOREIGN = Path("tests/cases/foreign_cell_bank.v")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("mapping")
    return mapping.map_library("tt", NOMINAL, out), out / "tt"


@pytest.fixture(scope="module")
def cells():
    return mapping.library_cells(NOMINAL)


def copy_netlist(folder, tmp_path):
    for name in ("mapped.json", "mapped.v"):
        shutil.copy(folder / name, tmp_path / name)
    return tmp_path / "mapped.json", tmp_path / "mapped.v"


# the real run

def test_bank_maps_onto_the_nominal_library(mapped):
    record, _ = mapped
    for cell, count in mapping.EXPECTED.items():
        assert record["cells"][cell] == count
    assert set(record["cells"]) <= set(mapping.EXPECTED) | {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_1"}
    assert record["function_values"] == 1 << 16
    assert record["timing"]["worst_slack_ns"]["max"] > 0 and record["timing"]["worst_slack_ns"]["min"] > 0


def bilinear(table, slew, load):
    index_1 = table.get_array("index_1")[0]
    index_2 = table.get_array("index_2")[0]
    values = table.get_array("values")
    i = np.searchsorted(index_1, slew) - 1
    j = np.searchsorted(index_2, load) - 1
    x = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    y = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
            + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])


def test_output_arrival_against_the_table_by_hand(mapped):
    # enable_bank[0] is edfxtp_1's Q, clocked straight from clk with a 0.1 ns edge, so its arrival is the
    # later of CLK to Q rise and fall at 0.1 ns and a load of the port's 5 fF plus the input pins that Q
    # drives in the status logic, each edge with its own pin capacitance
    from liberty.parser import parse_liberty

    library = {group.args[0]: group for group in parse_liberty(NOMINAL.read_text()).get_groups("cell")}

    def pin(cell, name):
        return next(group for group in library[cell].get_groups("pin") if group.args[0] == name)

    record, folder = mapped
    module = json.loads((folder / "mapped.json").read_text())["modules"]["register_bank"]
    net = module["netnames"]["enable_bank"]["bits"][0]
    fanout = [(cell["type"], name) for cell in module["cells"].values() for name, bits in cell["connections"].items()
              if bits == [net] and cell["port_directions"][name] == "input"]
    assert fanout
    timing = next(group for group in pin("sky130_fd_sc_hd__edfxtp_1", "Q").get_groups("timing")
                  if group["related_pin"] == "CLK")
    interpolated = []
    for table, capacitance in (("cell_rise", "rise_capacitance"), ("cell_fall", "fall_capacitance")):
        load = 0.005 + sum(float(pin(cell, name)[capacitance]) for cell, name in fanout)
        interpolated.append(bilinear(timing.get_group(table), 0.1, load))
    assert record["timing"]["arrival_ns"]["enable_bank[0]"] == pytest.approx(max(interpolated), abs=1e-5)


def test_a_cell_from_outside_the_library_fails(tmp_path, monkeypatch):
    # the same bank with one nand2_1 of the kit, which the written library does not hold
    monkeypatch.setattr(mapping, "DESIGN", FOREIGN)
    with pytest.raises(mapping.MappingError, match="sky130_fd_sc_hd__nand2_1, a cell from outside the library"):
        mapping.map_library("tt", NOMINAL, tmp_path)


def test_missing_library_or_tool_fails(tmp_path, monkeypatch):
    with pytest.raises(mapping.MappingError, match="no library at"):
        mapping.map_library("tt", tmp_path / "none.lib", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_library("tt", NOMINAL, tmp_path)


def test_a_tool_that_hangs_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="timed out"):
        mapping.run_tool(["sleep", "5"], {}, tmp_path / "log.txt", timeout=0.2)


# the netlist check

def test_unmapped_flop_fails(mapped, cells, tmp_path):
    netlist, verilog = copy_netlist(mapped[1], tmp_path)
    data = json.loads(netlist.read_text())
    flop = next(cell for cell in data["modules"]["register_bank"]["cells"].values()
                if cell["type"] == "sky130_fd_sc_hd__dfrtp_1")
    flop["type"] = "$_DFF_PN0_"
    netlist.write_text(json.dumps(data))
    with pytest.raises(mapping.MappingError) as error:
        mapping.check_netlist(netlist, verilog, cells)
    assert "1 $_DFF_PN0_ left unmapped" in str(error.value)
    assert "7 sky130_fd_sc_hd__dfrtp_1 where the design holds 8" in str(error.value)


@pytest.mark.parametrize("count", [7, 9])
def test_sequential_count_just_past_the_design_fails(mapped, cells, tmp_path, count):
    netlist, verilog = copy_netlist(mapped[1], tmp_path)
    expected = dict(mapping.EXPECTED, **{"sky130_fd_sc_hd__edfxtp_1": count})
    with pytest.raises(mapping.MappingError, match=f"8 sky130_fd_sc_hd__edfxtp_1 where the design holds {count}"):
        mapping.check_netlist(netlist, verilog, cells, expected=expected)


def test_logic_outside_a_cell_fails(mapped, cells, tmp_path):
    netlist, verilog = copy_netlist(mapped[1], tmp_path)
    text = verilog.read_text()
    verilog.write_text(text.replace("endmodule", "  assign status_next = ~status;\nendmodule"))
    with pytest.raises(mapping.MappingError, match="logic outside a cell"):
        mapping.check_netlist(netlist, verilog, cells)


def test_missing_or_garbled_netlist_fails(mapped, cells, tmp_path):
    netlist, verilog = copy_netlist(mapped[1], tmp_path)
    with pytest.raises(mapping.MappingError, match="no mapped netlist"):
        mapping.check_netlist(tmp_path / "none.json", verilog, cells)
    netlist.write_text(netlist.read_text()[:200])
    with pytest.raises(mapping.MappingError, match="not a Yosys JSON netlist"):
        mapping.check_netlist(netlist, verilog, cells)


# the function check

def test_function_of_another_rule_fails(mapped, cells):
    # bank B all ones in place of all zeros
    def wrong(banks):
        return banks["reset_bank"].all(axis=0) & banks["enable_bank"].all(axis=0)

    with pytest.raises(mapping.MappingError, match="status_next differs from the RTL at"):
        mapping.check_function(mapped[1] / "mapped.json", cells, rule=wrong)


def test_swapped_flop_inputs_fail(mapped, cells, tmp_path):
    netlist, _ = copy_netlist(mapped[1], tmp_path)
    data = json.loads(netlist.read_text())
    flops = [cell for cell in data["modules"]["register_bank"]["cells"].values()
             if cell["type"] == "sky130_fd_sc_hd__dfrtp_1"][:2]
    flops[0]["connections"]["D"], flops[1]["connections"]["D"] = flops[1]["connections"]["D"], flops[0]["connections"]["D"]
    netlist.write_text(json.dumps(data))
    with pytest.raises(mapping.MappingError, match=r"D is not on reset_data\[\d\]"):
        mapping.check_function(netlist, cells)


def test_inverter_dropped_from_the_status_logic_fails(mapped, cells, tmp_path):
    netlist, _ = copy_netlist(mapped[1], tmp_path)
    data = json.loads(netlist.read_text())
    inverter = next(cell for cell in data["modules"]["register_bank"]["cells"].values()
                    if cell["type"] == "sky130_fd_sc_hd__inv_1")
    inverter["type"] = "sky130_fd_sc_hd__and2_1"
    inverter["connections"] = {"A": inverter["connections"]["A"], "B": inverter["connections"]["A"],
                               "X": inverter["connections"]["Y"]}
    netlist.write_text(json.dumps(data))
    with pytest.raises(mapping.MappingError, match="status_next differs from the RTL at 2 of 65536"):
        mapping.check_function(netlist, cells)


# Liberty functions

@pytest.mark.parametrize("function, written", [("!A", "!A"), ("(A&B)", "(A*B)"), ("A B", "(A*B)"),
                                               ("A*B+!C", "((A*B)+!C)"), ("!(A|B) & C", "(!(A+B)*C)")])
def test_liberty_function_in_genlib(function, written):
    assert mapping.genlib_expression(function) == written


@pytest.mark.parametrize("function, message", [("A^B", "no genlib form"), ("A'", "no genlib form"),
                                               ("(A&B", "unbalanced"), ("A&", "operand is missing"),
                                               ("A # B", "cannot read"), ("", "empty")])
def test_garbled_function_fails(function, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.genlib_expression(function)


def test_function_evaluated_by_hand():
    values = {"A": np.array([False, False, True, True]), "B": np.array([False, True, False, True])}
    found = mapping.evaluate(mapping.parse_function("!(A&B) | 0"), values, 4)
    assert found.tolist() == [True, True, True, False]


# log and report checks

END = "End of script. Logfile hash: 0, time: 0.1s\n"


def test_yosys_log_accounts_for_known_lines_only():
    known = next(iter(mapping.ACCOUNTED))
    assert mapping.check_yosys_log(f"{known}\n{END}") == []
    problems = mapping.check_yosys_log(f"Warning: Replacing memory \\mem with list of registers.\n{END}")
    assert problems == ["Yosys printed: Warning: Replacing memory \\mem with list of registers."]
    assert mapping.check_yosys_log("ABC: Error: Mapping has failed.\n") == [
        "Yosys printed: ABC: Error: Mapping has failed.", "the Yosys log has no end of script, so the run stopped early"]


STA_TEXT = """kavth path max a/Q b 8.5
kavth path min c d/D 0.25
kavth arrival status_flop/D 1.2
worst slack max 8.5000
worst slack min 0.2500
kavth done
"""


def test_sta_figures_read():
    figures = mapping.check_sta(STA_TEXT)
    assert figures["worst_slack_ns"] == {"max": 8.5, "min": 0.25}
    assert figures["arrival_ns"] == {"status_flop/D": 1.2}
    assert [path["check"] for path in figures["paths"]] == ["max", "min"]


@pytest.mark.parametrize("change, message", [
    (lambda text: "Warning: mapped.v line 12, module foo not found.\n" + text, "OpenSTA printed: Warning"),
    (lambda text: text.replace("kavth done\n", ""), "did not reach its end"),
    (lambda text: text.replace("worst slack min 0.2500\n", ""), "no worst min slack"),
    (lambda text: text.replace("kavth arrival status_flop/D 1.2", "kavth arrival status_flop/D"), "unparsed line"),
    (lambda text: text.replace("0.25\n", "nan\n"), "is nan"),
])
def test_garbled_sta_output_fails(change, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.check_sta(change(STA_TEXT))


def test_report_names_the_run_and_every_library(mapped, tmp_path):
    record, _ = mapped
    result = {"command": "kavth mapping", "date": "2026-12-23 15:00", "yosys": "0.69", "opensta": "3.1.0",
              "commit": "abc1234", "libraries": [record, dict(record, scenario="tt_dvth_p30")]}
    text = mapping.write_report(result, tmp_path / "mapping.md").read_text()
    assert "Made by `kavth mapping` on 2026-12-23 15:00 with Yosys 0.69 and OpenSTA 3.1.0, at commit abc1234" in text
    assert re.search(r"\| sky130_fd_sc_hd__dfrtp_1 \| 8 \| 8 \|", text)
    assert "Verdict: every library passed (tt, tt_dvth_p30)." in text


def test_report_says_whether_a_library_is_the_committed_one(tmp_path):
    import hashlib

    copy = tmp_path / NOMINAL.name
    copy.write_bytes(NOMINAL.read_bytes())
    entry = {"liberty": str(copy), "scenario": "tt", "sha256": hashlib.sha256(copy.read_bytes()).hexdigest()}
    assert "equal to the committed" in mapping.library_source(entry)
    entry["sha256"] = "0" * 64
    assert "not equal to the committed" in mapping.library_source(entry)
    entry["liberty"] = str(tmp_path / "other.lib")
    assert "no committed library of that name" in mapping.library_source(entry)


def test_stage_without_its_libraries_fails_naming_one(tmp_path):
    import subprocess
    import sys

    done = subprocess.run([sys.executable, "-m", "kavth", "mapping"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 1
    assert done.stderr.splitlines() == [
        "kavth mapping: mapping: no library at build/liberty/kavth_sc_hd__tt_025C_1v80.lib"]
