"""The sweep plan: lengths placed inside the kit's bins, widths per W bin, and the split of every point."""

import hashlib
import itertools
import math
import re
from pathlib import Path

import numpy as np

from kavth import plan as plan_module
from kavth.device import cards
from kavth.spice import kit

PLAN = Path(__file__).resolve().parent.parent / "plans" / "sky130.toml"

# the eight cells whose transistor sizes join the gate set
CELLS = ("dfrtp_1", "sdfxtp_4", "dfxbp_1", "edfxtp_1", "dlxtp_1", "dlclkp_2", "inv_1", "and2_1")

FLAVOURS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
    "special_nfet_01v8": "sky130_fd_pr__special_nfet_01v8",
}

# positions across a bin, measured in 1/L from its long end. The selection lengths lie outside the
# training span, as the gate's edge lengths do, because a scope that is exact through the three
# training lengths looks best between them.
SHARES = {"train": (0.10, 0.50, 0.90), "selection": (0.05, 0.95), "gate": (0.02, 0.30, 0.70, 0.98)}
SPLIT_WORDS = {"train": "training", "selection": "selection", "gate": "gate"}
LEAST_TRAINING_LENGTHS = 3
L_TOP = 8.0
# widths below this are the cells' range, which CI sweeps
CELL_RANGE_UM = 1.0
# every W bin from the least width up to the first bin at or above WIDE_UM gets two training widths
# near its ends, and a bin that holds a cell's width a third at its geometric middle
W_SHARES = (0.10, 0.90)
WIDE_UM = 3.0

BIAS = {"vds_train": [0.05, 0.1, 0.3, 0.6, 0.9, 1.35, 1.8], "vds_selection": [0.45], "vds_unseen": [0.075, 1.2, 1.6],
        "vbs_train": [0.0, -0.4, -0.8, -1.2], "vbs_selection": [-0.6], "vbs_unseen": [-0.2, -1.0]}

# random gate points: a fixed count for each fitted bin (L bin by W bin) and definition, with Vds
# inside the definition's own band
RANDOM_COUNT = 10
RANDOM_VDS = {"cc": (0.05, 1.8), "gm_ext": (0.05, 0.1), "dgm_peak": (0.05, 0.1), "sqrt_sat": (0.9, 1.8)}
RANDOM_DRAWS = 1000

SCHEMA = {
    "sweep": {"process": "str", "temp": "number", "vgs_stop": "number", "vgs_step": "number", "options": "str"},
    "bias": {key: "list[number]" for key in BIAS},
    "flavour": {"*": {
        "model": "str", "w": "list[number]", "ci_w": "list[number]", "cell_sizes?": "list[list[number]]",
        "bins": "list[list[number]]", "w_bins": "list[list[number]]",
        "l_train": "list[number]", "l_selection": "list[number]", "l_gate": "list[number]",
        "random": "list[list[number]]",
    }},
    "report": {"w": "number", "vbs": "number", "vds_linear": "number", "vds_saturation": "number"},
}
PLANS = ("full", "ci")


class PlanError(plan_module.PlanError):
    pass


def load_plan(path=PLAN):
    found = plan_module.load(path, SCHEMA)
    check_sweep(found["sweep"], path)
    return found


def check_sweep(settings, path):
    """The gate sweep runs from 0 to vgs_stop in steps of vgs_step, so both must be finite and positive,
    and one step may span the sweep but not pass its end."""
    stop, step = settings["vgs_stop"], settings["vgs_step"]
    if not (math.isfinite(stop) and stop > 0):
        raise PlanError(f"{path}: [sweep] vgs_stop must be a positive voltage, not {stop!r}")
    if not (math.isfinite(step) and 0 < step <= stop):
        raise PlanError(f"{path}: [sweep] vgs_step must be above 0 V and at most vgs_stop ({stop:g} V), "
                        f"not {step!r}")


# building the plan

def length_at(share, lmin, lmax):
    """The length a share of the way across a bin in 1/L, from its long end."""
    return 1 / (1 / lmax + share * (1 / lmin - 1 / lmax))


def share_of(l_um, lmin, lmax):
    return (1 / l_um - 1 / lmax) / (1 / lmin - 1 / lmax)


