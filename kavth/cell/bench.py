"""Transient benches for one cell: stimulus, the rendered deck and what a run returns."""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kavth.cell import measure
from kavth.spice import decks, kit
from kavth.spice.circuit import Circuit

# Solver and integration method are fixed in the deck. The tolerances are set by `option` before
# every run, so that the leakage runs share the loaded circuit and every run sets the same names.
DECK_OPTIONS = "klu method=gear"
RUN_OPTION_NAMES = ("reltol", "abstol", "chgtol", "trtol", "gmin")
# signoff's own transient options, with gmin at ngspice's default, so that both simulate alike
OPTIONS = "reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12 gmin=1e-12"
SUPPLIES = ("vvpwr", "vvpb")
# largest time step as a share of the run; ngspice is asked for a tenth of it
MAX_STEP_SHARE = 1 / 200


@dataclass(frozen=True)
class Edge:
    pin: str
    time: float     # input threshold crossing, s
    level: int      # value after the edge
    slew: float     # between the slew thresholds, s


def source_name(pin):
    return f"vpin_{pin.lower()}"


def pwl(initial, edges, thresholds, vdd):
    """PWL points of one pin: straight ramps through each edge's threshold crossing.

    An edge that starts before the one before it has finished cuts that ramp where the two lines
    meet, so a pulse narrower than its ramps becomes a runt with the same threshold crossings.
    """
    points = [0.0, initial * vdd]
    level = initial
    for edge in sorted(edges, key=lambda item: item.time):
        if edge.level == level:
            raise ValueError(f"{edge.pin}: edge at {edge.time:.4g} s does not change the level")
        direction = "rise" if edge.level else "fall"
        duration = measure.ramp_duration(edge.slew, thresholds, direction)
        share = thresholds[f"input_threshold_pct_{direction}"] / 100
        start = edge.time - (share if direction == "rise" else 1 - share) * duration
        slope = (edge.level - level) * vdd / duration
        if len(points) > 2 and start < points[-2]:
            # the previous ramp runs from (t0, v0) to (t1, v1); meet it with this one
            t0, v0, t1, v1 = points[-4:]
            old_slope = (v1 - v0) / (t1 - t0)
            meet = (level * vdd - v0 + old_slope * t0 - slope * start) / (old_slope - slope)
            if meet <= t0:
                raise ValueError(f"{edge.pin}: edge at {edge.time:.4g} s swallows the one before")
            points[-2:] = [meet, v0 + old_slope * (meet - t0)]
            points += [start + duration, edge.level * vdd]
        else:
            if start <= points[-2]:
                raise ValueError(f"{edge.pin}: edge at {edge.time:.4g} s overlaps the one before")
            points += [start, level * vdd, start + duration, edge.level * vdd]
        level = edge.level
    return points


def run_options(text):
    """`option` command of a run; every run must name exactly RUN_OPTION_NAMES."""
    pairs = dict(pair.split("=", 1) for pair in text.split())
    if sorted(pairs) != sorted(RUN_OPTION_NAMES):
        raise ValueError(f"run options must set exactly {RUN_OPTION_NAMES}, not {text!r}")
    return "option " + " ".join(f"{name}={pairs[name]}" for name in RUN_OPTION_NAMES)


def render(cell, info, corner, scenario, netlist, outputs, options=DECK_OPTIONS):
    # the netlist's own hash goes into the deck, so an edited netlist never hits an old cache entry
    netlist_hash = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    inputs = info["inputs"]
    sources = "\n".join(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs)
    loads = "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 1e-15" for pin in outputs)
    ports = " ".join(port.lower() for port in info["ports"])
    return decks.render(
        "cell_bench", cell=cell, scenario=scenario, process=corner["process"], vdd=corner["vdd"],
        temp=corner["temp"], library=kit.model_library(), options=options, netlist=netlist,
        netlist_hash=netlist_hash,
        sources=sources, ports=ports, loads=loads)


