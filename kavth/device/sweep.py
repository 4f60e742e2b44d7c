"""Id-Vgs curves of every device in a flavour's plan, from one DC sweep of a shared gate."""

import itertools
from pathlib import Path

import numpy as np

from kavth import plan as plan_module
from kavth.cell.netlist import polarity
from kavth.device import cards
from kavth.spice import decks, kit, pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit

PLAN = Path(__file__).resolve().parent.parent / "plans" / "sky130.toml"


class PlanError(plan_module.PlanError):
    pass


SCHEMA = {
    "sweep": {"process": "str", "temp": "number", "vgs_stop": "number", "vgs_step": "number", "options": "str"},
    "common": {"w": "list[number]", "vds_train": "list[number]", "vds_unseen": "list[number]",
               "vbs_train": "list[number]", "vbs_unseen": "list[number]"},
    "flavour": {"*": {"model": "str", "l_train": "list[number]", "l_unseen": "list[number]"}},
    "reduced": {"w": "list[number]", "l_train_count": "int", "l_unseen_count": "int",
                "vds_train": "list[number]", "vds_unseen": "list[number]",
                "vbs_train": "list[number]", "vbs_unseen": "list[number]"},
    "report": {"w": "number", "vbs": "number", "vds_linear": "number", "vds_saturation": "number"},
}


def load_plan(path=PLAN):
    return plan_module.load(path, SCHEMA)


def frame_sign(model):
    """+1 for NMOS, -1 for PMOS: real terminal voltages and currents are the frame's times this."""
    return 1 if polarity(model) == "n" else -1


def _reduced(values, count):
    """An evenly spread subset that keeps both ends."""
    if count >= len(values):
        return list(values)
    if count == 1:
        return [values[len(values) // 2]]
    picks = np.linspace(0, len(values) - 1, count).round().astype(int)
    return [values[i] for i in picks]


def points(plan, flavour, reduced=False):
    """Every (l, w, vds, vbs, split) of a flavour; unseen when any of L, Vds, Vbs is unseen."""
    if flavour not in plan["flavour"]:
        raise PlanError(f"plan has no flavour {flavour}")
    entry = dict(plan["common"], **plan["flavour"][flavour])
    if reduced:
        small = plan["reduced"]
        entry = dict(entry, w=small["w"], vds_train=small["vds_train"], vds_unseen=small["vds_unseen"],
                     vbs_train=small["vbs_train"], vbs_unseen=small["vbs_unseen"],
                     l_train=_reduced(entry["l_train"], small["l_train_count"]),
                     l_unseen=_reduced(entry["l_unseen"], small["l_unseen_count"]))
    lengths = [(value, False) for value in entry["l_train"]] + [(value, True) for value in entry["l_unseen"]]
    drains = [(value, False) for value in entry["vds_train"]] + [(value, True) for value in entry["vds_unseen"]]
    bodies = [(value, False) for value in entry["vbs_train"]] + [(value, True) for value in entry["vbs_unseen"]]
    found = []
    for (l_um, l_new), w_um, (vds, d_new), (vbs, b_new) in itertools.product(lengths, entry["w"], drains, bodies):
        found.append({"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs,
                      "split": "unseen" if (l_new or d_new or b_new) else "train"})
    return entry["model"], found


def check_plan(plan, flavour):
    """Every point has a kit model, and every unseen length sits inside a bin, 2% clear of its edges."""
    model, found = points(plan, flavour)
    entry = plan["flavour"][flavour]
    for w_um in plan["common"]["w"]:
        for l_um in entry["l_train"] + entry["l_unseen"]:
            cards.card_for(model, l_um, w_um)
        edges = cards.length_edges(model, w_um)
        for l_um in entry["l_unseen"]:
            below = max((edge for edge in edges if edge < l_um), default=None)
            above = min((edge for edge in edges if edge > l_um), default=None)
            if below is None or above is None:
                raise PlanError(f"{flavour}: unseen L = {l_um} um is outside the kit's bins")
            if min(l_um - below, above - l_um) < 0.02 * (above - below):
                raise PlanError(f"{flavour}: unseen L = {l_um} um is within 2% of a bin edge")
    train = set(entry["l_train"])
    if train & set(entry["l_unseen"]):
        raise PlanError(f"{flavour}: a length is both training and unseen")
    return model, found


def render(model, devices, plan):
    sign = frame_sign(model)
    lines = []
    for index, device in enumerate(devices):
        lines += [f"xm{index} d{index} gate 0 b{index} {model} w={device['w_um']} l={device['l_um']}",
                  f"vd{index} d{index} 0 {sign * device['vds']:.6g}",
                  f"vb{index} b{index} 0 {sign * device['vbs']:.6g}"]
    settings = plan["sweep"]
    return decks.render("id_vgs", model=model, process=settings["process"], temp=settings["temp"],
                        count=len(devices), library=kit.model_library(), options=settings["options"],
                        devices="\n".join(lines))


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


# A job parses the model library (about 4 s) and then sweeps its devices at about 0.07 s each,
# so a flavour is split over the workers only in runs of at least this many devices.
LEAST_DEVICES_PER_JOB = 250


def _shares(devices, workers):
    """A flavour's devices in nearly equal runs, in plan order: one a worker, none below the least."""
    count = max(1, min(workers, len(devices) // LEAST_DEVICES_PER_JOB))
    edges = np.linspace(0, len(devices), count + 1).round().astype(int)
    return [devices[start:end] for start, end in zip(edges, edges[1:])]


def sweep(flavours=None, reduced=False, out_dir="build/sweep", cache_dir="build/cache", executor=None):
    """Each flavour is split over the workers, each job one circuit and one DC sweep."""
    plan = load_plan()
    flavours = flavours or list(plan["flavour"])
    jobs = []
    tables = []
    for flavour in flavours:
        model, devices = check_plan(plan, flavour) if not reduced else points(plan, flavour, reduced=True)
        shares = _shares(devices, pool.cores())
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
    odd = sorted({str(value) for value in found["split"]} - {"train", "unseen"})
    if odd:
        raise PlanError(f"{path}: split {odd[0]!r} is neither train nor unseen")
    if not np.all(np.diff(found["vgs"]) > 0):
        raise PlanError(f"{path}: gate voltage is not rising")
    return found