def cell_sizes(netlist=None):
    """{model: sorted (L, W) in um} of every transistor of the eight cells, from the kit's cell netlists."""
    netlist = netlist or kit.kit_dir() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not Path(netlist).is_file():
        raise PlanError(f"no cell netlist at {netlist}")
    wanted = {f"sky130_fd_sc_hd__{cell}" for cell in CELLS}
    found, seen, current = {}, set(), None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1] if words[1] in wanted else None
            seen.add(words[1])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            sizes = dict(re.findall(r"\b([wl])=([0-9.e+-]+)u\b", line))
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None or set(sizes) != {"w", "l"}:
                raise PlanError(f"{netlist}: cannot read the size of {current}: {line.strip()}")
            size = (round(float(sizes["l"]) / 1e6, 4), round(float(sizes["w"]) / 1e6, 4))
            found.setdefault(model, set()).add(size)
    missing = sorted(wanted - seen)
    if missing:
        raise PlanError(f"{netlist} has no cell {missing}")
    return {model: sorted(sizes) for model, sizes in found.items()}


def _middle(low, high):
    return round(math.sqrt(low * high), 3)


def bin_seed(model, l_bin, w_bin, definition):
    """A bin's own seed, so that adding a bin leaves every other bin's points alone."""
    text = f"{model} L {l_bin[0]:.6g} {l_bin[1]:.6g} W {w_bin[0]:.6g} {w_bin[1]:.6g} {definition}"
    return int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "little")


def _near_any(value, values, slack):
    return any(abs(value - other) <= slack for other in values)


def random_points(model, l_bin, w_bin, taken):
    """RANDOM_COUNT points of each definition in one fitted bin: L uniform in 1/L, W uniform, Vbs uniform
    over the plan's range and Vds uniform in the definition's band, none on a training value or an edge.

    taken: the training lengths, widths, Vds and Vbs, which no drawn value may repeat.
    """
    found = []
    vbs_low, vbs_high = min(BIAS["vbs_train"]), max(BIAS["vbs_train"])
    for definition, (vds_low, vds_high) in RANDOM_VDS.items():
        generator = np.random.default_rng(bin_seed(model, l_bin, w_bin, definition))
        drawn = []
        for _ in range(RANDOM_DRAWS):
            if len(drawn) == RANDOM_COUNT:
                break
            share, width, vds, vbs = generator.random(4)
            point = [round(length_at(share, *l_bin), 4), round(w_bin[0] + width * (w_bin[1] - w_bin[0]), 3),
                     round(vds_low + vds * (vds_high - vds_low), 3), round(vbs_low + vbs * (vbs_high - vbs_low), 3)]
            on_edge = (_near_any(point[0], l_bin, 5e-4) or _near_any(point[1], w_bin, 5e-4))
            repeated = (_near_any(point[0], taken["l"], 5e-5) or _near_any(point[1], taken["w"], 5e-4)
                        or _near_any(point[2], taken["vds"], 5e-4) or _near_any(point[3], taken["vbs"], 5e-4))
            if not (on_edge or repeated or point in drawn):
                drawn.append(point)
        if len(drawn) < RANDOM_COUNT:
            raise PlanError(f"{model}: bin L {l_bin}, W {w_bin}: {len(drawn)} {definition} points in "
                            f"{RANDOM_DRAWS} draws, fewer than {RANDOM_COUNT}")
        found += drawn
    return found


def flavour_entry(model, sizes):
    items = cards.bins(model)
    least = min(item["lmin"] for item in items)
    l_bins = sorted({(item["lmin"], item["lmax"]) for item in items if item["lmax"] <= L_TOP + cards.EDGE})
    w_bins = sorted({(item["wmin"], item["wmax"]) for item in items})

    # W bins: from the least width up to the first wide bin, and every bin holding a cell's width
    wide = [bin_ for bin_ in w_bins if bin_[0] >= WIDE_UM - cards.EDGE]
    top = wide[0][1] if wide else w_bins[-1][1]
    chosen = {bin_ for bin_ in w_bins if bin_[1] <= top + cards.EDGE}
    holding = set()
    for l_um, w_um in sizes:
        item = cards.serving(items, l_um, w_um)
        if item is None:
            raise PlanError(f"{model}: no card serves the cells' L = {l_um} um, W = {w_um} um")
        holding.add((item["wmin"], item["wmax"]))
    chosen |= holding
    trained = {bin_: [round(length_at(share, *bin_), 3) for share in W_SHARES]
               + ([_middle(*bin_)] if bin_ in holding else []) for bin_ in sorted(chosen)}
    widths = sorted(value for values in trained.values() for value in values)
    ci_widths = sorted(value for bin_, values in trained.items()
                       if bin_[0] < CELL_RANGE_UM - cards.EDGE or bin_ in holding for value in values)

    lengths = {name: [round(length_at(share, lmin, lmax), 4) for lmin, lmax in l_bins for share in shares]
               for name, shares in SHARES.items()}
    taken = {"l": lengths["train"], "w": widths, "vds": BIAS["vds_train"], "vbs": BIAS["vbs_train"]}
    drawn = [point for l_bin in l_bins for w_bin in sorted(chosen) for point in random_points(model, l_bin, w_bin, taken)]
    return {"model": model, "w": widths, "ci_w": ci_widths, "cell_sizes": [list(size) for size in sizes],
            "bins": [[lmin, lmax] for lmin, lmax in l_bins], "w_bins": [list(bin_) for bin_ in sorted(chosen)],
            "least_l": least, "l_train": lengths["train"], "l_selection": lengths["selection"],
            "l_gate": lengths["gate"], "random": drawn}


