"""Sweep plan, sweep benches and the four definitions against ngspice's own figures."""

import copy
import re

import numpy as np
import pytest

from kavth.device import cards, extract, sweep
from kavth.spice import pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LONG = {"l_um": 2.0, "w_um": 1.0, "vds": 0.05}

# a finer sweep moves dgm_peak by no more than this
STEP_AGREEMENT = 1e-3
# cc from our interpolation against ngspice's meas on the same samples
MEAS_AGREEMENT = 1e-5
# dgm_peak from the numerical derivative against the one from the device's own gm
GM_AGREEMENT = 2e-3


def _device_job(session, model, devices, step, cache_dir, save_gm):
    plan = sweep.load_plan()
    plan = copy.deepcopy(plan)
    plan["sweep"]["vgs_step"] = step
    deck = sweep.render(model, devices, plan)
    circuit = Circuit(session, deck, f"test sweep {model}", Cache(cache_dir))
    sign = sweep.frame_sign(model)
    if save_gm:
        circuit.alter(f"save all @m.xm0.m{model}[gm]")
    analysis = f"dc vgate 0 {sign * 1.8:.6g} {sign * step:.6g}"

    def curves_and_extras(session):
        found = sweep.read_curves(session, len(devices), sign)
        result = {"vgs": found["vgs"].tolist(), "id": found["id"].tolist()}
        if save_gm:
            result["gm"] = session.vector(f"@m.xm0.m{model}[gm]").tolist()
        target = 0.1e-6 * devices[0]["w_um"] / devices[0]["l_um"]
        lines = session.command(f"meas dc vcc when i(vd0)={-sign * target:.6g}")
        printed = [re.search(r"vcc\s*=\s*([-+0-9.eE]+)", line) for line in lines]
        result["meas"] = [float(match.group(1)) for match in printed if match][0]
        return result

    return circuit.run(analysis, curves_and_extras)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cache = str(tmp_path_factory.mktemp("cache"))
    root = str(tmp_path_factory.mktemp("run"))
    bodies = [dict(LONG, vbs=0.0, split="train"), dict(LONG, vbs=-0.8, split="train")]
    jobs = [
        (_device_job, (NFET, bodies, 0.001, cache, True)),
        (_device_job, (NFET, bodies[:1], 0.0005, cache, False)),
        (_device_job, (PFET, bodies, 0.001, cache, True)),
    ]
    found = pool.run_jobs(jobs, run_root=root)
    return {"n": found[0][0], "n_fine": found[1][0], "p": found[2][0],
            "parses": [parses for _, parses in found]}


def _curve(run, index=0):
    return np.asarray(run["vgs"]), np.asarray(run["id"][index])


def test_one_library_parse_per_job(runs):
    assert all(parses == 1 for parses in runs["parses"])


def test_cc_against_ngspice_meas(runs):
    for key in ("n", "p"):
        vgs, current = _curve(runs[key])
        ours = extract.vth_cc(vgs, current, LONG["w_um"], LONG["l_um"])
        theirs = abs(runs[key]["meas"])
        assert ours == pytest.approx(theirs, abs=MEAS_AGREEMENT), key


def test_dgm_peak_step_independent(runs):
    coarse = extract.vth_dgm_peak(*_curve(runs["n"]), LONG["vds"])
    fine = extract.vth_dgm_peak(*_curve(runs["n_fine"]), LONG["vds"])
    assert abs(coarse - fine) <= STEP_AGREEMENT, f"1 mV {coarse * 1000:.2f} mV, 0.5 mV {fine * 1000:.2f} mV"


def test_dgm_peak_against_device_gm(runs):
    for key in ("n", "p"):
        vgs, current = _curve(runs[key])
        gm = np.abs(np.asarray(runs[key]["gm"]))
        ours = extract.vth_dgm_peak(vgs, current, LONG["vds"])

        # derivative of the device's own gm instead of the second difference of Id
        position, _ = extract.peak(vgs, np.gradient(gm, vgs))
        assert ours == pytest.approx(position, abs=GM_AGREEMENT), key


def test_vth_rises_with_reverse_bias(runs):
    for key in ("n", "p"):
        zero = extract.vth_cc(*_curve(runs[key], 0), LONG["w_um"], LONG["l_um"])
        reverse = extract.vth_cc(*_curve(runs[key], 1), LONG["w_um"], LONG["l_um"])
        assert reverse > zero + 0.02, f"{key}: {zero * 1000:.1f} mV at Vbs = 0, {reverse * 1000:.1f} mV at -0.8 V"


def test_plan_points_have_models():
    plan = sweep.load_plan()
    for flavour in plan["flavour"]:
        sweep.check_plan(plan, flavour)


def test_plan_point_without_model_fails():
    plan = copy.deepcopy(sweep.load_plan())
    plan["flavour"]["pfet_01v8_lvt"]["l_train"].append(0.15)
    with pytest.raises(cards.CardError, match="no model for L = 0.15"):
        sweep.check_plan(plan, "pfet_01v8_lvt")


@pytest.mark.parametrize("length, passes", [(0.3755, True), (0.2548, False)])
def test_unseen_length_edge_limit(length, passes):
    # the bin is 0.25 to 0.5 um, so 2% of it is 5 um-thousandths: 0.2548 is inside that margin
    plan = copy.deepcopy(sweep.load_plan())
    plan["flavour"]["nfet_01v8"]["l_unseen"] = [length]
    if passes:
        sweep.check_plan(plan, "nfet_01v8")
    else:
        with pytest.raises(sweep.PlanError, match="within 2%"):
            sweep.check_plan(plan, "nfet_01v8")


def test_split_marks_unseen_on_any_axis():
    plan = sweep.load_plan()
    _, found = sweep.points(plan, "nfet_01v8", reduced=True)
    entry = plan["reduced"]
    for point in found:
        fresh = point["vds"] in entry["vds_unseen"] or point["vbs"] in entry["vbs_unseen"] \
            or point["l_um"] in plan["flavour"]["nfet_01v8"]["l_unseen"]
        assert (point["split"] == "unseen") is fresh


def test_garbled_sweep_file_fails(tmp_path):
    good = {"vgs": np.linspace(0, 1.8, 100), "id": np.ones((2, 100)), "split": np.array(["train", "unseen"]),
            "l_um": np.ones(2), "w_um": np.ones(2), "vds": np.ones(2), "vbs": np.zeros(2),
            "model": np.array(NFET)}
    np.savez(tmp_path / "good.npz", **good)
    sweep.load_curves(tmp_path / "good.npz")

    missing = dict(good)
    missing.pop("vbs")
    np.savez(tmp_path / "missing.npz", **missing)
    with pytest.raises(sweep.PlanError, match="no vbs"):
        sweep.load_curves(tmp_path / "missing.npz")

    broken = dict(good, id=np.full((2, 100), np.nan))
    np.savez(tmp_path / "nan.npz", **broken)
    with pytest.raises(sweep.PlanError, match="NaN"):
        sweep.load_curves(tmp_path / "nan.npz")

    (tmp_path / "text.npz").write_text("not a sweep")
    with pytest.raises(sweep.PlanError, match="not a readable sweep"):
        sweep.load_curves(tmp_path / "text.npz")
