import itertools
import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from kavth.device import card as card_module
from kavth import pending
from kavth.device import fit, sweep, sweep_plan
from kavth.device.card import CardError
from kavth.pending import Row

CONSTANTS = {"tox": 4.148, "ndep": 1.7e17, "phis": 0.85, "phis_from": "set for the test"}
BINS = [{"card": "short", "l_um": (0.15, 0.5), "w_um": (0.4, 10.0)},
        {"card": "long", "l_um": (0.5, 8.0), "w_um": (0.4, 10.0)}]
NONLINEAR = {"nlx": 0.02, "dvt1": 0.6, "dvt2": -0.05, "dsub": 0.7, "dl": 0.015, "w0": 0.8}
LINEAR = {"vth0": 0.5, "k1": 0.55, "k2": -0.03, "k3": 2.0, "k3b": 0.5, "dvt0_vbi": 0.3, "eta0": 0.08, "etab": -0.05}
RUN = {"plan": "test"}


def synthetic(flavour="made_up", linear=LINEAR, nonlinear=NONLINEAR):
    """Thresholds of the scope A expression at known parameters, in the NMOS frame, every fifth point
    a selection point and every fifth a gate point."""
    rows = [{"flavour": flavour, "device": index, "l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs,
             "definition": "cc", "split": ("selection", "gate", "train", "train", "train")[index % 5]}
            for index, (l_um, w_um, vds, vbs) in enumerate(itertools.product(
                [0.16, 0.2, 0.3, 0.45, 0.6, 1.0, 3.0, 7.0], [0.5, 1.0, 5.0], [0.05, 0.1, 0.9, 1.8],
                [0.0, -0.4, -0.8, -1.2]))]
    frame = pd.DataFrame(rows)
    points = {key: frame[key].to_numpy() for key in ("l_um", "w_um", "vds", "vbs")}
    basis = fit.families(points, nonlinear, CONSTANTS)
    frame["vth"] = sum(value * basis[name] for name, value in linear.items())
    return frame


def fitted(frame, flavour="made_up"):
    result = fit.fit_scopes(flavour, "cc", frame, scopes=("A",), constants=CONSTANTS, bins=BINS, run=RUN)
    return result["scopes"][0]


def card_of(records):
    return card_module.read_text(card_module.card_text(records, RUN))


@pytest.fixture(scope="module")
def nmos():
    return fitted(synthetic())


def value(record, name):
    return record["global"][card_module.parameter_name(name)]["value"]


# recovery of known parameters

def test_known_parameters_come_back(nmos):
    record = nmos["record"]
    for name in ("k1", "k2", "eta0"):
        assert value(record, name) == pytest.approx(LINEAR[name], rel=0.01), name


def pmos_tables():
    """The synthetic table as a PMOS gives it in real terminal voltages (Vth and Vds negative, reverse
    bias positive), and the same mirrored into the chapter's frame by the sweep's own sign."""
    frame = synthetic("pmos")
    real = frame.assign(vds=-frame["vds"], vbs=-frame["vbs"], vth=-frame["vth"])
    sign = sweep.frame_sign("sky130_fd_pr__pfet_01v8")
    return real, real.assign(vds=sign * real["vds"], vbs=sign * real["vbs"], vth=sign * real["vth"])


def test_pmos_through_the_mirror():
    real, mirrored = pmos_tables()
    assert (real["vth"] < 0).all() and (real["vbs"] >= 0).all()
    record = fitted(mirrored, "pmos")["record"]
    for name in ("k1", "k2", "eta0"):
        assert value(record, name) == pytest.approx(LINEAR[name], rel=0.01), name


@pytest.mark.parametrize("flavour", ["made_up", "pmos"])
def test_vth_rises_with_reverse_bias(flavour):
    frame = synthetic() if flavour == "made_up" else pmos_tables()[1]
    record = card_of([fitted(frame, flavour)["record"]])["records"][0]
    bias = pd.DataFrame({"l_um": [0.2] * 4, "w_um": [1.0] * 4, "vds": [0.05] * 4, "vbs": [0.0, -0.4, -0.8, -1.2]})
    assert np.all(np.diff(fit.predict(record, bias)) > 0)