def _toml_list(values):
    return "[" + ", ".join(_toml_value(value) for value in values) + "]"


def _toml_value(value):
    if isinstance(value, list):
        return _toml_list(value)
    if isinstance(value, str):
        return f'"{value}"'
    return f"{value:g}"


def make_plan():
    """The plan file's text, from the kit's bins and the cells' netlist."""
    sizes = cell_sizes()
    lines = [
        "# Id-Vgs sweep plan at tt and 25 C. Generated by `kavth plan` (kavth.device.sweep_plan) from the",
        "# kit's bins and the transistor sizes of the eight cells, so run that again rather than editing it.",
        "# Sizes in um; voltages in the NMOS frame of the chapter (Vbs is body minus source, negative under",
        "# reverse bias); PMOS runs mirrored. Lengths sit at 10, 50 and 90% of each L bin in 1/L (training),",
        "# 5 and 95% (selection) and 2, 30, 70 and 98% (gate). A training length at a selection Vds or Vbs",
        "# is a selection point, and at another unseen Vds or Vbs a gate point. Each W bin from the least",
        "# width to the 3 to 5 um bin has training widths at 10 and 90% of the bin in 1/W, and a bin that",
        "# holds a cell's width a third at its geometric middle. The cells' own sizes and the random points",
        f"# ({RANDOM_COUNT} a fitted bin and definition, L, W, Vds, Vbs, seeded per bin) are gate points.",
        "",
        "[sweep]",
        'process = "tt"',
        "temp = 25",
        "vgs_stop = 1.8",
        "vgs_step = 0.001",
        'options = "reltol=1e-5 abstol=1e-14 gmin=1e-15"',
        "",
        "[bias]",
    ]
    lines += [f"{key} = {_toml_list(values)}" for key, values in BIAS.items()]
    for flavour, model in FLAVOURS.items():
        entry = flavour_entry(model, sizes.get(model, []))
        lines += ["", f"[flavour.{flavour}]"]
        for key in ("model", "w", "ci_w", "cell_sizes", "bins", "w_bins", "l_train", "l_selection", "l_gate", "random"):
            if key == "cell_sizes" and not entry[key]:
                continue
            lines.append(f"{key} = {_toml_value(entry[key])}")
    lines += ["", "# the four definitions side by side in the report, at these points (W, Vbs; L is the least)",
              "[report]", "w = 0.74", "vbs = 0.0", "vds_linear = 0.05", "vds_saturation = 1.8", ""]
    return "\n".join(lines)


# reading the plan

def bias_split(bias, vds, vbs):
    """The split of a training length at (Vds, Vbs): a selection bias first, then any other unseen one."""
    if vds in bias["vds_selection"] or vbs in bias["vbs_selection"]:
        return "selection"
    if vds in bias["vds_unseen"] or vbs in bias["vbs_unseen"]:
        return "gate"
    return "train"


def _in_bin(value, low, high):
    return low - cards.EDGE <= value < high - cards.EDGE


