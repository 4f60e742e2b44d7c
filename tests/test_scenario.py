"""Scenarios read against their forms, the shifts and netlists they give, and the body-bias scenario's card dV and checks."""

import ast
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kavth import cli, pending, plan, scenario
from kavth.cell import bridge, netlist
from kavth.device import fit
from kavth.plans import scenarios as plans

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CARD = Path(__file__).parent / "cases" / "scenario_card.json"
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

[scenario.tt_body]
corner = "tt"
form = "body_bias"
vnb_v = -0.3
vpb_v = 0.0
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


def test_body_bias_scenario_of_the_project():
    entry = plans.definition("tt_vnb_m300")
    assert entry == {"corner": "tt", "form": "body_bias", "vnb_v": -0.3, "vpb_v": 0.0}
    # the chapter's frame: reverse bias is a negative Vbs, and the PMOS body stays put
    assert plans.body_offsets(entry) == {"n": -0.3, "p": 0.0}
    assert plans.nominal_of("tt_vnb_m300") == "tt"


def test_unknown_name_is_named(tmp_path):
    with pytest.raises(scenario.ScenarioError, match=r"no scenario named 'tt_dvth_p03'.*tt, tt_body, tt_mixed"):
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
    ("vnb_v = -0.3", "vnb_v = 0.3", r"\[scenario.tt_body\] forward-biases a body"),
    ("vpb_v = 0.0", "vpb_v = -0.1", r"\[scenario.tt_body\] forward-biases a body"),
    ("vnb_v = -0.3", "vnb_v = 0.0", r"\[scenario.tt_body\] moves neither body"),
    ("vnb_v = -0.3\n", "", r"\[scenario.tt_body\] has no vnb_v"),
    ("vnb_v = -0.3", 'vnb_v = "-0.3"', r"\[scenario.tt_body\] vnb_v must be number"),
    ("vnb_v = -0.3", "vnb_v = -inf", r"\[scenario.tt_body\] vnb_v must be a finite number"),
    ("vnb_v = -0.3", "vnb_v = -0.3\ndvn_mv = 30", r"\[scenario.tt_body\] has an unknown key 'dvn_mv'"),
], ids=["misspelt key", "string", "bool", "nan", "unknown form", "missing key", "no form",
        "key of another form", "garbled", "forward NMOS body", "forward PMOS body", "no body moved",
        "no VNB", "VNB a string", "VNB infinite", "uniform key on body bias"])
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


# the direct dV check and the bridge's change gate

@pytest.mark.parametrize("card, direct, passed", [
    (55.01, 50.0, False), (54.99, 50.0, True), (44.99, 50.0, False), (45.01, 50.0, True),
    (12.01, 10.0, False), (11.99, 10.0, True), (7.99, 10.0, False), (8.01, 10.0, True),
], ids=["past 10% high", "inside 10% high", "past 10% low", "inside 10% low",
        "past 2 mV high", "inside 2 mV high", "past 2 mV low", "inside 2 mV low"])
def test_direct_dv_check_limits(card, direct, passed):
    found = scenario.check_dv(card, direct)
    assert found["passed"] is passed
    assert found["bound_mv"] == pytest.approx(max(0.1 * direct, 2.0))
    assert (found["margin_mv"] >= 0) is passed


@pytest.mark.parametrize("card, direct", [(math.nan, 50.0), (50.0, math.inf), (None, 50.0), (True, 50.0)])
def test_direct_dv_check_refuses_what_is_no_number(card, direct):
    with pytest.raises(scenario.ScenarioError, match="not a finite number"):
        scenario.check_dv(card, direct)


@pytest.mark.parametrize("predicted, direct, passed", [
    (21.06, 20.0, False), (20.99, 20.0, True), (2.51, 2.0, False), (2.49, 2.0, True),
], ids=["past 5%", "inside 5%", "past 0.5 ps", "inside 0.5 ps"])
def test_ring_cell_change_gate(predicted, direct, passed):
    assert scenario.change_row(predicted, direct)["passed"] is passed


# means and spreads

def test_weighted_mean_with_unequal_widths_in_both_orders():
    pairs = [(0.42, 56.0), (1.0, 48.0)]
    expected = (0.42 * 56.0 + 1.0 * 48.0) / 1.42
    assert scenario.weighted_mean(pairs) == pytest.approx(expected)
    assert scenario.weighted_mean(reversed(pairs)) == pytest.approx(expected)
    assert expected != pytest.approx(52.0)
    assert scenario.spread([56.0, 48.0, 50.0]) == scenario.spread([48.0, 50.0, 56.0]) == (48.0, 56.0)


