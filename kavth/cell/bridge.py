"""Delay and slew of the cells over Vth, along an NMOS and a PMOS shift axis and their diagonal."""

import csv
import datetime
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from kavth import files, plots
from kavth.plans import scenarios as scenario_plan
from kavth.cell import characterise, kitindex, netlist
from kavth.cell.bench import Bench
from kavth.cell.recipes import NS, PF, Arc
from kavth.spice import kit, pool
from kavth.spice.cache import Cache

OUT = Path("build/bridge")
NOMINAL = "tt"

# shift axes and knots, mV of abs(Vth)
AXES = {"n": "NMOS", "p": "PMOS"}
# dVn = dVp, where the two polarities' interaction is measured
DIAGONAL = "both"
LINES = {**AXES, DIAGONAL: "both"}
KNOTS_MV = (-40.0, -20.0, 0.0, 20.0, 40.0, 60.0)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAYS = ("cell_rise", "cell_fall")
# each output edge's delay with its transition; a clear or preset arc has one edge only
EDGE_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
# The gates hold the delays. The slew tables get the same figures in gates.csv, but at a slow
# edge into a large load their change turns over within one grid interval.
GATED = DELAYS

# reduced grid: the kit's first, third, fifth and last index points on each axis
REDUCED = (0, 2, 4, -1)
# sensitivity and shift reports at the kit's third index points, which the reduced grid holds
REPORT_POINT = 2
SECANT_MV = 20.0
REPORT_SHIFT = (30.0, 30.0)

# Gate points lie off both grids: a third of the way into the second interval of the full
# table's index on both axes, and two thirds of the way into its second to last.
GATE_POINTS = ((1, 1 / 3), (-2, 2 / 3))
GATE_SHIFTS = ((10.0, 0.0), (30.0, 0.0), (50.0, 0.0), (0.0, 10.0), (0.0, 30.0), (0.0, 50.0), (30.0, 30.0),
               (30.0, 10.0))

# gate bounds
DELAY_SHARE, DELAY_FLOOR_PS = 0.05, 2.0
CHANGE_SHARE, CHANGE_FLOOR_PS = 0.05, 0.5

# The reduced grid gains midpoints where the bilinear change at the outer knots misses half the
# change gate's bound, as the nominal tables refine to half the arc bound: a gate point off both
# grids sits where the errors of both axes add.
PROBE_SHIFTS = ((60.0, 0.0), (0.0, 60.0))
REFINE_SHARE, REFINE_FLOOR_PS = 0.025, 0.25
REFINE_ROUNDS = 5

# the shifted library the model is also held to
LIBRARY_SCENARIO = "tt_dvth_p30"
LIBRARY_SHIFT = (30.0, 30.0)

# The bridge's product is a change of a few ps. At the characterisation's largest step (stop/200)
# a slow edge's delay moves by up to 0.8 ps from one gate setting to the next, which is the change
# gate's floor, so the bridge runs at a tenth of that step.
MAX_STEP_SHARE = 1 / 2000

# the cell's instance in kavth/spice/decks/cell_bench.sp
INSTANCE = "xdut"
# reduced points a job
CHUNK = 4
PS_PER_NS = 1000.0


class BridgeError(RuntimeError):
    pass


# gate sources

def bridge_netlist(cell, source, out=OUT):
    """The cell with its gate shift elements at 0 mV on every transistor, checked by compare()."""
    return netlist.write_shifted(source, Path(out) / "netlists" / f"{cell}.sp", 0.0, 0.0)


def source_commands(source, written, dvn_mv=None, dvp_mv=None, by_instance=None):
    """An alter of every gate current source of the loaded bridge netlist to the shift (dVn, dVp),
    or with `by_instance` ({instance: dV}) to each transistor's own.

    Each value is the one write_shifted would give the same transistor at that shift, so the
    writer's convention is the only one. Every source is set, so the circuit's state is the same
    whatever ran before.
    """
    shift = netlist.Shift(dvn_mv, dvp_mv, by_instance)
    original = netlist.read_netlist(source)
    shift.check_names(original, source)
    loaded = netlist.read_netlist(written)
    currents = {card.name.lower(): card for card in loaded.currents}
    resistors = {card.name.lower(): card for card in loaded.resistors}
    commands = []
    for transistor in original.transistors:
        resistor, current = netlist.instance_elements(transistor, shift.of(transistor)[1])
        for wanted, found in ((resistor, resistors.pop(resistor.name.lower(), None)),
                              (current, currents.pop(current.name.lower(), None))):
            if found is None or found.nets != wanted.nets:
                raise BridgeError(f"{written}: {wanted.name} is missing or turned the other way round")
        commands.append(f"alter @i.{INSTANCE}.{current.name.lower()}[dc] = {current.amps:.9g}")
    if currents:
        raise BridgeError(f"{written}: sources on no transistor of {source}: {', '.join(sorted(currents))}")
    return commands


def bridge_bench(session, setup):
    return Bench(session, Cache(setup["cache"]), setup["cell"], setup["info"], setup["corner"], setup["scenario"],
                 setup["netlist"], setup["thresholds"], root=setup.get("root"), max_step_share=MAX_STEP_SHARE)


def arc_tables(timing):
    """The delay and slew tables of a nominal timing group, in TABLES order: both output edges, or one
    for a clear or preset arc. A delay without its transition, or none at all, is no bridgeable arc."""
    names = []
    for delay, slew in EDGE_TABLES:
        if (delay in timing) != (slew in timing):
            return ()
        if delay in timing:
            names += [delay, slew]
    return tuple(name for name in TABLES if name in names)


def delays_of(tables):
    return tuple(name for name in DELAYS if name in tables)


def knot_job(session, setup, commands, arc, points, tables=TABLES):
    """Delay and slew of the arc's output edges at each point, with the gate sources set first."""
    bench = bridge_bench(session, setup)
    if f"\n{INSTANCE} " not in "\n" + "\n".join(bench.deck):
        raise BridgeError(f"the bench deck has no instance {INSTANCE}")
    for command in commands:
        bench.circuit.alter(command)
    arc = Arc(**arc)
    values = []
    for slew, load in points:
        found = characterise.measure_arc(bench, arc, slew, load)
        values.append({name: found[name] for name in tables})
    return values


# plan of one cell

def _near(values, value):
    return [index for index, item in enumerate(values) if math.isclose(item, value, rel_tol=1e-9)]


