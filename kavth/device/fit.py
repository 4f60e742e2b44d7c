"""BSIM3v3 threshold fit of the extracted thresholds, scopes A to F, with the card's gate and parameter checks."""

import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import lmfit
import numpy as np
import pandas as pd
from scipy import linalg, sparse

from kavth import files
from kavth.device import card as card_module
from kavth.device import sweep_plan
from kavth.device import cards
from kavth.device.card import CardError
from kavth.spice import kit, pool

LIMIT_V = 0.010
CARD = Path("models/fitcard.json")
OUT_DIR = Path("build/fit")
MODEL_PREFIX = "sky130_fd_pr__"

# physics at the sweep's 25 C
EPS_SI = 11.7 * 8.8541878128e-12     # F/m
CHARGE = 1.602176634e-19             # C
THERMAL_VOLTAGE = 1.380649e-23 * 298.15 / CHARGE

COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "definition", "vth")
SPLITS = card_module.SPLITS
DEFINITIONS = card_module.DEFINITIONS

# nonlinear parameters, their bounds and the fixed starting points
NONLINEAR = ("nlx", "dvt1", "dvt2", "dsub", "dl", "w0")
BOUNDS = {"nlx": (0.0, 1.0), "dvt1": (0.05, 5.0), "dvt2": (-0.5, 0.5), "dsub": (0.05, 5.0),
          "dl": (-0.03, 0.06), "w0": (-0.2, 5.0)}
STARTS = (
    {"nlx": 0.010, "dvt1": 0.5, "dvt2": -0.03, "dsub": 0.5, "dl": 0.010, "w0": 0.5},
    {"nlx": 0.050, "dvt1": 1.0, "dvt2": 0.00, "dsub": 1.0, "dl": 0.020, "w0": 2.5},
    {"nlx": 0.001, "dvt1": 0.3, "dvt2": -0.10, "dsub": 0.3, "dl": 0.000, "w0": 0.1},
)
# Phis is held at the chapter's surface potential 2 Vtm ln(NCH/ni), with NCH the card's ndep, because
# a free Phis trades against K1 inside one L bin and the optimum then moves with round-off
INTRINSIC_PER_CM3 = 1.45e10
# Phis must lie at least this far above the largest Vbs in the data
PHIS_MARGIN = 0.1
# a scope replaces a simpler one only when its worst selection error is lower by more than this
TIE_V = 1e-5
# Phis - Vbs and 1 + DVT2 Vbs are held at or above these, so that a Vbs of the wrong sign gives a
# wrong threshold rather than NaN
LEAST_DEPLETION_V = 0.01
LEAST_LT_FACTOR = 0.05
NONLINEAR_EVALUATIONS = 400
# a nonlinear parameter this close to an end of its range, as a share of the range, sits on the bound
BOUND_SHARE = 1e-6

# linear families and where each scope adds to them
GLOBAL_FAMILIES = ("vth0", "k1", "k2", "k3", "k3b", "dvt0_vbi", "eta0", "etab")
DIBL_FAMILIES = ("eta0", "etab", "eta2")
# ridge on the DIBL coefficients, in V^2 per (unit of the coefficient)^2
DIBL_RIDGE = 1e-6
# every column's ridge relative to its own squared norm, larger on the W and P terms of a bin so
# that a bin with one training width leaves them at zero instead of splitting VTH0 between 1 and 1/Weff
LEAST_RIDGE = 1e-12
WIDTH_RIDGE = 1e-6
WIDTH_FAMILIES = ("k3", "k3b")
# Once K1 and VTH0 carry their own L terms in each bin (scope C on), the roll-off term's L and Vbs
# shapes repeat theirs inside a bin, and its Vbs dependence would take a share of the body effect
# that belongs to K1. A ridge on DVT0 (Vbi - Phis), in V^2 per V^2, keeps it small there.
ROLLOFF_RIDGE = 1e-3
# weight of a W neighbour's training point (see Problem.neighbour_points) against the bin's own
NEIGHBOUR_WEIGHT = 0.1
BEYOND_CHAPTER = {
    "vth0_l2": "1/Leff^2 term on VTH0 in each bin (scope C)",
    "cc_vds": "the cc definition's own term n vt ln(1/(1 - exp(-Vds/vt))) (scope D)",
    "eta2": "Vds^2 DIBL term, binned by Eq. 3.5.5 (scope E)",
    "k1_l2": "1/Leff^2 term on K1 in each bin (scope F)",
    "k2_l2": "1/Leff^2 term on K2 in each bin (scope F)",
    "eta0_l2": "1/Leff^2 term on ETA0 in each bin (scope F)",
}
SHAPES_355 = ("1", "l", "w", "p")
STANDARD_ERRORS = ("linear parameters: s^2 A^-1 X'X A^-1 of the ridged solve (A = X'X + ridge) at the fitted "
                   "nonlinear point; nonlinear parameters: s^2 (J'J)^+ of the projected residual; s^2 is the "
                   "training residual over the points less the effective parameter count")

# the three parameter checks
CHECK_FACTOR = 1.5
BODY_STEP_V = 0.01
CHECK_LINEAR_VDS = 0.05
CHECK_SATURATION_VDS = 1.8
CHECK_BODY_VBS = -0.2
CHECK_REGRESSION_VBS = (-1.2, 0.0)
# one device a model, in the least L bin that CI refits: a cell size where the cells use the model,
# otherwise the least length of the plan at its narrowest CI width (L, W in um)
def named_devices(plan=None):
    """The device each model's checks use, inside CI's bins: the cells' smallest size where the cells use
    the model, else the least bin's short gate length at CI's narrowest width."""
    plan = plan or sweep_plan.load_plan()
    found = {}
    for flavour, entry in plan["flavour"].items():
        if entry.get("cell_sizes"):
            found[flavour] = tuple(min(entry["cell_sizes"], key=lambda size: (size[1], size[0])))
        else:
            lmin, lmax = entry["bins"][0]
            found[flavour] = (min(value for value in entry["l_gate"] if lmin < value < lmax), min(entry["ci_w"]))
    return found


NAMED_DEVICES = named_devices()
# a pending row of a fit miss states its measured error in this form
MEASURED_MISS = re.compile(r"\bworst (gate|selection) error \d+(\.\d+)? mV\b")
# refit against the committed card, on every point of the CI plan
COMPARE_LIMIT_V = 0.010


class FitError(ValueError):
    pass


# table

