"""Timed chains: OpenSTA's paths read as chain delays, the chain transients, and their comparison."""

import hashlib
import math
from pathlib import Path

from kavth import files
from kavth.cell import bench as cell_bench
from kavth.cell import measure
from kavth.ring import bench
from kavth.ring.chain import INPUT_DELAY_NS, INPUT_NET, INPUT_SLEW_NS, chain_of, chain_text, endpoints
from kavth.ring.netlist import RingError
from kavth.spice import decks, kit

EDGES = ("rise", "fall")
# the specification's bound on a whole timed path, and the SDF read-back's
PATH_SHARE = 0.10
SDF_TOLERANCE_S = 1e-12
# OpenSTA prints 6 decimals of a ns
REPORT_TOLERANCE_NS = 2e-6

FIRST_EDGE_S = 0.5e-9
RAIL_SHARE = 0.1


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RingError(f"{name} of {value!r}")
    return float(value)


# comparisons

def compare_delay(opensta_s, transient_s, bound=PATH_SHARE):
    """One edge of one chain: OpenSTA's delay against the transient's, as a share of the transient's."""
    opensta_s = _finite(opensta_s, "an OpenSTA delay")
    transient_s = _finite(transient_s, "a transient delay")
    if opensta_s <= 0 or transient_s <= 0:
        raise RingError(f"a chain delay must be positive (OpenSTA {opensta_s:.6g} s, transient {transient_s:.6g} s)")
    error = opensta_s / transient_s - 1
    return {"opensta_s": opensta_s, "transient_s": transient_s, "error": error, "bound": bound,
            "passed": abs(error) <= bound}


def stage_rows(instances, opensta_arrivals, transient_crossings):
    """Each instance's delay from OpenSTA's arrivals and from the transient's 50% crossings, both in s
    and keyed by net, with the totals, which must equal the chain's delays."""
    rows = []
    for instance in instances:
        found = {}
        for source, times in (("opensta", opensta_arrivals), ("transient", transient_crossings)):
            missing = [net for net in (instance.net_in, instance.net_out) if net not in times]
            if missing:
                raise RingError(f"{instance.name}: no {source} time at {', '.join(missing)}")
            found[source] = _finite(times[instance.net_out], source) - _finite(times[instance.net_in], source)
        rows.append({"instance": instance.name, "cell": instance.cell, "opensta_s": found["opensta"],
                     "transient_s": found["transient"],
                     "error": found["opensta"] / found["transient"] - 1 if found["transient"] else None})
    totals = {"opensta_s": sum(row["opensta_s"] for row in rows),
              "transient_s": sum(row["transient_s"] for row in rows)}
    return rows, totals


def compare_sdf(first_s, again_s, tolerance_s=SDF_TOLERANCE_S):
    first_s = _finite(first_s, "the first OpenSTA delay")
    again_s = _finite(again_s, "the SDF-annotated delay")
    return {"first_s": first_s, "annotated_s": again_s, "difference_s": again_s - first_s,
            "tolerance_s": tolerance_s, "passed": abs(again_s - first_s) <= tolerance_s}


# OpenSTA's paths as chain timing

