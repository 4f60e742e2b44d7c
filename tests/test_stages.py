import json
import shutil
from pathlib import Path

import pytest

from kavth import cli, plan
from kavth.plans import scenarios as scenario
from kavth.cell import characterise, liberty
from kavth.cell.header import HeaderError, read_thresholds
from kavth.device import sweep, sweep_plan

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
INVERTER = "sky130_fd_sc_hd__inv_1"


# scenarios

def test_unknown_scenario_is_named():
    with pytest.raises(scenario.ScenarioError, match="tt_dvth_p03"):
        scenario.definition("tt_dvth_p03")


def test_unknown_scenario_stops_the_stage(capsys):
    assert cli.main(["characterise", INVERTER, "--scenario", "tt_dvth_p03"]) == 1
    assert "no scenario named 'tt_dvth_p03'" in capsys.readouterr().err


def test_nominal_scenario_uses_the_extracted_netlist():
    assert scenario.netlist("tt", INVERTER) == Path("build/extracted") / f"{INVERTER}.spice"


@pytest.mark.parametrize("text, says", [
    ('[scenario.tt]\ncorner = "tt"\nfrom = "nominal"\n', "unknown key 'from'"),
    ('[scenario.tt]\ncorner = "tt"\nform = "sideways"\n', "form must be one of"),
    ('[scenario.tt]\ncorner = 25\nform = "nominal"\n', "corner must be str"),
    ('[scenario.tt\ncorner = "tt"\n', "not TOML"),
], ids=["misspelt key", "unknown form", "not a string", "garbled"])
def test_garbled_scenario_file(tmp_path, text, says):
    path = tmp_path / "scenarios.toml"
    path.write_text(text)
    with pytest.raises(plan.PlanError, match=says):
        scenario.definition("tt", path)


# plans

@pytest.mark.parametrize("old, new, says", [
    ("vdd = 1.8", "vdd = \"1.8\"", r"\[corner.tt\] vdd must be number"),
    ("kit_liberty =", "kit_libery =", r"\[corner.tt\] has an unknown key 'kit_libery'"),
    ('inputs = ["A"]', 'inputs = ["A", "B"]', r"\[cell.sky130_fd_sc_hd__inv_1\] pins \['B'\]"),
    ('function = "!A"', 'funtion = "!A"', r"\[cell.sky130_fd_sc_hd__inv_1.outputs.Y\] has an unknown key 'funtion'"),
], ids=["not a number", "misspelt key", "pin not a port", "misspelt output key"])
def test_garbled_cell_plan(tmp_path, old, new, says):
    text = characterise.PLAN.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plan.PlanError, match=f"{path}: {says}"):
        characterise.load_plan(path)


@pytest.mark.parametrize("old, new, says", [
    ("vgs_step = 0.001", "vgs_step = \"1m\"", r"\[sweep\] vgs_step must be number"),
    ("vds_train =", "vds_trian =", r"\[bias\] has an unknown key 'vds_trian'"),
    ('ci_w = [0.446, 0.879]\n', "", r"\[flavour.nfet_01v8_lvt\] has no ci_w"),
], ids=["not a number", "misspelt key", "missing key"])
def test_garbled_sweep_plan(tmp_path, old, new, says):
    text = sweep_plan.PLAN.read_text()
    assert old in text
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plan.PlanError, match=f"{path}: {says}"):
        sweep.load_plan(path)


def test_missing_plan_and_header(tmp_path):
    with pytest.raises(plan.PlanError, match="no such file"):
        sweep.load_plan(tmp_path / "sky130.toml")
    with pytest.raises(HeaderError, match="no such file"):
        read_thresholds(tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib")


# records and the Liberty writer

def record_for(tmp_path, netlist_text=None):
    netlist = tmp_path / f"{INVERTER}.spice"
    shutil.copy(EXTRACTED / f"{INVERTER}.spice", netlist)
    record = json.loads((CASES / "char_inv_1.json").read_text())
    record.update(scenario="tt", netlist=str(netlist), netlist_sha256=characterise.netlist_hash(netlist))
    path = tmp_path / "tt" / f"{INVERTER}.json"
    path.parent.mkdir()
    path.write_text(json.dumps(record))
    return path, netlist


def test_record_of_an_unchanged_netlist_loads(tmp_path):
    path, _ = record_for(tmp_path)
    assert characterise.load_record(path, INVERTER, "tt")["cell"] == INVERTER


def test_record_of_a_changed_netlist_is_refused(tmp_path):
    path, netlist = record_for(tmp_path)
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=0.64"))
    with pytest.raises(characterise.CharacteriseError, match="has changed since the record was made"):
        characterise.load_record(path, INVERTER, "tt")


@pytest.mark.parametrize("change, says", [
    (lambda record: record.pop("netlist_sha256"), "has no netlist_sha256"),
    (lambda record: record.update(scenario="tt_dvth_p03"), "not sky130_fd_sc_hd__inv_1 at tt"),
    (lambda record: record.update(netlist="nokit/missing.spice"), "no longer exists"),
], ids=["no hash", "other scenario", "netlist gone"])
def test_record_that_does_not_fit_is_refused(tmp_path, change, says):
    path, _ = record_for(tmp_path)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.load_record(path, INVERTER, "tt")


def test_garbled_record_is_refused(tmp_path):
    path, _ = record_for(tmp_path)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_1", ')
    with pytest.raises(characterise.CharacteriseError, match="not a characterisation record"):
        characterise.load_record(path, INVERTER, "tt")


def test_empty_cell_list_writes_nothing(tmp_path):
    out = tmp_path / "empty.lib"
    with pytest.raises(ValueError, match="no cells"):
        liberty.write_library(out, "empty", {"name": "tt", "process": 1, "vdd": 1.8, "temp": 25}, {}, [])
    assert not out.exists()
    with pytest.raises(cli.StageError, match="no cells"):
        cli.write_liberty([], "tt", tmp_path, out)


def test_failed_write_keeps_the_old_library(tmp_path):
    out = tmp_path / "kept.lib"
    out.write_text("library (kept) { }\n")
    broken = json.loads((CASES / "char_inv_1.json").read_text())
    broken["timing"][0]["cell_rise"][0][0] = float("nan")
    info = dict(characterise.load_plan()["cell"][INVERTER], name=INVERTER, area=1.25)
    with pytest.raises(ValueError, match="not finite"):
        liberty.write_library(out, "kept", {"name": "tt", "process": 1, "vdd": 1.8, "temp": 25},
                              {key: 50.0 for key in liberty.THRESHOLDS}, [(info, broken)])
    assert out.read_text() == "library (kept) { }\n"
    assert list(tmp_path.glob("*.part")) == []