def between(index, interval, share):
    """A point `share` of the way through one interval of an index (negative intervals count from the end)."""
    low, high = list(zip(index, index[1:]))[interval]
    return low + share * (high - low)


def nominal_timing(record, arc):
    found = [timing for timing in record["timing"]
             if (timing["pin"], timing["related_pin"], timing["timing_type"]) == (arc.pin, arc.related_pin,
                                                                                 arc.timing_type)
             and arc_tables(timing)]
    if len(found) != 1:
        raise BridgeError(f"{record['cell']} {arc.related_pin}->{arc.pin}: {len(found)} delay tables in its "
                          f"nominal record")
    return found[0]


def reduced_grid(cell, arc, timing):
    """The starting reduced slews (ns) and loads (pF), and the report point, all kit index points
    that the nominal table holds."""
    grid = []
    for axis, kit_values in zip(("slew", "load"), kitindex.index(cell, arc.pin, arc.related_pin,
                                                                  arc.timing_type, arc_tables(timing)[0])):
        if kit_values is None or len(kit_values) < 5:
            raise BridgeError(f"{cell} {arc.related_pin}->{arc.pin}: the kit's {axis} index is too short "
                              f"for a reduced grid: {kit_values}")
        chosen = [kit_values[position] for position in REDUCED]
        if kit_values[REPORT_POINT] not in chosen:
            raise BridgeError(f"{cell} {arc.related_pin}->{arc.pin}: the report point is not on the reduced grid")
        full = timing["index_1" if axis == "slew" else "index_2"]
        missing = [value for value in chosen if not _near(full, value)]
        if missing:
            raise BridgeError(f"{cell} {arc.related_pin}->{arc.pin}: kit {axis} points {missing} are not in "
                              f"the nominal table")
        grid.append((chosen, kit_values[REPORT_POINT]))
    return grid


def cell_plan(cell, record):
    arcs = []
    for arc in characterise.ARCS[cell]:
        timing = nominal_timing(record, arc)
        (slews, report_slew), (loads, report_load) = reduced_grid(cell, arc, timing)
        gates = [(between(timing["index_1"], interval, share), between(timing["index_2"], interval, share))
                 for interval, share in GATE_POINTS]
        for slew, load in gates:
            if _near(timing["index_1"], slew) or _near(timing["index_2"], load):
                raise BridgeError(f"{cell} {arc.related_pin}->{arc.pin}: gate point ({slew}, {load}) is on the grid")
        arcs.append({"arc": arc, "timing": timing, "tables": arc_tables(timing), "slews": slews, "loads": loads,
                     "gates": gates, "report": (report_slew, report_load)})
    return arcs


def axis_shifts():
    """Every state the knots need, the 0 mV knot once for both axes and the diagonal."""
    return [(0.0, 0.0)] + [axis_state(line, knot) for line in LINES for knot in KNOTS_MV if knot]


def axis_state(line, knot):
    return {"n": (knot, 0.0), "p": (0.0, knot), DIAGONAL: (knot, knot)}[line]


# running one cell

class Runs:
    """Values of one cell's arcs by (arc number, shift, point), run on the cell's own workers."""

    def __init__(self, running, setup, source, written):
        self.running = running
        self.setup = setup
        self.source = source
        self.written = written
        self.commands = {}
        # the tables of each arc number, set before the first measure
        self.tables = {}
        self.found = {}
        self.stats = []

    def measure(self, requests):
        """requests: (arc number, Arc, shift, points in ns and pF); points already found are skipped."""
        jobs, keys = [], []
        for number, arc, shift, points in requests:
            if shift not in self.commands:
                self.commands[shift] = source_commands(self.source, self.written, *shift)
            points = [point for point in dict.fromkeys(points) if (number, shift, point) not in self.found]
            for start in range(0, len(points), CHUNK):
                part = points[start:start + CHUNK]
                jobs.append((knot_job, (self.setup, self.commands[shift], asdict(arc),
                                        [(s * NS, c * PF) for s, c in part], self.tables[number])))
                keys.append((number, shift, part))
        results = self.running.run(jobs) if jobs else []
        for (number, shift, part), (values, stats) in zip(keys, results):
            self.stats.append(stats)
            for point, value in zip(part, values):
                self.found[(number, shift, point)] = {name: value[name] / NS for name in self.tables[number]}

    def change(self, number, shift, point, name):
        return self.found[(number, shift, point)][name] - self.found[(number, (0.0, 0.0), point)][name]


def change_misses(slews, loads, grid, probes, delays=DELAYS):
    """Index points to add where the bilinear change over the grid misses a probe's own change.

    grid: {table: change at every grid point, a row a slew}; probes: {(slew, load): {table: change}},
    all in ns. Only the delay tables are judged.
    """
    add_slews, add_loads = set(), set()
    worst = 0.0
    for (slew, load), value in probes.items():
        for name in delays:
            if not math.isfinite(value[name]):
                raise BridgeError(f"{name} change at slew {slew:.4g} ns, load {load:.4g} pF is not finite")
            guess = characterise.bilinear(slews, loads, grid[name], slew, load)
            miss = abs(guess - value[name]) * PS_PER_NS
            bound = max(REFINE_SHARE * abs(value[name]) * PS_PER_NS, REFINE_FLOOR_PS)
            worst = max(worst, miss / bound)
            if miss > bound:
                if slew not in slews:
                    add_slews.add(slew)
                if load not in loads:
                    add_loads.add(load)
    return add_slews, add_loads, worst


