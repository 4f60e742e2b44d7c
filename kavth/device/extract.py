"""Threshold voltage of sampled Id-Vgs curves by four definitions of the BSIM3v3 chapter."""

import gzip
import os
import tempfile
import zlib
from pathlib import Path

import numpy as np
import pandas as pd

DEFINITIONS = ("cc", "gm_ext", "dgm_peak", "sqrt_sat")
LINEAR_VDS_MAX = 0.1
SATURATION_VDS_MIN = 0.9
LIMIT_SLACK = 1e-9
CC_CURRENT = 0.1e-6         # A, times W/L
PEAK_HALF_WIDTH = 0.010     # V
MIN_SAMPLES = 50
SPLITS = ("train", "unseen")

# table columns
BIAS = ("vgs", "vds", "vbs", "id")
CURVE_COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "vgs", "id")
NUMBERS = ("device", "l_um", "w_um", "vds", "vbs", "vgs", "id")
PER_DEVICE = ("l_um", "w_um", "vds", "vbs", "split")
VTH_COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "definition", "vth")
VTH_ORDER = ("flavour", "definition", "l_um", "w_um", "vds", "vbs")


class ExtractError(ValueError):
    pass


class CurveError(ValueError):
    pass


def applies(definition, vds):
    if definition == "cc":
        return True
    if definition in ("gm_ext", "dgm_peak"):
        return abs(vds) <= LINEAR_VDS_MAX + LIMIT_SLACK
    if definition == "sqrt_sat":
        return abs(vds) >= SATURATION_VDS_MIN - LIMIT_SLACK
    raise ValueError(f"unknown definition {definition!r}, not one of {', '.join(DEFINITIONS)}")


def _require(definition, vds):
    if not applies(definition, vds):
        limit = (f"|vds| >= {SATURATION_VDS_MIN:g} V" if definition == "sqrt_sat"
                 else f"|vds| <= {LINEAR_VDS_MAX:g} V")
        raise ExtractError(f"{definition} does not apply at vds {vds:g} V (it needs {limit})")


def _samples(x, y, x_name, y_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ExtractError(f"{x_name} and {y_name} must be equal-length vectors of three or more samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ExtractError(f"{x_name} or {y_name} holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise ExtractError(f"{x_name} is not strictly increasing")
    return x, y


# peak

def peak(x, y, half_width=PEAK_HALF_WIDTH):
    """Position and height of the maximum of y(x), from a least-squares parabola over
    half_width on either side of the highest sample."""
    x, y = _samples(x, y, "x", "y")
    if not half_width > 0:
        raise ValueError(f"half_width must be positive, not {half_width}")
    top = int(np.argmax(y))
    slack = 1e-9 * half_width
    if x[top] - x[0] < half_width - slack or x[-1] - x[top] < half_width - slack:
        raise ExtractError(f"highest sample at {x[top]:.6g} lies within {half_width:g} of an end "
                           f"of the curve ({x[0]:.6g} to {x[-1]:.6g})")

    span = np.abs(x - x[top]) <= half_width + slack
    if np.count_nonzero(span) < 3:
        raise ExtractError(f"fewer than three samples within {half_width:g} of {x[top]:.6g}")
    offset = (x[span] - x[top]) / half_width
    a, b, c = np.polyfit(offset, y[span], 2)
    low, high = x[span][0], x[span][-1]
    if not a < 0:
        raise ExtractError(f"the parabola over {low:.6g} to {high:.6g} opens upward")
    vertex = -b / (2 * a)
    if not offset[0] <= vertex <= offset[-1]:
        raise ExtractError(f"the parabola's vertex at {x[top] + vertex * half_width:.6g} "
                           f"falls outside {low:.6g} to {high:.6g}")
    return float(x[top] + vertex * half_width), float(c - b * b / (4 * a))


def _peak(definition, quantity, x, y, half_width):
    try:
        return peak(x, y, half_width)
    except ExtractError as error:
        raise ExtractError(f"{definition}: no {quantity} peak: {error}") from error


# the four definitions

def vth_cc(vgs, id, w_um, l_um):
    """Vgs where the current first reaches 0.1 uA x W/L, interpolated as ngspice's meas ... when."""
    vgs, current = _samples(vgs, id, "vgs", "id")
    if not (w_um > 0 and l_um > 0):
        raise ExtractError(f"cc: W and L must be positive, not {w_um} um and {l_um} um")
    level = CC_CURRENT * w_um / l_um
    if current[0] >= level:
        raise ExtractError(f"cc: the curve starts at {current[0]:.4g} A, already at or above "
                           f"the cc current {level:.4g} A")
    reached = np.nonzero(current >= level)[0]
    if reached.size == 0:
        raise ExtractError(f"cc: the curve never reaches the cc current {level:.4g} A "
                           f"(0.1 uA x W/L); its largest current is {current.max():.4g} A")
    k = reached[0]
    share = (level - current[k - 1]) / (current[k] - current[k - 1])
    return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))