def test_committed_card_rises_with_reverse_bias():
    card = card_module.read_card(fit.CARD)
    polarities = {record["model"].split("_")[0] for record in card["records"]}
    assert {"nfet", "pfet"} <= polarities
    for record in card["records"]:
        item = record["bins"][0]
        size = {"l_um": item["l_um"][0] * 1.01, "w_um": item["w_um"][0] * 1.01}
        bias = pd.DataFrame([dict(size, vds=0.05 if record["definition"] != "sqrt_sat" else 1.8, vbs=vbs)
                             for vbs in (0.0, -0.6, -1.2)])
        assert np.all(np.diff(fit.predict(record, bias)) > 0), f"{record['model']}/{record['definition']}"


def test_body_term_stays_finite_past_phis():
    points = {"l_um": np.array([0.2]), "w_um": np.array([1.0]), "vds": np.array([0.05]), "vbs": np.array([2.0])}
    basis = fit.families(points, NONLINEAR, CONSTANTS)
    assert all(np.all(np.isfinite(values)) for values in basis.values())


# errors, worst and gate

@pytest.mark.parametrize("errors, position", [([0.003, -0.007], 1), ([-0.007, 0.003], 0)])
def test_worst_in_both_orders(errors, position):
    assert fit.worst(errors) == (position, pytest.approx(0.007))


@pytest.mark.parametrize("errors", [[], [0.001, float("nan")]])
def test_worst_refuses_nothing_or_nan(errors):
    with pytest.raises(fit.FitError):
        fit.worst(errors)


def perturbed(changes):
    """The synthetic table with gate points moved by {gate position: volts}."""
    frame = synthetic()
    gates = frame.index[frame["split"] == "gate"]
    for position, shift in changes.items():
        frame.loc[gates[position], "vth"] += shift
    return frame, gates


@pytest.mark.parametrize("shift_mv, published", [(10.01, False), (9.99, True)])
def test_gate_at_the_limit(shift_mv, published):
    frame, _ = perturbed({3: shift_mv * 1e-3})
    entry = fitted(frame)
    assert entry["record"]["errors"]["gate_worst_mV"] == pytest.approx(shift_mv, abs=1e-3)
    chosen, tried = fit.select([entry])
    assert (chosen is not None) == published
    assert tried is entry
    card = card_of([entry["record"]])
    if published:
        assert fit.gate(card, [("made_up", "cc")]) == 1
    else:
        with pytest.raises(fit.FitError, match="worst gate error 10.01 mV"):
            fit.gate(card, [("made_up", "cc")])


@pytest.mark.parametrize("order", [(4e-3, 7e-3), (7e-3, 4e-3)])
def test_worst_gate_point_in_both_orders(order):
    frame, gates = perturbed({2: order[0], 9: order[1]})
    record = fitted(frame)["record"]
    larger = gates[2] if order[0] > order[1] else gates[9]
    assert record["errors"]["gate_worst_mV"] == pytest.approx(7.0, abs=1e-3)
    assert record["worst_gate_point"]["l_um"] == frame.loc[larger, "l_um"]
    assert record["worst_gate_point"]["vbs"] == frame.loc[larger, "vbs"]


def scope_entry(scope, selection, gate):
    return {"record": {"scope": scope, "errors": {"selection_worst_mV": selection, "gate_worst_mV": gate}}}


@pytest.mark.parametrize("selections, chosen", [
    ((30.0, 8.0, 9.6, 4.4, 4.0), "F"),
    ((30.0, 8.0, 9.6, 4.0, 4.4), "E"),
    ((30.0, 4.0, 9.6, 8.0, 4.4), "B"),
    ((4.0, 30.0, 9.6, 8.0, 4.4), "A"),
])
def test_least_selection_error_picks_the_scope(selections, chosen):
    scopes = [scope_entry(scope, value, 5.0) for scope, value in zip("ABCEF", selections)]
    assert fit.select(scopes)[0]["record"]["scope"] == chosen


def test_selection_tie_keeps_the_simpler_scope():
    tie = 1e3 * fit.TIE_V
    assert fit.chosen_scope([scope_entry("C", 5.0, 5.0), scope_entry("E", 5.0 - tie, 5.0)])["record"]["scope"] == "C"
    assert fit.chosen_scope([scope_entry("C", 5.0, 5.0), scope_entry("E", 5.0 - 1.5 * tie, 5.0)])["record"]["scope"] == "E"