def refine(runs, arcs):
    """Adds midpoints to each arc's reduced grid until the change between points holds at the probe knots."""
    history = [[] for _ in arcs]
    for _round in range(REFINE_ROUNDS):
        probes = {}
        requests = []
        for number, item in enumerate(arcs):
            if history[number] and not history[number][-1]["added_slews"] + history[number][-1]["added_loads"]:
                continue
            slews, loads = item["slews"], item["loads"]
            points = [((a + b) / 2, c) for a, b in zip(slews, slews[1:]) for c in loads]
            points += [(s, (a + b) / 2) for s in slews for a, b in zip(loads, loads[1:])]
            probes[number] = points
            requests += [(number, item["arc"], shift, points) for shift in ((0.0, 0.0),) + PROBE_SHIFTS]
        if not requests:
            break
        runs.measure(requests)
        grown = []
        for number, points in probes.items():
            item = arcs[number]
            add_slews, add_loads, worst = set(), set(), 0.0
            delays = delays_of(item["tables"])
            for shift in PROBE_SHIFTS:
                grid = {name: [[runs.change(number, shift, (s, c), name) for c in item["loads"]]
                               for s in item["slews"]] for name in delays}
                found = {point: {name: runs.change(number, shift, point, name) for name in delays}
                         for point in points}
                more_slews, more_loads, miss = change_misses(item["slews"], item["loads"], grid, found, delays)
                add_slews |= more_slews
                add_loads |= more_loads
                worst = max(worst, miss)
            history[number].append({"probes": len(points), "worst_share_of_bound": worst,
                                    "added_slews": sorted(add_slews), "added_loads": sorted(add_loads)})
            if add_slews or add_loads:
                item["slews"] = sorted(set(item["slews"]) | add_slews)
                item["loads"] = sorted(set(item["loads"]) | add_loads)
                grown.append(number)
        runs.measure([(number, arcs[number]["arc"], shift,
                       [(s, c) for s in arcs[number]["slews"] for c in arcs[number]["loads"]])
                      for number in grown for shift in axis_shifts()])
    return history


def bridge_cell(cell, record, out=OUT, cache_dir="build/cache", workers=None, executor=None):
    """Every knot and gate run of one cell on the cell's own workers; returns the cell's entry."""
    started = time.time()
    source = Path(record["netlist"])
    written = bridge_netlist(cell, source, out)
    corner = scenario_plan.definition(NOMINAL)["corner"]
    setup = characterise.setup_for(cell, "bridge", written, cache_dir, corner)
    arcs = cell_plan(cell, record)

    with pool.Workers(workers=workers, executor=executor) as running:
        runs = Runs(running, setup, source, written)
        runs.tables = {number: item["tables"] for number, item in enumerate(arcs)}
        requests = []
        for number, item in enumerate(arcs):
            grid = [(s, c) for s in item["slews"] for c in item["loads"]]
            requests += [(number, item["arc"], shift, grid) for shift in axis_shifts()]
            requests += [(number, item["arc"], shift, item["gates"]) for shift in ((0.0, 0.0),) + GATE_SHIFTS]
        runs.measure(requests)
        history = refine(runs, arcs)

    entry = {"cell": cell, "netlist": str(written), "netlist_sha256": characterise.netlist_hash(written),
             "source_netlist": str(source), "nominal_record_sha256": record["netlist_sha256"],
             "knots_mv": list(KNOTS_MV), "axes": LINES, "units": {"time": "ns", "load": "pF", "shift": "mV"},
             "reduced_kit_positions": list(REDUCED), "arcs": []}
    for number, item in enumerate(arcs):
        arc = item["arc"]
        for slew, load in item["gates"]:
            if _near(item["slews"], slew) or _near(item["loads"], load):
                raise BridgeError(f"{cell} {arc.related_pin}->{arc.pin}: gate point ({slew}, {load}) is on the "
                                  f"reduced grid")
        zero = {name: [[runs.found[(number, (0.0, 0.0), (s, c))][name] for c in item["loads"]]
                       for s in item["slews"]] for name in item["tables"]}
        changes = {line: {name: [[[runs.change(number, axis_state(line, knot), (s, c), name)
                                   for c in item["loads"]] for s in item["slews"]]
                                 for knot in KNOTS_MV]
                          for name in item["tables"]}
                   for line in LINES}
        direct = [{"slew": s, "load": c, "dvn_mv": shift[0], "dvp_mv": shift[1],
                   "values": runs.found[(number, shift, (s, c))]}
                  for s, c in item["gates"] for shift in ((0.0, 0.0),) + GATE_SHIFTS]
        entry["arcs"].append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                              "tables": list(item["tables"]), "index_1": item["slews"], "index_2": item["loads"], "zero": zero,
                              "changes": changes, "direct": direct, "refinement": history[number],
                              "report_point": list(item["report"])})
    entry["cost"] = dict(pool.totals(runs.stats), wall_seconds=time.time() - started)
    entry["jobs"] = runs.stats
    return entry


# interpolation

def _inside(label, what, value, low, high, unit):
    if not math.isfinite(value):
        raise BridgeError(f"{label}: {what} is {value}")
    if value < low:
        raise BridgeError(f"{label}: {what} {value:.6g} {unit} lies {low - value:.4g} {unit} below the "
                          f"range's end at {low:.6g} {unit}")
    if value > high:
        raise BridgeError(f"{label}: {what} {value:.6g} {unit} lies {value - high:.4g} {unit} above the "
                          f"range's end at {high:.6g} {unit}")


def pair_change(along, dvn_mv, dvp_mv):
    """The change at (dVn, dVp) is N(dVn) + P(dVp) + D(c) - N(c) - P(c), where c is the shift both
    polarities share (the smaller magnitude with their sign when dVn and dVp have the same sign, else 0).

    along(line, shift) gives the change along one line ("n", "p" or DIAGONAL) from its 0 mV knot.
    """
    shared = 0.0
    if dvn_mv * dvp_mv > 0:
        shared = math.copysign(min(abs(dvn_mv), abs(dvp_mv)), dvn_mv)
    change = along("n", dvn_mv) + along("p", dvp_mv)
    if shared:
        change += along(DIAGONAL, shared) - along("n", shared) - along("p", shared)
    return change