def vth_gm_ext(vgs, id, vds, half_width=PEAK_HALF_WIDTH):
    _require("gm_ext", vds)
    vgs, current = _samples(vgs, id, "vgs", "id")
    gm = np.gradient(current, vgs)
    top, slope = _peak("gm_ext", "gm", vgs, gm, half_width)
    if slope <= 0:
        raise ExtractError(f"gm_ext: the gm peak at {top:.6g} V is not positive ({slope:.4g} S)")
    return float(top - np.interp(top, vgs, current) / slope - vds / 2)


def vth_dgm_peak(vgs, id, vds, half_width=PEAK_HALF_WIDTH):
    _require("dgm_peak", vds)
    vgs, current = _samples(vgs, id, "vgs", "id")
    dgm = np.gradient(np.gradient(current, vgs), vgs)
    return _peak("dgm_peak", "dgm/dVgs", vgs, dgm, half_width)[0]


def vth_sqrt_sat(vgs, id, vds, half_width=PEAK_HALF_WIDTH):
    _require("sqrt_sat", vds)
    vgs, current = _samples(vgs, id, "vgs", "id")
    # a slightly negative leakage sample deep below threshold cannot move the peak
    root = np.sqrt(np.clip(current, 0, None))
    top, slope = _peak("sqrt_sat", "d sqrt(Id)/dVgs", vgs, np.gradient(root, vgs), half_width)
    if slope <= 0:
        raise ExtractError(f"sqrt_sat: the slope peak at {top:.6g} V is not positive")
    return float(top - np.interp(top, vgs, root) / slope)


VTH = {"gm_ext": vth_gm_ext, "dgm_peak": vth_dgm_peak, "sqrt_sat": vth_sqrt_sat}


# tables

def mirror(frame):
    """PMOS data into the NMOS frame: every terminal voltage and the current change sign."""
    _check_columns(frame, BIAS, "frame")
    mirrored = frame.copy()
    for column in BIAS:
        mirrored[column] = -frame[column]
    return mirrored


def _check_columns(frame, columns, source):
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise CurveError(f"{source}: missing column{'s' if len(missing) > 1 else ''} {', '.join(missing)}")


def _numbers(values, column, path):
    numbers = pd.to_numeric(values, errors="coerce")
    garbled = numbers.isna() & values.notna()
    if garbled.any():
        row = garbled.idxmax()
        raise CurveError(f"{path}: {column} {values[row]!r} in data row {row + 1} is not a number")
    finite = np.isfinite(numbers.to_numpy(dtype=float))
    if not finite.all():
        row = int(np.argmin(finite))
        raise CurveError(f"{path}: {column} is empty, NaN or inf in data row {row + 1}")
    return numbers


