"""Delay, slew, constraint, capacitance, leakage and energy tables of a cell from ngspice."""

import json
import tomllib
from dataclasses import asdict
from pathlib import Path

import numpy as np

from kavth.cell import kitindex, measure, recipes
from kavth.cell.bench import Bench, Edge, cross
from kavth.cell.header import read_thresholds
from kavth.cell.recipes import NS, PF, Arc, Check
from kavth.spice import kit, pool
from kavth.spice.cache import Cache

PLAN = Path(__file__).resolve().parent.parent / "plans" / "cells.toml"

# refine at half the arc bound: signoff's point between grid points can sit where both axes' errors add
REFINE_PCT = 2.5
REFINE_PS = 1.0
REFINE_ROUNDS = 3

# search limits
SEARCH_STEPS = 20
SEARCH_RESOLUTION = 0.5e-12

# Leakage currents are picoamperes: the runs take a far smaller abstol, and gmin = 1e-15 because
# the default 1e-12 S on every node adds about as much current as the cell leaks. Stored nodes
# relax over microseconds, so each state is held that long before its current is read.
LEAKAGE_OPTIONS = "klu method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18 gmin=1e-15"
LEAKAGE_HOLD = 200e-6
LEAKAGE_SETTLED = 0.02

ARCS = {
    "sky130_fd_sc_hd__inv_1": [Arc("Y", "A", "combinational", "negative_unate")],
    "sky130_fd_sc_hd__dlxtp_1": [
        Arc("Q", "D", "combinational", "positive_unate", side={"GATE": 1}),
        Arc("Q", "GATE", "rising_edge", "non_unate", data="D"),
    ],
    "sky130_fd_sc_hd__dlclkp_2": [Arc("GCLK", "CLK", "combinational", "positive_unate", side={"GATE": 1})],
}

CHECKS = {
    "sky130_fd_sc_hd__inv_1": [],
    "sky130_fd_sc_hd__dlxtp_1": [
        Check("D", "GATE", "setup_falling", "latch_setup"),
        Check("D", "GATE", "hold_falling", "latch_hold"),
        Check("GATE", "GATE", "min_pulse_width", "latch_pulse", ("rise_constraint",), "Q"),
    ],
    "sky130_fd_sc_hd__dlclkp_2": [
        Check("GATE", "CLK", "setup_rising", "gate_setup"),
        Check("GATE", "CLK", "hold_rising", "gate_hold"),
        Check("CLK", "CLK", "min_pulse_width", "gate_pulse", ("fall_constraint",), "GCLK"),
    ],
}

# other inputs while a pin's capacitance and internal energy are taken; the output stays put
# where it can, so the energy is the pin's own
QUIET_STATES = {
    "sky130_fd_sc_hd__inv_1": {"A": {}},
    "sky130_fd_sc_hd__dlxtp_1": {"D": {"GATE": 0}, "GATE": {"D": 0}},
    "sky130_fd_sc_hd__dlclkp_2": {"CLK": {"GATE": 0}, "GATE": {"CLK": 0}},
}

# leakage states as steps from a settled start: (initial levels, [(pin, level), ...])
LEAKAGE = {
    "sky130_fd_sc_hd__inv_1": [({"A": 0}, []), ({"A": 1}, [])],
    "sky130_fd_sc_hd__dlxtp_1": [
        ({"D": d0, "GATE": 1}, [("GATE", 0), ("D", d1)] if d1 != d0 else [("GATE", 0)])
        for d0 in (0, 1) for d1 in (0, 1)
    ] + [({"D": 0, "GATE": 1}, []), ({"D": 1, "GATE": 1}, [])],
    "sky130_fd_sc_hd__dlclkp_2": [
        ({"CLK": 0, "GATE": g0}, [("CLK", 1), ("GATE", g1)] if g1 != g0 else [("CLK", 1)])
        for g0 in (0, 1) for g1 in (0, 1)
    ] + [({"CLK": 0, "GATE": 0}, []), ({"CLK": 0, "GATE": 1}, [])],
}


class CharacteriseError(RuntimeError):
    pass


def load_plan(path=PLAN):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def setup_for(cell, scenario, netlist, cache_dir, corner_name="tt"):
    plan = load_plan()
    corner = plan["corner"][corner_name]
    info = dict(plan["cell"][cell], name=cell)
    thresholds = read_thresholds(kit.liberty(corner["kit_liberty"]))
    return {"cell": cell, "info": info, "corner": corner, "scenario": scenario,
            "netlist": str(Path(netlist).resolve()), "thresholds": thresholds,
            "cache": str(Path(cache_dir).resolve()), "root": str(Path.cwd().resolve())}


