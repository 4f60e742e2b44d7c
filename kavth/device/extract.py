"""Threshold voltage of sampled Id-Vgs curves by four definitions of the BSIM3v3 chapter."""

import numpy as np
import pandas as pd

from kavth import files

DEFINITIONS = ("cc", "gm_ext", "dgm_peak", "sqrt_sat")
LINEAR_VDS_MAX = 0.1
SATURATION_VDS_MIN = 0.9
LIMIT_SLACK = 1e-9
CC_CURRENT = 0.1e-6         # A, times W/L
PEAK_HALF_WIDTH = 0.010     # V

# table columns
VTH_COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "definition", "vth")
VTH_ORDER = ("flavour", "definition", "l_um", "w_um", "vds", "vbs")


class ExtractError(ValueError):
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


def _within(definition, vth, vgs):
    """An extrapolated threshold outside the sweep comes from a curve too flat to extrapolate."""
    if not vgs[0] <= vth <= vgs[-1]:
        raise ExtractError(f"{definition}: the tangent meets zero at {vth:.4g} V, outside the sweep "
                           f"({vgs[0]:.4g} to {vgs[-1]:.4g} V)")
    return vth


def vth_gm_ext(vgs, id, vds, half_width=PEAK_HALF_WIDTH):
    _require("gm_ext", vds)
    vgs, current = _samples(vgs, id, "vgs", "id")
    gm = np.gradient(current, vgs)
    top, slope = _peak("gm_ext", "gm", vgs, gm, half_width)
    if slope <= 0:
        raise ExtractError(f"gm_ext: the gm peak at {top:.6g} V is not positive ({slope:.4g} S)")
    return _within("gm_ext", float(top - np.interp(top, vgs, current) / slope - vds / 2), vgs)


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
    return _within("sqrt_sat", float(top - np.interp(top, vgs, root) / slope), vgs)


VTH = {"gm_ext": vth_gm_ext, "dgm_peak": vth_dgm_peak, "sqrt_sat": vth_sqrt_sat}


# tables

def _device_rows(flavour, device, l_um, w_um, vds, vbs, split, vgs, current, failures):
    """Rows of one device; a definition that cannot be taken is recorded in failures and gets no row."""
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
            failures.append((flavour, device, l_um, w_um, vds, vbs, split, definition, str(error)))
            continue
        rows.append((flavour, device, l_um, w_um, vds, vbs, split, definition, vth))
    return rows


FAILURE_COLUMNS = ("flavour", "device", "l_um", "w_um", "vds", "vbs", "split", "definition", "reason")


def extract_sweep(sweep, flavour):
    """Rows from a sweep as kavth.device.sweep writes it (arrays, one row of id a device), and the
    points where a definition could not be taken, which get no value."""
    rows = []
    failures = []
    vgs = np.asarray(sweep["vgs"], dtype=float)
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(np.asarray(sweep["id"], dtype=float)))):
        raise ExtractError(f"{flavour}: the sweep holds NaN or inf, so it is broken rather than a point to skip")
    for device in range(sweep["id"].shape[0]):
        rows += _device_rows(flavour, device, float(sweep["l_um"][device]), float(sweep["w_um"][device]),
                             float(sweep["vds"][device]), float(sweep["vbs"][device]),
                             str(sweep["split"][device]), vgs, np.asarray(sweep["id"][device], dtype=float),
                             failures)
    return pd.DataFrame(rows, columns=list(VTH_COLUMNS)), pd.DataFrame(failures, columns=list(FAILURE_COLUMNS))


def write_vth(frame, path):
    ordered = frame.sort_values([*VTH_ORDER, "device"], kind="mergesort")
    files.write_text(path, ordered.to_csv(index=False, columns=list(VTH_COLUMNS)))