def load_table(path):
    """vth.csv as kavth extract writes it, checked column by column."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no threshold table at {path}")
    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise FitError(f"{path} is not a readable table: {error}") from error
    return check_table(frame, str(path))


def check_table(frame, where="table"):
    missing = [column for column in COLUMNS if column not in frame.columns]
    if missing:
        raise FitError(f"{where} has no column {missing[0]}")
    if frame.empty:
        raise FitError(f"{where} holds no threshold")
    for column in ("l_um", "w_um", "vds", "vbs", "vth"):
        values = pd.to_numeric(frame[column], errors="coerce")
        bad = ~np.isfinite(values.to_numpy(dtype=float))
        if bad.any():
            row = int(np.nonzero(bad)[0][0])
            raise FitError(f"{where} row {row + 2}: {column} = {frame[column].iloc[row]!r} is not a finite number")
        frame[column] = values.astype(float)
    if (frame["l_um"] <= 0).any() or (frame["w_um"] <= 0).any():
        raise FitError(f"{where}: a length or width is not positive")
    odd = sorted(set(frame["split"].astype(str)) - set(SPLITS))
    if odd:
        raise FitError(f"{where}: split {odd[0]!r} is not one of {', '.join(SPLITS)}")
    odd = sorted(set(frame["definition"].astype(str)) - set(DEFINITIONS))
    if odd:
        raise FitError(f"{where}: definition {odd[0]!r} is not one of {', '.join(DEFINITIONS)}")
    return frame


def model_name(flavour):
    return MODEL_PREFIX + flavour


# kit

def surface_potential(ndep_per_cm3):
    """Phis = 2 Vtm ln(NCH/ni) at the sweep's 25 C, in V."""
    if not ndep_per_cm3 > INTRINSIC_PER_CM3:
        raise FitError(f"channel doping {ndep_per_cm3} cm^-3 is not above ni = {INTRINSIC_PER_CM3:g} cm^-3")
    return 2 * THERMAL_VOLTAGE * math.log(ndep_per_cm3 / INTRINSIC_PER_CM3)


def kit_constants(flavour):
    """TOX (toxe) and NDEP of the model's first card (least L, least W), read once for lt and Xdep, and
    Phis from that NDEP. Every card of the model must carry the same two values, since one Phis and
    one TOX serve every bin."""
    model = model_name(flavour)
    items = cards.bins(model)
    every = cards.model_cards(model)
    found = []
    for item in items:
        where = cards.scope(model, item["lmin"], item["wmin"])
        found.append(cards.card_values(model, item["card"], every[item["card"]], ("toxe", "ndep"), where))
    first = found[0]
    for item, values in zip(items, found):
        for key in ("toxe", "ndep"):
            if not math.isclose(values[key], first[key], rel_tol=1e-9):
                raise FitError(f"{flavour}: card {item['card']} has {key} = {values[key]:g}, card "
                               f"{items[0]['card']} {first[key]:g}, so one Phis and TOX cannot serve every bin")
    return {"tox": first["toxe"] * 1e9, "ndep": first["ndep"], "phis": surface_potential(first["ndep"]),
            "phis_from": f"2 Vtm ln(ndep/ni) at 25 C, ndep of card {items[0]['card']} and every other card of "
                         f"{model}, ni = {INTRINSIC_PER_CM3:g} cm^-3"}


def kit_bins(flavour):
    return [{"card": item["card"], "l_um": (item["lmin"], item["lmax"]), "w_um": (item["wmin"], item["wmax"])}
            for item in cards.bins(model_name(flavour))]


def bin_index(bins, l_um, w_um):
    """Index of the bin that holds each size, or -1.

    A bin holds its least L and W but not its greatest, as ngspice 45 picks cards, so a size on a
    shared edge (W = 1 um, for example) belongs to the bin that starts there.
    """
    found = np.full(len(l_um), -1)
    for index, item in enumerate(bins):
        (l_low, l_high), (w_low, w_high) = item["l_um"], item["w_um"]
        inside = ((l_low - cards.EDGE <= l_um) & (l_um < l_high - cards.EDGE)
                  & (w_low - cards.EDGE <= w_um) & (w_um < w_high - cards.EDGE))
        found[inside & (found < 0)] = index
    return found


def covered_bins(flavour, train, bins=None):
    """The kit bins (by default the model's own) that hold training points, in the kit's order."""
    bins = kit_bins(flavour) if bins is None else bins
    index = bin_index(bins, train["l_um"].to_numpy(), train["w_um"].to_numpy())
    if (index < 0).any():
        row = train.iloc[int(np.nonzero(index < 0)[0][0])]
        raise FitError(f"{flavour}: training point L = {row['l_um']} um, W = {row['w_um']} um has no kit bin")
    return [bins[i] for i in sorted(set(index.tolist()))]


# scopes

def scope_order(definition):
    """Scope D adds the cc definition's own term, so the other definitions go from C to E."""
    return card_module.SCOPES if definition == "cc" else tuple(s for s in card_module.SCOPES if s != "D")


def scope_layout(scope, definition):
    """(global families, families binned by Eq. 3.5.5, families with a 1/Leff^2 term in each bin)."""
    if scope not in card_module.SCOPES:
        raise FitError(f"scope {scope!r} is not one of {', '.join(card_module.SCOPES)}")
    if scope == "D" and definition != "cc":
        raise FitError(f"scope D adds the cc term, and does not apply to {definition}")
    rank = card_module.SCOPES.index(scope)
    binned = []
    squared = []
    if rank >= 1:
        binned.append("vth0")
    if rank >= 2:
        binned += ["k1", "k2", "eta0", "etab"]
        squared.append("vth0")
    global_ = [family for family in GLOBAL_FAMILIES if family not in binned]
    if rank >= 3 and definition == "cc":
        global_.append("cc_vds")
    if rank >= 4:
        binned.append("eta2")
    if rank >= 5:
        squared += ["k1", "k2", "eta0"]
    return global_, binned, squared


def beyond_chapter(scope, definition):
    global_, binned, squared = scope_layout(scope, definition)
    names = [f"{family}_l2" for family in squared] + [name for name in ("cc_vds", "eta2") if name in global_ + binned]
    return [f"{name}: {BEYOND_CHAPTER[name]}" for name in names]


def shape_of(base):
    """(family, shape) of a linear parameter: shape 1, l (1/Leff), w (1/Weff), p (1/(Leff Weff)) or l2."""
    if base in card_module.BASE_UNITS:
        return base, "1"
    if base.endswith("_l2") and base[:-3] in card_module.BASE_UNITS:
        return base[:-3], "l2"
    if base[:1] in ("l", "w", "p") and base[1:] in card_module.BASE_UNITS:
        return base[1:], base[0]
    raise FitError(f"{base} is no linear parameter of the fit")