class Shifted:
    """Shifted delay and slew of one arc: the full nominal table plus the change of pair_change().

    Each line's change is a PCHIP along the knots at every reduced point, then bilinear over the
    reduced grid. Times are ns, loads pF.
    """

    def __init__(self, label, nominal, bridged, knots):
        self.label = label
        self.nominal = nominal
        self.slews = [float(value) for value in bridged["index_1"]]
        self.loads = [float(value) for value in bridged["index_2"]]
        self.knots = np.asarray(knots, dtype=float)
        if self.knots.size < 2 or not np.all(np.diff(self.knots) > 0):
            raise BridgeError(f"{label}: knots {list(knots)} do not rise")
        for axis, full, reduced in (("slew", nominal["index_1"], self.slews),
                                    ("load", nominal["index_2"], self.loads)):
            if not (math.isclose(full[0], reduced[0], rel_tol=1e-9)
                    and math.isclose(full[-1], reduced[-1], rel_tol=1e-9)):
                raise BridgeError(f"{label}: the reduced {axis} grid {reduced} does not span the nominal "
                                  f"table's {full[0]} to {full[-1]}")
        self.tables = tuple(bridged.get("tables") or ())
        if not self.tables or arc_tables(dict.fromkeys(self.tables)) != self.tables:
            raise BridgeError(f"{label}: its tables {list(self.tables)} are not one or both output edges' delay "
                              f"and transition")
        self.curves = {}
        for line in LINES:
            for name in self.tables:
                if name not in bridged["changes"].get(line, {}):
                    raise BridgeError(f"{label}: no {line} {name} changes")
                values = np.asarray(bridged["changes"][line][name], dtype=float)
                if values.shape != (self.knots.size, len(self.slews), len(self.loads)):
                    raise BridgeError(f"{label}: {line} {name} changes have shape {values.shape}")
                if not np.all(np.isfinite(values)):
                    raise BridgeError(f"{label}: {line} {name} changes are not all finite")
                self.curves[(line, name)] = PchipInterpolator(self.knots, values, axis=0, extrapolate=False)

    def _check(self, slew, load, dvn_mv, dvp_mv):
        _inside(self.label, "slew", slew, self.slews[0], self.slews[-1], "ns")
        _inside(self.label, "load", load, self.loads[0], self.loads[-1], "pF")
        for axis, value in (("dVn", dvn_mv), ("dVp", dvp_mv)):
            _inside(self.label, axis, value, self.knots[0], self.knots[-1], "mV")

    def axis_change(self, name, line, slew, load, shift_mv):
        grid = self.curves[(line, name)](shift_mv)
        return characterise.bilinear(self.slews, self.loads, grid, slew, load)

    def change(self, name, slew, load, dvn_mv, dvp_mv):
        self._check(slew, load, dvn_mv, dvp_mv)
        return pair_change(lambda line, shift: self.axis_change(name, line, slew, load, shift), dvn_mv, dvp_mv)

    def interaction(self, name, slew, load, dvn_mv, dvp_mv):
        """The part of the change that the sum of the two axes leaves out."""
        return (self.change(name, slew, load, dvn_mv, dvp_mv) - self.axis_change(name, "n", slew, load, dvn_mv)
                - self.axis_change(name, "p", slew, load, dvp_mv))

    def nominal_value(self, name, slew, load):
        _inside(self.label, "slew", slew, self.slews[0], self.slews[-1], "ns")
        _inside(self.label, "load", load, self.loads[0], self.loads[-1], "pF")
        return characterise.bilinear(self.nominal["index_1"], self.nominal["index_2"], self.nominal[name],
                                     slew, load)

    def value(self, name, slew, load, dvn_mv, dvp_mv):
        return self.nominal_value(name, slew, load) + self.change(name, slew, load, dvn_mv, dvp_mv)


def shifted_arcs(entry, record):
    """{(related_pin, pin, timing_type): Shifted} of one cell's bridge entry and nominal record."""
    found = {}
    for bridged in entry["arcs"]:
        arc = Arc(bridged["pin"], bridged["related_pin"], bridged["timing_type"], "")
        label = f"{entry['cell']} {arc.related_pin}->{arc.pin}"
        found[(arc.related_pin, arc.pin, arc.timing_type)] = Shifted(label, nominal_timing(record, arc), bridged,
                                                                     entry["knots_mv"])
    return found


# gates

def judge(direct_ps, interpolated_ps, direct_change_ps, interpolated_change_ps):
    """Both gate figures at one point: the delay within 5% or 2 ps, the change within 5% or 0.5 ps."""
    values = (direct_ps, interpolated_ps, direct_change_ps, interpolated_change_ps)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BridgeError(f"a gate figure is not a finite number: {values}")
    delay_error = interpolated_ps - direct_ps
    delay_bound = max(DELAY_SHARE * abs(direct_ps), DELAY_FLOOR_PS)
    change_error = interpolated_change_ps - direct_change_ps
    change_bound = max(CHANGE_SHARE * abs(direct_change_ps), CHANGE_FLOOR_PS)
    return {"direct_ps": direct_ps, "interpolated_ps": interpolated_ps, "delay_error_ps": delay_error,
            "delay_bound_ps": delay_bound, "delay_margin_ps": delay_bound - abs(delay_error),
            "direct_change_ps": direct_change_ps, "interpolated_change_ps": interpolated_change_ps,
            "change_error_ps": change_error, "change_bound_ps": change_bound,
            "change_margin_ps": change_bound - abs(change_error),
            "passed": bool(abs(delay_error) <= delay_bound and abs(change_error) <= change_bound)}


def gate_rows(entry, shifted):
    """Every gate point of a cell: direct runs on the bridge circuit against the interpolation."""
    rows = []
    for bridged in entry["arcs"]:
        key = (bridged["related_pin"], bridged["pin"], bridged["timing_type"])
        arc = f"{bridged['related_pin']}->{bridged['pin']}"
        zero = {(item["slew"], item["load"]): item["values"] for item in bridged["direct"]
                if (item["dvn_mv"], item["dvp_mv"]) == (0.0, 0.0)}
        for item in bridged["direct"]:
            shift = (item["dvn_mv"], item["dvp_mv"])
            if shift == (0.0, 0.0):
                continue
            base = zero[(item["slew"], item["load"])]
            for name in shifted[key].tables:
                direct = item["values"][name] * PS_PER_NS
                change = direct - base[name] * PS_PER_NS
                guess = shifted[key].value(name, item["slew"], item["load"], *shift) * PS_PER_NS
                guess_change = shifted[key].change(name, item["slew"], item["load"], *shift) * PS_PER_NS
                interaction = shifted[key].interaction(name, item["slew"], item["load"], *shift) * PS_PER_NS
                rows.append(dict(cell=entry["cell"], arc=arc, table=name, gated=name in GATED,
                                 slew_ns=item["slew"], load_pf=item["load"], dvn_mv=shift[0], dvp_mv=shift[1],
                                 **judge(direct, guess, change, guess_change), interaction_ps=interaction))
    return rows