def test_chosen_scope_over_the_gate_is_left_out():
    scopes = [scope_entry("C", 9.6, 9.9), scope_entry("E", 4.0, 10.8), scope_entry("F", 4.4, 9.2)]
    published, chosen = fit.select(scopes)
    assert published is None and chosen["record"]["scope"] == "E"
    with pytest.raises(fit.FitError, match="no scope"):
        fit.select([])


def test_empty_card_fails(nmos):
    with pytest.raises(CardError, match="no record"):
        card_module.read_text(json.dumps({"generated": "x", "run": RUN, "records": []}))
    with pytest.raises(fit.FitError, match="no record"):
        fit.gate({"run": RUN, "records": []}, [])
    with pytest.raises(CardError):
        card_module.write_card("unused.json", [], RUN)


def test_missing_model_needs_a_pending_row(nmos):
    card = card_of([nmos["record"]])
    expected = [("made_up", "cc"), ("other", "cc"), ("other", "gm_ext")]
    with pytest.raises(fit.FitError, match="other/cc is neither in the card nor on the pending list"):
        fit.gate(card, expected)
    rows = [Row("definition:cc/other", "plan full: worst gate error 14.2 mV at scope F", 1)]
    with pytest.raises(fit.FitError, match="other/gm_ext"):
        fit.gate(card, expected, rows)
    rows.append(Row("definition:gm_ext/other", "plan full: no scope within 10 mV on the selection set", 2))
    with pytest.raises(fit.FitError, match="without its measured error"):
        fit.gate(card, expected, rows)
    rows = [Row("model:other", "plan full: worst gate error 12.5 mV", 1)]
    assert fit.gate(card, expected, rows) == 1


# card reader

def written(record):
    return json.loads(card_module.card_text([record], RUN))


def test_card_round_trip_keeps_predictions(nmos):
    frame = synthetic()
    record = card_of([nmos["record"]])["records"][0]
    assert np.max(np.abs(fit.predict(record, frame) - frame["vth"])) < 1e-6


@pytest.mark.parametrize("change, message", [
    (lambda data: data["records"][0]["global"].update(eta0=data["records"][0]["global"].pop("eta0_V_per_V")),
     "eta0 carries no unit"),
    (lambda data: data["records"][0]["global"].update(eta0_mV=data["records"][0]["global"].pop("eta0_V_per_V")),
     "eta0_mV carries no unit"),
    (lambda data: data["records"][0]["global"].update(k1_V=data["records"][0]["global"].pop("k1_sqrt_V")),
     "k1_V is in V, but k1 must be in sqrt_V"),
    (lambda data: data["records"][0]["global"]["k1_sqrt_V"].update(value="0.55"), "k1_sqrt_V value: '0.55'"),
    (lambda data: data["records"][0]["global"]["k1_sqrt_V"].update(value=float("nan")), "k1_sqrt_V value: nan"),
    (lambda data: data["records"][0]["constants"].update(phis_V=True), "phis_V: True is not a finite number"),
    (lambda data: data["records"][0]["constants"].pop("phis_from"), "has no phis_from"),
    (lambda data: data["records"][0]["constants"].update(phis_from=""), "does not say where Phis came from"),
    (lambda data: data["records"][0]["global"].update(phis_V={"value": 0.85, "error": 0.0}),
     "phis_V is not a parameter of the fit"),
    (lambda data: data["records"][0]["global"]["k2_V_per_V"].pop("error"), "k2_V_per_V has no error"),
    (lambda data: data["records"][0].update(scope="G"), "scope 'G'"),
    (lambda data: data["records"][0]["constants"].pop("tox_nm"), "has no tox_nm"),
    (lambda data: data["records"][0]["bins"][0].update(l_um=[0.5, 0.15]), "is no range"),
    (lambda data: data.pop("generated"), "does not begin with the key 'generated'"),
    (lambda data: data["left_out"].append({"model": "other", "definition": "cc", "scope": "F", "missed": "maybe",
                                           "gate_worst_mV": 12.0, "selection_worst_mV": 9.0}),
     "missed 'maybe'"),
    (lambda data: data["left_out"].append({"model": "other", "definition": "cc", "scope": "F", "missed": "gate",
                                           "gate_worst_mV": "12 mV", "selection_worst_mV": 9.0}),
     "gate_worst_mV: '12 mV' is not a finite number"),
])
def test_garbled_card_fails_to_load(nmos, change, message):
    data = written(nmos["record"])
    change(data)
    with pytest.raises(CardError, match=message.replace("(", r"\(").replace("'", "'")):
        card_module.read_text(json.dumps(data))