def base_name(family, shape):
    if shape == "1":
        return family
    if shape == "l2":
        return family + "_l2"
    return shape + family


def layout(scope, definition, bin_count):
    """Every linear coefficient as (parameter, family, shape, bin or None), globals first."""
    global_, binned, squared = scope_layout(scope, definition)
    columns = [(family, family, "1", None) for family in global_]
    for index in range(bin_count):
        for family in binned:
            columns += [(base_name(family, shape), family, shape, index) for shape in SHAPES_355]
        columns += [(base_name(family, "l2"), family, "l2", index) for family in squared]
    return columns


# expression

def families(points, nonlinear, constants):
    """Each linear family's basis, in the chapter's NMOS frame (Vbs negative under reverse bias).

    Vth = VTH0 + K1 (sqrt(Phis - Vbs) - sqrt(Phis)) - K2 Vbs + K1 (sqrt(1 + NLX/Leff) - 1) sqrt(Phis)
        + (K3 + K3B Vbs) TOX/(Weff + W0) Phis - DVT0 (Vbi - Phis) theta(lt)
        - (ETA0 + ETAB Vbs) theta(lt0) Vds
    """
    phis = constants["phis"]
    leff = points["l_um"] - nonlinear["dl"]
    weff = points["w_um"]
    vbs = points["vbs"]
    vds = points["vds"]
    tox = constants["tox"] * 1e-3

    depletion = np.maximum(phis - vbs, LEAST_DEPLETION_V)
    body = np.sqrt(depletion) - math.sqrt(phis)
    lateral = (np.sqrt(1 + nonlinear["nlx"] / leff) - 1) * math.sqrt(phis)
    narrow = tox / (weff + nonlinear["w0"]) * phis

    # depletion widths and characteristic lengths (Eq. 3.4.15, 3.4.16 and 3.4.18), in um
    per_volt = 2 * EPS_SI / (CHARGE * constants["ndep"] * 1e6) * 1e12
    xdep = np.sqrt(per_volt * depletion)
    xdep0 = math.sqrt(per_volt * phis)
    lt = np.sqrt(3 * tox * xdep) * np.maximum(1 + nonlinear["dvt2"] * vbs, LEAST_LT_FACTOR)
    lt0 = math.sqrt(3 * tox * xdep0)
    rolloff = np.exp(-nonlinear["dvt1"] * leff / (2 * lt)) + 2 * np.exp(-nonlinear["dvt1"] * leff / lt)
    dibl = np.exp(-nonlinear["dsub"] * leff / (2 * lt0)) + 2 * np.exp(-nonlinear["dsub"] * leff / lt0)

    return {
        "vth0": np.ones_like(vds), "k1": body + lateral, "k2": -vbs, "k3": narrow, "k3b": vbs * narrow,
        "dvt0_vbi": -rolloff, "eta0": -dibl * vds, "etab": -dibl * vbs * vds,
        "cc_vds": THERMAL_VOLTAGE * -np.log1p(-np.exp(-vds / THERMAL_VOLTAGE)), "eta2": -vds * vds,
        "leff": leff, "weff": weff,
    }


def design(points, bins_of_points, nonlinear, constants, columns):
    """Sparse design matrix, a row a point: a binned column holds values only on its own bin's rows."""
    basis = families(points, nonlinear, constants)
    leff, weff = basis["leff"], basis["weff"]
    shapes = {"1": np.ones_like(leff), "l": 1 / leff, "w": 1 / weff, "p": 1 / (leff * weff), "l2": 1 / leff ** 2}
    everywhere = np.arange(len(leff))
    members = {}
    data, rows, starts = [], [], [0]
    for _, family, shape, index in columns:
        if index is None:
            chosen = everywhere
        else:
            if index not in members:
                members[index] = np.nonzero(bins_of_points == index)[0]
            chosen = members[index]
        data.append(basis[family][chosen] * shapes[shape][chosen])
        rows.append(chosen)
        starts.append(starts[-1] + len(chosen))
    return sparse.csc_matrix((np.concatenate(data), np.concatenate(rows), np.array(starts)),
                             shape=(len(leff), len(columns)))


def ridge_of(columns):
    """(physical ridge, relative ridge) of each column."""
    binned_body = any(family == "k1" and index is not None for _, family, _, index in columns)

    def physical_ridge(family):
        if family in DIBL_FAMILIES:
            return DIBL_RIDGE
        if family == "dvt0_vbi" and binned_body:
            return ROLLOFF_RIDGE
        return 0.0

    physical = np.array([physical_ridge(family) for _, family, _, _ in columns])
    relative = np.array([WIDTH_RIDGE if shape in ("w", "p") or family in WIDTH_FAMILIES else LEAST_RIDGE
                         for _, family, shape, _ in columns])
    return physical, relative


def linear_solve(matrix, target, ridge):
    """Ridged least squares on norm-scaled columns: coefficients, scaled inverse, scale and penalty weights."""
    physical, relative = ridge
    scale = np.sqrt(np.asarray(matrix.multiply(matrix).sum(axis=0)).ravel())
    scale[scale == 0] = 1.0
    scaled = matrix @ sparse.diags(1 / scale)
    weights = relative + physical / scale ** 2
    normal = (scaled.T @ scaled).toarray() + np.diag(weights)
    factor = linalg.cho_factor(normal)
    coefficients = linalg.cho_solve(factor, scaled.T @ target) / scale
    return coefficients, factor, scale, weights


# fit

