"""Ring frequency from the library's tables and the bridge, and a reading turned back into a Vth shift."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from kavth.cell import characterise, liberty

# Liberty's units in the libraries kavth writes
NS = 1e-9
PF = 1e-12

# slews around the ring settle when no slew moves by more than this between passes
SETTLED_NS = 1e-5
PASSES = 20

EDGES = ("rise", "fall")
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW = {"rise": "rise_transition", "fall": "fall_transition"}


class RingError(RuntimeError):
    pass


def _text(value):
    return str(value).strip('"')


# one arc of the library

@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, slew, load, label):
        try:
            return characterise.bilinear(self.index_1, self.index_2, self.values, slew, load)
        except ValueError as error:
            raise RingError(f"{label}: {error}") from error


class Arc:
    """One combinational arc of a cell: its nominal tables from the library, its sense, and the bridge's
    change over dVn and dVp where a shift is asked for."""

    def __init__(self, cell, related_pin, pin, sense, tables, capacitance, bridged=None):
        if sense not in ("positive_unate", "negative_unate"):
            raise RingError(f"{cell} {related_pin}->{pin}: timing_sense {sense!r} is not unate, so no ring "
                            "can be walked through it")
        missing = [name for name in (*DELAY.values(), *SLEW.values()) if name not in tables]
        if missing:
            raise RingError(f"{cell} {related_pin}->{pin}: the library has no {', '.join(missing)}")
        self.cell = cell
        self.related_pin = related_pin
        self.pin = pin
        self.sense = sense
        self.tables = tables
        # input capacitance of the related pin, by input edge, in pF
        self.capacitance = capacitance
        self.bridged = bridged

    @property
    def label(self):
        return f"{self.cell} {self.related_pin}->{self.pin}"

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def value(self, name, slew, load, dvn_mv, dvp_mv):
        """A table's value in ns at input slew (ns) and load (pF), moved by the bridge's change."""
        found = self.tables[name].at(slew, load, f"{self.label} {name}")
        if dvn_mv == 0 and dvp_mv == 0:
            return found
        if self.bridged is None:
            raise RingError(f"{self.label}: a shift of ({dvn_mv:g}, {dvp_mv:g}) mV needs the bridge, and none "
                            "was given")
        try:
            return found + self.bridged.change(name, slew, load, dvn_mv, dvp_mv)
        except Exception as error:
            raise RingError(f"{self.label} {name}: {error}") from error


def library_arc(library, cell, related_pin, pin, bridged=None):
    """The combinational arc related_pin -> pin of a cell of a parsed library, with the related pin's
    capacitance."""
    groups = [group for group in library.get_groups("cell") if _text(group.args[0]) == cell]
    if len(groups) != 1:
        raise RingError(f"the library holds {len(groups)} cells named {cell}")
    pins = {_text(group.args[0]): group for group in groups[0].get_groups("pin")}
    for name in (related_pin, pin):
        if name not in pins:
            raise RingError(f"{cell} has no pin {name} in the library")
    timing = [group for group in pins[pin].get_groups("timing")
              if _text(group["related_pin"]) == related_pin and _text(group["timing_type"]) == "combinational"]
    if len(timing) != 1:
        raise RingError(f"{cell} {related_pin}->{pin}: {len(timing)} combinational timing groups in the library")
    tables = {}
    for name in (*DELAY.values(), *SLEW.values()):
        group = timing[0].get_group(name)
        if group is None:
            continue
        tables[name] = Table(group.get_array("index_1").ravel().tolist(), group.get_array("index_2").ravel().tolist(),
                             group.get_array("values").tolist())
    capacitance = {}
    for edge in EDGES:
        value = pins[related_pin][f"{edge}_capacitance"]
        if value is None:
            raise RingError(f"{cell} {related_pin} has no {edge}_capacitance in the library")
        capacitance[edge] = float(value)
    return Arc(cell, related_pin, pin, _text(timing[0]["timing_sense"]), tables, capacitance, bridged)


def check_units(library):
    """kavth's libraries hold ns and pF; anything else would be read as if it were."""
    time_unit = _text(library["time_unit"])
    load_unit = library["capacitive_load_unit"]
    if time_unit != "1ns" or load_unit is None or [float(load_unit[0]), _text(load_unit[1]).lower()] != [1.0, "pf"]:
        raise RingError(f"the library's units are {time_unit} and {load_unit}, not 1ns and 1 pf")


