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


def crossing(time, value, level, edge, after=None, before=None):
    """First time after `after` at which `value` crosses `level` going `edge` ("rise" or "fall")."""
    found = crossings(time, value, level, edge)
    if after is not None:
        found = found[found >= after]
    if before is not None:
        found = found[found < before]
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:.4g} V"
                           f"{'' if after is None else f' after {after:.4g} s'}")
    return float(found[0])


def output_levels(thresholds, vdd, edge):
    """Delay level and the two slew levels for an edge, as fractions of the supply from the kit header."""
    pct = thresholds
    delay = pct[f"output_threshold_pct_{edge}"] / 100 * vdd
    lower = pct[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = pct[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    return delay, lower, upper


def delay_and_slew(time, stimulus, response, in_edge, out_edge, thresholds, vdd, after):
    """Delay from the stimulus' input threshold to the response's output threshold, and the response's slew."""
    in_level = thresholds[f"input_threshold_pct_{in_edge}"] / 100 * vdd
    start = crossing(time, stimulus, in_level, in_edge, after=after)
    delay_level, lower, upper = output_levels(thresholds, vdd, out_edge)
    end = crossing(time, response, delay_level, out_edge, after=after)

    # slew levels in the order the edge meets them
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    t_first = crossing(time, response, first, out_edge, after=after)
    t_second = crossing(time, response, second, out_edge, after=t_first)
    slew = (t_second - t_first) / thresholds["slew_derate_from_library"]
    return end - start, slew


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


def stays_near(time, value, rail, margin, start, end):
    """True when the waveform stays within `margin` volts of `rail` from start to end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError("window holds no sample")
    return bool(np.max(np.abs(value[inside] - rail)) <= margin)


def worst(values, key=lambda item: item):
    """Largest by key; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return max(values, key=key)


def best(values, key=lambda item: item):
    """Smallest by key; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    return min(values, key=key)