class Problem:
    """One model and definition: its points, the bins its training points cover, and the kit constants."""

    def __init__(self, flavour, definition, frame, constants=None, bins=None):
        self.flavour = flavour
        self.definition = definition
        self.frame = frame.reset_index(drop=True)
        train = self.frame[self.frame["split"] == "train"]
        if train.empty:
            raise FitError(f"{flavour}/{definition}: no training point")
        self.constants = constants or kit_constants(flavour)
        self.bins = bins if bins is not None else covered_bins(flavour, train)
        self.index = bin_index(self.bins, self.frame["l_um"].to_numpy(), self.frame["w_um"].to_numpy())
        if (self.index < 0).any():
            row = self.frame.iloc[int(np.nonzero(self.index < 0)[0][0])]
            raise FitError(f"{flavour}/{definition}: L = {row['l_um']} um, W = {row['w_um']} um ({row['split']}) "
                           "lies in no bin that holds training points")
        self.train = (self.frame["split"] == "train").to_numpy()
        self.points = {key: self.frame[key].to_numpy() for key in ("l_um", "w_um", "vds", "vbs")}
        self.train_points = {key: value[self.train] for key, value in self.points.items()}
        self.target = self.frame["vth"].to_numpy()[self.train]
        largest = max(0.0, float(self.frame["vbs"].max()))
        if not self.constants["phis"] >= largest + PHIS_MARGIN:
            raise FitError(f"{flavour}/{definition}: Phis = {self.constants['phis']:.3f} V is not {PHIS_MARGIN} V "
                           f"above the largest Vbs of the data, {largest} V")
        self.neighbours = self.neighbour_points(train)

    def neighbour_points(self, train):
        """Training points of each covered bin's neighbours across a shared W edge, assigned to the bin.

        A bin with one training width leaves its 1/Weff and 1/(Leff Weff) terms open, so such a bin
        also sees the training points of the bins beside it in W (same L range) at a low weight, and
        its W slope runs towards its neighbours' thresholds. A bin with two training widths sets its
        own W terms and borrows nothing: borrowing there pulled nfet_01v8 cc at scope E from 4.1 to
        10.1 mV on the selection set.
        """
        index = self.index[self.train]
        widths = train["w_um"].to_numpy().round(6)
        rows = []
        owners = []
        for own, item in enumerate(self.bins):
            if len(set(widths[index == own])) > 1:
                continue
            for other, beside in enumerate(self.bins):
                shared = (abs(item["w_um"][1] - beside["w_um"][0]) <= cards.EDGE
                          or abs(beside["w_um"][1] - item["w_um"][0]) <= cards.EDGE)
                if other == own or item["l_um"] != beside["l_um"] or not shared:
                    continue
                rows.append(np.nonzero(index == other)[0])
                owners.append(np.full(len(rows[-1]), own))
        if not rows:
            return None
        rows = np.concatenate(rows)
        return {key: value[rows] for key, value in self.train_points.items()}, np.concatenate(owners), self.target[rows]

    def system(self, nonlinear, columns):
        """Design matrix and target: the training points, then the neighbours' points at their weight."""
        matrix = design(self.train_points, self.index[self.train], nonlinear, self.constants, columns)
        if self.neighbours is None:
            return matrix, self.target
        points, owners, target = self.neighbours
        weight = math.sqrt(NEIGHBOUR_WEIGHT)
        return (sparse.vstack([matrix, weight * design(points, owners, nonlinear, self.constants, columns)]).tocsc(),
                np.concatenate([self.target, weight * target]))

    def parameters(self, start):
        found = lmfit.Parameters()
        for name in NONLINEAR:
            low, high = BOUNDS[name]
            found.add(name, value=min(max(start[name], low), high), min=low, max=high)
        return found

    def residual(self, nonlinear, columns, ridge):
        matrix, target = self.system(nonlinear, columns)
        coefficients, _, scale, weights = linear_solve(matrix, target, ridge)
        penalty = np.sqrt(weights) * scale * coefficients
        return np.concatenate([target - matrix @ coefficients, penalty])

    def fit_scope(self, scope, extra_start=None):
        columns = layout(scope, self.definition, len(self.bins))
        ridge = ridge_of(columns)
        starts = list(STARTS) + ([extra_start] if extra_start else [])
        best = None
        for start in starts:
            # lmfit's own error bars go unused (solution() takes its own), and at a bound they warn
            with np.errstate(invalid="ignore"):
                result = lmfit.minimize(
                    lambda params: self.residual(params.valuesdict(), columns, ridge), self.parameters(start),
                    method="least_squares", max_nfev=NONLINEAR_EVALUATIONS)
            cost = float(np.sum(result.residual ** 2))
            if best is None or cost < best[0]:
                best = (cost, dict(result.params.valuesdict()))
        return self.solution(scope, columns, ridge, best[1], len(starts))

    def solution(self, scope, columns, ridge, nonlinear, starts):
        """Coefficients and standard errors at the chosen nonlinear point.

        Linear errors come from the ridged solve's covariance, s^2 A^-1 X'X A^-1 with A = X'X + ridge,
        holding the nonlinear parameters fixed; nonlinear errors from the Jacobian of the projected
        residual. s^2 is the training residual over the points less the effective parameter count.
        """
        matrix, target = self.system(nonlinear, columns)
        coefficients, factor, scale, weights = linear_solve(matrix, target, ridge)
        residual = (target - matrix @ coefficients)[:len(self.target)]
        scaled = matrix @ sparse.diags(1 / scale)
        inverse = linalg.cho_solve(factor, np.eye(len(columns)))
        gram = (scaled.T @ scaled).toarray()
        effective = float(np.trace(inverse @ gram)) + len(NONLINEAR)
        variance = float(residual @ residual) / max(len(residual) - effective, 1.0)
        covariance = variance * inverse @ gram @ inverse / np.outer(scale, scale)
        linear_errors = np.sqrt(np.clip(np.diag(covariance), 0, None))

        jacobian = []
        for name in NONLINEAR:
            step = 1e-6 * max(abs(nonlinear[name]), 1e-3)
            upper = dict(nonlinear, **{name: nonlinear[name] + step})
            lower = dict(nonlinear, **{name: nonlinear[name] - step})
            jacobian.append((self.residual(upper, columns, ridge) - self.residual(lower, columns, ridge)) / (2 * step))
        jacobian = np.array(jacobian).T
        nonlinear_errors = np.sqrt(np.clip(np.diag(variance * np.linalg.pinv(jacobian.T @ jacobian)), 0, None))

        # a bin whose own columns are rank deficient on its own training points leans on the ridge
        leaning = {}
        for index in range(len(self.bins)):
            own = [position for position, column in enumerate(columns) if column[3] == index]
            rows = self.index[self.train] == index
            block = matrix.tocsr()[np.nonzero(rows)[0]][:, own].toarray() / scale[own]
            rank = np.linalg.matrix_rank(block, tol=1e-8 * max(1.0, np.linalg.norm(block, 2)))
            if rank < len(own):
                leaning[index] = len(own) - rank
        return {"scope": scope, "columns": columns, "coefficients": coefficients, "linear_errors": linear_errors,
                "nonlinear": nonlinear, "nonlinear_errors": dict(zip(NONLINEAR, nonlinear_errors)),
                "train_rms": float(np.sqrt(np.mean(residual ** 2))), "starts": starts, "leaning": leaning}

    def record(self, solution):
        """The card record of a solution, before its errors are computed from the read-back copy."""
        columns = solution["columns"]
        values = solution["coefficients"]
        errors = solution["linear_errors"]
        global_values = dict(solution["nonlinear"])
        global_errors = dict(solution["nonlinear_errors"])
        per_bin = [({}, {}) for _ in self.bins]
        for (name, _, _, index), value, error in zip(columns, values, errors):
            target = (global_values, global_errors) if index is None else per_bin[index]
            target[0][name] = value
            target[1][name] = error
        train = self.frame[self.train]
        bins = []
        for index, item in enumerate(self.bins):
            widths = sorted(set(train["w_um"][self.index[self.train] == index].round(6)))
            entry = {"card": item["card"], "l_um": list(item["l_um"]), "w_um": list(item["w_um"]),
                     "training_widths_um": widths, "parameters": card_module.entries(*per_bin[index])}
            if solution["leaning"].get(index):
                entry["ridged"] = (f"{solution['leaning'][index]} combination(s) of this bin's terms are not fixed "
                                   "by its own training points: its W and P terms follow the training points of "
                                   "its W neighbours where it has any, and the ridge holds the rest near zero")
            bins.append(entry)
        counts = {split: int((self.frame["split"] == split).sum()) for split in SPLITS}
        return {
            "model": self.flavour, "definition": self.definition, "scope": solution["scope"],
            "terms_beyond_chapter": beyond_chapter(solution["scope"], self.definition),
            "constants": {"tox_nm": self.constants["tox"], "ndep_per_cm3": self.constants["ndep"],
                          "phis_V": self.constants["phis"], "phis_from": self.constants["phis_from"]},
            "global": card_module.entries(global_values, global_errors), "bins": bins, "counts": counts,
            "solve": {"starts": solution["starts"], "train_rms_mV": 1e3 * solution["train_rms"],
                      "dibl_ridge_V2": DIBL_RIDGE, "rolloff_ridge_V2_from_scope_C": ROLLOFF_RIDGE,
                      "width_ridge_relative": WIDTH_RIDGE, "least_ridge_relative": LEAST_RIDGE,
                      "neighbour_weight": NEIGHBOUR_WEIGHT, "standard_errors": STANDARD_ERRORS},
        }