def test_weighted_mean_of_nothing_or_of_no_number_fails():
    with pytest.raises(scenario.ScenarioError, match="no transistor"):
        scenario.weighted_mean([])
    with pytest.raises(scenario.ScenarioError, match="cannot be weighted"):
        scenario.weighted_mean([(0.42, math.nan)])
    with pytest.raises(scenario.ScenarioError, match="no spread"):
        scenario.spread([])


# the card's dV

def write_card(tmp_path, edit):
    data = json.loads(CARD.read_text())
    edit(data)
    path = tmp_path / "card.json"
    path.write_text(json.dumps(data))
    return path


def body_stage(tmp_path, card=CARD):
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    for cell in CELLS + ["sky130_fd_sc_hd__inv_1"]:
        shutil.copy(EXTRACTED / f"{cell}.spice", extracted)
    return {"extracted_dir": extracted, "out_dir": tmp_path / "netlists", "shifts_dir": tmp_path / "scenarios",
            "path": write_plan(tmp_path), "card_path": card}


def test_card_dv_by_hand():
    # K1 (sqrt(Phis + 0.3) - sqrt(Phis)) + 0.3 K2 with Phis = 0.4225 V: 0.25 x 0.2 + 0.3 x 0.01 V
    card = scenario.CardShift(CARD, 1.8)
    assert card.dv_mv("sky130_fd_pr__nfet_01v8", 0.15, 0.65, -0.3) == pytest.approx(53.0, abs=1e-9)
    # and 0.3 x 0.2 + 0.3 x 0.02 V for the other record
    assert card.dv_mv("sky130_fd_pr__special_nfet_01v8", 0.15, 0.36, -0.3) == pytest.approx(66.0, abs=1e-9)


def test_every_pmos_is_zero_without_a_lookup(tmp_path, monkeypatch):
    asked = []
    predict = fit.predict

    def counted(record, frame):
        asked.append(record["model"])
        return predict(record, frame)

    monkeypatch.setattr(fit, "predict", counted)
    stage = body_stage(tmp_path)
    record, found = scenario.scenario_shifts("tt_body", CELLS, stage["extracted_dir"], stage["path"], CARD)
    # the card holds no PMOS record, and no PMOS is looked up
    assert set(asked) == {"nfet_01v8", "special_nfet_01v8"}
    kinds = set()
    for cell in CELLS:
        for item in found[cell].values():
            kinds.add(item["polarity"])
            if item["polarity"] == "p":
                assert (item["dv_mv"], item["source"]) == (0.0, "unchanged bias")
            else:
                expected = 66.0 if "special" in item["model"] else 53.0
                assert (item["dv_mv"], item["source"]) == (pytest.approx(expected), "card")
    assert kinds == {"n", "p"}
    summary = record["summary"]["sky130_fd_sc_hd__dlxtp_1"]
    assert summary["dvp_mean_mv"] == 0.0
    assert summary["dvn_least_mv"] == pytest.approx(53.0) and summary["dvn_greatest_mv"] == pytest.approx(66.0)
    widths = [(item["w_um"], item["dv_mv"]) for item in found["sky130_fd_sc_hd__dlxtp_1"].values()
              if item["polarity"] == "n"]
    assert summary["dvn_mean_mv"] == pytest.approx(sum(w * v for w, v in widths) / sum(w for w, _ in widths))


@pytest.mark.parametrize("edit, says", [
    (lambda data: data["records"][0]["bins"].pop(), r"sky130_fd_sc_hd__inv_1 X0 \(sky130_fd_pr__nfet_01v8, "
     r"L = 0.15 um, W = 0.65 um\): L = 0.15 um, W = 0.65 um lies in none of the 1 bins"),
    (lambda data: data["records"].pop(), r"sky130_fd_sc_hd__dlxtp_1 X1 \(sky130_fd_pr__special_nfet_01v8, "
     r"L = 0.15 um, W = 0.36 um\): .* holds no cc record of special_nfet_01v8"),
    (lambda data: data["left_out"].append(dict(data["records"].pop(), scope="D", missed="gate",
                                               gate_worst_mV=10.77, selection_worst_mV=9.13)),
     r"sky130_fd_sc_hd__dlxtp_1 X1 .* leaves the special_nfet_01v8 cc fit out \(scope D, worst gate error "
     r"10.77 mV\)"),
], ids=["outside the bins", "no cc record", "left out"])
def test_transistor_the_card_cannot_serve_is_refused_by_name(tmp_path, edit, says):
    stage = body_stage(tmp_path, write_card(tmp_path, edit))
    stale = stage["out_dir"] / "tt_body" / "sky130_fd_sc_hd__inv_1.sp"
    stale.parent.mkdir(parents=True)
    stale.write_text("* an older netlist\n")
    with pytest.raises(scenario.ScenarioError, match=says):
        scenario.write_netlists("tt_body", CELLS + ["sky130_fd_sc_hd__inv_1"], **stage)
    assert not stale.exists()
    assert not (stage["shifts_dir"] / "tt_body.json").exists()