def points(plan, flavour, name="full"):
    """Every (l, w, vds, vbs, split) of a flavour in the named plan ("full", or "ci": the least L bin at
    the CI widths' W bins)."""
    if name not in PLANS:
        raise PlanError(f"no plan named {name!r} (plans: {', '.join(PLANS)})")
    if flavour not in plan["flavour"]:
        raise PlanError(f"plan has no flavour {flavour}")
    entry = plan["flavour"][flavour]
    bias = plan["bias"]
    lengths = ([(value, "train") for value in entry["l_train"]] + [(value, "selection") for value in entry["l_selection"]]
               + [(value, "gate") for value in entry["l_gate"]])
    widths = entry["w"]
    drawn = entry["random"]
    if name == "ci":
        lmin, lmax = entry["bins"][0]
        lengths = [(value, kind) for value, kind in lengths if lmin < value < lmax]
        widths = entry["ci_w"]
        w_bins = [bin_ for bin_ in entry["w_bins"] if any(_in_bin(value, *bin_) for value in widths)]
        drawn = [point for point in drawn if _in_bin(point[0], lmin, lmax)
                 and any(_in_bin(point[1], *bin_) for bin_ in w_bins)]
    drains = bias["vds_train"] + bias["vds_selection"] + bias["vds_unseen"]
    bodies = bias["vbs_train"] + bias["vbs_selection"] + bias["vbs_unseen"]
    found = []
    for (l_um, kind), w_um, vds, vbs in itertools.product(lengths, widths, drains, bodies):
        split = bias_split(bias, vds, vbs) if kind == "train" else kind
        found.append({"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs, "split": split})
    for (l_um, w_um), vds, vbs in itertools.product(entry.get("cell_sizes", []), drains, bodies):
        found.append({"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs, "split": "gate"})
    for l_um, w_um, vds, vbs in drawn:
        found.append({"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs, "split": "gate"})
    return entry["model"], found


def nearest_width(entry, target):
    """The plan width of a flavour nearest a target, the smaller on a tie."""
    return min(entry["w"], key=lambda value: (abs(value - target), value))


def check_plan(plan, flavour):
    """Every length sits in its place inside a kit bin, every bin has its training lengths, and no
    width lies on a W bin edge."""
    model, found = points(plan, flavour)
    entry = plan["flavour"][flavour]
    items = cards.bins(model)
    l_edges = sorted({round(item[key], 6) for item in items for key in ("lmin", "lmax")})
    w_edges = sorted({round(item[key], 6) for item in items for key in ("wmin", "wmax")})
    for w_um in entry["w"]:
        if any(abs(w_um - edge) <= cards.EDGE for edge in w_edges):
            raise PlanError(f"{flavour}: W = {w_um} um lies on a W bin edge")
    if not set(entry["ci_w"]) <= set(entry["w"]):
        raise PlanError(f"{flavour}: CI widths {entry['ci_w']} are not all plan widths")
    for low, high in entry["w_bins"]:
        inside = [w_um for w_um in entry["w"] if _in_bin(w_um, low, high)]
        if len(inside) < len(W_SHARES):
            raise PlanError(f"{flavour}: W bin {low:g} to {high:g} um has {len(inside)} training widths, "
                            f"fewer than {len(W_SHARES)}")
    bias = plan["bias"]
    for point in entry["random"]:
        if len(point) != 4:
            raise PlanError(f"{flavour}: random point {point} is not [L, W, Vds, Vbs]")
        l_um, w_um, vds, vbs = point
        if not any(_in_bin(l_um, *bin_) for bin_ in entry["bins"]) or \
                not any(_in_bin(w_um, *bin_) for bin_ in entry["w_bins"]):
            raise PlanError(f"{flavour}: random point {point} lies in no fitted bin")
        if l_um in entry["l_train"] or w_um in entry["w"] or vds in bias["vds_train"] or vbs in bias["vbs_train"]:
            raise PlanError(f"{flavour}: random point {point} repeats a training value")
    for name in SHARES:
        for l_um in entry[f"l_{name}"]:
            if any(abs(l_um - edge) <= cards.EDGE for edge in l_edges):
                raise PlanError(f"{flavour}: {SPLIT_WORDS[name]} L = {l_um} um lies on a bin edge")
    for lmin, lmax in entry["bins"]:
        for name, shares in SHARES.items():
            inside = [l_um for l_um in entry[f"l_{name}"] if lmin < l_um < lmax]
            if name == "train" and len(inside) < LEAST_TRAINING_LENGTHS:
                raise PlanError(f"{flavour}: bin {lmin} to {lmax} um has {len(inside)} training lengths, "
                                f"fewer than {LEAST_TRAINING_LENGTHS}")
            placed = sorted(round(share_of(l_um, lmin, lmax), 2) for l_um in inside)
            if placed != sorted(shares):
                raise PlanError(f"{flavour}: {name} lengths of bin {lmin} to {lmax} um sit at {placed} of the "
                                f"bin, not {sorted(shares)}")
    for point in found:
        if cards.serving(items, point["l_um"], point["w_um"]) is None:
            raise PlanError(f"{flavour}: no card serves L = {point['l_um']} um, W = {point['w_um']} um")
    return model, found