# prediction from a read-back record

def record_columns(record):
    """(columns, coefficients) of a read-back record, checked against its scope's own parameter list."""
    bins = record["bins"]
    expected = layout(record["scope"], record["definition"], len(bins))
    columns = []
    values = []
    for name, family, shape, index in expected:
        table = record["global"] if index is None else bins[index]["parameters"]
        if name not in table:
            where = "global" if index is None else f"bin {bins[index]['card']}"
            raise CardError(f"{record['model']}/{record['definition']} {where}: scope {record['scope']} needs "
                            f"{card_module.parameter_name(name)}, which the card lacks")
        columns.append((name, family, shape, index))
        values.append(table[name][0])
    known = {name for name, *_ in expected} | set(NONLINEAR)
    for where, table in [("global", record["global"])] + [(f"bin {item['card']}", item["parameters"]) for item in bins]:
        extra = sorted(set(table) - known)
        if extra:
            raise CardError(f"{record['model']}/{record['definition']} {where}: {extra[0]} is not a parameter of "
                            f"scope {record['scope']}")
    for name in NONLINEAR:
        if name not in record["global"]:
            raise CardError(f"{record['model']}/{record['definition']}: the card lacks "
                            f"{card_module.parameter_name(name)}")
    return columns, np.array(values)


def predict(record, frame):
    """Vth of every row of frame (l_um, w_um, vds, vbs) from a read-back record."""
    columns, values = record_columns(record)
    points = {key: np.asarray(frame[key], dtype=float) for key in ("l_um", "w_um", "vds", "vbs")}
    index = bin_index(record["bins"], points["l_um"], points["w_um"])
    if (index < 0).any():
        position = int(np.nonzero(index < 0)[0][0])
        raise FitError(f"{record['model']}/{record['definition']}: L = {points['l_um'][position]} um, "
                       f"W = {points['w_um'][position]} um lies in no bin of the card")
    nonlinear = {name: record["global"][name][0] for name in NONLINEAR}
    return design(points, index, nonlinear, record["constants"], columns) @ values


def worst(errors):
    """(position, absolute value) of the largest absolute error; an empty or non-finite list fails."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size == 0:
        raise FitError("no error to take the worst of")
    if not np.all(np.isfinite(errors)):
        raise FitError("an error is not a finite number")
    position = int(np.argmax(errors))
    return position, float(errors[position])


def split_errors(record, frame):
    """{split: (worst, median, row of the worst)} of the read-back record's errors, in V."""
    errors = predict(record, frame) - frame["vth"].to_numpy()
    found = {}
    for split in SPLITS:
        mask = (frame["split"] == split).to_numpy()
        if not mask.any():
            found[split] = None
            continue
        position, value = worst(errors[mask])
        row = frame[mask].iloc[position]
        found[split] = (value, float(np.median(np.abs(errors[mask]))),
                        {key: float(row[key]) for key in ("l_um", "w_um", "vds", "vbs")})
    return found, errors


def read_back(record, run):
    """The record as a reader of the written card sees it."""
    text = card_module.card_text([record], run)
    return card_module.read_text(text, f"{record['model']}/{record['definition']}")["records"][0]


def with_errors(record, problem, run):
    """The record with its selection and gate errors, computed from its read-back copy."""
    copy = read_back(record, run)
    found, errors = split_errors(copy, problem.frame)
    for split in ("selection", "gate"):
        if found[split] is None:
            raise FitError(f"{problem.flavour}/{problem.definition}: no {split} point, so the fit cannot be judged")
    record = dict(record, errors={
        "selection_worst_mV": 1e3 * found["selection"][0], "selection_median_mV": 1e3 * found["selection"][1],
        "gate_worst_mV": 1e3 * found["gate"][0], "gate_median_mV": 1e3 * found["gate"][1]},
        worst_gate_point=found["gate"][2], worst_selection_point=found["selection"][2])
    return record, errors


def fit_scopes(flavour, definition, frame, scopes=None, constants=None, bins=None, run=None):
    """Every scope in order, each started also from the one before's optimum: records with read-back errors."""
    started = time.process_time()
    problem = Problem(flavour, definition, frame, constants, bins)
    run = run or {}
    found = []
    previous = None
    for scope in scopes or scope_order(definition):
        began = time.process_time()
        solution = problem.fit_scope(scope, previous)
        previous = solution["nonlinear"]
        record, errors = with_errors(problem.record(solution), problem, run)
        found.append({"record": record, "errors": errors, "parameters": len(solution["columns"]) + len(NONLINEAR),
                      "cpu_seconds": time.process_time() - began})
    return {"flavour": flavour, "definition": definition, "scopes": found, "frame": problem.frame,
            "cpu_seconds": time.process_time() - started}