def test_missing_or_garbled_card_is_named(tmp_path):
    with pytest.raises(scenario.ScenarioError, match=f"fit card: no fit card at {tmp_path / 'none.json'}"):
        scenario.CardShift(tmp_path / "none.json", 1.8)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CARD.read_text()[:-40])
    with pytest.raises(scenario.ScenarioError, match=f"fit card: {garbled} is not JSON"):
        scenario.CardShift(garbled, 1.8)
    broken = write_card(tmp_path, lambda data: data["records"][0]["global"].pop("k1_sqrt_V"))
    with pytest.raises(scenario.ScenarioError, match="gives no value: .*k1_sqrt_V"):
        scenario.CardShift(broken, 1.8).dv_mv("sky130_fd_pr__nfet_01v8", 0.15, 0.65, -0.3)


def test_body_bias_netlists_carry_each_instance_dv(tmp_path):
    stage = body_stage(tmp_path)
    record = json.loads(scenario.write_netlists("tt_body", CELLS, **stage).read_text())
    assert (record["scenario"], record["form"], record["vds_v"]) == ("tt_body", "body_bias", 1.8)
    for cell in CELLS:
        written = netlist.read_netlist(stage["out_dir"] / "tt_body" / f"{cell}.sp")
        sources = {card.name: card for card in written.currents}
        for card in written.transistors:
            inner_minus_outer = sources[f"Idvth_{card.name}"].amps * netlist.SHIFT_OHMS
            assert inner_minus_outer == pytest.approx(-record["cells"][cell][card.name]["dv_mv"] / 1000
                                                      if "nfet" in card.model else 0.0)


# the per-instance netlist writer

INVERTER = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"


def test_per_instance_writer_gives_each_its_own_offset(tmp_path):
    # X0 is the NMOS, X1 the PMOS; unequal values of both signs
    target = netlist.write_shifted(INVERTER, tmp_path / "own.sp", by_instance={"X0": 47.5, "X1": -12.0})
    currents = {card.name: card.text() for card in netlist.read_netlist(target).currents}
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


# the direct extraction and the stage

def test_a_curve_without_a_threshold_stops_the_direct_check(monkeypatch):
    def flat(jobs, executor=None):
        count = len(jobs[0][1][1])
        vgs = np.linspace(0, 1.8, 1801)
        return [({"vgs": vgs, "id": np.full((count, vgs.size), 1e-12)}, {})]

    monkeypatch.setattr(scenario.pool, "run_jobs", flat)
    devices = [(("sky130_fd_pr__nfet_01v8", 0.15, 0.65), -0.3, 1)]
    with pytest.raises(scenario.ScenarioError, match="direct cc of sky130_fd_pr__nfet_01v8 at L = 0.15 um, "
                                                     "W = 0.65 um: cc: the curve never reaches"):
        scenario.direct_dv(devices, 1.8, {"process": "tt", "temp": 25})


def test_direct_sweep_holds_one_polarity_a_circuit():
    plan = scenario.sweep.load_plan()
    devices = [{"model": "sky130_fd_pr__special_nfet_01v8", "l_um": 0.15, "w_um": 0.36, "vds": 1.8, "vbs": -0.3}]
    deck = scenario.sweep.render("sky130_fd_pr__nfet_01v8", devices, plan)
    assert "xm0 d0 gate 0 b0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in deck
    assert deck[0].startswith("* kavth Id-Vgs sweep of sky130_fd_pr__special_nfet_01v8,")
    with pytest.raises(scenario.sweep.PlanError, match="not of sky130_fd_pr__nfet_01v8's polarity"):
        scenario.sweep.render("sky130_fd_pr__nfet_01v8", [dict(devices[0], model="sky130_fd_pr__pfet_01v8_hvt")], plan)


def test_ring_cell_without_a_bridge_is_named(tmp_path):
    shifts = {"X0": {"dv_mv": 50.0}, "X1": {"dv_mv": 0.0}}
    with pytest.raises(scenario.ScenarioError, match="sky130_fd_sc_hd__inv_1: no bridge .*run kavth characterise"):
        scenario.compare_cell("sky130_fd_sc_hd__inv_1", shifts, {"dvn_mean_mv": 50.0}, bridge_dir=tmp_path,
                              char_dir=tmp_path)