def test_card_lacking_a_scope_parameter_fails(nmos):
    data = written(nmos["record"])
    del data["records"][0]["global"]["etab_per_V"]
    record = card_module.read_text(json.dumps(data))["records"][0]
    with pytest.raises(CardError, match="needs etab_per_V"):
        fit.predict(record, synthetic())


def test_card_with_a_stray_parameter_fails(nmos):
    data = written(nmos["record"])
    data["records"][0]["global"]["lvth0_um_V"] = {"value": 0.01, "error": 0.0}
    record = card_module.read_text(json.dumps(data))["records"][0]
    with pytest.raises(CardError, match="lvth0 is not a parameter of scope A"):
        fit.predict(record, synthetic())


def test_table_with_a_garbled_value_fails(tmp_path):
    frame = synthetic()
    frame["vth"] = frame["vth"].astype(object)
    frame.loc[7, "vth"] = "abc"
    path = tmp_path / "vth.csv"
    frame.to_csv(path, index=False)
    with pytest.raises(fit.FitError, match="vth = 'abc' is not a finite number"):
        fit.load_table(path)
    frame = synthetic().assign(split="unseen")
    frame.to_csv(path, index=False)
    with pytest.raises(fit.FitError, match="split 'unseen'"):
        fit.load_table(path)
    with pytest.raises(fit.FitError, match="no threshold table"):
        fit.load_table(tmp_path / "missing.csv")


# binned scopes

def test_binned_scope_has_a_term_per_bin_and_leans_on_the_ridge_for_one_width():
    frame = synthetic()
    frame = frame[(frame["w_um"] == 1.0) | (frame["split"] != "train")]
    result = fit.fit_scopes("made_up", "cc", frame, scopes=("B",), constants=CONSTANTS, bins=BINS, run=RUN)
    record = result["scopes"][0]["record"]
    assert all("wvth0_um_V" in item["parameters"] for item in record["bins"])
    assert all("ridged" in item for item in record["bins"])
    assert "vth0_V" not in record["global"]


def test_sizes_on_a_shared_edge_take_the_bin_that_starts_there():
    index = fit.bin_index(BINS, np.array([0.15, 0.5, 7.99, 8.0]), np.array([1.0, 1.0, 1.0, 1.0]))
    assert index.tolist() == [0, 1, 1, -1]


def test_scope_layout_adds_terms_in_order():
    counts = [len(fit.layout(scope, "cc", 2)) for scope in card_module.SCOPES]
    assert counts == sorted(counts) and len(set(counts)) == len(counts)
    with pytest.raises(fit.FitError):
        fit.scope_layout("D", "gm_ext")
    assert fit.scope_order("sqrt_sat") == ("A", "B", "C", "E", "F")
    assert [term.split(":")[0] for term in fit.beyond_chapter("F", "cc")] == [
        "vth0_l2", "k1_l2", "k2_l2", "eta0_l2", "cc_vds", "eta2"]


# parameter checks

@pytest.mark.parametrize("card_value, reference, passed", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False),
    (-1.0, 1.0, False), (-0.3, -0.25, True), (0.3, 0.0, False)])
def test_ratio_check_at_its_limits(card_value, reference, passed):
    assert fit.ratio_check("k1", "made_up", (0.15, 0.42), card_value, reference)["passed"] is passed


def test_regression_returns_k1_of_an_exact_body_curve():
    vbs = np.array([0.0, -0.2, -0.4, -0.6, -0.8, -1.0, -1.2])
    vth = 0.45 + 0.6 * (np.sqrt(0.8 - vbs) - math.sqrt(0.8)) + 0.02 * vbs
    assert fit.k1_regression(vbs, vth, 0.8) == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(fit.FitError, match="too few"):
        fit.k1_regression(vbs[:3], vth[:3], 0.8)
    with pytest.raises(fit.FitError, match="not above every Vbs"):
        fit.k1_regression(vbs + 1.0, vth, 0.8)


