"""The project's shift convention, and the series gate source against delvto on one device per flavour."""

import re
from pathlib import Path

import numpy as np

from kavth.device import extract
from kavth.device import sweep_plan
from kavth.spice import decks, kit, pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit

# internal gate minus external gate, per mV of the polarity's shift; a positive shift is slower
GATE_OFFSET = {"n": -1, "p": 1}


class ShiftError(RuntimeError):
    pass


class PolarityError(ValueError):
    pass


def polarity(model):
    name = model.lower()
    found = [kind for kind, word in (("n", "nfet"), ("p", "pfet")) if word in name]
    if len(found) != 1:
        raise PolarityError(f"cannot tell the polarity of model {model}")
    return found[0]


def frame_sign(model):
    """+1 for NMOS, -1 for PMOS: real terminal voltages and currents are the frame's times this."""
    return 1 if polarity(model) == "n" else -1


def gate_source_value(model, shift_mv):
    """Volts on `vshift gate gint`, which puts the inner gate at the gate less that value; the
    convention is the netlist writer's own. The same signed step moves delvto in the comparison."""
    return -GATE_OFFSET[polarity(model)] * shift_mv / 1000


def delvto_value(model, kit_delvto, shift_mv):
    """The inner device's delvto for the comparison: the kit's own value moved by the shift."""
    return kit_delvto + gate_source_value(model, shift_mv)


def _curve(session, sign):
    return {"vgs": sign * session.vector("v-sweep"), "id": sign * -session.vector("vd0#branch")}


def _read_delvto(session, inner):
    lines = session.command(f"print @{inner}[delvto]")
    for line in lines:
        found = re.search(r"\[delvto\]\s*=\s*([-+0-9.eE]+)", line)
        if found:
            return float(found.group(1))
    raise ShiftError(f"ngspice printed no delvto for {inner}")


def compare_job(session, model, l_um, w_um, vds, shift_mv, plan, cache_dir, root):
    sign = frame_sign(model)
    settings = plan["sweep"]
    deck = decks.render("shift_compare", model=model, process=settings["process"], temp=settings["temp"],
                        library=kit.model_library(), options=settings["options"], w=w_um, l=l_um,
                        vds=f"{sign * vds:.6g}")
    circuit = Circuit(session, deck, f"shift {model}", Cache(cache_dir), root)
    analysis = f"dc vgate 0 {sign * settings['vgs_stop']:.6g} {sign * settings['vgs_step']:.6g}"

    def cc(result):
        return extract.vth_cc(np.asarray(result["vgs"]), np.asarray(result["id"]), w_um, l_um)

    nominal = cc(circuit.run(analysis, _curve, sign))
    circuit.alter(f"alter vshift dc = {gate_source_value(model, shift_mv):.6g}")
    by_source = cc(circuit.run(analysis, _curve, sign))
    circuit.alter("alter vshift dc = 0")

    # read the kit's own delvto once, before any alter of it, since an alter replaces the value
    circuit.ensure_loaded()
    inner = f"m.xm0.m{model}"
    if any("delvto" in target for target in session.state):
        raise RuntimeError(f"{model}: delvto was altered on this circuit before the kit's value was read")
    kit_delvto = _read_delvto(session, inner)
    circuit.alter(f"alter @{inner}[delvto] = {delvto_value(model, kit_delvto, shift_mv):.6g}")
    by_delvto = cc(circuit.run(analysis, _curve, sign))
    return {"model": model, "l_um": l_um, "w_um": w_um, "vds": vds, "kit_delvto": kit_delvto,
            "nominal": nominal, "by_source": by_source, "by_delvto": by_delvto}


def compare(shift_mv=30.0, vds=0.05, cache_dir="build/cache", executor=None):
    """One device a flavour: its least length, at the plan's width nearest the report's."""
    # sweep takes its polarity from here, so it is imported only when a comparison runs
    from kavth.device.sweep import load_plan

    plan = load_plan()
    jobs = []
    for flavour, entry in plan["flavour"].items():
        w_um = sweep_plan.nearest_width(entry, plan["report"]["w"])
        jobs.append((compare_job, (entry["model"], entry["bins"][0][0], w_um, vds, shift_mv, plan,
                                   str(Path(cache_dir).resolve()), str(Path.cwd()))))
    rows = []
    for flavour, (result, stats) in zip(plan["flavour"], pool.run_jobs(jobs, executor=executor)):
        result.update(flavour=flavour, job=stats, shift_mv=shift_mv,
                      change_source_mv=(result["by_source"] - result["nominal"]) * 1000,
                      change_delvto_mv=(result["by_delvto"] - result["nominal"]) * 1000)
        rows.append(result)
    return rows