def test_scenario_stage_takes_a_body_bias_scenario_only(capsys, tmp_path):
    assert cli.main(["scenario", "tt_dvth_p30"]) == 1
    assert "scenario tt_dvth_p30 is uniform" in capsys.readouterr().err
    assert cli.main(["scenario", "tt_vnb_p03"]) == 1
    assert "no scenario named 'tt_vnb_p03'" in capsys.readouterr().err
    assert cli.main(["scenario", "--card", str(tmp_path / "none.json")]) == 1
    assert f"fit card: no fit card at {tmp_path / 'none.json'}" in capsys.readouterr().err


# ring cell misses against signoff/pending

def comparison_rows(passes):
    return [{"cell": "sky130_fd_sc_hd__and2_1", "arc": "A->X", "table": "cell_fall", "point": point, "passed": ok}
            for point, ok in zip(("report", "gate 1", "gate 2"), passes)]


@pytest.mark.parametrize("passes, listed, says", [
    ((True, True, False), "1 of 3", None),
    ((True, False, False), "1 of 3", "listed as 1 of 3 on plan scenario, the run found 2 of 3"),
    ((True, True, True), "1 of 3", "listed for plan scenario but the run found no miss"),
    ((True, True, False), None, "misses 1 of 3 on plan scenario and has no pending row"),
])
def test_ring_cell_misses_must_equal_their_rows(tmp_path, passes, listed, says):
    path = tmp_path / "pending"
    text = "stage:ring  not built yet\n"
    if listed:
        text += f"arc:tt_vnb_m300/sky130_fd_sc_hd__and2_1/A->X/cell_fall  plan scenario: {listed} points miss\n"
    text += "arc:tt_other/sky130_fd_sc_hd__inv_1/A->Y/cell_rise  plan scenario: 3 of 3 points miss\n"
    path.write_text(text)
    if says is None:
        scenario.compare_listed("tt_vnb_m300", comparison_rows(passes), path)
    else:
        with pytest.raises(pending.PendingError, match=says):
            scenario.compare_listed("tt_vnb_m300", comparison_rows(passes), path)


def test_ring_cell_miss_row_without_its_count_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arc:tt_vnb_m300/sky130_fd_sc_hd__and2_1/A->X/cell_fall  misses a little\n")
    with pytest.raises(pending.PendingError, match="must start its reason with 'plan NAME: N of M'"):
        scenario.compare_listed("tt_vnb_m300", comparison_rows((True, True, False)), path)


# netlists at the directly extracted dV, for the rings' direct runs

def test_direct_netlists_carry_each_device_its_direct_dv(stage, tmp_path):
    entry = plans.definition("tt_vnb_m300")
    cell = "sky130_fd_sc_hd__and2_1"
    rows = {cell: scenario.transistors(cell, stage["extracted_dir"])}
    sizes = sorted({(row["model"], row["l_um"], row["w_um"]) for row in rows[cell] if row["polarity"] == "n"})
    direct = {key: 40.0 + 5.0 * index for index, key in enumerate(sizes)}
    record = scenario.direct_netlists("tt_vnb_m300", rows, direct, entry, stage["extracted_dir"], stage["out_dir"],
                                      stage["shifts_dir"])
    found = json.loads(Path(record).read_text())["cells"][cell]
    for row in rows[cell]:
        expected = direct[(row["model"], row["l_um"], row["w_um"])] if row["polarity"] == "n" else 0.0
        assert found[row["name"]]["dv_mv"] == expected
    written = netlist.read_netlist(stage["out_dir"] / "tt_vnb_m300_direct" / f"{cell}.sp")
    currents = {card.name: card.amps for card in written.currents}
    for row in rows[cell]:
        amps = currents[f"Idvth_{row['name']}"]
        if row["polarity"] == "n":
            # the inner NMOS gate sits dV below the outer one
            assert amps == pytest.approx(-direct[(row["model"], row["l_um"], row["w_um"])] / 1000 / netlist.SHIFT_OHMS)
        else:
            assert amps == 0.0
    with pytest.raises(scenario.ScenarioError, match="no direct dV was extracted"):
        scenario.direct_netlists("tt_vnb_m300", rows, dict(list(direct.items())[1:]), entry, stage["extracted_dir"],
                                 stage["out_dir"], stage["shifts_dir"])