def chosen_scope(scopes):
    """The scope with the least worst error on the selection set, the simpler one on a tie."""
    if not scopes:
        raise FitError("no scope to choose from")
    best = scopes[0]
    for entry in scopes[1:]:
        if entry["record"]["errors"]["selection_worst_mV"] < best["record"]["errors"]["selection_worst_mV"] - 1e3 * TIE_V:
            best = entry
    return best


def select(scopes):
    """(published entry or None, chosen entry): the chosen scope is published when its worst gate error
    is within the limit."""
    chosen = chosen_scope(scopes)
    if chosen["record"]["errors"]["gate_worst_mV"] <= 1e3 * LIMIT_V:
        return chosen, chosen
    return None, chosen


# full fit

def run_info(plan, vth_csv):
    printed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    version = next((word for word in printed.split() if word.startswith("ngspice-")), None)
    if version is None:
        raise FitError("ngspice --version printed no version")
    return {"plan": plan, "date": time.strftime("%Y-%m-%d %H:%M"), "ngspice": version, "kit": kit.KIT,
            "thresholds": str(vth_csv)}


def _fit_task(flavour, definition, frame, scopes, run, constants, bins):
    train = frame[frame["split"] == "train"]
    return fit_scopes(flavour, definition, frame, scopes=scopes, constants=constants,
                      bins=covered_bins(flavour, train, bins), run=run)


def fit_tasks(frame, tasks, workers=None):
    """fit_scopes for each (flavour, definition, scopes, run), largest first, results in task order.

    Tasks run in spawned worker processes with one BLAS thread each, one worker too: in this process
    BLAS may use several threads, and the standard errors then move in their twelfth digit.
    """
    groups = {key: group for key, group in frame.groupby(["flavour", "definition"])}
    order = sorted(range(len(tasks)), key=lambda i: -len(groups[tuple(tasks[i][:2])]))
    # the kit is read here, once a model, so that workers take it as data
    models = {flavour: (kit_constants(flavour), kit_bins(flavour)) for flavour in sorted({task[0] for task in tasks})}
    arguments = {i: (*tasks[i][:2], groups[tuple(tasks[i][:2])], *tasks[i][2:], *models[tasks[i][0]]) for i in order}
    count = max(1, min(workers or pool.cores(), len(tasks)))
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["OMP_NUM_THREADS"] = "1"
    results = [None] * len(tasks)
    with ProcessPoolExecutor(max_workers=count, mp_context=get_context("spawn")) as executor:
        futures = {i: executor.submit(_fit_task, *arguments[i]) for i in order}
        for i, future in futures.items():
            results[i] = future.result()
    return results


def fit_all(vth_csv, plan, card_path=CARD, out_dir=OUT_DIR, workers=None):
    """Every model and definition of the table at every scope: writes the card, misses, floor, errors and
    the parameter checks. Raises when no fit is published, because an empty card passes nothing."""
    frame = load_table(vth_csv)
    run = run_info(plan, vth_csv)
    started = time.time()
    keys = sorted({(row.flavour, row.definition) for row in frame[["flavour", "definition"]].itertuples()})
    results = fit_tasks(frame, [(flavour, definition, None, run) for flavour, definition in keys], workers)
    published, misses, left_out, floor, errors = [], [], [], [], []
    for result in results:
        for entry in result["scopes"]:
            record = entry["record"]
            floor.append({"model": result["flavour"], "definition": result["definition"], "scope": record["scope"],
                          "parameters": entry["parameters"], **record["errors"],
                          "train_rms_mV": record["solve"]["train_rms_mV"], "cpu_seconds": entry["cpu_seconds"]})
        published_entry, chosen = select(result["scopes"])
        if published_entry is None:
            tried = chosen["record"]
            miss = {"model": result["flavour"], "definition": result["definition"], "scope": tried["scope"],
                    "missed": "gate", "gate_worst_mV": tried["errors"]["gate_worst_mV"],
                    "selection_worst_mV": tried["errors"]["selection_worst_mV"]}
            where = {f"worst_gate_{key}": value for key, value in tried["worst_gate_point"].items()}
            misses.append(dict(miss, plan=plan, **where))
            left_out.append(miss)
            continue
        published.append(chosen["record"])
        errors.append(result["frame"].assign(predicted=result["frame"]["vth"] + chosen["errors"],
                                             error_mV=1e3 * chosen["errors"], scope=chosen["record"]["scope"]))
    out_dir = Path(out_dir)
    columns = ["model", "definition", "scope", "missed", "gate_worst_mV", "selection_worst_mV", "plan",
               "worst_gate_l_um", "worst_gate_w_um", "worst_gate_vds", "worst_gate_vbs"]
    files.write_text(out_dir / "misses.csv", pd.DataFrame(misses, columns=columns).to_csv(index=False))
    files.write_text(out_dir / "floor.csv", pd.DataFrame(floor).to_csv(index=False))
    if not published:
        raise FitError(f"no model and definition of {vth_csv} is within {1e3 * LIMIT_V:g} mV, so no card is "
                       f"written ({out_dir / 'misses.csv'})")
    files.write_text(out_dir / "errors.csv", pd.concat(errors, ignore_index=True).to_csv(index=False))
    card_module.write_card(card_path, published, run, left_out)

    # the checks of every published cc fit, from the card as read back
    card = card_module.read_card(card_path)
    checks = parameter_checks(card, frame)
    files.write_text(out_dir / "checks.csv", pd.DataFrame(checks).to_csv(index=False))
    return {"published": published, "misses": misses, "floor": floor, "checks": checks,
            "seconds": time.time() - started}


# gate

CI_CASE = Path("tests/cases/fit_ci_vth.csv")


def write_ci_case(vth_csv, out=CI_CASE, plan=None):
    """The cc thresholds of CI's plan, cut from a full-plan table, for the refit test."""
    plan = plan or sweep_plan.load_plan()
    frame = load_table(vth_csv)
    keep = []
    for flavour in sorted(frame["flavour"].unique()):
        _, points = sweep_plan.points(plan, flavour, "ci")
        wanted = {(point["l_um"], point["w_um"], point["vds"], point["vbs"]) for point in points}
        part = frame[(frame["flavour"] == flavour) & (frame["definition"] == "cc")]
        inside = [tuple(row) in wanted for row in part[["l_um", "w_um", "vds", "vbs"]].itertuples(index=False)]
        if sum(inside) != len(wanted):
            raise FitError(f"{vth_csv} holds {sum(inside)} of the {len(wanted)} cc points of CI's plan for {flavour}")
        keep.append(part[inside])
    header = (f"# generated by kavth.device.fit.write_ci_case (kavth fit --full) from {vth_csv}: the cc thresholds of "
              "CI's plan, cut from the full-plan run that wrote the committed card; rerun that, never edit\n")
    files.write_text(out, header + pd.concat(keep, ignore_index=True).to_csv(index=False))
    return out