def _bench(session, setup, options=None):
    bench = Bench(session, Cache(setup["cache"]), setup["cell"], setup["info"], setup["corner"],
                  setup["scenario"], setup["netlist"], setup["thresholds"], options=options,
                  root=setup.get("root"))
    return bench


def _energy(window, vdd):
    """Supply energy over a window less the settled (leakage) current over the same time, J."""
    length = window["end"] - window["start"]
    total = 0.0
    for supply in ("vvpwr", "vvpb"):
        total += -vdd * (window["charge"][supply] - window["settled"][supply] * length)
    return total


# delay arcs

def measure_arc(bench, arc, slew, load):
    """Delay, slew and internal energy of both output edges at one point, s and J."""
    thresholds = bench.thresholds
    vdd = bench.vdd
    make = recipes.latch_rising_edge if arc.timing_type == "rising_edge" else recipes.combinational
    initial, edges, stop, windows, marks = make(arc, bench.info["inputs"], slew, load, thresholds)
    summary = bench.run(initial, edges, {arc.pin: load}, stop, windows)

    result = {}
    for index, start in enumerate(marks["edges"]):
        window = summary["windows"][index]
        stimulus = [edge for edge in edges if edge.pin == arc.related_pin and edge.time == start][0]
        in_edge = "rise" if stimulus.level else "fall"
        in_level = thresholds[f"input_threshold_pct_{in_edge}"] / 100 * vdd
        t_in = cross(summary, arc.related_pin, in_edge, in_level, after=window["start"] - 1e-15)

        out_edge = _output_edge(arc, stimulus.level, index)
        delay_level, lower, upper = measure.output_levels(thresholds, vdd, out_edge)
        t_out = cross(summary, arc.pin, out_edge, delay_level, after=window["start"], before=window["end"])
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        t_first = cross(summary, arc.pin, out_edge, first, after=window["start"], before=window["end"])
        t_second = cross(summary, arc.pin, out_edge, second, after=t_first, before=window["end"])
        if not recipes.settled_at(window, arc.pin, out_edge, vdd):
            raise CharacteriseError(f"{arc.related_pin}->{arc.pin} {out_edge} has not settled "
                                    f"by the end of its window at slew {slew:.3g} s, load {load:.3g} F")
        energy = _energy(window, vdd)
        if out_edge == "rise":
            energy -= load * vdd * vdd
        table = "cell_rise" if out_edge == "rise" else "cell_fall"
        transition = "rise_transition" if out_edge == "rise" else "fall_transition"
        power = "rise_power" if out_edge == "rise" else "fall_power"
        result[table] = t_out - t_in
        result[transition] = (t_second - t_first) / thresholds["slew_derate_from_library"]
        result[power] = energy
    return result


def _output_edge(arc, related_level, index):
    if arc.timing_type == "rising_edge":
        return "rise" if index == 0 else "fall"
    if arc.timing_sense == "negative_unate":
        return "fall" if related_level else "rise"
    return "rise" if related_level else "fall"


def arc_job(session, setup, arc, points):
    bench = _bench(session, setup)
    arc = Arc(**arc)
    values = [measure_arc(bench, arc, slew, load) for slew, load in points]
    return {"values": values, "hits": bench.circuit.hits, "misses": bench.circuit.misses}


def _chunks(points, size):
    return [points[start:start + size] for start in range(0, len(points), size)]


def _run_points(setup, arc, points, chunk=16, executor=None):
    jobs = [(arc_job, (setup, asdict(arc), part)) for part in _chunks(points, chunk)]
    found = {}
    parses = []
    for (result, count), (_, (_, _, part)) in zip(pool.run_jobs(jobs, executor=executor), jobs):
        parses.append(count)
        for point, value in zip(part, result["values"]):
            found[tuple(point)] = value
    return found, parses