def read_arcs(path, loop, bridged=None):
    """{(cell, related_pin, pin): Arc} for every instance of a loop [(name, cell, in, out), ...]."""
    library = liberty.read_library(path)
    check_units(library)
    bridged = bridged or {}
    found = {}
    for _, cell, related_pin, pin in loop:
        key = (cell, related_pin, pin)
        if key not in found:
            found[key] = library_arc(library, cell, related_pin, pin, bridged.get(key))
    return found


# the period

def loads(loop, arcs):
    """The load of each instance's output net by edge: the input capacitance of the next instance."""
    found = []
    for position in range(len(loop)):
        _, cell, related_pin, pin = loop[(position + 1) % len(loop)]
        found.append(arcs[(cell, related_pin, pin)].capacitance)
    return found


def period(loop, arcs, shifts, start_slew_ns=0.05):
    """One round trip of a rising and one of a falling edge: the sum of every instance's rise and fall
    delay, each at its own input slew (the output slew of the instance before it) and its own load.

    loop: [(instance, cell, input pin, output pin)] around the ring; shifts: {instance: (dVn, dVp)} in mV.
    Returns the period in s and the stage-by-stage figures of the last pass.
    """
    if not loop:
        raise RingError("the ring holds no instance")
    inversions = sum(arcs[(cell, related, pin)].sense == "negative_unate" for _, cell, related, pin in loop)
    if inversions % 2 != 1:
        raise RingError(f"the ring has {inversions} inverting stages, so it does not oscillate")
    loaded = loads(loop, arcs)
    # a rising and a falling edge enter the first instance; the last instance's output slew feeds back
    entering = {"rise": start_slew_ns, "fall": start_slew_ns}
    for attempt in range(1, PASSES + 1):
        stages, leaving = [], {}
        for start in EDGES:
            edge, slew = start, entering[start]
            for (instance, cell, related, pin), load in zip(loop, loaded):
                arc = arcs[(cell, related, pin)]
                out = arc.output_edge(edge)
                dvn, dvp = shifts.get(instance, (0.0, 0.0))
                capacitance = load[out]
                delay = arc.value(DELAY[out], slew, capacitance, dvn, dvp)
                slew_out = arc.value(SLEW[out], slew, capacitance, dvn, dvp)
                stages.append({"instance": instance, "cell": cell, "input_edge": edge, "output_edge": out,
                               "input_slew_ns": slew, "load_pf": capacitance, "delay_ns": delay,
                               "output_slew_ns": slew_out})
                edge, slew = out, slew_out
            # one inversion, so the edge that comes back is the other one
            leaving[edge] = slew
        moved = max(abs(leaving[edge] - entering[edge]) for edge in EDGES)
        entering = leaving
        if moved <= SETTLED_NS:
            total = sum(stage["delay_ns"] for stage in stages)
            if not total > 0:
                raise RingError(f"the ring's delays sum to {total} ns")
            return total * NS, {"passes": attempt, "stages": stages}
    raise RingError(f"the ring's slews still moved by {moved * 1e3:.4f} ps after {PASSES} passes")


# inversion

def uniform(loop, shift_mv):
    return {instance: (shift_mv, shift_mv) for instance, *_ in loop}


def frequency(loop, arcs, shifts):
    return 1 / period(loop, arcs, shifts)[0]