def expected_pairs(vth_csv):
    """Every (model, definition) the thresholds hold: each must be in the card or on the pending list."""
    frame = load_table(vth_csv)
    return sorted({(row.flavour, row.definition) for row in frame[["flavour", "definition"]].itertuples()})


def gate(card, expected, pending_rows=()):
    """Every published record within the limit on its gate set, from the card as read back, and every
    expected (model, definition) either in the card or on the pending list with its measured error.

    card: a read card (read_card) or a path; expected: (flavour, definition) pairs; pending_rows:
    kavth.pending rows. A row that covers a miss is definition:DEFINITION/MODEL or model:MODEL, and
    its reason gives the worst error in mV.
    """
    if not isinstance(card, dict):
        card = card_module.read_card(card)
    if not card["records"]:
        raise FitError("the fit card holds no record, so the gate has nothing to pass")
    problems = []
    for record in card["records"]:
        if "errors" not in record:
            problems.append(f"{record['model']}/{record['definition']} states no errors")
            continue
        worst_mv = record["errors"]["gate_worst_mV"]
        if not worst_mv <= 1e3 * LIMIT_V:
            problems.append(f"{record['model']}/{record['definition']}: worst gate error {worst_mv:.2f} mV is over "
                            f"{1e3 * LIMIT_V:g} mV")
    present = {(record["model"], record["definition"]) for record in card["records"]}
    listed = {}
    for row in pending_rows:
        klass, _, item = row.key.partition(":")
        if klass in ("definition", "model"):
            listed[item] = row.reason
    for flavour, definition in sorted(set(expected) - present):
        reason = listed.get(f"{definition}/{flavour}") or listed.get(flavour)
        if reason is None:
            problems.append(f"{flavour}/{definition} is neither in the card nor on the pending list")
        elif not MEASURED_MISS.search(reason):
            problems.append(f"{flavour}/{definition} is on the pending list without its measured error "
                            "('worst gate error N mV' or 'worst selection error N mV')")
    if problems:
        raise FitError("fit gate:\n  " + "\n  ".join(problems))
    return len(card["records"])


# parameter checks

def ratio_check(name, flavour, device, card_value, data_value, detail=""):
    """Card value against an independent figure: same sign and a ratio within CHECK_FACTOR."""
    if not (math.isfinite(card_value) and math.isfinite(data_value)):
        raise FitError(f"{flavour} {name}: card {card_value} or reference {data_value} is not a finite number")
    ratio = card_value / data_value if data_value != 0 else math.inf
    passed = 1 / CHECK_FACTOR <= ratio <= CHECK_FACTOR
    return {"check": name, "model": flavour, "l_um": device[0], "w_um": device[1], "card": card_value,
            "reference": data_value, "ratio": ratio, "bound": CHECK_FACTOR, "passed": bool(passed), "detail": detail}


def _device_rows(frame, flavour, device):
    l_um, w_um = device
    rows = frame[(frame["flavour"] == flavour) & (frame["definition"] == "cc")
                 & np.isclose(frame["l_um"], l_um) & np.isclose(frame["w_um"], w_um)]
    if rows.empty:
        raise FitError(f"{flavour}: the table holds no cc threshold at the named device L = {l_um} um, W = {w_um} um")
    return rows


def _swept(rows, flavour, vds, vbs):
    found = rows[np.isclose(rows["vds"], vds) & np.isclose(rows["vbs"], vbs)]
    if len(found) != 1:
        raise FitError(f"{flavour}: {len(found)} cc thresholds at the named device, Vds = {vds} V, Vbs = {vbs} V, "
                       "where one is needed")
    return float(found["vth"].iloc[0])


def card_k1(record, device):
    """K1 of the card at a device: global, or its bin's Eq. 3.5.5 value with the 1/Leff^2 term if any."""
    l_um, w_um = device
    if "k1" in record["global"]:
        return record["global"]["k1"][0]
    index = bin_index(record["bins"], np.array([l_um]), np.array([w_um]))[0]
    if index < 0:
        raise FitError(f"{record['model']}: the named device lies in no bin of the card")
    leff = l_um - record["global"]["dl"][0]
    shapes = {"1": 1.0, "l": 1 / leff, "w": 1 / w_um, "p": 1 / (leff * w_um), "l2": 1 / leff ** 2}
    total = 0.0
    for name, (value, _) in record["bins"][index]["parameters"].items():
        family, shape = shape_of(name)
        if family == "k1":
            total += value * shapes[shape]
    return total


def k1_regression(vbs, vth, phis):
    """K1 of Vth = a + K1 sqrt(Phis - Vbs) + b Vbs by plain least squares, apart from the fit's own code."""
    vbs = np.asarray(vbs, dtype=float)
    vth = np.asarray(vth, dtype=float)
    if vbs.size < 4:
        raise FitError(f"{vbs.size} body biases are too few for a three-term regression")
    if np.any(phis - vbs <= 0):
        raise FitError(f"Phis = {phis} V is not above every Vbs of the regression")
    matrix = np.column_stack([np.ones_like(vbs), np.sqrt(phis - vbs), vbs])
    solution, *_ = np.linalg.lstsq(matrix, vth, rcond=None)
    return float(solution[1])