def synthetic_checks_frame():
    frame = synthetic()
    named = pd.DataFrame([{"flavour": "made_up", "device": 0, "l_um": 0.25, "w_um": 0.7, "vds": vds, "vbs": vbs,
                           "definition": "cc", "split": "gate"}
                          for vds in (0.05, 1.8) for vbs in (0.0, -0.2, -0.4, -0.6, -0.8, -1.0, -1.2)])
    points = {key: named[key].to_numpy() for key in ("l_um", "w_um", "vds", "vbs")}
    basis = fit.families(points, NONLINEAR, CONSTANTS)
    named["vth"] = sum(LINEAR[name] * basis[name] for name in LINEAR)
    return pd.concat([frame, named], ignore_index=True)


def test_parameter_checks_pass_on_a_true_card(nmos):
    card = card_of([nmos["record"]])
    checks = fit.parameter_checks(card, synthetic_checks_frame(), {"made_up": (0.25, 0.7)})
    assert [item["check"] for item in checks] == ["body_slope", "dibl_slope", "k1"]
    assert all(item["passed"] for item in checks), checks
    # the regression also takes up the Vbs dependence of the roll-off term, about 8% at L = 0.25 um
    assert checks[2]["ratio"] == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("name, factor, check", [("k1", 0.5, "k1"), ("eta0", 1000.0, "dibl_slope")])
def test_parameter_checks_catch_a_wrong_card(nmos, name, factor, check):
    data = written(nmos["record"])
    data["records"][0]["global"][card_module.parameter_name(name)]["value"] *= factor
    card = card_module.read_text(json.dumps(data))
    checks = {item["check"]: item for item in
              fit.parameter_checks(card, synthetic_checks_frame(), {"made_up": (0.25, 0.7)})}
    assert not checks[check]["passed"]


def test_parameter_checks_need_the_named_device(nmos):
    card = card_of([nmos["record"]])
    with pytest.raises(fit.FitError, match="no cc threshold at the named device"):
        fit.parameter_checks(card, synthetic(), {"made_up": (0.25, 0.7)})
    with pytest.raises(fit.FitError, match="no named device"):
        fit.parameter_checks(card, synthetic_checks_frame(), {"other": (0.25, 0.7)})


# committed card and CI's refit

CI_THRESHOLDS = Path(__file__).parent / "cases" / "fit_ci_vth.csv"


def test_committed_card_passes_the_gate():
    plan = sweep_plan.load_plan()
    expected = [(flavour, definition) for flavour in plan["flavour"] for definition in fit.DEFINITIONS]
    assert fit.gate(card_module.read_card(fit.CARD), expected, pending.read()) > 0


def test_refit_of_ci_bins_holds_the_card(tmp_path):
    # cc thresholds of CI's plan (least L bin at the CI widths, and the cells' sizes), taken from the
    # full run that wrote the card, so the refit sees exactly the points CI sweeps
    report = fit.refit_check(CI_THRESHOLDS, fit.CARD, out_card=tmp_path / "refit.json", workers=2)
    assert report["records"]
    published = {record["model"] for record in card_module.read_card(fit.CARD)["records"] if record["definition"] == "cc"}
    assert {item["model"] for item in report["checks"]} == published
    assert all(item["passed"] for item in report["checks"])
    refit = card_module.read_card(tmp_path / "refit.json")
    left_out = {(item["model"], item["definition"]) for item in refit["left_out"]}
    assert left_out and left_out == {tuple(item.split("/")) for item in report["skipped"]}
    assert not left_out & {(record["model"], record["definition"]) for record in refit["records"]}


def check_item(model, passed, ratio=0.445):
    return {"model": model, "check": "k1", "card": 0.1135, "reference": 0.2549, "ratio": ratio, "passed": passed}


@pytest.mark.parametrize("order", [1, -1])
def test_every_failed_check_is_a_miss(order):
    checks = [check_item("pfet_01v8", False), check_item("nfet_01v8", False, 0.4), check_item("nfet_01v8_lvt", True)]
    misses = fit.judge_checks(checks[::order])
    assert sorted(line.split()[0] for line in misses) == ["nfet_01v8", "pfet_01v8"]
    assert any("ratio 0.445" in line for line in misses)
    assert fit.judge_checks([check_item("pfet_01v8", True)]) == []


# Phis held at the surface potential

def test_surface_potential_of_the_kit_doping():
    # 2 x 25.693 mV x ln(1.7e17 / 1.45e10) = 0.8364 V
    assert fit.surface_potential(1.7e17) == pytest.approx(0.8364, abs=2e-4)
    with pytest.raises(fit.FitError, match="not above ni"):
        fit.surface_potential(1e10)