def _solve(function, target, low, high, what):
    below, above = function(low) - target, function(high) - target
    if below == 0:
        return low
    if above == 0:
        return high
    if (below > 0) == (above > 0):
        values = sorted((function(low), function(high)))
        distance = values[0] - target if target < values[0] else target - values[1]
        raise RingError(f"{what} {target:.6g} lies {distance:.4g} outside the predicted range {values[0]:.6g} to "
                        f"{values[1]:.6g} over {low:g} to {high:g} mV")
    return brentq(lambda value: function(value) - target, low, high, xtol=1e-6, maxiter=100)


def relative_inversion(loop, arcs, reading_hz, nominal_hz, knots):
    """The uniform shift whose predicted f(dV)/f(0) equals the reading over the same ring's nominal reading."""
    for name, value in (("reading", reading_hz), ("nominal reading", nominal_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise RingError(f"{name} {value!r} is not a positive frequency")
    base = frequency(loop, arcs, uniform(loop, 0.0))
    return _solve(lambda shift: frequency(loop, arcs, uniform(loop, shift)) / base, reading_hz / nominal_hz,
                  knots[0], knots[-1], "reading over nominal")


def absolute_inversion(loop, arcs, reading_hz, knots):
    """The uniform shift whose predicted frequency equals the reading, with no nominal reading."""
    if not (isinstance(reading_hz, (int, float)) and math.isfinite(reading_hz) and reading_hz > 0):
        raise RingError(f"reading {reading_hz!r} is not a positive frequency")
    return _solve(lambda shift: frequency(loop, arcs, uniform(loop, shift)), reading_hz, knots[0], knots[-1],
                  "reading (Hz)")


def sensitivity(loop, arcs, at_mv, step_mv=5.0):
    """df/ddVn and df/ddVp (Hz per mV) by central differences about a uniform shift, each axis apart."""
    found = {}
    for axis in ("n", "p"):
        def moved(delta):
            shift = (at_mv + delta, at_mv) if axis == "n" else (at_mv, at_mv + delta)
            return frequency(loop, arcs, {instance: shift for instance, *_ in loop})
        found[axis] = (moved(step_mv) - moved(-step_mv)) / (2 * step_mv)
    return found


# gates

def frequency_row(label, predicted_hz, direct_hz, share):
    """Predicted against direct frequency within `share` of the direct one."""
    for value in (predicted_hz, direct_hz):
        if not (math.isfinite(value) and value > 0):
            raise RingError(f"{label}: frequency {value!r} is not a positive number")
    error = predicted_hz / direct_hz - 1
    return {"figure": label, "predicted": predicted_hz, "direct": direct_hz, "error": error, "bound": share,
            "passed": bool(abs(error) <= share)}


def change_row(label, predicted, direct, share):
    """A predicted relative change against the direct one within `share` of the direct change."""
    for value in (predicted, direct):
        if not math.isfinite(value):
            raise RingError(f"{label}: change {value!r} is not a finite number")
    if direct == 0:
        raise RingError(f"{label}: the direct change is zero, so no share of it can bound the prediction")
    error = predicted - direct
    bound = share * abs(direct)
    return {"figure": label, "predicted": predicted, "direct": direct, "error": error, "bound": bound,
            "passed": bool(abs(error) <= bound)}


def recovery_row(label, recovered_mv, planted_mv, bound_mv):
    if not math.isfinite(recovered_mv):
        raise RingError(f"{label}: recovered shift {recovered_mv!r} is not a finite number")
    error = recovered_mv - planted_mv
    return {"figure": label, "predicted": recovered_mv, "direct": planted_mv, "error": error, "bound": bound_mv,
            "passed": bool(abs(error) <= bound_mv)}


def knots_of(bridged):
    """The shift range every bridged arc covers, in mV."""
    ranges = {tuple(float(value) for value in (item.knots[0], item.knots[-1])) for item in bridged.values()}
    if len(ranges) != 1:
        raise RingError(f"the bridged arcs cover different shift ranges: {sorted(ranges)}")
    return list(ranges.pop())


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.min()), float(values.max())