def parameter_checks(card, frame, devices=None):
    """The three checks at each card model's named device, from cc thresholds of the table."""
    devices = devices or NAMED_DEVICES
    found = []
    for record in card["records"]:
        if record["definition"] != "cc":
            continue
        flavour = record["model"]
        if flavour not in devices:
            raise FitError(f"{flavour} has no named device for the parameter checks")
        device = devices[flavour]
        rows = _device_rows(frame, flavour, device)

        def at(vds, vbs):
            return predict(record, pd.DataFrame({"l_um": [device[0]], "w_um": [device[1]], "vds": [vds],
                                                 "vbs": [vbs]}))[0]

        # body-effect slope at Vbs = 0
        slope = (at(CHECK_LINEAR_VDS, BODY_STEP_V) - at(CHECK_LINEAR_VDS, -BODY_STEP_V)) / (2 * BODY_STEP_V)
        swept = (_swept(rows, flavour, CHECK_LINEAR_VDS, CHECK_BODY_VBS) - _swept(rows, flavour, CHECK_LINEAR_VDS, 0.0)) \
            / CHECK_BODY_VBS
        found.append(ratio_check("body_slope", flavour, device, slope, swept, "dVth/dVbs at Vbs = 0, Vds = 0.05 V"))

        # DIBL slope at Vbs = 0
        span = CHECK_SATURATION_VDS - CHECK_LINEAR_VDS
        card_dibl = (at(CHECK_SATURATION_VDS, 0.0) - at(CHECK_LINEAR_VDS, 0.0)) / span
        swept = (_swept(rows, flavour, CHECK_SATURATION_VDS, 0.0) - _swept(rows, flavour, CHECK_LINEAR_VDS, 0.0)) / span
        found.append(ratio_check("dibl_slope", flavour, device, card_dibl, swept,
                                 "(Vth(1.8 V) - Vth(0.05 V)) / 1.75 V at Vbs = 0, card and sweep alike"))

        # K1 against a separate regression
        low, high = CHECK_REGRESSION_VBS
        linear = rows[np.isclose(rows["vds"], CHECK_LINEAR_VDS) & (rows["vbs"] >= low - 1e-9)
                      & (rows["vbs"] <= high + 1e-9)].sort_values("vbs")
        phis = record["constants"]["phis"]
        reference = k1_regression(linear["vbs"], linear["vth"], phis)
        found.append(ratio_check("k1", flavour, device, card_k1(record, device), reference,
                                 f"regression over {len(linear)} body biases, {low} to {high} V, Vds = 0.05 V, "
                                 f"Phis = {phis:.3f} V from the card"))
    return found


# CI refit

def parameters_at_bounds(record, share=BOUND_SHARE):
    """[(parameter, "lower" or "upper", value)] of a record of a read card whose nonlinear parameters end
    within `share` of their range from one of its ends, so that the range and not the data sets them."""
    found = []
    for name in NONLINEAR:
        key = card_module.parameter_name(name)
        if name not in record["global"]:
            raise FitError(f"{record['model']}/{record['definition']}: the record has no {key}")
        value = record["global"][name][0]
        low, high = BOUNDS[name]
        near = share * (high - low)
        if value - low <= near:
            found.append((key, "lower", value))
        elif high - value <= near:
            found.append((key, "upper", value))
    return found


def judge_checks(checks):
    """A line naming the check and its figures for every failed parameter check."""
    return [f"{item['model']} {item['check']} check: card {item['card']:.4g} against reference "
            f"{item['reference']:.4g}, ratio {item['ratio']:.3g}, outside 1/{CHECK_FACTOR:g} to {CHECK_FACTOR:g}"
            for item in checks if not item["passed"]]


def refit_check(vth_csv, committed=CARD, out_card=OUT_DIR / "refit.json", plan="ci", workers=None):
    """Refit CI's bins at the committed card's scopes, write and read back the refit card, gate it, run the
    parameter checks on it and compare its predictions with the committed card's. Raises on any miss.

    A fit that the card leaves out is not refitted: it stands on the pending list, and no later stage
    uses it.
    """
    frame = load_table(vth_csv)
    committed_card = card_module.read_card(committed)
    records = {(record["model"], record["definition"]): record for record in committed_card["records"]}
    keys = sorted({(row.flavour, row.definition) for row in frame[["flavour", "definition"]].itertuples()})
    tasks = [(flavour, definition, (records[(flavour, definition)]["scope"],), {})
             for flavour, definition in keys if (flavour, definition) in records]
    skipped = [f"{flavour}/{definition}" for flavour, definition in keys if (flavour, definition) not in records]
    if not tasks:
        raise FitError(f"no model and definition of {vth_csv} is in the committed card, so nothing is refitted")
    started = time.time()
    results = fit_tasks(frame, tasks, workers)
    run = run_info(plan, vth_csv)
    left_out = [item for item in committed_card["left_out"] if (item["model"], item["definition"]) in keys]
    card_module.write_card(out_card, [result["scopes"][0]["record"] for result in results], run, left_out)
    card = card_module.read_card(out_card)

    problems = []
    summary = []
    for record, result in zip(card["records"], results):
        key = (record["model"], record["definition"])
        name = f"{record['model']}/{record['definition']}"
        worst_mv = record["errors"]["gate_worst_mV"]
        if not worst_mv <= 1e3 * LIMIT_V:
            problems.append(f"{name} scope {record['scope']}: worst gate error of the read-back refit {worst_mv:.2f} mV "
                            f"is over {1e3 * LIMIT_V:g} mV")
        old = records[key]
        largest, problem = card_difference(record, old, result["frame"])
        if problem:
            problems.append(problem)
        summary.append({"model": record["model"], "definition": record["definition"], "scope": record["scope"],
                        **record["errors"], "largest_difference_mV": 1e3 * largest,
                        "parameter_differences": parameter_differences(record, old, problems, name)})
    checks = parameter_checks(card, frame)
    problems += judge_checks(checks)
    report = {"records": summary, "checks": checks, "skipped": skipped, "seconds": time.time() - started}
    files.write_text(Path(out_card).with_name("refit_summary.json"), json.dumps(report, indent=1, default=float))
    if problems:
        raise FitError("CI refit:\n  " + "\n  ".join(problems))
    return report


def card_difference(record, old, points):
    """(largest difference in V, a problem line or None) of two read-back records over the points."""
    name = f"{record['model']}/{record['definition']}"
    try:
        difference = predict(record, points) - predict(old, points)
    except FitError as error:
        return math.inf, f"{name}: the committed card cannot be compared with the refit: {error}"
    position, largest = worst(difference)
    if largest <= COMPARE_LIMIT_V:
        return largest, None
    row = points.iloc[position]
    return largest, (f"{name}: refit and committed card differ by {1e3 * largest:.2f} mV at L = {row['l_um']}, "
                     f"W = {row['w_um']} um, Vds = {row['vds']}, Vbs = {row['vbs']} V, over "
                     f"{1e3 * COMPARE_LIMIT_V:g} mV")


def parameter_differences(record, old, problems, name):
    """{parameter: refit minus committed} over the global parameters and the bins both hold."""
    found = {}
    for item in record["bins"]:
        match = next((entry for entry in old["bins"] if entry["card"] == item["card"]), None)
        if match is None:
            problems.append(f"{name}: bin {item['card']} of the refit is not in the committed card")
            continue
        for key, (value, _) in item["parameters"].items():
            if key in match["parameters"]:
                found[f"{item['card']}:{card_module.parameter_name(key)}"] = value - match["parameters"][key][0]
    for key, (value, _) in record["global"].items():
        if key in old["global"]:
            found[card_module.parameter_name(key)] = value - old["global"][key][0]
    return found