def opensta_chain(output, chain, input_delay_ns=INPUT_DELAY_NS):
    """{edge: {"delay_s", "arrivals_s": {net: s}, "slews_s": {net: s}}} from one run of the sta/ scripts.

    A latch chain's path is reported in pieces, one to each stage's D, because a latch starts a
    new path. Each piece must start where the one before ended, with that arrival given to the
    startpoint by borrowing; a piece that starts from GATE instead means OpenSTA did not carry
    the chain's edge through the latch, and raises.
    """
    chain = chain_of(chain)
    wanted = endpoints(chain)
    found = {}
    for edge in EDGES:
        paths = [path for path in output.paths if path.edge == edge]
        where = f"chain {chain.name}, input {edge}"
        if [path.endpoint for path in paths] != wanted:
            raise RingError(f"{where}: OpenSTA reported paths to {[path.endpoint for path in paths]}, not {wanted}")
        points = []
        for index, path in enumerate(paths):
            name = f"{where}, path to {path.endpoint}"
            if path.kind != "max" or path.arrival_ns is None or not path.points:
                raise RingError(f"{name}: not a whole max path")
            if path.status not in ("met", "unconstrained"):
                raise RingError(f"{name}: slack {path.status or 'missing'}")
            if abs(path.points[-1].arrival_ns - path.arrival_ns) > REPORT_TOLERANCE_NS:
                raise RingError(f"{name}: the last point's arrival is not the data arrival time")
            if index == 0:
                start = path.points[0]
                if path.input_delay_ns is None or abs(path.input_delay_ns - input_delay_ns) > REPORT_TOLERANCE_NS:
                    raise RingError(f"{name}: does not start from the input delay of {input_delay_ns:g} ns")
                if (start.pin, start.edge) != (INPUT_NET, edge):
                    raise RingError(f"{name}: starts at {start.pin} {start.edge}, not {INPUT_NET} {edge}")
            else:
                before = paths[index - 1]
                start = path.points[0]
                if (path.given_ns is None or abs(path.given_ns - before.arrival_ns) > REPORT_TOLERANCE_NS
                        or start.pin != before.points[-1].pin):
                    raise RingError(f"{name}: starts at {path.startpoint} with {path.given_ns} ns given, not "
                                    f"from {before.points[-1].pin} at {before.arrival_ns} ns")
            points += path.points if index == 0 else path.points[1:]
        pins = {}
        for point in points:
            if point.pin in pins:
                raise RingError(f"{where}: {point.pin} appears twice on the path")
            pins[point.pin] = point

        arrivals, slews = {}, {}
        for net, pin in [(INPUT_NET, INPUT_NET)] + [(item.net_out, f"{item.name}/{item.output}")
                                                    for item in chain.instances]:
            if pin not in pins:
                raise RingError(f"{where}: the path has no point at {pin}")
            point = pins[pin]
            expected = edge if net == INPUT_NET else opposite(edge)
            if point.edge != expected:
                raise RingError(f"{where}: {pin} {point.edge}s, and the chain makes it {expected}")
            arrivals[net] = point.arrival_ns * 1e-9
            slews[net] = point.slew_ns * 1e-9
        for item in chain.instances:
            point = pins.get(f"{item.name}/{item.input}")
            if point is None or abs(point.arrival_ns * 1e-9 - arrivals[item.net_in]) > REPORT_TOLERANCE_NS * 1e-9:
                raise RingError(f"{where}: {item.name}/{item.input} is not reached when {item.net_in} switches")
        output_point = pins.get(chain.output_net)
        if output_point is None:
            raise RingError(f"{where}: the path does not reach the output port {chain.output_net}")
        found[edge] = {"delay_s": (output_point.arrival_ns - input_delay_ns) * 1e-9, "arrivals_s": arrivals,
                       "slews_s": slews}
    return found


def annotation_problems(output):
    """What an SDF read-back left unannotated, as lines; none when every arc and check took a value."""
    if not output.annotation or not output.annotation.get("cell arcs", (0,))[0]:
        return ["OpenSTA printed no annotation table of cell arcs"]
    problems = [f"{row}: {missing} of {total} not annotated" for row, (total, _, missing) in output.annotation.items()
                if missing]
    return problems + [f"not annotated: {item}" for item in output.unannotated]


# the chain transient

def schedule(chain):
    """Input edges as (time, level after it) and the run's stop. The input starts high, so every
    clock gate starts with CLK low and its latch loads GATE; the first edge is the input falling."""
    spacing = chain_of(chain).ring.expected_period_s
    return [(FIRST_EDGE_S, 0), (FIRST_EDGE_S + spacing, 1)], FIRST_EDGE_S + 2 * spacing