def library_rows(entry, shifted, record, library, shift=LIBRARY_SHIFT):
    """The model at the shifted library's scenario against that library's own tables, at its grid points.

    The change is taken only where both tables hold the point, because a nominal value read
    between grid points would carry its own interpolation error into a change of a few ps.
    """
    rows = []
    for bridged in entry["arcs"]:
        arc = Arc(bridged["pin"], bridged["related_pin"], bridged["timing_type"], "")
        key = (arc.related_pin, arc.pin, arc.timing_type)
        nominal = nominal_timing(record, arc)
        table = nominal_timing(library, arc)
        for i, slew in enumerate(table["index_1"]):
            for j, load in enumerate(table["index_2"]):
                at_i, at_j = _near(nominal["index_1"], slew), _near(nominal["index_2"], load)
                for name in shifted[key].tables:
                    direct = table[name][i][j] * PS_PER_NS
                    guess = shifted[key].value(name, slew, load, *shift) * PS_PER_NS
                    if at_i and at_j:
                        change = direct - nominal[name][at_i[0]][at_j[0]] * PS_PER_NS
                        guess_change = shifted[key].change(name, slew, load, *shift) * PS_PER_NS
                    else:
                        # the delay alone: the change's own figures stay out of the judgement
                        change = guess_change = 0.0
                    row = judge(direct, guess, change, guess_change)
                    row["change_judged"] = bool(at_i and at_j)
                    row["interaction_ps"] = shifted[key].interaction(name, slew, load, *shift) * PS_PER_NS
                    rows.append(dict(cell=entry["cell"], arc=f"{arc.related_pin}->{arc.pin}", table=name,
                                     gated=name in GATED, slew_ns=slew, load_pf=load, dvn_mv=shift[0],
                                     dvp_mv=shift[1], **row))
    return rows


def misses(rows):
    """Rows of the gated tables that miss; the slew tables are reported beside them."""
    return [row for row in rows if row["table"] in GATED and not row["passed"]]


def describe(row):
    return (f"{row['cell']} {row['arc']} {row['table']} at slew {row['slew_ns']:.4g} ns, load "
            f"{row['load_pf']:.4g} pF, dVn {row['dvn_mv']:+g} mV, dVp {row['dvp_mv']:+g} mV: interpolated "
            f"{row['interpolated_ps']:.3f} ps against {row['direct_ps']:.3f} ps (bound {row['delay_bound_ps']:.3f} "
            f"ps), change {row['interpolated_change_ps']:+.3f} ps against {row['direct_change_ps']:+.3f} ps "
            f"(bound {row['change_bound_ps']:.3f} ps)")


# physics of the axes

def report_position(bridged):
    """Row and column of the report point in an arc's reduced grid."""
    slew, load = bridged["report_point"]
    rows, columns = _near(bridged["index_1"], slew), _near(bridged["index_2"], load)
    if not rows or not columns:
        raise BridgeError(f"{bridged['related_pin']}->{bridged['pin']}: report point ({slew}, {load}) is not on "
                          f"the reduced grid")
    return rows[0], columns[0]


def sign_rows(entry):
    """Delay changes at +SECANT_MV on each axis, at the report slew and at the report and largest loads."""
    knot = KNOTS_MV.index(SECANT_MV)
    rows = []
    for bridged in entry["arcs"]:
        i, j = report_position(bridged)
        last = len(bridged["index_2"]) - 1
        row = {"cell": entry["cell"], "arc": f"{bridged['related_pin']}->{bridged['pin']}",
               "slew_ns": bridged["index_1"][i], "load_pf": bridged["index_2"][j],
               "largest_load_pf": bridged["index_2"][last]}
        for axis in AXES:
            for name in DELAYS:
                # an edge the arc does not have is left empty, as it is in signs.csv
                row[f"{axis}_{name}_ps"] = row[f"{axis}_{name}_largest_ps"] = ""
                if name in bridged["tables"]:
                    changes = bridged["changes"][axis][name][knot]
                    row[f"{axis}_{name}_ps"] = changes[i][j] * PS_PER_NS
                    row[f"{axis}_{name}_largest_ps"] = changes[i][last] * PS_PER_NS
        rows.append(row)
    return rows


def check_signs(row):
    """What a larger abs(Vth) must do to one arc, as reasons for every rule the row breaks.

    Each axis must slow the arc (its rise and fall changes add up to more than zero). At the
    largest load the output stage dominates, and a static CMOS output rises through PMOS and
    falls through NMOS, so there the PMOS axis must slow the rise more than the NMOS axis does,
    and the NMOS axis the fall more than the PMOS axis does.
    """
    reasons = []
    edges = [name for name in DELAYS if row[f"n_{name}_ps"] != "" or row[f"p_{name}_ps"] != ""]
    if not edges:
        return [f"no delay edge at {row['load_pf']:.4g} pF"]
    for axis, polarity in AXES.items():
        found = [row[f"{axis}_{name}_ps"] for name in edges]
        if not all(isinstance(value, (int, float)) for value in found):
            reasons.append(f"{polarity} +{SECANT_MV:g} mV has no change of {' or '.join(edges)}")
            continue
        total = sum(found)
        if not total > 0:
            reasons.append(f"{polarity} +{SECANT_MV:g} mV changes {' and '.join(edges)} by "
                           f"{', '.join(f'{value:+.3f}' for value in found)} ps at {row['load_pf']:.4g} pF, "
                           f"{total:+.3f} ps together, where the cell must slow")
    for edge, own, other in (("cell_rise", "p", "n"), ("cell_fall", "n", "p")):
        if edge not in edges:
            continue
        mine, theirs = row[f"{own}_{edge}_largest_ps"], row[f"{other}_{edge}_largest_ps"]
        if not (mine > 0 and mine > theirs):
            reasons.append(f"at {row['largest_load_pf']:.4g} pF {AXES[own]} +{SECANT_MV:g} mV changes {edge} by "
                           f"{mine:+.3f} ps and {AXES[other]} by {theirs:+.3f} ps, where {AXES[own]} must slow "
                           f"it more")
    return reasons


# reports

def extremes(rows, key):
    """(largest, smallest) row by `key`; an empty list or a value that is not finite fails."""
    if not rows:
        raise BridgeError(f"no rows to pick the largest and smallest {key} from")
    for row in rows:
        if not (isinstance(row.get(key), (int, float)) and math.isfinite(row[key])):
            raise BridgeError(f"{key} is not a finite number in {row}")
    return max(rows, key=lambda row: row[key]), min(rows, key=lambda row: row[key])


def sensitivity_rows(entry):
    """Secant slope over -20 to +20 mV along each line at every reduced point, ps per mV."""
    low, high = KNOTS_MV.index(-SECANT_MV), KNOTS_MV.index(SECANT_MV)
    rows = []
    for bridged in entry["arcs"]:
        for axis in LINES:
            for name in bridged["tables"]:
                changes = bridged["changes"][axis][name]
                for i, slew in enumerate(bridged["index_1"]):
                    for j, load in enumerate(bridged["index_2"]):
                        slope = (changes[high][i][j] - changes[low][i][j]) * PS_PER_NS / (2 * SECANT_MV)
                        rows.append({"cell": entry["cell"], "arc": f"{bridged['related_pin']}->{bridged['pin']}",
                                     "table": name, "axis": axis, "slew_ns": slew, "load_pf": load,
                                     "ps_per_mv": slope})
    return rows