@pytest.mark.parametrize("flavour", list(sweep_plan.FLAVOURS))
def test_every_card_of_a_model_gives_one_phis(flavour):
    constants = fit.kit_constants(flavour)
    assert constants["phis"] == pytest.approx(fit.surface_potential(constants["ndep"]))
    assert "ndep" in constants["phis_from"]


def test_phis_too_close_to_the_largest_vbs_fails():
    frame = synthetic()
    frame.loc[frame.index[0], "vbs"] = CONSTANTS["phis"] - 0.05
    with pytest.raises(fit.FitError, match="not 0.1 V above the largest Vbs"):
        fit.fit_scopes("made_up", "cc", frame, scopes=("A",), constants=CONSTANTS, bins=BINS, run=RUN)


# refit against the committed card

def shifted_copy(record, volts, drop_bin=False):
    data = written(record)
    entry = data["records"][0]
    entry["global"]["vth0_V"]["value"] += volts
    if drop_bin:
        entry["bins"] = entry["bins"][:1]
    return card_module.read_text(json.dumps(data))["records"][0]


@pytest.mark.parametrize("shift_mv, passes", [(9.99, True), (10.01, False)])
def test_refit_against_committed_card_at_its_limit(nmos, shift_mv, passes):
    record = card_of([nmos["record"]])["records"][0]
    largest, problem = fit.card_difference(record, shifted_copy(nmos["record"], shift_mv * 1e-3), synthetic())
    assert largest == pytest.approx(shift_mv * 1e-3, abs=1e-9)
    assert (problem is None) == passes
    if not passes:
        assert "differ by 10.01 mV" in problem


def test_committed_card_missing_a_refit_bin_fails(nmos):
    record = card_of([nmos["record"]])["records"][0]
    _, problem = fit.card_difference(record, shifted_copy(nmos["record"], 0.0, drop_bin=True), synthetic())
    assert "cannot be compared" in problem and "lies in no bin of the card" in problem
    problems = []
    old = shifted_copy(nmos["record"], 0.0, drop_bin=True)
    fit.parameter_differences(record, old, problems, "made_up/cc")
    assert problems == ["made_up/cc: bin long of the refit is not in the committed card"]


# the refit does not depend on the worker count or on round-off

def ci_cc(flavour):
    frame = fit.load_table(CI_THRESHOLDS)
    return frame[(frame["flavour"] == flavour) & (frame["definition"] == "cc")]


def refit_records(frame, tmp_path, workers, name):
    card = card_module.read_card(fit.CARD)
    tasks = [(record["model"], "cc", (record["scope"],), {}) for record in card["records"]
             if record["definition"] == "cc" and record["model"] in set(frame["flavour"])]
    results = fit.fit_tasks(frame, tasks, workers)
    card_module.write_card(tmp_path / name, [result["scopes"][0]["record"] for result in results], RUN)
    return card_module.read_card(tmp_path / name)["records"]


def test_refit_is_the_same_on_two_and_three_workers(tmp_path):
    frame = pd.concat([ci_cc("pfet_01v8_hvt"), ci_cc("pfet_01v8_lvt")], ignore_index=True)
    cards = {}
    for workers in (2, 3):
        assert len(refit_records(frame, tmp_path, workers, f"{workers}.json")) == 2
        cards[workers] = (tmp_path / f"{workers}.json").read_text()
    assert cards[2] == cards[3]


def k1_plain_and_moved(tmp_path):
    # the thresholds moved by 1e-10 V, about what a different split of the sweep's circuits gives
    frame = ci_cc("pfet_01v8_hvt")
    device = fit.NAMED_DEVICES["pfet_01v8_hvt"]
    generator = np.random.default_rng(7)
    moved = frame.assign(vth=frame["vth"] + 1e-10 * generator.standard_normal(len(frame)))
    return [fit.card_k1(refit_records(table, tmp_path, 1, name)[0], device)
            for table, name in ((frame, "plain.json"), (moved, "moved.json"))]


def test_refit_k1_holds_under_round_off(tmp_path):
    # the factor-1.5 check needs K1 steady to far less than 1%
    plain, moved = k1_plain_and_moved(tmp_path)
    assert moved == pytest.approx(plain, rel=0.01)


@pytest.mark.xfail(strict=True, reason="pending model:pfet_01v8_hvt: K1 of the scope F refit moves by 0.36% "
                                       "under 1e-10 V of round-off")