def chain_file(chain, netlists, folder):
    text, _ = chain_text(chain, netlists)
    digest = hashlib.sha256(text.encode()).hexdigest()
    path = Path(folder).resolve() / f"{chain_of(chain).name}-{digest[:16]}.sp"
    if not path.is_file() or path.read_text(encoding="utf-8") != text:
        files.write_text(path, text)
    return path, digest


def transient_setup(chain, netlists, scenario, thresholds, folder, cache_dir="build/cache",
                    slew_s=INPUT_SLEW_NS * 1e-9):
    """One job of the pool: the chain on one netlist set, both input edges in one transient."""
    chain = chain_of(chain)
    settings = bench.corner()
    vdd = settings["vdd"]
    path, digest = chain_file(chain, netlists, folder)
    edges, stop = schedule(chain)
    points = cell_bench.pwl(1, [cell_bench.Edge(INPUT_NET, time, level, slew_s) for time, level in edges],
                            thresholds, vdd)
    points += [stop * 2, points[-1]]
    names = ["fall" if level == 0 else "rise" for _, level in edges]
    deck = decks.render(
        "chain_bench", chain=chain.name, scenario=scenario, first=names[0], second=names[1],
        process=settings["process"], vdd=vdd, temp=settings["temp"], library=kit.model_library(),
        options=bench.OPTIONS, chain_hash=digest, chain_netlist=path,
        ramp=" ".join(f"{value:.9g}" for value in points), saved=" ".join(chain.nets))
    return {"ring": chain.name, "label": f"chain on {scenario}", "deck": deck, "nodes": list(chain.nets),
            "vdd": vdd, "title": f"{chain.name} chain {scenario}", "cache": str(Path(cache_dir).resolve()),
            "root": str(Path.cwd().resolve()), "edges": edges, "stop_s": stop, "slew_s": slew_s,
            "ramp_s": {name: measure.ramp_duration(slew_s, thresholds, name) for name in EDGES},
            "analysis": f"tran {bench.PRINT_STEP_S:.4g} {stop:.12g} 0 {bench.MAX_STEP_S:.4g}"}


def transient_edges(summary, chain, edges, ramp_s):
    """{edge: {net: 50% crossing in s}} of a chain transient, after checking that it started from
    its state and that every net made exactly one full swing each way before the next input edge."""
    chain = chain_of(chain)
    vdd = summary["vdd"]
    where = f"chain {chain.name}"
    start = {net: (1 if net == INPUT_NET else 0) for net in chain.nets}
    wrong = [f"{net} at {summary['nodes'][net]['first']:.3g} V" for net, level in start.items()
             if abs(summary["nodes"][net]["first"] - level * vdd) > RAIL_SHARE * vdd]
    if wrong:
        raise RingError(f"{where}: the transient does not start from input high and every stage low "
                        f"({', '.join(wrong)})")

    found = {}
    bounds = [time - max(ramp_s.values()) for time, _ in edges] + [summary["end"]]
    for index, (time, level) in enumerate(edges):
        edge = "rise" if level else "fall"
        begin, end = bounds[index], bounds[index + 1]
        crossings = {}
        for net in chain.nets:
            direction = edge if net == INPUT_NET else opposite(edge)
            marks = summary["nodes"][net]["crossings"]

            def inside(key):
                return [value for value in marks[key] if begin < value < end]

            middle = inside(f"{direction}@0.5")
            back = inside(f"{opposite(direction)}@0.5")
            rail = inside(f"{direction}@{1 - RAIL_SHARE:g}" if direction == "rise" else f"{direction}@{RAIL_SHARE:g}")
            if len(middle) != 1 or back:
                raise RingError(f"{where}, input {edge}: {net} crosses 50% {len(middle)} times going {direction} and "
                                f"{len(back)} times back between {begin * 1e9:.4f} and {end * 1e9:.4f} ns")
            if not rail or rail[-1] < middle[0]:
                raise RingError(f"{where}, input {edge}: {net} does not settle within {RAIL_SHARE:.0%} of its rail "
                                f"before {end * 1e9:.4f} ns")
            crossings[net] = middle[0]
        found[edge] = crossings
    return found