def shift_rows(entry, shifted, shift=REPORT_SHIFT):
    """Delay change of every arc and edge at `shift`, at the report point."""
    rows = []
    for bridged in entry["arcs"]:
        key = (bridged["related_pin"], bridged["pin"], bridged["timing_type"])
        i, j = report_position(bridged)
        slew, load = bridged["index_1"][i], bridged["index_2"][j]
        for name in delays_of(shifted[key].tables):
            nominal = shifted[key].nominal_value(name, slew, load) * PS_PER_NS
            change = shifted[key].change(name, slew, load, *shift) * PS_PER_NS
            interaction = shifted[key].interaction(name, slew, load, *shift) * PS_PER_NS
            rows.append({"cell": entry["cell"], "arc": f"{bridged['related_pin']}->{bridged['pin']}", "table": name,
                         "slew_ns": slew, "load_pf": load, "nominal_ps": nominal, "change_ps": change,
                         "change_pct": change / nominal * 100, "interaction_ps": interaction})
    return rows


def _write_csv(path, rows):
    if not rows:
        raise BridgeError(f"nothing to write to {path}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


# the stage

def load_entry(cell, out=OUT):
    path = Path(out) / f"{cell}.json"
    if not path.is_file():
        raise BridgeError(f"no bridge of {cell} at {path}")
    try:
        entry = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BridgeError(f"{path} is not a bridge record: {error}") from error
    if entry.get("cell") != cell or "arcs" not in entry or "knots_mv" not in entry:
        raise BridgeError(f"{path} is not the bridge of {cell}")
    written = Path(entry["netlist"])
    if not written.is_file() or characterise.netlist_hash(written) != entry["netlist_sha256"]:
        raise BridgeError(f"{path}: its bridge netlist {written} is missing or has changed")
    return entry


def records(cells, char_dir, scenario):
    found = {}
    for cell in cells:
        if cell not in characterise.ARCS:
            raise BridgeError(f"{cell} has no delay arcs in kavth.cell.characterise")
        path = Path(char_dir) / scenario / f"{cell}.json"
        try:
            found[cell] = characterise.load_record(path, cell, scenario)
        except characterise.CharacteriseError as error:
            raise BridgeError(f"{cell}: {error}") from error
    return found


def run(cells, char_dir="build/char", out=OUT, cache_dir="build/cache", command="", version=""):
    """The bridge of every cell, its gates and the check against the shifted library.

    Misses come back in `problems` once every file is written, so the report can show them.
    """
    if not cells:
        raise BridgeError("no cells to bridge")
    started, parent_cpu = time.time(), time.process_time()
    nominal = records(cells, char_dir, NOMINAL)
    shares = characterise.worker_shares(cells, pool.cores())
    with ThreadPoolExecutor(max_workers=len(cells)) as threads:
        futures = {cell: threads.submit(bridge_cell, cell, nominal[cell], out, cache_dir, shares[cell])
                   for cell in cells}
        entries = {cell: future.result() for cell, future in futures.items()}
    wall = time.time() - started

    out = Path(out)
    gates, library, signs, sensitivity, shifts, problems, absent = [], [], [], [], [], [], []
    for cell in cells:
        entry = entries[cell]
        files.write_text(out / f"{cell}.json", json.dumps(entry, indent=1))
        shifted = shifted_arcs(entry, nominal[cell])
        gates += gate_rows(entry, shifted)
        signs += sign_rows(entry)
        sensitivity += sensitivity_rows(entry)
        shifts += shift_rows(entry, shifted)
        try:
            [other] = records([cell], char_dir, LIBRARY_SCENARIO).values()
        except BridgeError as error:
            absent.append(str(error))
        else:
            library += library_rows(entry, shifted, nominal[cell], other)

    _write_csv(out / "gates.csv", gates)
    _write_csv(out / "signs.csv", signs)
    _write_csv(out / "sensitivity.csv", sensitivity)
    _write_csv(out / "shifts.csv", shifts)
    if library:
        _write_csv(out / "library.csv", library)
    elif (out / "library.csv").exists():
        (out / "library.csv").unlink()
    problems += [f"the shifted library's tables cannot be compared: {reason}" for reason in absent]
    problems += [f"gate missed: {describe(row)}" for row in misses(gates)]
    problems += [f"shifted library missed: {describe(row)}" for row in misses(library)]
    problems += [f"{row['cell']} {row['arc']} at slew {row['slew_ns']:.4g} ns: {reason}"
                 for row in signs for reason in check_signs(row)]
    jobs = [stats for entry in entries.values() for stats in entry["jobs"]]
    cost = dict(pool.totals(jobs), wall_seconds=wall, parent_cpu_seconds=time.process_time() - parent_cpu,
                cores=pool.cores())
    files.write_text(out / "run.json", json.dumps({
        "command": command, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"), "ngspice": version,
        "kit": kit.KIT, "cells": list(cells), "cost": cost,
        "per_cell": {cell: entries[cell]["cost"] for cell in cells},
        "library_absent": absent, "problems": problems}, indent=1))
    return {"entries": entries, "gates": gates, "library": library, "signs": signs, "cost": cost,
            "problems": problems}


# the report

def _read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise BridgeError(f"no {path}; run kavth bridge first")
    rows = []
    with open(path, newline="", encoding="utf-8") as handle:
        for row in csv.DictReader(handle):
            for key, value in row.items():
                try:
                    row[key] = float(value)
                except (TypeError, ValueError):
                    pass
            rows.append(row)
    if not rows:
        raise BridgeError(f"{path} holds no rows")
    return rows


def _passed(row):
    return row["passed"] in (True, "True")


def _gate_lines(rows):
    """Worst delay and change margins of each arc, gated tables and slew tables apart."""
    lines = [f"| cell | arc | tables | points | missed | least delay margin | where | least change margin | where |",
             "|---|---|---|---|---|---|---|---|---|"]
    arcs = list(dict.fromkeys((row["cell"], row["arc"]) for row in rows))
    for cell, arc in arcs:
        for label, names in (("delay", GATED), ("slew", tuple(name for name in TABLES if name not in GATED))):
            chosen = [row for row in rows if (row["cell"], row["arc"]) == (cell, arc) and row["table"] in names]
            if not chosen:
                continue
            _, delay = extremes(chosen, "delay_margin_ps")
            _, change = extremes(chosen, "change_margin_ps")
            missed = sum(not _passed(row) for row in chosen)
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {arc} | {label}"
                         f"{'' if label == 'delay' else ' (not gated)'} | {len(chosen)} | {missed} | "
                         f"{delay['delay_margin_ps']:+.3f} ps | {_where(delay, 'delay')} | "
                         f"{change['change_margin_ps']:+.3f} ps | {_where(change, 'change')} |")
    return lines


