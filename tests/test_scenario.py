"""Scenarios read against their forms, the shifts and netlists they give, and the layers that read them."""

import ast
import json
import math
import shutil
from pathlib import Path

import pytest

from kavth import cli, plan, scenario
from kavth.cell import bridge, netlist
from kavth.plans import scenarios as plans

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
PACKAGE = Path(scenario.__file__).resolve().parent
CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__and2_1"]

# unequal shifts, so that a polarity mix-up shows
PLAN = """\
[scenario.tt]
corner = "tt"
form = "nominal"

[scenario.tt_mixed]
corner = "tt"
form = "uniform"
dvn_mv = 30
dvp_mv = -20
"""


def write_plan(tmp_path, text=PLAN):
    path = tmp_path / "scenarios.toml"
    path.write_text(text)
    return path


@pytest.fixture
def stage(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in CELLS:
        shutil.copy(EXTRACTED / f"{cell}.spice", extracted)
    return {"extracted_dir": extracted, "out_dir": tmp_path / "netlists", "shifts_dir": tmp_path / "scenarios",
            "path": write_plan(tmp_path)}


# the plan

def test_shifted_scenario_of_the_project():
    entry = plans.definition("tt_dvth_p30")
    assert entry == {"corner": "tt", "form": "uniform", "dvn_mv": 30, "dvp_mv": 30}
    assert plans.nominal_of("tt_dvth_p30") == "tt"
    assert plans.netlist("tt_dvth_p30", "sky130_fd_sc_hd__inv_1") == Path(
        "build/netlists/tt_dvth_p30/sky130_fd_sc_hd__inv_1.sp")


def test_unknown_name_is_named(tmp_path):
    with pytest.raises(scenario.ScenarioError, match=r"no scenario named 'tt_dvth_p03'.*tt, tt_mixed"):
        plans.definition("tt_dvth_p03", write_plan(tmp_path))


@pytest.mark.parametrize("old, new, says", [
    ("dvn_mv = 30", "dvn_vm = 30", r"\[scenario.tt_mixed\] has an unknown key 'dvn_vm'"),
    ("dvn_mv = 30", 'dvn_mv = "30"', r"\[scenario.tt_mixed\] dvn_mv must be number, not '30'"),
    ("dvp_mv = -20", "dvp_mv = true", r"\[scenario.tt_mixed\] dvp_mv must be number, not True"),
    ("dvn_mv = 30", "dvn_mv = nan", r"\[scenario.tt_mixed\] dvn_mv must be a finite number"),
    ('form = "uniform"', 'form = "unifrom"', r"\[scenario.tt_mixed\] form must be one of"),
    ("dvp_mv = -20\n", "", r"\[scenario.tt_mixed\] has no dvp_mv"),
    ('form = "uniform"\n', "", r"\[scenario.tt_mixed\] has no form"),
    ('form = "nominal"', 'form = "nominal"\ndvn_mv = 30', r"\[scenario.tt\] has an unknown key 'dvn_mv'"),
    ("[scenario.tt_mixed]", "[scenario.tt_mixed", "not TOML"),
], ids=["misspelt key", "string", "bool", "nan", "unknown form", "missing key", "no form",
        "key of another form", "garbled"])
def test_garbled_plan_names_file_section_and_key(tmp_path, old, new, says):
    assert old in PLAN
    path = write_plan(tmp_path, PLAN.replace(old, new, 1))
    with pytest.raises(plan.PlanError, match=f"{path}: {says}" if says != "not TOML" else says):
        plans.definition("tt", path)


# the netlists stage

def test_every_transistor_gets_its_polarity_shift(stage):
    record = scenario.write_netlists("tt_mixed", CELLS, **stage)
    found = json.loads(record.read_text())
    assert (found["scenario"], found["form"], sorted(found["cells"])) == ("tt_mixed", "uniform", sorted(CELLS))
    for cell in CELLS:
        original = netlist.read_netlist(stage["extracted_dir"] / f"{cell}.spice")
        shifts = found["cells"][cell]
        assert sorted(shifts) == sorted(card.name for card in original.transistors)
        kinds = set()
        for card in original.transistors:
            kind = "p" if "pfet" in card.model else "n"
            kinds.add(kind)
            assert shifts[card.name] == {"model": card.model, "polarity": kind,
                                         "dv_mv": 30 if kind == "n" else -20}

        # the written netlist's own current sources, read back: a source drives its current into
        # its minus net, which the shift resistor returns to the plus net
        written = netlist.read_netlist(stage["out_dir"] / "tt_mixed" / f"{cell}.sp")
        sources = {card.name: card for card in written.currents}
        for card in written.transistors:
            source = sources[f"Idvth_{card.name}"]
            volts = source.amps * netlist.SHIFT_OHMS
            inner_minus_outer = volts if source.minus == card.gate else -volts
            needed = -0.030 if shifts[card.name]["polarity"] == "n" else -0.020
            assert inner_minus_outer == pytest.approx(needed)
        assert kinds == {"n", "p"}


def test_refused_netlist_is_never_left(stage, monkeypatch):
    target = stage["out_dir"] / "tt_mixed" / f"{CELLS[1]}.sp"
    target.parent.mkdir(parents=True)
    target.write_text("* an older netlist\n")
    record = stage["shifts_dir"] / "tt_mixed.json"
    record.parent.mkdir(parents=True)
    record.write_text("{}")

    def refuse(source, target, dvn_mv=None, dvp_mv=None, by_instance=None):
        if CELLS[1] in str(source):
            raise netlist.NetlistError(f"{target} is not {source} shifted")

    monkeypatch.setattr(netlist, "compare", refuse)
    with pytest.raises(scenario.ScenarioError, match=f"netlists tt_mixed: {CELLS[1]}: .* is not .* shifted"):
        scenario.write_netlists("tt_mixed", CELLS, **stage)
    assert not target.exists()
    assert not record.exists()
    assert list(target.parent.glob("*.part")) == []


def test_netlist_the_writer_refuses_is_never_left(stage):
    source = stage["extracted_dir"] / f"{CELLS[1]}.spice"
    source.write_text(source.read_text().replace("w=0.42 l=0.15", "w=0.42 l=0.15 m=2", 1))
    with pytest.raises(scenario.ScenarioError, match="has m="):
        scenario.write_netlists("tt_mixed", CELLS, **stage)
    assert not (stage["out_dir"] / "tt_mixed" / f"{CELLS[1]}.sp").exists()
    assert not (stage["shifts_dir"] / "tt_mixed.json").exists()


def test_missing_extracted_netlist_is_named(stage):
    (stage["extracted_dir"] / f"{CELLS[0]}.spice").unlink()
    with pytest.raises(scenario.ScenarioError, match=f"no extracted netlist for {CELLS[0]}"):
        scenario.write_netlists("tt_mixed", CELLS, **stage)


def test_nominal_scenario_has_no_netlists(stage):
    with pytest.raises(scenario.ScenarioError, match="nominal, so it shifts no transistor"):
        scenario.write_netlists("tt", CELLS, **stage)
    assert not stage["out_dir"].exists()


def test_netlists_stage_refuses_nominal_and_unknown(capsys):
    assert cli.main(["netlists", "--scenario", "tt"]) == 1
    assert "scenario tt is nominal" in capsys.readouterr().err
    assert cli.main(["netlists", "--scenario", "tt_dvth_p03"]) == 1
    assert "no scenario named 'tt_dvth_p03'" in capsys.readouterr().err


# layering

def _imports(path):
    found = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.append(node.module)
            found += [f"{node.module}.{alias.name}" for alias in node.names]
    return found


def test_device_imports_nothing_from_cell():
    sources = sorted((PACKAGE / "device").glob("*.py"))
    assert sources
    for path in sources:
        crossing = [name for name in _imports(path) if name == "kavth.cell" or name.startswith("kavth.cell.")]
        assert not crossing, f"{path.name} imports {crossing}"


def test_shift_convention_imports_no_sweep_at_load():
    # sweep takes its polarity from shift, so shift may import it inside a function only
    tree = ast.parse((PACKAGE / "device" / "shift.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names += [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
    assert "kavth.device.sweep" not in names


def test_cell_reads_scenarios_from_the_plans_reader():
    for name in ("characterise.py", "bridge.py"):
        found = _imports(PACKAGE / "cell" / name)
        assert "kavth.plans.scenarios" in found and "kavth.scenario" not in found, name


# the per-instance netlist writer

INVERTER = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"


def test_per_instance_writer_gives_each_its_own_offset(tmp_path):
    # X0 is the NMOS, X1 the PMOS; unequal values of both signs
    target = netlist.write_shifted(INVERTER, tmp_path / "own.sp", by_instance={"X0": 47.5, "X1": -12.0})
    copy = netlist.read_netlist(target)
    currents = {card.name: card.text() for card in copy.currents}
    # the NMOS gate 47.5 mV below A, the PMOS gate 12 mV below A, which lowers its abs(Vth)
    assert currents == {"Idvth_X0": "Idvth_X0 A A__dvth_X0 -0.00475", "Idvth_X1": "Idvth_X1 A A__dvth_X1 -0.0012"}
    assert target.read_text().splitlines()[0].endswith("with each transistor's own dV")
    netlist.compare(INVERTER, target, by_instance={"X0": 47.5, "X1": -12.0})
    with pytest.raises(netlist.NetlistError, match=r"X0 \(NMOS\): Idvth_X0 puts the gate at external -47.5 mV, its "
                                                   r"own dV = -12 mV needs external \+12 mV"):
        netlist.compare(INVERTER, target, by_instance={"X0": -12.0, "X1": 47.5})
    with pytest.raises(netlist.NetlistError, match=r"shifted by dVn = \+47.5 mV, dVp = \+0 mV"):
        netlist.compare(INVERTER, target, 47.5, 0.0)


@pytest.mark.parametrize("shift, says", [
    ({"X0": 47.5}, "no dV for X1"),
    ({"X0": 47.5, "X1": 0.0, "X9": 1.0}, "a dV for X9, which is no transistor there"),
    ({"X0": math.nan, "X1": 0.0}, "shift of nan mV"),
], ids=["missing instance", "extra instance", "nan"])
def test_per_instance_writer_refuses_an_incomplete_shift(tmp_path, shift, says):
    with pytest.raises(netlist.NetlistError, match=says):
        netlist.write_shifted(INVERTER, tmp_path / "never.sp", by_instance=shift)
    assert not (tmp_path / "never.sp").exists()
    with pytest.raises(netlist.NetlistError, match="either"):
        netlist.write_shifted(INVERTER, tmp_path / "never.sp", 30.0, 30.0, by_instance={"X0": 1.0, "X1": 1.0})


def test_bridge_sources_take_each_instance_dv(tmp_path):
    written = bridge.bridge_netlist("sky130_fd_sc_hd__inv_1", INVERTER, tmp_path)
    assert bridge.source_commands(INVERTER, written, by_instance={"X0": 47.5, "X1": 0.0}) == [
        "alter @i.xdut.idvth_x0[dc] = -0.00475", "alter @i.xdut.idvth_x1[dc] = 0"]
    with pytest.raises(netlist.NetlistError, match="no dV for X1"):
        bridge.source_commands(INVERTER, written, by_instance={"X0": 47.5})
