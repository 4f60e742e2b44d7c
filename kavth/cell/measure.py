"""Crossing times, delays, slews, charge and energy from transient vectors."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value, edge):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal-length vectors of two or more samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds NaN or inf")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return time, value


def crossings(time, value, level, edge):
    """Every time at which `value` crosses `level` going `edge`, interpolated between samples."""
    time, value = _checked(time, value, edge)
    below = value < level if edge == "rise" else value > level
    hits = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - value[hits]) / (value[hits + 1] - value[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def output_levels(thresholds, vdd, edge):
    """Delay level and the two slew levels for an edge, as fractions of the supply from the kit header."""
    pct = thresholds
    delay = pct[f"output_threshold_pct_{edge}"] / 100 * vdd
    lower = pct[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = pct[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    return delay, lower, upper


def ramp_duration(slew, thresholds, edge):
    """Full 0-to-vdd ramp time whose slew between the header's levels is `slew`."""
    span = (thresholds[f"slew_upper_threshold_pct_{edge}"]
            - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
    if span <= 0:
        raise MeasureError("slew thresholds are not ordered")
    return slew * thresholds["slew_derate_from_library"] / span


def integrate(time, current, start, end):
    """Integral of a sampled current between two times (trapezoid, with the ends interpolated)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    # the analysis may stop a rounding short of the requested end
    slack = 1e-9 * (time[-1] - time[0])
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    if not start < end or start < time[0] or end > time[-1]:
        raise MeasureError(f"integration window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.trapezoid(values, points))


def worst(values, key=lambda item: item):
    """Largest by key; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    keys = [key(value) for value in values]
    if not all(np.isfinite(item) for item in keys):
        raise MeasureError(f"cannot pick the largest of {keys}")
    return values[keys.index(max(keys))]