def _where(row, figure):
    if figure == "delay":
        figures = f"{row['interpolated_ps']:.2f} against {row['direct_ps']:.2f} ps"
    else:
        figures = f"{row['interpolated_change_ps']:+.2f} against {row['direct_change_ps']:+.2f} ps"
    return (f"{row['table']}, {row['slew_ns']:.4g} ns, {row['load_pf']:.4g} pF, dVn {row['dvn_mv']:+g}, "
            f"dVp {row['dvp_mv']:+g} mV: {figures}")


def write_report(out="reports/bridge.md", folder=OUT):
    """The bridge report from what `kavth bridge` wrote under `folder`."""
    folder = Path(folder)
    run_path = folder / "run.json"
    if not run_path.is_file():
        raise BridgeError(f"no {run_path}; run kavth bridge first")
    run = json.loads(run_path.read_text())
    entries = [load_entry(cell, folder) for cell in run["cells"]]
    gates = _read_csv(folder / "gates.csv")
    sensitivity = _read_csv(folder / "sensitivity.csv")
    shifts = _read_csv(folder / "shifts.csv")
    signs = _read_csv(folder / "signs.csv")
    library = _read_csv(folder / "library.csv") if (folder / "library.csv").is_file() else []
    cost = run["cost"]

    lines = [
        "# Delay over Vth",
        "",
        f"Every transistor of a cell gets its gate shift, a current source across {netlist.SHIFT_OHMS:g} ohm written at 0 mV by "
        "kavth.cell.netlist, and the bridge moves those sources by `alter` inside one loaded circuit. The NMOS "
        "axis sets every NMOS transistor to a shift with the PMOS ones at 0 mV, the PMOS axis the other way "
        "round, and the diagonal sets both polarities to the same shift, at knots of "
        + ", ".join(f"{knot:+g}" if knot else "0" for knot in KNOTS_MV) + " mV of abs(Vth). At each point of a "
        "reduced slew and load grid the bridge stores the change of each delay and slew table from the same "
        "circuit's 0 mV knot, so the elements' own small effect cancels. Each line's change is a PCHIP along "
        "its knots, taken bilinearly over the reduced grid, and a shifted value is the full nominal table's "
        "bilinear value plus that change.",
        "",
        "A shift of both polarities is N(dVn) + P(dVp) + X(c), with N and P the two axes. X(s) = D(s) - N(s) - "
        "P(s) is the interaction of the two polarities, measured on the diagonal D, and c is the shift both "
        "share: the smaller magnitude with their sign when dVn and dVp have the same sign, and 0 otherwise. A "
        "uniform shift is read straight off the diagonal, and a shift of one polarity off its own axis. The "
        "interaction matters at slow inputs, where both transistors of a stage conduct together for a long "
        "time. A shift outside the knots or a point outside the table is refused with its distance from the "
        "range.",
        "",
        "The reduced grid starts from the kit's first, third, fifth and last index points on each axis. Each "
        "round then simulates the midpoints at " + ", ".join(f"({n:+g}, {p:+g})" for n, p in PROBE_SHIFTS)
        + " mV of (dVn, dVp) and adds a midpoint's slew or load where the bilinear change misses a delay's own "
        f"change by more than {REFINE_SHARE * 100:g}% of it and {REFINE_FLOOR_PS:g} ps, for at most "
        f"{REFINE_ROUNDS} rounds. Every bridge transient runs with its largest time step at "
        f"{MAX_STEP_SHARE:.4g} of the run, a tenth of the characterisation's, because at the characterisation's "
        "step a slow edge's delay moves by up to 0.8 ps from one source setting to the next.",
        "",
        f"Made by `{run['command']}` on {run['date']}, ngspice {run['ngspice']}, kit {run['kit']}, tt, 25 C, "
        f"{cost['cores']} cores: {cost['parses']} library parses, {cost['analyses']} transients (a cached one "
        f"counts none), {cost['wall_seconds']:.0f} s. Generated by kavth.cell.bridge from build/bridge.",
        "",
        "## Sensitivity",
        "",
        f"The secant over {-SECANT_MV:+g} to {SECANT_MV:+g} mV along each line at each arc's report point, which "
        "is the kit's third index point on both axes, in ps per mV.",
        "",
        "| cell | arc | slew (ns) | load (pF) | table | NMOS | PMOS | both |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        for bridged in entry["arcs"]:
            arc = f"{bridged['related_pin']}->{bridged['pin']}"
            slew, load = bridged["report_point"]
            for name in bridged["tables"]:
                slopes = {}
                for row in sensitivity:
                    if ((row["cell"], row["arc"], row["table"]) == (entry["cell"], arc, name)
                            and math.isclose(row["slew_ns"], slew, rel_tol=1e-9)
                            and math.isclose(row["load_pf"], load, rel_tol=1e-9)):
                        slopes[row["axis"]] = row["ps_per_mv"]
                if set(slopes) != set(LINES):
                    raise BridgeError(f"{folder / 'sensitivity.csv'} has no {name} of {entry['cell']} {arc} at "
                                      f"the report point")
                lines.append(f"| {entry['cell'].removeprefix('sky130_fd_sc_hd__')} | {arc} | {slew:.4g} | "
                             f"{load:.4g} | {name} | {slopes['n']:+.4f} | {slopes['p']:+.4f} | "
                             f"{slopes[DIAGONAL]:+.4f} |")

    largest, smallest = extremes(shifts, "change_ps")
    lines += [
        "",
        "## Worst and best case at +30 mV on both",
        "",
        f"Over every arc and delay edge at its report point, the change at dVn = {REPORT_SHIFT[0]:+g} mV and "
        f"dVp = {REPORT_SHIFT[1]:+g} mV, which is the diagonal's. The interaction is the part of it that the sum "
        "of the two axes leaves out.",
        "",
        "| case | cell | arc | edge | slew (ns) | load (pF) | nominal (ps) | change (ps) | change | "
        "interaction (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for label, row in (("worst (largest change)", largest), ("best (smallest change)", smallest)):
        lines.append(f"| {label} | {row['cell'].removeprefix('sky130_fd_sc_hd__')} | {row['arc']} | "
                     f"{row['table']} | {row['slew_ns']:.4g} | {row['load_pf']:.4g} | {row['nominal_ps']:.2f} | "
                     f"{row['change_ps']:+.3f} | {row['change_pct']:+.2f}% | {row['interaction_ps']:+.3f} |")

    missed = sum(not _passed(row) for row in gates if row["table"] in GATED)
    gated = sum(row["table"] in GATED for row in gates)
    lines += [
        "",
        "## Gates",
        "",
        "Direct runs on the bridge circuit at " + ", ".join(f"({n:+g}, {p:+g})" for n, p in GATE_SHIFTS)
        + " mV of (dVn, dVp), the pairs through the model above, at two points off both grids: a third of the way "
        "into the second interval of the full table's index on both axes, and two thirds of the way into its "
        f"second to last. The interpolated delay must lie within {DELAY_SHARE * 100:g}% or "
        f"{DELAY_FLOOR_PS:g} ps of the direct one, and the interpolated change within {CHANGE_SHARE * 100:g}% "
        f"of the direct change or {CHANGE_FLOOR_PS:g} ps, whichever is larger. A margin is the bound less the "
        f"miss, so a negative margin is a miss. {missed} of {gated} delay figures miss. The slew tables are "
        "listed beside them and are not gated.",
        "",
        *_gate_lines(gates),
        "",
        "## Against the shifted library",
        "",
    ]
    if library:
        missed = sum(not _passed(row) for row in library if row["table"] in GATED)
        judged = [row for row in library if row.get("change_judged") in (True, "True")]
        delays = [row for row in judged if row["table"] in GATED]
        _, tightest = extremes(delays, "change_margin_ps")
        largest, smallest = extremes(delays, "interaction_ps")
        strongest = max((largest, smallest), key=lambda row: abs(row["interaction_ps"]))
        lines += [
            f"The model at dVn = dVp = {LIBRARY_SHIFT[0]:+g} mV, which is the diagonal, against the tables of "
            f"{LIBRARY_SCENARIO} at every grid point of those tables, with the same bounds. The change is judged "
            f"only at the {len({(r['cell'], r['arc'], r['slew_ns'], r['load_pf']) for r in judged})} points "
            f"that the nominal table holds too. {missed} of {sum(row['table'] in GATED for row in library)} "
            "delay figures miss.",
            "",
            f"The least change margin is at {_where(tightest, 'change')}, where the interaction is "
            f"{tightest['interaction_ps']:+.2f} ps, so the sum of the two axes alone would give "
            f"{tightest['interpolated_change_ps'] - tightest['interaction_ps']:+.2f} ps there. The largest "
            f"interaction over the delay figures is {strongest['interaction_ps']:+.2f} ps, at "
            f"{_where(strongest, 'change')}.",
            "",
            *_gate_lines(library),
        ]
    for reason in run.get("library_absent", []):
        lines += ["", f"Not compared, which fails the stage: {reason}."]

    lines += [""] + plots.section("bridge", out)
    lines += [
        "## Direction of each axis",
        "",
        f"At {SECANT_MV:+g} mV on each axis and the report slew, each axis must slow the arc (rise and fall "
        "changes add up to more than zero at the report load), and at the largest load the PMOS axis must slow "
        "the rise more than the NMOS axis does and the NMOS axis the fall more than the PMOS axis does. This "
        "check does not use the netlist writer's convention, so a source turned the wrong way round fails here.",
        "",
        "| cell | arc | load (pF) | NMOS rise, fall (ps) | PMOS rise, fall (ps) | largest load (pF) | "
        "NMOS rise, fall (ps) | PMOS rise, fall (ps) | holds |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    def pair(row, axis, suffix):
        return ", ".join("none" if row[f"{axis}_{name}{suffix}"] == "" else f"{row[f'{axis}_{name}{suffix}']:+.3f}"
                         for name in DELAYS)

    for row in signs:
        lines.append(f"| {row['cell'].removeprefix('sky130_fd_sc_hd__')} | {row['arc']} | {row['load_pf']:.4g} | "
                     f"{pair(row, 'n', '_ps')} | {pair(row, 'p', '_ps')} | {row['largest_load_pf']:.4g} | "
                     f"{pair(row, 'n', '_largest_ps')} | {pair(row, 'p', '_largest_ps')} | "
                     f"{'yes' if not check_signs(row) else 'no'} |")

    lines += [
        "",
        "## Reduced grids",
        "",
        "A round's worst miss is the largest miss of a midpoint's delay change as a share of the refinement "
        "bound. A last round above 1 added points that no later round probed.",
        "",
        "| cell | arc | slews | loads | rounds | worst miss of each round |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        for bridged in entry["arcs"]:
            rounds = bridged["refinement"]
            worst = ", ".join(f"{item['worst_share_of_bound']:.2f}" for item in rounds) or "none"
            lines.append(f"| {entry['cell'].removeprefix('sky130_fd_sc_hd__')} | "
                         f"{bridged['related_pin']}->{bridged['pin']} | {len(bridged['index_1'])} | "
                         f"{len(bridged['index_2'])} | {len(rounds)} | {worst} |")
    lines += [
        "",
        "## Cost",
        "",
        "Each cell runs on its own workers, so a cell costs one library parse a worker.",
        "",
        "| cell | workers | library parses | transients | CPU (s) | wall (s) |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        per_cell = run["per_cell"][entry["cell"]]
        lines.append(f"| {entry['cell'].removeprefix('sky130_fd_sc_hd__')} | {per_cell['workers']} | "
                     f"{per_cell['parses']} | {per_cell['analyses']} | {per_cell['cpu_seconds']:.0f} | "
                     f"{per_cell['wall_seconds']:.0f} |")
    if run["problems"]:
        lines += ["", "## Failures of this run", ""] + [f"- {problem}" for problem in run["problems"][:40]]
        if len(run["problems"]) > 40:
            lines.append(f"- and {len(run['problems']) - 40} more, in build/bridge/run.json")
    return files.write_text(out, "\n".join(lines) + "\n")