def read_curves(path):
    """The long table of one flavour's sweeps, checked device by device."""
    path = Path(path)
    try:
        frame = pd.read_csv(path, dtype={"flavour": str, "split": str})
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError,
            EOFError, gzip.BadGzipFile, zlib.error) as error:
        raise CurveError(f"{path}: unreadable: {error}") from error
    _check_columns(frame, CURVE_COLUMNS, path)
    if frame.empty:
        raise CurveError(f"{path}: holds no samples")

    # numbers and labels
    for column in NUMBERS:
        frame[column] = _numbers(frame[column], column, path)
    device = frame["device"].to_numpy(dtype=float)
    if np.any(device != np.round(device)):
        raise CurveError(f"{path}: device ids must be integers")
    frame["device"] = device.astype(np.int64)
    for column in ("flavour", "split"):
        if frame[column].isna().any():
            raise CurveError(f"{path}: {column} is empty in data row {frame[column].isna().idxmax() + 1}")
    odd = sorted(set(frame["split"]) - set(SPLITS))
    if odd:
        raise CurveError(f"{path}: split {odd[0]!r} is neither train nor unseen")

    # each device
    groups = frame.groupby(["flavour", "device"], sort=False)
    sizes = groups.size()
    for (flavour, number), size in sizes[sizes < MIN_SAMPLES].items():
        raise CurveError(f"{path}: {flavour} device {number} has {size} samples, fewer than {MIN_SAMPLES}")
    counts = groups[list(PER_DEVICE)].nunique(dropna=False)
    for column in PER_DEVICE:
        for flavour, number in counts.index[counts[column] > 1]:
            raise CurveError(f"{path}: {column} is not constant over {flavour} device {number}")
    falling = groups["vgs"].diff() <= 0
    if falling.any():
        row = falling.idxmax()
        raise CurveError(f"{path}: vgs of {frame.at[row, 'flavour']} device {frame.at[row, 'device']} "
                         f"is not strictly increasing (data row {row + 1})")
    return frame


def _device_rows(flavour, device, l_um, w_um, vds, vbs, split, vgs, current, failures=None):
    """Rows of one device; with a failures list, a definition that cannot be taken is recorded
    there and gets no row, else it raises."""
    rows = []
    for definition in DEFINITIONS:
        if not applies(definition, vds):
            continue
        try:
            if definition == "cc":
                vth = vth_cc(vgs, current, w_um, l_um)
            else:
                vth = VTH[definition](vgs, current, vds)
        except ExtractError as error:
            if failures is None:
                raise ExtractError(f"{flavour} l {l_um:g} um, w {w_um:g} um, vds {vds:g} V, "
                                   f"vbs {vbs:g} V (device {device}): {error}") from error
            failures.append((flavour, device, l_um, w_um, vds, vbs, split, definition, str(error)))
            continue
        rows.append((flavour, device, l_um, w_um, vds, vbs, split, definition, vth))
    return rows


def extract(curves):
    """One row for every device and every definition that applies at its vds."""
    _check_columns(curves, CURVE_COLUMNS, "curves")
    rows = []
    for (flavour, device), curve in curves.groupby(["flavour", "device"], sort=False):
        first = curve.iloc[0]
        l_um, w_um, vds, vbs = (float(first[column]) for column in ("l_um", "w_um", "vds", "vbs"))
        rows += _device_rows(flavour, device, l_um, w_um, vds, vbs, first["split"],
                             curve["vgs"].to_numpy(dtype=float), curve["id"].to_numpy(dtype=float))
    return pd.DataFrame(rows, columns=list(VTH_COLUMNS))


FAILURE_COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "definition", "reason")


def extract_sweep(sweep, flavour):
    """Rows from a sweep as kavth.device.sweep writes it (arrays, one row of id a device), and the
    points where a definition could not be taken, which get no value."""
    rows = []
    failures = []
    vgs = np.asarray(sweep["vgs"], dtype=float)
    for device in range(sweep["id"].shape[0]):
        rows += _device_rows(flavour, device, float(sweep["l_um"][device]), float(sweep["w_um"][device]),
                             float(sweep["vds"][device]), float(sweep["vbs"][device]),
                             str(sweep["split"][device]), vgs, np.asarray(sweep["id"][device], dtype=float),
                             failures)
    return pd.DataFrame(rows, columns=list(VTH_COLUMNS)), pd.DataFrame(failures, columns=list(FAILURE_COLUMNS))


def write_vth(frame, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = frame.sort_values([*VTH_ORDER, "device"], kind="mergesort")

    # write then rename, so that a stopped run leaves no half table
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".part", delete=False,
                                         encoding="utf-8", newline="")
    try:
        with handle:
            ordered.to_csv(handle, index=False, columns=list(VTH_COLUMNS))
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise
