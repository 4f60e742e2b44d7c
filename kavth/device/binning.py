"""Threshold steps across the kit's bin edges and the bow inside each bin, beside Eq. 3.5.5."""

import datetime
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from kavth import pending
from kavth.device import cards, extract, sweep
from kavth.spice import kit, pool

SPECIAL = "sky130_fd_pr__special_nfet_01v8"
# the two devices of an edge sit this share of the edge size below and above it
OFFSET = 5e-4
EDGE_VDS = (0.05, 1.8)
EDGE_VBS = (0.0, -1.2)
# the bow is largest at high Vds under reverse bias (about twice the one at Vbs = 0 on pfet_01v8)
BIN_BIASES = ((0.05, 0.0), (1.8, 0.0), (1.8, -1.2))
# lengths inside a bin between its two edge devices, evenly spread in 1/L
BIN_LENGTHS = 7
DEFINITIONS = ("cc", "gm_ext")

VTH0_FIELDS = ("vth0", "lvth0", "wvth0", "pvth0", "binunit")
SIZE_FIELDS = ("lint", "ll", "lw", "lwl", "lln", "lwn", "xl", "lmlt",
               "wint", "wl", "ww", "wwl", "wln", "wwn", "xw", "wmlt")
# BSIM's defaults. VTH0 has none here, since a card without it computes VTH0 from its doping (Eq. 3.5.1).
DEFAULTS = {"lvth0": 0.0, "wvth0": 0.0, "pvth0": 0.0, "binunit": 1.0,
            "lint": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0, "xl": 0.0, "lmlt": 1.0,
            "wint": 0.0, "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0, "xw": 0.0, "wmlt": 1.0}

COLUMNS = ("model", "finding", "card", "other_card", "l_um", "w_um", "bin_lmin_um", "bin_lmax_um",
           "definition", "vds", "vbs", "size_mv", "value_mv", "predicted_mv")
FINDINGS = ("L edge", "W edge", "in bin")
FAILURE_COLUMNS = ("model", "l_um", "w_um", "vds", "vbs", "definition", "reason")
OUT = Path("build/binning")
REPORT_ROWS = 15
# predicted steps below this are reported as none
FLAT_MV = 0.01
# the name under which signoff/pending lists the thresholds this stage cannot take
PLAN = "binning"
# CI's fixed sample: the bins of each model's least L (the cells' bins) and every edge they share
PLANS = {"full": PLAN, "ci": "binning-ci"}


class BinningError(RuntimeError):
    pass


# Eq. 3.5.5

def bin_unit(binunit):
    """Metres per unit in which a card's binning parameters take Leff and Weff."""
    if binunit == 1:
        return 1e-6
    if binunit == 2:
        return 1.0
    raise BinningError(f"binunit = {binunit:g} is neither 1 (sizes in um) nor 2 (sizes in m)")


def binned(p0, pl, pw, pp, leff_m, weff_m, binunit):
    """Eq. 3.5.5, P = P0 + PL/Leff + PW/Weff + PP/(Leff Weff), with Leff and Weff given in metres."""
    if not (leff_m > 0 and weff_m > 0):
        raise BinningError(f"Leff = {leff_m:g} m and Weff = {weff_m:g} m must both be positive")
    unit = bin_unit(binunit)
    length, width = leff_m / unit, weff_m / unit
    return p0 + pl / length + pw / width + pp / (length * width)


def effective_size(terms, l_um, w_um):
    """Leff and Weff in metres of one finger, as BSIM bins them: the drawn size less twice dL and dW."""
    length = l_um * cards.SCALE * terms["lmlt"] + terms["xl"]
    width = w_um * cards.SCALE * terms["wmlt"] + terms["xw"]
    along_l, across_l = length ** terms["lln"], width ** terms["lwn"]
    along_w, across_w = length ** terms["wln"], width ** terms["wwn"]
    dl = terms["lint"] + terms["ll"] / along_l + terms["lw"] / across_l + terms["lwl"] / (along_l * across_l)
    dw = terms["wint"] + terms["wl"] / along_w + terms["ww"] / across_w + terms["wwl"] / (along_w * across_w)
    return length - 2 * dl, width - 2 * dw


def binned_vth0(terms, l_um, w_um):
    leff, weff = effective_size(terms, l_um, w_um)
    return binned(terms["vth0"], terms["lvth0"], terms["wvth0"], terms["pvth0"], leff, weff, terms["binunit"])


def card_terms(model, card, l_um, w_um):
    """A card's VTH0 and size terms as numbers, its expressions evaluated at one drawn size."""
    values = cards.model_cards(model)[card]
    where = cards.scope(model, l_um, w_um)
    return cards.card_values(model, card, values, VTH0_FIELDS + SIZE_FIELDS, where, DEFAULTS)


def predicted_step(sign, lower, upper, l_um, w_um):
    """Upper card's binned VTH0 less the lower card's at one size, in the NMOS frame (sign -1 mirrors PMOS)."""
    return sign * (binned_vth0(upper, l_um, w_um) - binned_vth0(lower, l_um, w_um))


# edges and devices

def _sized(value, digits=9):
    return float(f"{value:.{digits}g}")


def _middle(low, high):
    """The geometric middle of a range, to three digits, or to more where three would reach an end."""
    for digits in range(3, 10):
        value = _sized(math.sqrt(low * high), digits)
        if low + cards.EDGE < value < high - cards.EDGE:
            return value
    raise BinningError(f"the range {low:g} to {high:g} um is too narrow to hold a device")


@dataclass(frozen=True)
class Edge:
    model: str
    axis: str
    size_um: float
    other_um: float
    lower: str
    upper: str

    def size(self, along):
        """(L, W) of a device at `along` on the edge's axis."""
        return (along, self.other_um) if self.axis == "L" else (self.other_um, along)

    def sides(self):
        return _sized(self.size_um * (1 - OFFSET)), _sized(self.size_um * (1 + OFFSET))


def edges(model, ranges):
    """Every edge two bins share: one bin's lmax is the other's lmin and their W ranges overlap, or the same
    across W. The devices sit at the geometric middle of the overlap, to three digits."""
    found = []
    for axis, other in (("l", "w"), ("w", "l")):
        for below in ranges:
            for above in ranges:
                if abs(below[axis + "max"] - above[axis + "min"]) > cards.EDGE:
                    continue
                low = max(below[other + "min"], above[other + "min"])
                high = min(below[other + "max"], above[other + "max"])
                if high - low <= cards.EDGE:
                    continue
                found.append(Edge(model, axis.upper(), round(below[axis + "max"], 6),
                                  _middle(low, high), below["card"], above["card"]))
    return sorted(found, key=lambda edge: (edge.axis, edge.other_um, edge.size_um))


def bin_width(item):
    return _middle(item["wmin"], item["wmax"])


def bin_lengths(item):
    """The bin's two edge devices, just inside it, and BIN_LENGTHS more between them, evenly in 1/L."""
    short, long = _sized(item["lmin"] * (1 + OFFSET)), _sized(item["lmax"] * (1 - OFFSET))
    inverse = np.linspace(1 / short, 1 / long, BIN_LENGTHS + 2)
    return [short] + [_sized(1 / value) for value in inverse[1:-1]] + [long]


def _key(l_um, w_um, vds, vbs):
    return (l_um, w_um, vds, vbs)


def devices(model_edges, ranges):
    """Every device the edges and bins need, each once, in a fixed order."""
    found = {}
    for edge in model_edges:
        for along in edge.sides():
            for vds in EDGE_VDS:
                for vbs in EDGE_VBS:
                    found.setdefault(_key(*edge.size(along), vds, vbs), None)
    for item in ranges:
        for l_um in bin_lengths(item):
            for vds, vbs in BIN_BIASES:
                found.setdefault(_key(l_um, bin_width(item), vds, vbs), None)
    return [{"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs} for l_um, w_um, vds, vbs in found]


# simulation

def thresholds(vgs, current, device):
    """cc and, where it applies, gm_ext of one curve; a definition that cannot be taken gives its message."""
    found, errors = {}, {}
    for definition in DEFINITIONS:
        if not extract.applies(definition, device["vds"]):
            continue
        try:
            if definition == "cc":
                value = extract.vth_cc(vgs, current, device["w_um"], device["l_um"])
            else:
                value = extract.VTH[definition](vgs, current, device["vds"])
        except extract.ExtractError as error:
            errors[definition] = str(error)
            continue
        # a nearly flat gm puts the extrapolated threshold far outside the sweep
        if not vgs[0] <= value <= vgs[-1]:
            errors[definition] = f"{value:.4g} V lies outside the sweep ({vgs[0]:g} to {vgs[-1]:g} V)"
            continue
        found[definition] = value
    return {"vth": found, "errors": errors}


def binning_job(session, model, model_devices, plan, cache_dir, root):
    """Every device of a model in one circuit and one DC sweep; thresholds come back, not curves."""
    curves = sweep.sweep_job(session, model, model_devices, plan, cache_dir, root)
    found = [thresholds(curves["vgs"], current, device) for current, device in zip(curves["id"], model_devices)]
    return {"thresholds": found, "version": session.version}


class Thresholds:
    """Thresholds of one model's devices, looked up by size and bias.

    A definition that could not be taken on a device gives None; a device that was not simulated, or a
    definition that does not apply there, fails.
    """

    def __init__(self, model, model_devices, found):
        if len(model_devices) != len(found):
            raise BinningError(f"{model}: {len(found)} results for {len(model_devices)} devices")
        self.model = model
        self.table = {_key(item["l_um"], item["w_um"], item["vds"], item["vbs"]): result
                      for item, result in zip(model_devices, found)}

    def get(self, definition, l_um, w_um, vds, vbs):
        key = _key(l_um, w_um, vds, vbs)
        where = f"{self.model} at L = {l_um} um, W = {w_um} um, Vds = {vds} V, Vbs = {vbs} V"
        if key not in self.table:
            raise BinningError(f"no device was simulated for {where}")
        result = self.table[key]
        if definition in result["vth"]:
            return result["vth"][definition]
        if definition in result["errors"]:
            return None
        raise BinningError(f"{where}: {definition} was not taken")


def failures(model, found, model_devices):
    """Every device and definition without a value."""
    rows = []
    for item, result in zip(model_devices, found):
        for definition, reason in result["errors"].items():
            rows.append({"model": model, "l_um": item["l_um"], "w_um": item["w_um"], "vds": item["vds"],
                         "vbs": item["vbs"], "definition": definition, "reason": reason})
    return rows


def misses(failed, model_devices):
    """{DEFINITION/MODEL: (thresholds without a value, devices where the definition applies)}, the form of
    signoff/pending's extract rows. model_devices maps each model to its devices."""
    found = {}
    for row in failed:
        item = f"{row['definition']}/{_short(row['model'])}"
        if item not in found:
            total = sum(extract.applies(row["definition"], device["vds"]) for device in model_devices[row["model"]])
            found[item] = [0, total]
        found[item][0] += 1
    return {item: tuple(pair) for item, pair in found.items()}


def check_misses(measured, pending_path=pending.PENDING, plan=PLAN):
    """The thresholds without a value must be exactly the extract rows that signoff/pending lists for this
    stage's plan. Their keys carry the stage's name (extract:binning/gm_ext/pfet_01v8_hvt), so they never
    share a key with the extract stage's own rows."""
    listed = {f"{PLAN}/{item}": value for item, value in measured.items()}
    pending.compare_misses(pending.read(pending_path), "extract", plan, listed)


# findings

def edge_findings(edge, values, predicted_mv, left_out=None):
    """The simulated step at every bias and definition of an edge: above less below, in mV. A step whose
    thresholds are not both there is left out and named in left_out."""
    rows = []
    below, above = edge.sides()
    l_um, w_um = edge.size(edge.size_um)
    for vds in EDGE_VDS:
        for vbs in EDGE_VBS:
            for definition in DEFINITIONS:
                if not extract.applies(definition, vds):
                    continue
                pair = [values.get(definition, *edge.size(side), vds, vbs) for side in (below, above)]
                if None in pair:
                    if left_out is not None:
                        left_out.append({"model": edge.model, "definition": definition,
                                         "what": f"{edge.axis} edge at {edge.size_um:g} um ({edge.lower}, "
                                                 f"{edge.upper}), Vds = {vds:g} V, Vbs = {vbs:g} V"})
                    continue
                step = (pair[1] - pair[0]) * 1000
                rows.append({"model": edge.model, "finding": f"{edge.axis} edge", "card": edge.lower,
                             "other_card": edge.upper, "l_um": l_um, "w_um": w_um, "bin_lmin_um": np.nan,
                             "bin_lmax_um": np.nan, "definition": definition, "vds": vds, "vbs": vbs,
                             "size_mv": abs(step), "value_mv": step, "predicted_mv": predicted_mv})
    return rows


def departure(inverse_lengths, vth):
    """Largest departure of vth from the straight line in 1/Leff through its two end points, and its index."""
    x = np.asarray(inverse_lengths, dtype=float)
    y = np.asarray(vth, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise BinningError("a bin needs its two edge values and at least one length between them")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BinningError("a bin's lengths or thresholds hold NaN or inf")
    if x[0] == x[-1]:
        raise BinningError("a bin's two edge devices have the same Leff")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    off = y[1:-1] - line[1:-1]
    index = int(np.argmax(np.abs(off)))
    return float(off[index]), index + 1


def bin_findings(model, item, values, terms_at, left_out=None):
    """The largest departure inside one bin at every bias and definition, in mV. A line with a threshold
    missing is left out and named in left_out."""
    rows = []
    w_um = bin_width(item)
    lengths = bin_lengths(item)
    inverse = [1 / effective_size(terms_at(l_um, w_um), l_um, w_um)[0] for l_um in lengths]
    for vds, vbs in BIN_BIASES:
        for definition in DEFINITIONS:
            if not extract.applies(definition, vds):
                continue
            vth = [values.get(definition, l_um, w_um, vds, vbs) for l_um in lengths]
            if None in vth:
                if left_out is not None:
                    left_out.append({"model": model, "definition": definition,
                                     "what": f"bin {item['card']}, Vds = {vds:g} V, Vbs = {vbs:g} V"})
                continue
            off, index = departure(inverse, vth)
            rows.append({"model": model, "finding": "in bin", "card": item["card"], "other_card": "",
                         "l_um": lengths[index], "w_um": w_um, "bin_lmin_um": round(item["lmin"], 6),
                         "bin_lmax_um": round(item["lmax"], 6), "definition": definition, "vds": vds,
                         "vbs": vbs, "size_mv": abs(off) * 1000, "value_mv": off * 1000,
                         "predicted_mv": np.nan})
    return rows


def sort_findings(rows):
    """Largest first; equal sizes keep a fixed order by model, finding and place."""
    frame = pd.DataFrame(list(rows), columns=list(COLUMNS))
    if frame.empty:
        raise BinningError("no findings to sort")
    sizes = pd.to_numeric(frame["size_mv"], errors="coerce")
    if sizes.isna().any() or (sizes < 0).any():
        raise BinningError("a finding's size is missing, not a number or negative")
    frame["size_mv"] = sizes
    order = ["size_mv", "model", "finding", "card", "other_card", "definition", "vds", "vbs", "l_um", "w_um"]
    ascending = [False] + [True] * (len(order) - 1)
    return frame.sort_values(order, ascending=ascending, kind="stable").reset_index(drop=True)


def sample(model_edges, ranges, name):
    """The edges and bins a plan checks: all of them on the full plan, and on CI's the bins that start at the
    model's least L with every edge that one of them shares."""
    if name not in PLANS:
        raise BinningError(f"no binning plan named {name!r} (plans: {', '.join(PLANS)})")
    if name == "full":
        return model_edges, ranges
    least = min(item["lmin"] for item in ranges)
    kept = [item for item in ranges if abs(item["lmin"] - least) <= cards.EDGE]
    names = {item["card"] for item in kept}
    return [edge for edge in model_edges if edge.lower in names or edge.upper in names], kept


def models(plan=None):
    """The plan's models, with special_nfet_01v8 among them."""
    plan = plan or sweep.load_plan()
    found = [entry["model"] for entry in plan["flavour"].values()]
    return found + [SPECIAL] * (SPECIAL not in found)


def run(model_names=None, cache_dir="build/cache", executor=None, name="full"):
    """Every shared edge and every bin of each model in the named plan's sample, one job and one library
    parse a model.

    Returns the sorted findings, the thresholds without a value, their counts in the form of
    signoff/pending, the findings left out for want of them, a summary of each model, the jobs' stats
    and the ngspice version.
    """
    plan = sweep.load_plan()
    model_names = model_names or models(plan)
    work = []
    for model in model_names:
        every = cards.bins(model)
        model_edges, ranges = sample(edges(model, every), every, name)
        work.append((model, ranges, model_edges, devices(model_edges, ranges)))
    # the largest circuits go first, so that two workers finish close together
    order = sorted(range(len(work)), key=lambda index: -len(work[index][3]))
    jobs = [(binning_job, (work[index][0], work[index][3], plan, str(Path(cache_dir).resolve()),
                           str(Path.cwd()))) for index in order]
    results = dict(zip(order, pool.run_jobs(jobs, executor=executor)))

    rows, failed, left_out, summary, stats, versions = [], [], [], [], [], set()
    for index, (model, ranges, model_edges, model_devices) in enumerate(work):
        result, job = results[index]
        versions.add(result["version"])
        stats.append(job)
        failed += failures(model, result["thresholds"], model_devices)
        values = Thresholds(model, model_devices, result["thresholds"])
        sign = sweep.frame_sign(model)
        for edge in model_edges:
            l_um, w_um = edge.size(edge.size_um)
            lower = card_terms(model, edge.lower, l_um, w_um)
            upper = card_terms(model, edge.upper, l_um, w_um)
            rows += edge_findings(edge, values, predicted_step(sign, lower, upper, l_um, w_um) * 1000, left_out)
        for item in ranges:
            rows += bin_findings(model, item, values,
                                 lambda l_um, w_um, card=item["card"]: card_terms(model, card, l_um, w_um),
                                 left_out)
        summary.append({"model": model, "bins": len(ranges), "devices": len(model_devices),
                        "l_edges": sum(edge.axis == "L" for edge in model_edges),
                        "w_edges": sum(edge.axis == "W" for edge in model_edges),
                        "parses": job["parses"], "analyses": job["analyses"]})
    if len(versions) != 1:
        raise BinningError(f"the jobs ran on different ngspice versions: {sorted(versions)}")
    measured = misses(failed, {model: model_devices for model, _, _, model_devices in work})
    return {"findings": sort_findings(rows), "failures": pd.DataFrame(failed, columns=list(FAILURE_COLUMNS)),
            "misses": measured, "left_out": left_out, "summary": summary, "stats": stats,
            "version": versions.pop(), "plan": PLANS[name]}


# files and report

def write_findings(frame, folder=OUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "findings.csv"
    frame.to_csv(path, index=False, columns=list(COLUMNS))
    return path


def read_findings(path):
    """findings.csv as written, checked: every column, known findings and a number for every size."""
    path = Path(path)
    if not path.is_file():
        raise BinningError(f"no findings at {path}")
    try:
        frame = pd.read_csv(path, keep_default_na=False, na_values=[""])
    except (ValueError, pd.errors.ParserError) as error:
        raise BinningError(f"{path} is not a readable table: {error}") from error
    absent = [column for column in COLUMNS if column not in frame.columns]
    if absent:
        raise BinningError(f"{path} has no column {absent[0]}")
    if frame.empty:
        raise BinningError(f"{path} holds no findings")
    odd = sorted(set(frame["finding"].astype(str)) - set(FINDINGS))
    if odd:
        raise BinningError(f"{path}: finding {odd[0]!r} is none of {', '.join(FINDINGS)}")
    for column in ("l_um", "w_um", "vds", "vbs", "size_mv", "value_mv"):
        values = pd.to_numeric(frame[column], errors="coerce")
        if values.isna().any() or not np.all(np.isfinite(values)):
            raise BinningError(f"{path}: {column} holds a value that is not a number")
        frame[column] = values
    steps = frame["finding"] != "in bin"
    predicted = pd.to_numeric(frame["predicted_mv"], errors="coerce")
    if predicted[steps].isna().any():
        raise BinningError(f"{path}: an edge step has no predicted step")
    frame["predicted_mv"] = predicted
    if not np.allclose(frame["size_mv"], frame["value_mv"].abs()):
        raise BinningError(f"{path}: a size is not the magnitude of its value")
    return sort_findings(frame.to_dict("records"))


def write_failures(frame, folder=OUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "failures.csv"
    frame.to_csv(path, index=False, columns=list(FAILURE_COLUMNS))
    return path


def write_run(summary, seconds, version, command, folder=OUT, measured=None, left_out=(), plan=PLAN):
    record = {"command": command, "plan": plan, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
              "ngspice": version, "kit": kit.KIT, "corner": "tt", "temp": sweep.load_plan()["sweep"]["temp"],
              "seconds": seconds, "cores": pool.cores(), "models": summary,
              "misses": {item: list(pair) for item, pair in (measured or {}).items()}, "left_out": list(left_out)}
    path = Path(folder) / "run.json"
    path.write_text(json.dumps(record, indent=1))
    return path


def _short(model):
    return model.removeprefix("sky130_fd_pr__")


def _place(row):
    if row["finding"] == "in bin":
        return (f"L = {row['l_um']:.4g} um in the {row['bin_lmin_um']:g} to {row['bin_lmax_um']:g} um bin, "
                f"W = {row['w_um']:g} um")
    if row["finding"] == "L edge":
        return f"L = {row['l_um']:g} um, W = {row['w_um']:g} um"
    return f"W = {row['w_um']:g} um, L = {row['l_um']:g} um"


def _mv(value):
    """Signed mV to two places, with no sign on a value that rounds to zero."""
    text = f"{value:+.2f}"
    return "0.00" if text in ("+0.00", "-0.00") else text


def _bias(row):
    return f"{row['definition']}, Vds = {row['vds']:g} V, Vbs = {row['vbs']:g} V"


def _without_value(run_record):
    """The report's lines on thresholds that could not be taken, or none when every one was."""
    measured = run_record.get("misses", {})
    left_out = run_record.get("left_out", [])
    if not measured and not left_out:
        return []
    lines = ["## Thresholds without a value", "",
             "A threshold that cannot be taken leaves out every step and departure that needs it. The devices "
             "are in build/binning/failures.csv, and each count stands in signoff/pending as an extract row of "
             f"plan {run_record.get('plan', PLAN)}, which the stage compares with what it found.", "",
             "| definition/model | thresholds without a value | findings left out |", "|---|---|---|"]
    for item, (count, total) in sorted(measured.items()):
        dropped = sum(f"{entry['definition']}/{_short(entry['model'])}" == item for entry in left_out)
        lines.append(f"| {item} | {count} of {total} | {dropped} |")
    return lines + [""]


def write_report(findings_path=OUT / "findings.csv", run_path=OUT / "run.json", out="reports/binning.md",
                 rows_shown=REPORT_ROWS):
    frame = read_findings(findings_path)
    run_path = Path(run_path)
    if not run_path.is_file():
        raise BinningError(f"no run record at {run_path}")
    run_record = json.loads(run_path.read_text())
    summary = run_record["models"]
    if sorted(item["model"] for item in summary) != sorted(set(frame["model"])):
        raise BinningError(f"{run_path} and {findings_path} name different models")
    edge_count = sum(item["l_edges"] + item["w_edges"] for item in summary)
    bin_count = sum(item["bins"] for item in summary)
    device_count = sum(item["devices"] for item in summary)
    parse_count = sum(item["parses"] for item in summary)
    sweep_count = sum(item.get("analyses", 0) for item in summary)
    steps = frame[frame["finding"] != "in bin"]
    bows = frame[frame["finding"] == "in bin"]
    lines = [
        "# Bin edges and the shape inside each bin",
        "",
        "The kit's transistor models are binned, so each card serves one range of L and W, and Eq. 3.5.5 of "
        "the BSIM3v3 chapter gives its VTH0 as VTH0 + LVTH0/Leff + WVTH0/Weff + PVTH0/(Leff Weff). For each "
        f"model we simulate two devices at every edge that two bins share, {OFFSET:.2%} of the edge size below "
        f"and above it, at Vds = {' and '.join(f'{value:g}' for value in EDGE_VDS)} V and Vbs = "
        f"{' and '.join(f'{value:g}' for value in EDGE_VBS)} V, and take cc and (at 0.05 V) gm_ext. The step is "
        "the threshold above the edge less the one below it. Beside it stands the step that Eq. 3.5.5 predicts "
        "from the two cards' VTH0 terms alone, each card with its own Leff and Weff (the drawn size less twice "
        "its dL and dW, from LINT, WINT and their L and W terms). Inside each bin we also simulate "
        f"{BIN_LENGTHS} lengths between the two edge devices, evenly spread in 1/L at the geometric middle of "
        "the bin's W range, at Vds = 0.05 and 1.8 V with Vbs = 0 and at 1.8 V with Vbs = -1.2 V, and report "
        "the largest departure of the threshold from the straight line in 1/Leff through the two edge values. "
        "Steps and departures are findings, not failures. Values are in mV, in "
        "the NMOS frame, so PMOS steps are steps of the threshold magnitude.",
        "",
        f"Made by `{run_record['command']}` on {run_record['date']}, ngspice {run_record['ngspice']}, kit "
        f"{run_record['kit']}, {run_record['corner']}, {run_record['temp']:g} C. "
        + ("The run covers the full set: all " if run_record.get("plan", PLAN) == PLAN else
           "The run covers CI's sample, the bins that start at each model's least L and the edges they share: ")
        + f"{edge_count} shared edges and {bin_count} bins of {len(summary)} models, {device_count} devices, "
        f"{parse_count} library parses and {sweep_count} DC sweeps (a model served from the cache takes "
        f"neither), {run_record['seconds']:.0f} s on {run_record['cores']} workers. "
        "Generated by kavth.device.binning from build/binning/findings.csv.",
        "",
        "## Largest per model",
        "",
        "| model | edges (L, W) | largest edge step | where | at | Eq. 3.5.5 | largest in-bin departure | where | at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in summary:
        model = item["model"]
        step = steps[steps["model"] == model]
        if not (bows["model"] == model).any():
            raise BinningError(f"{findings_path} has no in-bin departure of {model}")
        bow = bows[bows["model"] == model].iloc[0]
        if step.empty:
            step_cells = "none | | | "
        else:
            top = step.iloc[0]
            step_cells = f"{top['value_mv']:+.2f} | {_place(top)} | {_bias(top)} | {_mv(top['predicted_mv'])}"
        lines.append(f"| {_short(model)} | {item['l_edges']}, {item['w_edges']} | {step_cells} | "
                     f"{bow['value_mv']:+.2f} | {_place(bow)} | {_bias(bow)} |")
    if steps.empty:
        raise BinningError(f"{findings_path} holds no edge step")
    top_step = steps.iloc[0]
    per_edge = steps.drop_duplicates(["model", "card", "other_card"])
    flat = per_edge[per_edge["predicted_mv"].abs() < FLAT_MV]
    widest = per_edge.loc[per_edge["predicted_mv"].abs().idxmax()]
    simulated = steps[(steps["model"] == widest["model"]) & (steps["card"] == widest["card"])
                      & (steps["other_card"] == widest["other_card"])]["value_mv"]
    top_bow = bows.iloc[0]
    lines += [
        "",
        f"The largest edge step of all is {top_step['value_mv']:+.2f} mV on {_short(top_step['model'])} "
        f"({_place(top_step)}, {_bias(top_step)}, cards {top_step['card']} and {top_step['other_card']}), where "
        f"Eq. 3.5.5 predicts {_mv(top_step['predicted_mv'])} mV from the VTH0 terms. The largest in-bin departure "
        f"is {top_bow['value_mv']:+.2f} mV on {_short(top_bow['model'])} ({_place(top_bow)}, {_bias(top_bow)}).",
        "",
        f"At {len(flat)} of {len(per_edge)} edges the two cards' VTH0 terms agree within {FLAT_MV} mV, so the "
        "step simulated there comes from the cards' other binned parameters. The largest step that Eq. 3.5.5 "
        f"predicts is {widest['predicted_mv']:+.3f} mV on {_short(widest['model'])} ({_place(widest)}, cards "
        f"{widest['card']} and {widest['other_card']}), where the simulated steps are "
        f"{simulated.min():+.3f} to {simulated.max():+.3f} mV.",
        "",
        *_without_value(run_record),
        "## Largest findings",
        "",
        f"The {min(rows_shown, len(frame))} largest of {len(frame)} findings, sorted by size. The rest are in "
        "build/binning/findings.csv.",
        "",
        "| size | model | finding | cards | where | at | simulated | Eq. 3.5.5 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for _, row in frame.head(rows_shown).iterrows():
        names = row["card"] if row["finding"] == "in bin" else f"{row['card']}, {row['other_card']}"
        predicted = "" if row["finding"] == "in bin" else _mv(row['predicted_mv'])
        lines.append(f"| {row['size_mv']:.2f} | {_short(row['model'])} | {row['finding']} | {names} | "
                     f"{_place(row)} | {_bias(row)} | {row['value_mv']:+.2f} | {predicted} |")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