def test_refit_k1_holds_under_round_off_to_a_tenth_of_a_percent(tmp_path):
    plain, moved = k1_plain_and_moved(tmp_path)
    assert moved == pytest.approx(plain, rel=1e-3)


# the whole stage on a made-up model

@pytest.fixture
def made_up_kit(monkeypatch):
    monkeypatch.setattr(fit, "kit_constants", lambda flavour: CONSTANTS)
    monkeypatch.setattr(fit, "kit_bins", lambda flavour: BINS)
    monkeypatch.setattr(fit, "run_info", lambda plan, path: {"plan": plan})
    monkeypatch.setitem(fit.NAMED_DEVICES, "made_up", (0.25, 0.7))


def test_fit_all_writes_card_misses_and_checks(tmp_path, made_up_kit):
    frame = pd.concat([synthetic_checks_frame(), synthetic().assign(definition="gm_ext").query("vds <= 0.1")],
                      ignore_index=True)
    gm_ext = (frame["definition"] == "gm_ext") & (frame["split"] == "gate")
    frame.loc[frame.index[gm_ext][0], "vth"] += 0.012
    frame.to_csv(tmp_path / "vth.csv", index=False)
    result = fit.fit_all(tmp_path / "vth.csv", "test", tmp_path / "card.json", tmp_path, workers=1)
    card = card_module.read_card(tmp_path / "card.json")
    assert [(record["model"], record["definition"], record["scope"]) for record in card["records"]] == [
        ("made_up", "cc", "A")]
    assert [(item["definition"], item["missed"]) for item in card["left_out"]] == [("gm_ext", "gate")]
    misses = pd.read_csv(tmp_path / "misses.csv")
    assert misses["gate_worst_mV"].iloc[0] == pytest.approx(12.0, abs=0.01)
    assert len(pd.read_csv(tmp_path / "floor.csv")) == 6 + 5
    assert all(item["passed"] for item in result["checks"])


def test_fit_all_with_nothing_within_the_limit_writes_no_card(tmp_path, made_up_kit):
    frame = synthetic_checks_frame()
    frame.loc[frame.index[frame["split"] == "gate"][0], "vth"] += 0.012
    frame.to_csv(tmp_path / "vth.csv", index=False)
    (tmp_path / "card.json").write_text("an old card")
    with pytest.raises(fit.FitError, match="no card is written"):
        fit.fit_all(tmp_path / "vth.csv", "test", tmp_path / "card.json", tmp_path, workers=1)
    assert (tmp_path / "card.json").read_text() == "an old card"
    assert pd.read_csv(tmp_path / "misses.csv")["missed"].tolist() == ["gate"]


# nonlinear parameters on a bound

def bound_record(**values):
    record = {"model": "made_up", "definition": "cc", "global": {}}
    for name in fit.NONLINEAR:
        low, high = fit.BOUNDS[name]
        record["global"][name] = (values.get(name, (low + high) / 2), 0.1)
    return record


def test_parameter_on_each_end_of_its_range():
    low, high = fit.BOUNDS["dl"]
    near = fit.BOUND_SHARE * (high - low)
    assert fit.parameters_at_bounds(bound_record(dl=high - 0.5 * near)) == [("dl_um", "upper", high - 0.5 * near)]
    assert fit.parameters_at_bounds(bound_record(dl=high - 2 * near)) == []
    assert fit.parameters_at_bounds(bound_record(dl=low + 0.5 * near)) == [("dl_um", "lower", low + 0.5 * near)]
    assert fit.parameters_at_bounds(bound_record(dl=low + 2 * near)) == []
    both = fit.parameters_at_bounds(bound_record(nlx=1.0, w0=-0.2))
    assert both == [("nlx_um", "upper", 1.0), ("w0_um", "lower", -0.2)]


def test_record_without_a_nonlinear_parameter_fails():
    record = bound_record()
    del record["global"]["dsub"]
    with pytest.raises(fit.FitError, match="no dsub_none"):
        fit.parameters_at_bounds(record)


def test_committed_card_names_dl_on_its_upper_end():
    card = card_module.read_card(fit.CARD)
    on_upper = [record for record in card["records"]
                if ("dl_um", "upper") in [(name, end) for name, end, _ in fit.parameters_at_bounds(record)]]
    assert len(on_upper) == 21 and len(card["records"]) == 22
