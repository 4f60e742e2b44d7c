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
            "parses": [stats["parses"] for _, stats in found]}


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


def good_sweep():
    return {"vgs": np.linspace(0, 1.8, 100), "id": np.ones((2, 100)), "split": np.array(["train", "selection"]),
            "l_um": np.ones(2), "w_um": np.ones(2), "vds": np.ones(2), "vbs": np.zeros(2),
            "model": np.array(NFET)}


def without(key):
    def edit(found):
        found.pop(key)
        return found
    return edit


def replaced(key, value):
    def edit(found):
        found[key] = value
        return found
    return edit


def test_sweep_file_reads_back(tmp_path):
    np.savez_compressed(tmp_path / "good.npz", **good_sweep())
    found = sweep.load_curves(tmp_path / "good.npz")
    assert found["id"].shape == (2, 100) and list(found["split"]) == ["train", "selection"]


GARBLED = {
    "no vbs": (without("vbs"), "has no vbs"),
    "no model": (without("model"), "has no model"),
    "nan current": (replaced("id", np.full((2, 100), np.nan)), "id holds NaN"),
    "inf gate": (replaced("vgs", np.append(np.linspace(0, 1.8, 99), np.inf)), "vgs holds NaN"),
    "gate not rising": (replaced("vgs", np.linspace(1.8, 0, 100)), "gate voltage is not rising"),
    "short gate": (replaced("vgs", np.linspace(0, 1.8, 99)), "currents do not match the gate vector"),
    "one device": (replaced("id", np.ones(100)), "currents do not match the gate vector"),
    "no devices": (replaced("id", np.ones((0, 100))), "holds no devices"),
    "short column": (replaced("vds", np.ones(1)), "device columns do not match"),
    "split word": (replaced("split", np.array(["train", "test"])), "split 'test' is none of train, selection, gate"),
    "split empty": (replaced("split", np.array(["train", ""])), "split '' is none of train, selection, gate"),
    "split number": (replaced("split", np.array([0, 1])), "split '0' is none of train, selection, gate"),
    "length word": (replaced("l_um", np.array(["0.15", "abc"])), "l_um holds NaN"),
    "nan bias": (replaced("vbs", np.array([0.0, np.nan])), "vbs holds NaN"),
    "zero width": (replaced("w_um", np.array([1.0, 0.0])), "length or width that is not positive"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_sweep_file_fails(tmp_path, name):
    edit, message = GARBLED[name]
    np.savez(tmp_path / "garbled.npz", **edit(good_sweep()))
    with pytest.raises(sweep.PlanError, match=message):
        sweep.load_curves(tmp_path / "garbled.npz")


def test_unreadable_sweep_file_fails(tmp_path):
    (tmp_path / "text.npz").write_text("not a sweep")
    with pytest.raises(sweep.PlanError, match="not a readable sweep"):
        sweep.load_curves(tmp_path / "text.npz")
    with pytest.raises(sweep.PlanError, match="no sweep at"):
        sweep.load_curves(tmp_path / "absent.npz")


class _SweptSession:
    """What a PMOS DC sweep leaves in ngspice: the gate falls and drain current flows into the drain source."""

    def __init__(self, gate, currents):
        self.vectors = {"v-sweep": gate, **{f"vd{index}#branch": current for index, current in enumerate(currents)}}

    def vector(self, name):
        return self.vectors[name]


def test_pmos_curves_are_mirrored_into_the_nmos_frame():
    gate = -np.linspace(0, 1.8, 1801)
    # ngspice's branch current of a PMOS drain source at Vds = -1.8 V is positive
    magnitude = 1e-7 * np.exp((np.abs(gate) - 0.5) / 0.04)
    found = sweep.read_curves(_SweptSession(gate, [magnitude]), 1, sweep.frame_sign("sky130_fd_pr__pfet_01v8"))
    assert np.all(found["vgs"] >= 0) and np.all(np.diff(found["vgs"]) > 0)
    assert np.all(found["id"][0] > 0)
    assert extract.vth_cc(found["vgs"], found["id"][0], 1.0, 1.0) == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("devices, counts", [
    (36, [36]),
    (sweep.DEVICES_PER_JOB, [sweep.DEVICES_PER_JOB]),
    (sweep.DEVICES_PER_JOB + 1, [500, 501]),
    (4469, [894, 894, 893, 894, 894]),
])
def test_flavour_split_by_count(devices, counts):
    shares = sweep._shares(list(range(devices)))
    assert [len(share) for share in shares] == counts
    assert [item for share in shares for item in share] == list(range(devices))
