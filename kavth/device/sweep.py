"""Id-Vgs curves of every device in a flavour's plan, from one DC sweep of a shared gate."""

import math
from pathlib import Path

import numpy as np

from kavth import plan as plan_module
from kavth.device import sweep_plan
from kavth.device.shift import frame_sign
from kavth.spice import decks, kit, pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit


class PlanError(plan_module.PlanError):
    pass


SPLITS = ("train", "selection", "gate")


def load_plan(path=sweep_plan.PLAN):
    return sweep_plan.load_plan(path)


def render(model, devices, plan):
    """The deck of one gate sweep. A device may name its own model, of `model`'s polarity, because
    the shared gate is swept one way."""
    sign = frame_sign(model)
    lines = []
    models = []
    for index, device in enumerate(devices):
        own = device.get("model", model)
        if frame_sign(own) != sign:
            raise PlanError(f"device {index} is a {own}, which is not of {model}'s polarity")
        models.append(own)
        lines += [f"xm{index} d{index} gate 0 b{index} {own} w={device['w_um']} l={device['l_um']}",
                  f"vd{index} d{index} 0 {sign * device['vds']:.6g}",
                  f"vb{index} b{index} 0 {sign * device['vbs']:.6g}"]
    settings = plan["sweep"]
    return decks.render("id_vgs", model=", ".join(dict.fromkeys(models or [model])), process=settings["process"],
                        temp=settings["temp"], count=len(devices), library=kit.model_library(),
                        options=settings["options"], devices="\n".join(lines))


def read_curves(session, count, sign):
    """Gate voltage and every drain current, mirrored into the NMOS frame."""
    gate = session.vector("v-sweep")
    currents = np.vstack([-session.vector(f"vd{index}#branch") for index in range(count)])
    return {"vgs": sign * gate, "id": sign * currents}


def sweep_job(session, model, devices, plan, cache_dir, root):
    deck = render(model, devices, plan)
    circuit = Circuit(session, deck, f"sweep {model}", Cache(cache_dir), root)
    sign = frame_sign(model)
    settings = plan["sweep"]
    analysis = f"dc vgate 0 {sign * settings['vgs_stop']:.6g} {sign * settings['vgs_step']:.6g}"
    result = circuit.run(analysis, read_curves, len(devices), sign)
    return {"vgs": np.asarray(result["vgs"]), "id": np.asarray(result["id"])}


# A job parses the model library (about 4 s) and then sweeps its devices at about 0.07 s each.
# The split is by count alone, never by the number of workers, because a device's curve moves by
# round-off with the circuit it shares, and the fit's optimum moved with it.
DEVICES_PER_JOB = 1000


def _shares(devices):
    """A flavour's devices in nearly equal runs of at most DEVICES_PER_JOB, in plan order."""
    count = max(1, math.ceil(len(devices) / DEVICES_PER_JOB))
    edges = np.linspace(0, len(devices), count + 1).round().astype(int)
    return [devices[start:end] for start, end in zip(edges, edges[1:])]


def sweep(flavours=None, name="ci", out_dir="build/sweep", cache_dir="build/cache", executor=None):
    """Each flavour of the named plan is split over the workers, each job one circuit and one DC sweep."""
    plan = load_plan()
    flavours = flavours or list(plan["flavour"])
    jobs = []
    tables = []
    for flavour in flavours:
        sweep_plan.check_plan(plan, flavour)
        model, devices = sweep_plan.points(plan, flavour, name)
        shares = _shares(devices)
        for share in shares:
            jobs.append((sweep_job, (model, share, plan, str(Path(cache_dir).resolve()), str(Path.cwd()))))
        tables.append((flavour, model, devices, len(shares)))
    results = iter(pool.run_jobs(jobs, executor=executor))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    for flavour, model, devices, count in tables:
        found = [next(results) for _ in range(count)]
        vgs = found[0][0]["vgs"]
        if any(not np.array_equal(vgs, result["vgs"]) for result, _ in found):
            raise PlanError(f"{flavour}: the jobs' gate vectors differ")
        current = np.vstack([result["id"] for result, _ in found])
        columns = {key: np.array([device[key] for device in devices]) for key in ("l_um", "w_um", "vds", "vbs")}
        split = np.array([device["split"] for device in devices])
        np.savez_compressed(out / f"{flavour}.npz", vgs=vgs, id=current, split=split,
                            model=np.array(model), **columns)
        summary.append({"flavour": flavour, "devices": len(devices), "jobs": [stats for _, stats in found]})
    return summary


def load_curves(path):
    """A flavour's sweep as written: arrays, checked for shape and finite values."""
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"no sweep at {path}")
    try:
        with np.load(path) as data:
            found = {key: data[key] for key in data.files}
    except Exception as error:
        raise PlanError(f"{path} is not a readable sweep: {error}") from error
    for key in ("vgs", "id", "split", "l_um", "w_um", "vds", "vbs", "model"):
        if key not in found:
            raise PlanError(f"{path} has no {key}")
    count = found["id"].shape[0] if found["id"].ndim else 0
    if count == 0:
        raise PlanError(f"{path}: holds no devices")
    if found["vgs"].ndim != 1 or found["id"].shape != (count, found["vgs"].size):
        raise PlanError(f"{path}: currents do not match the gate vector")
    if any(found[key].shape != (count,) for key in ("split", "l_um", "w_um", "vds", "vbs")):
        raise PlanError(f"{path}: device columns do not match the curves")
    for key in ("vgs", "id", "l_um", "w_um", "vds", "vbs"):
        if found[key].dtype.kind not in "iuf" or not np.all(np.isfinite(found[key])):
            raise PlanError(f"{path}: {key} holds NaN, inf or a value that is not a number")
    if not (np.all(found["l_um"] > 0) and np.all(found["w_um"] > 0)):
        raise PlanError(f"{path}: a device has a length or width that is not positive")
    odd = sorted({str(value) for value in found["split"]} - set(SPLITS))
    if odd:
        raise PlanError(f"{path}: split {odd[0]!r} is none of {', '.join(SPLITS)}")
    if not np.all(np.diff(found["vgs"]) > 0):
        raise PlanError(f"{path}: gate voltage is not rising")
    return found