def summarise(session, nodes, levels, windows, currents):
    """Everything a bench needs from one run, small enough to cache: crossing times of each
    node at each level, and in each window the node extremes, each source's charge, its
    largest current and its mean current over the window's last 5%."""
    time = session.vector("time")
    summary = {"crossings": {}, "windows": [], "end": float(time[-1])}
    waves = {node: session.vector(node) for node in nodes}
    for node, wave in waves.items():
        found = {}
        for level in levels:
            for edge in ("rise", "fall"):
                found[f"{edge}@{level:.6g}"] = measure.crossings(time, wave, level, edge).tolist()
        summary["crossings"][node] = found
    summary["final"] = {node: float(wave[-1]) for node, wave in waves.items()}
    branch = {name: session.vector(f"{name}#branch") for name in currents}
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        tail = end - 0.05 * (end - start)
        record = {"start": start, "end": end, "min": {}, "max": {}, "last": {}, "charge": {}, "settled": {},
                  "peak": {}}
        for node, wave in waves.items():
            record["min"][node] = float(wave[inside].min())
            record["max"][node] = float(wave[inside].max())
            record["last"][node] = float(np.interp(end, time, wave))
        for name, current in branch.items():
            record["charge"][name] = measure.integrate(time, current, start, end)
            record["settled"][name] = measure.integrate(time, current, tail, end) / (end - tail)
            record["peak"][name] = float(np.abs(current[inside]).max())
        summary["windows"].append(record)
    return summary


class Bench:
    """One cell's circuit in a worker; each run sets every source and load, then simulates."""

    def __init__(self, session, cache, cell, info, corner, scenario, netlist, thresholds, options=None,
                 root=None, max_step_share=MAX_STEP_SHARE):
        if isinstance(max_step_share, bool) or not (isinstance(max_step_share, (int, float))
                                                    and 0 < max_step_share <= 1):
            raise ValueError(f"largest time step must be a share of the run in (0, 1], not {max_step_share!r}")
        # a division, so the default step is stop / 2000.0 to the bit, as the characterisation has always run
        self.steps = 10 / max_step_share
        self.info = info
        self.corner = corner
        self.thresholds = thresholds
        self.vdd = corner["vdd"]
        self.outputs = list(info["outputs"])
        self.options = run_options(options or OPTIONS)
        self.deck = render(cell, info, corner, scenario, netlist, self.outputs)
        self.circuit = Circuit(session, self.deck, f"{cell}@{scenario}", cache, root)

    def levels(self):
        pct = self.thresholds
        keys = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                "slew_upper_threshold_pct_fall")
        return sorted({pct[key] / 100 * self.vdd for key in keys} | {0.1 * self.vdd, 0.9 * self.vdd})

    def run(self, initial, edges, loads, stop, windows=(), step=None):
        """initial: level of every input at t = 0; edges: Edge list; loads: F per output."""
        self.circuit.alter(self.options)
        for pin in self.info["inputs"]:
            points = pwl(initial[pin], [edge for edge in edges if edge.pin == pin], self.thresholds, self.vdd)
            points += [stop * 2 + 1e-9, points[-1]]
            text = " ".join(f"{value:.6g}" for value in points)
            self.circuit.alter(f"alter @{source_name(pin)}[pwl] = [ {text} ]")
        for pin in self.outputs:
            self.circuit.alter(f"alter cload_{pin.lower()} = {loads.get(pin, 1e-15):.6g}")
        step = step or stop / self.steps
        analysis = f"tran {step:.4g} {stop:.12g} 0 {step * 10:.4g}"
        nodes = [pin.lower() for pin in self.info["inputs"] + self.outputs]
        currents = list(SUPPLIES) + [source_name(pin) for pin in self.info["inputs"]]
        return self.circuit.run(analysis, summarise, nodes, self.levels(), [list(w) for w in windows], currents)


def cross(summary, pin, edge, level, after, before=None):
    """First crossing of `pin` after a time, from a run summary; raises when there is none."""
    times = summary["crossings"][pin.lower()][f"{edge}@{level:.6g}"]
    for value in times:
        if value > after and (before is None or value < before):
            return value
    raise measure.MeasureError(f"{pin} makes no {edge} crossing of {level:.4g} V after {after:.4g} s")