def bilinear(x_index, y_index, table, x, y):
    """Liberty's own lookup between grid points (clamped to the table)."""
    x_index = np.asarray(x_index, dtype=float)
    y_index = np.asarray(y_index, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (x_index.size, y_index.size):
        raise ValueError("table does not match its indices")
    if not (x_index[0] <= x <= x_index[-1] and y_index[0] <= y <= y_index[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(x_index, x) - 1, 0), x_index.size - 2)
    j = min(max(np.searchsorted(y_index, y) - 1, 0), y_index.size - 2)
    u = (x - x_index[i]) / (x_index[i + 1] - x_index[i])
    v = (y - y_index[j]) / (y_index[j + 1] - y_index[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def _tables(found, slews, loads, names):
    return {name: [[found[(s, c)][name] for c in loads] for s in slews] for name in names}


def _misses_between(found, probes, slews, loads):
    """Index points to add: midpoints whose simulated value misses the interpolated one."""
    add_slews, add_loads = set(), set()
    worst = 0.0
    tables = _tables(found, slews, loads, ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    for (slew, load), value in probes.items():
        for name, table in tables.items():
            guess = bilinear(slews, loads, table, slew, load)
            error = abs(guess - value[name])
            share = error / abs(value[name]) * 100
            if error > REFINE_PS * 1e-12:
                worst = max(worst, share)
            if share > REFINE_PCT and error > REFINE_PS * 1e-12:
                if slew not in slews:
                    add_slews.add(slew)
                if load not in loads:
                    add_loads.add(load)
    return add_slews, add_loads, worst


def characterise_arc(setup, arc, slews, loads, executor=None):
    """Grid from the kit's index points, then midpoints added where interpolation would miss."""
    slews = sorted(slews)
    loads = sorted(loads)
    found, parses = _run_points(setup, arc, [(s, c) for s in slews for c in loads], executor=executor)
    history = []
    for _round in range(REFINE_ROUNDS):
        probes_points = [((a + b) / 2, c) for a, b in zip(slews, slews[1:]) for c in loads]
        probes_points += [(s, (a + b) / 2) for s in slews for a, b in zip(loads, loads[1:])]
        probes_points = [p for p in probes_points if p not in found]
        probed, more = _run_points(setup, arc, probes_points, executor=executor)
        parses += more
        found.update(probed)
        probes = {p: found[p] for p in probes_points}
        add_slews, add_loads, worst = _misses_between(found, probes, slews, loads)
        history.append({"probes": len(probes), "worst_pct": worst,
                        "added_slews": sorted(add_slews), "added_loads": sorted(add_loads)})
        if not add_slews and not add_loads:
            break
        slews = sorted(set(slews) | add_slews)
        loads = sorted(set(loads) | add_loads)
        missing = [(s, c) for s in slews for c in loads if (s, c) not in found]
        more_found, more = _run_points(setup, arc, missing, executor=executor)
        parses += more
        found.update(more_found)
    else:
        raise CharacteriseError(f"{setup['cell']} {arc.related_pin}->{arc.pin}: interpolation still "
                                f"misses by {worst:.2f}% after {REFINE_ROUNDS} rounds")
    return slews, loads, found, history, parses


# constraints

def _bracket(check, clock_slew, data_slew, thresholds):
    clock_ramp = recipes.ramp_of(clock_slew, thresholds)
    data_ramp = recipes.ramp_of(data_slew, thresholds)
    if check.timing_type == "min_pulse_width":
        return 0.1 * clock_ramp + 2e-12, 3 * NS + 2 * clock_ramp
    relaxed = 1 * NS + clock_ramp + data_ramp
    return -relaxed, relaxed


def search(bench, check, level, clock_slew, data_slew, load):
    """Least passing value by bisection; both ends are confirmed first, and the count is bounded."""
    recipe = recipes.RECIPES[check.rule]
    output = check.related_output_pin or bench.outputs[0]
    inputs = bench.info["inputs"]

    def trial(x, relaxed):
        initial, edges, stop, windows, marks = recipe(check, inputs, x, level, clock_slew, data_slew,
                                                      load, bench.thresholds)
        summary = bench.run(initial, edges, {output: load}, stop, windows)
        return recipes.judge(check.rule, output, level, summary, marks, bench.vdd, bench.thresholds,
                             relaxed)

    tight, relaxed_end = _bracket(check, clock_slew, data_slew, bench.thresholds)
    passed, reference = trial(relaxed_end, None)
    if not passed:
        raise CharacteriseError(f"{check.timing_type} {check.pin}/{check.related_pin} level {level}: "
                                f"relaxed end {relaxed_end / NS:.3f} ns fails")
    passed, _ = trial(tight, reference)
    if passed:
        raise CharacteriseError(f"{check.timing_type} {check.pin}/{check.related_pin} level {level}: "
                                f"tight end {tight / NS:.3f} ns passes")
    low, high = tight, relaxed_end
    steps = 0
    while steps < SEARCH_STEPS and high - low > SEARCH_RESOLUTION:
        middle = (low + high) / 2
        passed, _ = trial(middle, reference)
        if passed:
            high = middle
        else:
            low = middle
        steps += 1
    return {"value": high, "fail": low, "steps": steps, "reference_delay": reference}


def check_job(session, setup, check, level, entries, load):
    bench = _bench(session, setup)
    check = Check(**check)
    values = [search(bench, check, level, clock_slew, data_slew, load) for clock_slew, data_slew in entries]
    return {"values": values, "hits": bench.circuit.hits, "misses": bench.circuit.misses}


def characterise_check(setup, check, clock_slews, data_slews, load, executor=None):
    if check.timing_type == "min_pulse_width":
        entries = [(s, 0.05 * NS) for s in clock_slews]
    else:
        entries = [(c, d) for c in clock_slews for d in data_slews]
    levels = {"rise_constraint": 1, "fall_constraint": 0}
    jobs = [(check_job, (setup, asdict(check), levels[table], entries, load)) for table in levels]
    results = pool.run_jobs(jobs, executor=executor)
    tables = {}
    for (result, _), table in zip(results, levels):
        values = [item["value"] for item in result["values"]]
        tables[table] = values
    if check.timing_type == "min_pulse_width":
        # one pulse must serve both data levels
        pulses = [measure.worst(pair) for pair in zip(tables["rise_constraint"], tables["fall_constraint"])]
        return {check.tables[0]: pulses}, [count for _, count in results], results
    shaped = {table: np.reshape(values, (len(clock_slews), len(data_slews))).tolist()
              for table, values in tables.items()}
    return shaped, [count for _, count in results], results


# capacitance, input energy and leakage

def quiet_job(session, setup, pin, side, slews, load):
    """Charge over swing and internal energy of an input toggled with the output held still."""
    bench = _bench(session, setup)
    arc = Arc(pin=bench.outputs[0], related_pin=pin, timing_type="combinational",
              timing_sense="non_unate", side=side, start=0)
    values = []
    for slew in slews:
        initial, edges, stop, windows, marks = recipes.combinational(arc, bench.info["inputs"], slew, load,
                                                                     bench.thresholds)
        summary = bench.run(initial, edges, {bench.outputs[0]: load}, stop, windows)
        record = {}
        for index, name in enumerate(("rise", "fall")):
            window = summary["windows"][index]
            charge = window["charge"][f"vpin_{pin.lower()}"]
            record[f"{name}_capacitance"] = abs(charge) / bench.vdd
            record[f"{name}_power"] = _energy(window, bench.vdd)
            node = bench.outputs[0].lower()
            record[f"{name}_output_swing"] = window["max"][node] - window["min"][node]
        values.append(record)
    return {"values": values}


def leakage_job(session, setup, states):
    bench = _bench(session, setup, options=LEAKAGE_OPTIONS)
    values = []
    for initial, steps in states:
        edges = [Edge(pin, (index + 1) * 1 * NS, level, 0.05 * NS) for index, (pin, level) in enumerate(steps)]
        stop = (len(steps) + 1) * NS + LEAKAGE_HOLD
        windows = [(stop - LEAKAGE_HOLD / 5, stop - LEAKAGE_HOLD / 10), (stop - LEAKAGE_HOLD / 10, stop)]
        summary = bench.run(dict(initial), edges, {}, stop, windows)
        levels = dict(initial)
        for pin, level in steps:
            levels[pin] = level
        outputs = {pin: int(summary["final"][pin.lower()] > bench.vdd / 2) for pin in bench.outputs}
        for pin in bench.outputs:
            value = summary["final"][pin.lower()]
            if 0.1 * bench.vdd < value < 0.9 * bench.vdd:
                raise CharacteriseError(f"{pin} sits at {value:.3f} V in leakage state {levels}")
        earlier, current = (sum(window["settled"][supply] for supply in ("vvpwr", "vvpb"))
                            for window in summary["windows"])
        if abs(current - earlier) > LEAKAGE_SETTLED * abs(current) + 0.05e-12:
            raise CharacteriseError(f"leakage in state {levels} is still moving: {-earlier * 1e12:.3f} "
                                    f"then {-current * 1e12:.3f} pA")
        values.append({"levels": levels, "outputs": outputs, "power": -current * bench.vdd})
    return {"values": values}


def _when(levels, outputs, inputs):
    names = list(inputs) + list(outputs)
    merged = dict(levels, **outputs)
    return "&".join(name if merged[name] else f"!{name}" for name in names)


def characterise(cell, scenario="tt", netlist=None, out_dir="build/char", cache_dir="build/cache",
                 executor=None):
    netlist = netlist or f"build/extracted/{cell}.spice"
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no netlist for {cell} at {netlist}; run signoff extract first")
    setup = setup_for(cell, scenario, netlist, cache_dir)
    info = setup["info"]
    record = {"cell": cell, "scenario": scenario, "netlist": str(netlist), "pins": {}, "timing": [],
              "internal_power": [], "leakage": [], "refinement": [], "library_parses": []}

    # delay arcs
    loads_used = {}
    for arc in ARCS[cell]:
        slews, loads = kitindex.index(cell, arc.pin, arc.related_pin, arc.timing_type, "cell_rise")
        slews_s, loads_f, found, history, parses = characterise_arc(
            setup, arc, [s * NS for s in slews], [c * PF for c in loads], executor=executor)
        record["library_parses"] += parses
        tables = _tables(found, slews_s, loads_f,
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"))
        timing = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "timing_sense": arc.timing_sense, "index_1": [s / NS for s in slews_s],
                  "index_2": [c / PF for c in loads_f]}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            timing[name] = (np.asarray(tables[name]) / NS).tolist()
        record["timing"].append(timing)
        record["internal_power"].append({
            "pin": arc.pin, "related_pin": arc.related_pin, "index_1": timing["index_1"],
            "index_2": timing["index_2"],
            "rise_power": (np.asarray(tables["rise_power"]) / PF).tolist(),
            "fall_power": (np.asarray(tables["fall_power"]) / PF).tolist()})
        record["refinement"].append({"arc": f"{arc.related_pin}->{arc.pin}", "rounds": history})
        loads_used[arc.pin] = max(loads_used.get(arc.pin, 0), loads_f[-1] / PF)

    # the first delay arc's kit index serves the constraint load and the input benches
    first_slews, first_loads = kitindex.index(cell, *_any_delay(cell), "cell_rise")

    # constraints
    for check in CHECKS[cell]:
        table = check.tables[0]
        clock_slews, data_slews = kitindex.index(cell, check.pin, check.related_pin, check.timing_type, table)
        load = first_loads[1] * PF
        tables, parses, _ = characterise_check(setup, check, [s * NS for s in clock_slews],
                                               [s * NS for s in (data_slews or [])], load, executor=executor)
        record["library_parses"] += parses
        timing = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                  "index_1": clock_slews}
        if check.timing_type == "min_pulse_width":
            timing["related_output_pin"] = check.related_output_pin
        else:
            timing["index_2"] = data_slews
        for name, values in tables.items():
            timing[name] = (np.asarray(values) / NS).tolist()
        record["timing"].append(timing)

    # pins, input energy
    slews = first_slews
    first_load = first_loads[0] * PF
    jobs = [(quiet_job, (setup, pin, QUIET_STATES[cell][pin], [s * NS for s in slews], first_load))
            for pin in info["inputs"]]
    jobs.append((leakage_job, (setup, LEAKAGE[cell])))
    results = pool.run_jobs(jobs, executor=executor)
    record["library_parses"] += [count for _, count in results]
    for pin, (result, _) in zip(info["inputs"], results[:-1]):
        values = result["values"]
        # capacitance at the kit's second slew point, a sharp but realistic edge
        at = values[1]
        record["pins"][pin] = {"direction": "input",
                               "rise_capacitance": at["rise_capacitance"] / PF,
                               "fall_capacitance": at["fall_capacitance"] / PF}
        quiet = all(v["rise_output_swing"] < 0.1 * setup["corner"]["vdd"]
                    and v["fall_output_swing"] < 0.1 * setup["corner"]["vdd"] for v in values)
        if quiet:
            record["internal_power"].append({
                "pin": pin, "index_1": slews,
                "rise_power": [v["rise_power"] / PF for v in values],
                "fall_power": [v["fall_power"] / PF for v in values]})
    for pin in info["outputs"]:
        record["pins"][pin] = {"direction": "output", "max_capacitance": loads_used[pin]}
    leakage, _ = results[-1]
    seen = set()
    for value in leakage["values"]:
        when = _when(value["levels"], value["outputs"], info["inputs"])
        if when in seen:
            continue
        seen.add(when)
        record["leakage"].append({"when": when, "value": value["power"] * 1e9})

    out = Path(out_dir) / scenario / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    return record


def _any_delay(cell):
    arc = ARCS[cell][0]
    return arc.pin, arc.related_pin, arc.timing_type
