"""The sweep plan: lengths placed inside the kit's bins, widths per W bin, and the split of every point."""

import itertools
import math
import re
from pathlib import Path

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

# positions across a bin, measured in 1/L from its long end
SHARES = {"train": (0.10, 0.50, 0.90), "selection": (0.30, 0.70), "gate": (0.02, 0.98)}
SPLIT_WORDS = {"train": "training", "selection": "selection", "gate": "gate"}
LEAST_TRAINING_LENGTHS = 3
L_TOP = 8.0
# widths below this are the cells' range; every W bin there gets two training widths, near its ends,
# because the threshold curves in W there and the cells sit on bin edges (W = 0.42 um)
CELL_RANGE_UM = 1.0
W_SHARES = (0.10, 0.90)
# the wide device sits in the first bin that starts at or above this
WIDE_UM = 3.0

BIAS = {"vds_train": [0.05, 0.1, 0.9, 1.35, 1.8], "vds_unseen": [0.075, 1.2, 1.6],
        "vbs_train": [0.0, -0.4, -0.8, -1.2], "vbs_unseen": [-0.2, -0.6, -1.0]}

SCHEMA = {
    "sweep": {"process": "str", "temp": "number", "vgs_stop": "number", "vgs_step": "number", "options": "str"},
    "bias": {key: "list[number]" for key in BIAS},
    "flavour": {"*": {
        "model": "str", "w": "list[number]", "ci_w": "list[number]", "cell_sizes?": "list[list[number]]",
        "bins": "list[list[number]]", "l_train": "list[number]", "l_selection": "list[number]",
        "l_gate": "list[number]",
    }},
    "report": {"w": "number", "vbs": "number", "vds_linear": "number", "vds_saturation": "number"},
}
PLANS = ("full", "ci")


class PlanError(plan_module.PlanError):
    pass


def load_plan(path=PLAN):
    return plan_module.load(path, SCHEMA)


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
    return round(math.sqrt(low * high), 2)


def flavour_entry(model, sizes):
    items = cards.bins(model)
    least = min(item["lmin"] for item in items)
    l_bins = sorted({(item["lmin"], item["lmax"]) for item in items if item["lmax"] <= L_TOP + cards.EDGE})
    w_bins = sorted({(item["wmin"], item["wmax"]) for item in items})

    # widths: every W bin of the cells' range or holding a cell's width, and one wide bin
    chosen = {bin_ for bin_ in w_bins if bin_[0] < CELL_RANGE_UM - cards.EDGE}
    for l_um, w_um in sizes:
        item = cards.serving(items, l_um, w_um)
        if item is None:
            raise PlanError(f"{model}: no card serves the cells' L = {l_um} um, W = {w_um} um")
        chosen.add((item["wmin"], item["wmax"]))
    wide = [bin_ for bin_ in w_bins if bin_[0] >= WIDE_UM - cards.EDGE]
    ci_widths = sorted(round(length_at(share, low, high), 3) for low, high in chosen for share in W_SHARES)
    widths = sorted(set(ci_widths) | ({_middle(*wide[0])} if wide else set()))

    lengths = {name: [round(length_at(share, lmin, lmax), 4) for lmin, lmax in l_bins for share in shares]
               for name, shares in SHARES.items()}
    return {"model": model, "w": widths, "ci_w": ci_widths, "cell_sizes": [list(size) for size in sizes],
            "bins": [[lmin, lmax] for lmin, lmax in l_bins], "least_l": least,
            "l_train": lengths["train"], "l_selection": lengths["selection"], "l_gate": lengths["gate"]}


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
        "# 30 and 70% (selection) and 2 and 98% (gate). A training length at an unseen Vds or Vbs, and",
        "# every transistor size of the cells, is a gate point too. Each W bin of the cells' range has",
        "# training widths at 10 and 90% of the bin in 1/W, and one wide device sits in the 3 to 5 um bin.",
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
        for key in ("model", "w", "ci_w", "cell_sizes", "bins", "l_train", "l_selection", "l_gate"):
            if key == "cell_sizes" and not entry[key]:
                continue
            lines.append(f"{key} = {_toml_value(entry[key])}")
    lines += ["", "# the four definitions side by side in the report, at these points (W, Vbs; L is the least)",
              "[report]", "w = 0.74", "vbs = 0.0", "vds_linear = 0.05", "vds_saturation = 1.8", ""]
    return "\n".join(lines)


# reading the plan

def points(plan, flavour, name="full"):
    """Every (l, w, vds, vbs, split) of a flavour in the named plan ("full", or "ci": the least L bin)."""
    if name not in PLANS:
        raise PlanError(f"no plan named {name!r} (plans: {', '.join(PLANS)})")
    if flavour not in plan["flavour"]:
        raise PlanError(f"plan has no flavour {flavour}")
    entry = plan["flavour"][flavour]
    bias = plan["bias"]
    lengths = ([(value, "train") for value in entry["l_train"]] + [(value, "selection") for value in entry["l_selection"]]
               + [(value, "gate") for value in entry["l_gate"]])
    widths = entry["w"]
    if name == "ci":
        lmin, lmax = entry["bins"][0]
        lengths = [(value, kind) for value, kind in lengths if lmin < value < lmax]
        widths = entry["ci_w"]
    drains = [(value, False) for value in bias["vds_train"]] + [(value, True) for value in bias["vds_unseen"]]
    bodies = [(value, False) for value in bias["vbs_train"]] + [(value, True) for value in bias["vbs_unseen"]]
    found = []
    for (l_um, kind), w_um, (vds, d_new), (vbs, b_new) in itertools.product(lengths, widths, drains, bodies):
        split = "gate" if kind == "train" and (d_new or b_new) else kind
        found.append({"l_um": l_um, "w_um": w_um, "vds": vds, "vbs": vbs, "split": split})
    for (l_um, w_um), (vds, _), (vbs, _) in itertools.product(entry.get("cell_sizes", []), drains, bodies):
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
