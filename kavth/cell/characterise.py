"""Delay, slew, constraint, capacitance, leakage and energy tables of a cell from ngspice."""

import hashlib
import itertools
import json
import re
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from kavth import files, plan
from kavth.plans import scenarios as scenario_plan
from kavth.cell import kitindex, measure, recipes
from kavth.cell.bench import SUPPLIES, Bench, Edge, cross
from kavth.cell.header import read_thresholds
from kavth.cell.recipes import NS, PF, Arc, Check
from kavth.spice import kit, pool
from kavth.spice.cache import Cache

PLAN = Path(__file__).resolve().parent.parent / "plans" / "cells.toml"

# refine at half the arc bound: signoff's point between grid points can sit where both axes' errors add
REFINE_PCT = 2.5
REFINE_PS = 1.0
REFINE_ROUNDS = 3

# A constraint table gains index points by the same rule. The pushout rule makes a flop's setup fall
# steeply and convexly with the clock slew (dfrtp_1 D: 76, 37, 19, 8 and 2 ps from 0.01 to 0.5 ns), so
# its intervals take more rounds of halving than a delay table's.
CHECK_REFINE_ROUNDS = 6

# search limits
SEARCH_STEPS = 20
SEARCH_RESOLUTION = 0.5e-12

# a shifted scenario's search starts this far either side of the nominal result, and a search
# between index points this far either side of the table found so far
SHIFTED_BRACKET = 20e-12
GUESS_BRACKET = 5e-12

# Leakage currents are picoamperes: the runs take a far smaller abstol, and gmin = 1e-15 because
# the default 1e-12 S on every node adds about as much current as the cell leaks. Stored nodes
# relax over microseconds, so each state is held that long before its current is read.
LEAKAGE_OPTIONS = "reltol=1e-4 abstol=1e-16 chgtol=1e-18 trtol=7 gmin=1e-15"
LEAKAGE_HOLD = 200e-6
LEAKAGE_SETTLED = 0.02

# An energy window has settled when the supply current over its last 5% is below this share
# of the window's peak plus the floor. The fast part of what still flows decays within about
# 100 ps, so at 300 uA of peak it carries under 0.1 fJ.
SUPPLY_SETTLED_SHARE = 1e-3
SUPPLY_SETTLED_FLOOR = 1e-9

# Energy moves with slew through the short-circuit current, which grows about in step with the
# input ramp, so a step between neighbouring slew rows may be at most ROW_JUMP_SLOPE times the
# steepest slope of the two intervals on either side, over its own slew step. Steps below the
# floor always pass, because at fast slews the energy turns over by a few tenths of a fJ.
ROW_JUMP_SLOPE = 2.0
ROW_JUMP_FLOOR = 0.5e-15
ROW_JUMP_REACH = 2

ENERGIES = ("rise_energy", "fall_energy")

ARCS = {
    "sky130_fd_sc_hd__inv_1": [Arc("Y", "A", "combinational", "negative_unate")],
    "sky130_fd_sc_hd__dlxtp_1": [
        Arc("Q", "D", "combinational", "positive_unate", side={"GATE": 1}),
        Arc("Q", "GATE", "rising_edge", "non_unate", data="D"),
    ],
    "sky130_fd_sc_hd__dlclkp_2": [Arc("GCLK", "CLK", "combinational", "positive_unate", side={"GATE": 1})],
    "sky130_fd_sc_hd__and2_1": [
        Arc("X", "A", "combinational", "positive_unate", side={"B": 1}),
        Arc("X", "B", "combinational", "positive_unate", side={"A": 1}),
    ],
    "sky130_fd_sc_hd__dfrtp_1": [
        Arc("Q", "CLK", "rising_edge", "non_unate", side={"RESET_B": 1}, data="D", clock="CLK"),
        # the clear from every clock and data level, with 1 stored
        Arc("Q", "RESET_B", "clear", "positive_unate", data="D", clock="CLK",
            states=tuple(({"CLK": clock, "D": data}, "D") for clock in (0, 1) for data in (0, 1))),
    ],
    "sky130_fd_sc_hd__sdfxtp_4": [
        # through D with scan off and through SCD with scan on, the other input at either level
        Arc("Q", "CLK", "rising_edge", "non_unate", clock="CLK",
            states=tuple(({"SCE": 0, "SCD": other}, "D") for other in (0, 1))
            + tuple(({"SCE": 1, "D": other}, "SCD") for other in (0, 1))),
    ],
    "sky130_fd_sc_hd__dfxbp_1": [
        Arc("Q", "CLK", "rising_edge", "non_unate", data="D", clock="CLK"),
        Arc("Q_N", "CLK", "rising_edge", "non_unate", data="D", clock="CLK", inverted=True),
    ],
    "sky130_fd_sc_hd__edfxtp_1": [
        Arc("Q", "CLK", "rising_edge", "non_unate", side={"DE": 1}, data="D", clock="CLK"),
    ],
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
    "sky130_fd_sc_hd__and2_1": [],
    "sky130_fd_sc_hd__dfrtp_1": [
        Check("D", "CLK", "setup_rising", "flop_setup", side={"RESET_B": 1}),
        Check("D", "CLK", "hold_rising", "flop_hold", side={"RESET_B": 1}),
        Check("RESET_B", "CLK", "recovery_rising", "recovery", ("rise_constraint",), side={"D": 1}),
        Check("RESET_B", "CLK", "removal_rising", "removal", ("rise_constraint",), side={"D": 1}),
        Check("CLK", "CLK", "min_pulse_width", "clock_high", ("rise_constraint",), "Q", side={"RESET_B": 1},
              data=("D",)),
        Check("CLK", "CLK", "min_pulse_width", "clock_low", ("fall_constraint",), "Q", side={"RESET_B": 1},
              data=("D",)),
        Check("RESET_B", "RESET_B", "min_pulse_width", "reset_low", ("fall_constraint",), "Q", side={"D": 1},
              clock="CLK"),
    ],
    "sky130_fd_sc_hd__sdfxtp_4": [
        Check("D", "CLK", "setup_rising", "flop_setup", side={"SCE": 0}),
        Check("D", "CLK", "hold_rising", "flop_hold", side={"SCE": 0}),
        Check("SCD", "CLK", "setup_rising", "flop_setup", side={"SCE": 1}),
        Check("SCD", "CLK", "hold_rising", "flop_hold", side={"SCE": 1}),
        Check("SCE", "CLK", "setup_rising", "select_setup", selects={0: "D", 1: "SCD"}, stores=(1, 0)),
        Check("SCE", "CLK", "hold_rising", "select_hold", selects={0: "D", 1: "SCD"}, stores=(1, 0)),
        Check("CLK", "CLK", "min_pulse_width", "clock_high", ("rise_constraint",), "Q", side={"SCE": 0},
              data=("D",)),
        Check("CLK", "CLK", "min_pulse_width", "clock_low", ("fall_constraint",), "Q", side={"SCE": 0},
              data=("D",)),
    ],
    "sky130_fd_sc_hd__dfxbp_1": [
        Check("D", "CLK", "setup_rising", "flop_setup"),
        Check("D", "CLK", "hold_rising", "flop_hold"),
        Check("CLK", "CLK", "min_pulse_width", "clock_high", ("rise_constraint",), "Q", data=("D",)),
        Check("CLK", "CLK", "min_pulse_width", "clock_low", ("fall_constraint",), "Q", data=("D",)),
    ],
    "sky130_fd_sc_hd__edfxtp_1": [
        Check("D", "CLK", "setup_rising", "flop_setup", side={"DE": 1}),
        Check("D", "CLK", "hold_rising", "flop_hold", side={"DE": 1}),
        # DE low passes no input, so the flop must keep what it holds
        Check("DE", "CLK", "setup_rising", "select_setup", selects={1: "D", 0: ""}, stores=(1, 0)),
        Check("DE", "CLK", "hold_rising", "select_hold", selects={1: "D", 0: ""}, stores=(1, 0)),
        Check("CLK", "CLK", "min_pulse_width", "clock_high", ("rise_constraint",), "Q", side={"DE": 1},
              data=("D",)),
        Check("CLK", "CLK", "min_pulse_width", "clock_low", ("fall_constraint",), "Q", side={"DE": 1},
              data=("D",)),
    ],
}

# other inputs while a pin's capacitance and internal energy are taken; the output stays put
# where it can, so the energy is the pin's own
QUIET_STATES = {
    "sky130_fd_sc_hd__inv_1": {"A": {}},
    "sky130_fd_sc_hd__dlxtp_1": {"D": {"GATE": 0}, "GATE": {"D": 0}},
    "sky130_fd_sc_hd__dlclkp_2": {"CLK": {"GATE": 0}, "GATE": {"CLK": 0}},
    # With B low, A rising charges the node between the NMOS pair through a device in
    # subthreshold, and the supply current is still over the settling bound when the window
    # closes. So A is taken with B high, X follows it, and A gets no input energy of its own.
    "sky130_fd_sc_hd__and2_1": {"A": {"B": 1}, "B": {"A": 0}},
    # A flop's inputs are taken with 0 stored and the clock low, so the output holds. A pin named in
    # its own state rests at that level (RESET_B high).
    "sky130_fd_sc_hd__dfrtp_1": {"CLK": {"RESET_B": 1}, "D": {"RESET_B": 1},
                                 "RESET_B": {"RESET_B": 1}},
    "sky130_fd_sc_hd__sdfxtp_4": {"CLK": {}, "D": {}, "SCD": {}, "SCE": {}},
    "sky130_fd_sc_hd__dfxbp_1": {"CLK": {}, "D": {}},
    "sky130_fd_sc_hd__edfxtp_1": {"CLK": {"DE": 1}, "D": {"DE": 1}, "DE": {}},
}

def flop_states(inputs, clock, data, enable, clear=None):
    """Leakage states of a flop: every level of its inputs with either value stored.

    A clock pulse stores the value through the data pins with `enable` held, then the clock and
    the other inputs move to the state in that order, so nothing new is stored. A clear pin low
    allows only 0 stored, and moves last.
    """
    states = []
    others = [pin for pin in inputs if pin != clock]
    for levels in itertools.product((0, 1), repeat=len(others)):
        target = dict(zip(others, levels))
        for clock_level in (0, 1):
            for stored in (0, 1):
                if clear and target[clear] == 0 and stored:
                    continue
                initial = {pin: 0 for pin in inputs}
                initial.update(enable)
                initial.update({pin: stored for pin in data})
                steps = [(clock, 1)] + ([(clock, 0)] if clock_level == 0 else [])
                ordered = sorted(others, key=lambda pin: pin == clear)
                steps += [(pin, target[pin]) for pin in ordered if target[pin] != initial[pin]]
                states.append((initial, steps))
    return states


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
    "sky130_fd_sc_hd__and2_1": [({"A": a, "B": b}, []) for a in (0, 1) for b in (0, 1)],
    "sky130_fd_sc_hd__dfrtp_1": flop_states(["CLK", "D", "RESET_B"], "CLK", ("D",), {"RESET_B": 1}, "RESET_B"),
    "sky130_fd_sc_hd__sdfxtp_4": flop_states(["CLK", "D", "SCD", "SCE"], "CLK", ("D", "SCD"), {}),
    "sky130_fd_sc_hd__dfxbp_1": flop_states(["CLK", "D"], "CLK", ("D",), {}),
    "sky130_fd_sc_hd__edfxtp_1": flop_states(["CLK", "D", "DE"], "CLK", ("D",), {"DE": 1}),
}


class CharacteriseError(RuntimeError):
    pass


PLAN_SCHEMA = {
    "corner": {"*": {"process": "str", "vdd": "number", "temp": "number", "kit_liberty": "str"}},
    "cell": {"*": {
        "ports": "list[str]", "inputs": "list[str]", "clocks?": "list[str]",
        "outputs": {"*": {"function?": "str", "state_function?": "str"}},
        "latch?": {"state": "list[str]", "enable": "str", "data_in": "str"},
        "ff?": {"state": "list[str]", "clocked_on": "str", "next_state": "str", "clear?": "str", "preset?": "str"},
        "statetable?": {"inputs": "list[str]", "internal": "str", "table": "str"},
        "clock_gating_integrated_cell?": "str",
        "clock_gate_pins?": {"*": "str"},
        "test_cell?": {
            "signal_types": {"*": "str"},
            "ff": {"state": "list[str]", "clocked_on": "str", "next_state": "str"},
        },
    }},
}

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")
SIGNAL_TYPES = {"test_scan_in", "test_scan_in_inverted", "test_scan_enable", "test_scan_enable_inverted",
                "test_scan_out", "test_scan_out_inverted", "test_scan_clock"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def load_plan(path=PLAN):
    found = plan.load(path, PLAN_SCHEMA)
    for name, entry in found["cell"].items():
        check_entry(f"{path}: [cell.{name}]", entry)
    return found


def check_entry(label, entry):
    """Pins against ports, and every name the logic uses against the cell's inputs and state."""
    ports, inputs, outputs = entry["ports"], entry["inputs"], list(entry["outputs"])
    missing = sorted((set(inputs) | set(outputs)) - set(ports))
    if missing:
        raise plan.PlanError(f"{label} pins {missing} are not among its ports")
    unplanned = [port for port in ports if port not in inputs + outputs + list(SUPPLY_PORTS)]
    if unplanned:
        raise plan.PlanError(f"{label} ports {unplanned} are neither inputs nor outputs")
    for pin in entry.get("clocks", []):
        if pin not in inputs:
            raise plan.PlanError(f"{label} clock {pin} is not an input")

    states = set()
    for group in ("ff", "latch"):
        states |= set(entry.get(group, {}).get("state", []))
    if "statetable" in entry:
        states.add(entry["statetable"]["internal"])
    known = set(inputs) | states
    expressions = [(f"output {pin} {key}", text) for pin, logic in entry["outputs"].items()
                   for key, text in logic.items()]
    for group in ("ff", "latch"):
        expressions += [(f"{group} {key}", text) for key, text in entry.get(group, {}).items() if key != "state"]
    test = entry.get("test_cell", {})
    expressions += [(f"test_cell ff {key}", text) for key, text in test.get("ff", {}).items() if key != "state"]
    for where, text in expressions:
        unknown = sorted(set(NAME.findall(text)) - known)
        if unknown:
            raise plan.PlanError(f"{label} {where} {text!r} names {unknown}, which are neither inputs nor state")
    for pin, kind in test.get("signal_types", {}).items():
        if pin not in inputs + outputs:
            raise plan.PlanError(f"{label} test_cell pin {pin} is not a pin of the cell")
        if kind not in SIGNAL_TYPES:
            raise plan.PlanError(f"{label} test_cell pin {pin} has no signal_type {kind!r}")


def check_ports(cell, entry, netlist):
    """The plan's ports must be the netlist's .subckt ports, in that order."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise CharacteriseError(f"{netlist}: its .subckt is {words[1:2]}, not {cell}")
            if words[2:] != list(entry["ports"]):
                raise CharacteriseError(f"{cell}: the plan's ports {entry['ports']} are not the netlist's "
                                        f"{words[2:]} ({netlist})")
            return
    raise CharacteriseError(f"{cell}: {netlist} has no .subckt line")


def netlist_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def setup_for(cell, scenario, netlist, cache_dir, corner_name="tt"):
    cells = load_plan()
    if corner_name not in cells["corner"]:
        raise CharacteriseError(f"{PLAN}: no corner {corner_name}")
    if cell not in cells["cell"]:
        raise CharacteriseError(f"{PLAN}: no cell {cell}")
    corner = cells["corner"][corner_name]
    check_ports(cell, cells["cell"][cell], netlist)
    info = dict(cells["cell"][cell], name=cell)
    thresholds = read_thresholds(kit.liberty(corner["kit_liberty"]))
    return {"cell": cell, "info": info, "corner": corner, "scenario": scenario,
            "netlist": str(Path(netlist).resolve()), "thresholds": thresholds,
            "cache": str(Path(cache_dir).resolve()), "root": str(Path.cwd().resolve())}


def _bench(session, setup, options=None):
    bench = Bench(session, Cache(setup["cache"]), setup["cell"], setup["info"], setup["corner"],
                  setup["scenario"], setup["netlist"], setup["thresholds"], options=options,
                  root=setup.get("root"))
    return bench


def _window_energy(bench, initial, edges, window, label):
    """Supply energy drawn over a window, its length and the state it ends in.

    Leakage is taken off later with the end state's own leakage run, because the current at the
    window's end is only checked to have settled, never subtracted.
    """
    peak = sum(window["peak"][supply] for supply in SUPPLIES)
    tail = sum(window["settled"][supply] for supply in SUPPLIES)
    if not abs(tail) <= SUPPLY_SETTLED_SHARE * peak + SUPPLY_SETTLED_FLOOR:
        raise CharacteriseError(f"{bench.info['name']} {label}: supply current is still {abs(tail) * 1e9:.4g} nA "
                                f"at the end of its window (peak {peak * 1e6:.4g} uA)")
    supply = -bench.vdd * sum(window["charge"][supply] for supply in SUPPLIES)
    return {"supply": supply, "length": window["end"] - window["start"],
            "when": _end_state(bench, initial, edges, window, label)}


def _end_state(bench, initial, edges, window, label):
    levels = dict(initial)
    for edge in sorted(edges, key=lambda item: item.time):
        if edge.time < window["end"]:
            levels[edge.pin] = edge.level
    outputs = {}
    for pin in bench.outputs:
        value = window["last"][pin.lower()]
        if not (value <= 0.1 * bench.vdd or value >= 0.9 * bench.vdd):
            raise CharacteriseError(f"{bench.info['name']} {label}: {pin} sits at {value:.3f} V "
                                    f"at the end of its window")
        outputs[pin] = int(value > bench.vdd / 2)
    return _when(levels, outputs, bench.info["inputs"])


def _energy(raw, leakage, label):
    """Internal energy of one window, J: supply energy less the end state's leakage power over it."""
    if raw["when"] not in leakage:
        raise CharacteriseError(f"{label}: no leakage run for the end state {raw['when']}")
    return raw["supply"] - leakage[raw["when"]] * raw["length"]


def check_energy_rows(label, slews, rows):
    """Fails an energy table (J, a row per slew) with a step out of line with the steps around it."""
    table = np.asarray(rows, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if table.ndim == 1:
        table = table[:, None]
    if table.ndim != 2 or slews.ndim != 1 or table.shape[0] != slews.size:
        raise CharacteriseError(f"{label}: table of shape {table.shape} does not match {slews.size} slews")
    if slews.size < 3:
        raise CharacteriseError(f"{label}: {slews.size} slew rows are too few to judge its steps")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(slews)) and np.all(np.diff(slews) > 0)):
        raise CharacteriseError(f"{label}: slews or energies are not finite, or slews do not rise")
    widths = np.diff(slews)
    for column in range(table.shape[1]):
        steps = np.diff(table[:, column])
        slopes = np.abs(steps) / widths
        for row, step in enumerate(steps):
            around = np.concatenate((slopes[max(row - ROW_JUMP_REACH, 0):row],
                                     slopes[row + 1:row + 1 + ROW_JUMP_REACH]))
            bound = ROW_JUMP_SLOPE * around.max() * widths[row] + ROW_JUMP_FLOOR
            if not abs(step) <= bound:
                raise CharacteriseError(
                    f"{label}: energy steps {step / 1e-15:+.3f} fJ from the {slews[row] / NS:.4g} ns row to "
                    f"the {slews[row + 1] / NS:.4g} ns row in load column {column}, more than "
                    f"{bound / 1e-15:.3f} fJ")


def internal_power(cell, energies, leakage):
    """The record's internal_power groups, pJ.

    energies holds (group, slews in s, rise table, fall table) with each entry as
    _window_energy returns it (a table is None where the output has no such edge), and leakage
    the record's own leakage entries (nW).
    """
    power = {entry["when"]: entry["value"] * 1e-9 for entry in leakage}
    groups = []
    for group, slews, *raw_tables in energies:
        group = dict(group)
        arc = f"{group['related_pin']}->{group['pin']}" if "related_pin" in group else f"pin {group['pin']}"
        for name, raw in zip(("rise_power", "fall_power"), raw_tables):
            if raw is None:
                continue
            label = f"{cell} {arc} {name}"
            rows = [[_energy(item, power, label) for item in row] if isinstance(row, list)
                    else _energy(row, power, label) for row in raw]
            check_energy_rows(label, slews, rows)
            group[name] = (np.asarray(rows) / PF).tolist()
        groups.append(group)
    return groups


# delay arcs

def measure_arc(bench, arc, slew, load):
    """Delay, slew and internal energy of each output edge at one point, s and J, from the slowest
    side state the arc allows."""
    states = arc.states or ((arc.side, arc.data),)
    found = [_measure_state(bench, replace(arc, side=dict(side), data=data, states=()), slew, load)
             for side, data in states]
    return slowest(found)


def slowest(found):
    """Per output edge, the greatest delay, slew and supply energy over the side states.

    Each table takes its own greatest value because the state with the greatest delay changes
    along the grid, and its own slew and energy would jump there (the slew by 5% for the dfrtp_1
    clear, where the clock level decides). Every state must give the same output edges. Ties keep
    the first state.
    """
    if not found:
        raise CharacteriseError("no side state to pick from")
    edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in found[0]]
    if not edges or any([edge for edge in ("rise", "fall") if f"cell_{edge}" in state] != edges for state in found):
        raise CharacteriseError(f"side states give different output edges: {[sorted(state) for state in found]}")
    picked = {}
    for edge in edges:
        try:
            state = measure.worst(found, key=lambda item: item[f"cell_{edge}"])
            transition = measure.worst([item[f"{edge}_transition"] for item in found])
            energy = measure.worst([item[f"{edge}_energy"] for item in found], key=lambda item: item["supply"])
        except measure.MeasureError as error:
            raise CharacteriseError(f"{edge} delays, slews and energies of the side states: {error}") from error
        picked.update({f"cell_{edge}": state[f"cell_{edge}"], f"{edge}_transition": transition,
                       f"{edge}_energy": energy, f"{edge}_state": found.index(state)})
    return picked


def _recipe(arc):
    if arc.timing_type == "clear":
        return recipes.flop_clear
    if arc.timing_type == "rising_edge":
        return recipes.flop_rising_edge if arc.clock else recipes.latch_rising_edge
    return recipes.combinational


def _measure_state(bench, arc, slew, load):
    thresholds = bench.thresholds
    vdd = bench.vdd
    initial, edges, stop, windows, marks = _recipe(arc)(arc, bench.info["inputs"], slew, load, thresholds)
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
        label = f"{arc.related_pin}->{arc.pin} {out_edge} at slew {slew:.4g} s, load {load:.4g} F"
        if not recipes.settled_at(window, arc.pin, out_edge, vdd):
            raise CharacteriseError(f"{bench.info['name']} {label}: output has not settled by the end of "
                                    f"its window")
        energy = _window_energy(bench, initial, edges, window, label)
        if out_edge == "rise":
            # the load's own charge is not the cell's
            energy["supply"] -= load * vdd * vdd
        table = "cell_rise" if out_edge == "rise" else "cell_fall"
        transition = "rise_transition" if out_edge == "rise" else "fall_transition"
        result[table] = t_out - t_in
        result[transition] = (t_second - t_first) / thresholds["slew_derate_from_library"]
        result[f"{out_edge}_energy"] = energy
    return result


def _output_edge(arc, related_level, index):
    if arc.timing_type == "clear":
        return "fall"
    if arc.timing_type == "rising_edge":
        return "rise" if (index == 0) != arc.inverted else "fall"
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


# points a job: small, since a job on a loaded circuit costs no parse and small jobs keep every worker busy
ARC_CHUNK = 4


def _runner(workers):
    """Jobs on the cell's long-lived workers, or on fresh processes where none are given."""
    return workers.run if workers is not None else pool.run_jobs


def _run_points(setup, arc, points, workers=None):
    jobs = [(arc_job, (setup, asdict(arc), part)) for part in _chunks(points, ARC_CHUNK)]
    found = {}
    costs = []
    for (result, stats), (_, (_, _, part)) in zip(_runner(workers)(jobs), jobs):
        costs.append(stats)
        for point, value in zip(part, result["values"]):
            found[tuple(point)] = value
    return found, costs


def bilinear(x_index, y_index, table, x, y):
    """Liberty's own lookup between grid points (clamped to the table)."""
    x_index = np.asarray(x_index, dtype=float)
    y_index = np.asarray(y_index, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (x_index.size, y_index.size):
        raise ValueError("table does not match its indices")
    for name, index in (("index_1", x_index), ("index_2", y_index)):
        _check_index(name, index)
    if not np.all(np.isfinite(table)):
        raise ValueError("table holds a value that is not finite")
    if not (x_index[0] <= x <= x_index[-1] and y_index[0] <= y <= y_index[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(x_index, x) - 1, 0), x_index.size - 2)
    j = min(max(np.searchsorted(y_index, y) - 1, 0), y_index.size - 2)
    u = (x - x_index[i]) / (x_index[i + 1] - x_index[i])
    v = (y - y_index[j]) / (y_index[j + 1] - y_index[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def _check_index(name, index):
    if index.size < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
        raise ValueError(f"{name} must hold two or more finite, rising values: {index.tolist()}")


def interpolate(index_1, index_2, table, x, y=None):
    """Liberty's lookup of a table with two indices, or of a table with index_1 alone (y None)."""
    if index_2 is not None:
        return bilinear(index_1, index_2, table, x, y)
    index_1 = np.asarray(index_1, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != index_1.shape:
        raise ValueError("table does not match its index")
    _check_index("index_1", index_1)
    if not np.all(np.isfinite(table)):
        raise ValueError("table holds a value that is not finite")
    if not index_1[0] <= x <= index_1[-1]:
        raise ValueError(f"point {x} lies outside the table")
    return float(np.interp(x, index_1, table))


def _tables(found, index_1, index_2, names):
    """{name: table} of found[(x, y)][name]; a table with index_1 alone has its points at (x, None)."""
    if index_2 is None:
        return {name: [found[(x, None)][name] for x in index_1] for name in names}
    return {name: [[found[(x, y)][name] for y in index_2] for x in index_1] for name in names}


def grid_points(index_1, index_2):
    return [(x, None) for x in index_1] if index_2 is None else [(x, y) for x in index_1 for y in index_2]


def midpoints(index_1, index_2):
    """Points halfway between neighbouring index points of each axis, on every point of the other."""
    points = [((a + b) / 2, y) for a, b in zip(index_1, index_1[1:]) for y in index_2 or [None]]
    if index_2 is not None:
        points += [(x, (a + b) / 2) for x in index_1 for a, b in zip(index_2, index_2[1:])]
    return points


def delay_names(found, names=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    """The delay and slew tables an arc's points hold; a clear has its fall tables only."""
    first = next(iter(found.values()))
    return [name for name in names if name in first]


def _misses_between(found, probes, index_1, index_2, names=None):
    """Index points to add where a probe's simulated value misses the interpolated one by more than
    REFINE_PCT and REFINE_PS, with the worst miss over the floor in % and the worst miss in s."""
    add_1, add_2 = set(), set()
    worst_pct = worst = 0.0
    tables = _tables(found, index_1, index_2, names or delay_names(found))
    for (x, y), value in probes.items():
        for name, table in tables.items():
            guess = interpolate(index_1, index_2, table, x, y)
            if not math.isfinite(value[name]):
                raise CharacteriseError(f"{name} at ({x:.4g}, {y}) is not finite")
            error = abs(guess - value[name])
            share = error / abs(value[name]) * 100 if value[name] else math.inf
            worst = max(worst, error)
            if error > REFINE_PS * 1e-12:
                worst_pct = max(worst_pct, share)
            if share > REFINE_PCT and error > REFINE_PS * 1e-12:
                if x not in index_1:
                    add_1.add(x)
                if y not in (index_2 or [None]):
                    add_2.add(y)
    return add_1, add_2, worst_pct, worst


def characterise_arc(setup, arc, slews, loads, workers=None):
    """Grid from the kit's index points, then midpoints added where interpolation would miss."""
    slews = sorted(slews)
    loads = sorted(loads)
    found, costs = _run_points(setup, arc, [(s, c) for s in slews for c in loads], workers)
    history = []
    for _round in range(REFINE_ROUNDS):
        probes_points = [p for p in midpoints(slews, loads) if p not in found]
        probed, more = _run_points(setup, arc, probes_points, workers)
        costs += more
        found.update(probed)
        probes = {p: found[p] for p in probes_points}
        add_slews, add_loads, worst, _ = _misses_between(found, probes, slews, loads)
        history.append({"probes": len(probes), "worst_pct": worst,
                        "added_slews": sorted(add_slews), "added_loads": sorted(add_loads)})
        if not add_slews and not add_loads:
            break
        slews = sorted(set(slews) | add_slews)
        loads = sorted(set(loads) | add_loads)
        missing = [(s, c) for s in slews for c in loads if (s, c) not in found]
        more_found, more = _run_points(setup, arc, missing, workers)
        costs += more
        found.update(more_found)
    else:
        raise CharacteriseError(f"{setup['cell']} {arc.related_pin}->{arc.pin}: interpolation still "
                                f"misses by {worst:.2f}% after {REFINE_ROUNDS} rounds")
    return slews, loads, found, history, costs


# constraints

def _bracket(check, clock_slew, data_slew, thresholds):
    clock_ramp = recipes.ramp_of(clock_slew, thresholds)
    data_ramp = recipes.ramp_of(data_slew, thresholds)
    if check.timing_type == "min_pulse_width":
        return 0.1 * clock_ramp + 2e-12, 3 * NS + 2 * clock_ramp
    relaxed = 1 * NS + clock_ramp + data_ramp
    return -relaxed, relaxed


def search(bench, check, level, clock_slew, data_slew, load, start=None, stored=None, bracket=SHIFTED_BRACKET):
    """Least passing value, by bisection over the whole bracket or by regula falsi about `start`.

    `start` is the nominal scenario's result for the same entry. Both ends are confirmed first,
    and every count is bounded.
    """
    recipe = recipes.RECIPES[check.rule]
    output = check.related_output_pin or bench.outputs[0]
    inputs = bench.info["inputs"]
    label = f"{check.timing_type} {check.pin}/{check.related_pin} level {level}"
    extra = {}
    if check.rule in recipes.STORING_RULES:
        if stored not in (0, 1):
            raise CharacteriseError(f"{label}: a select pin's search needs the level it stores, not {stored!r}")
        extra["stored"] = stored
        label += f" storing {stored}"

    def trial(x, relaxed):
        initial, edges, stop, windows, marks = recipe(check, inputs, x, level, clock_slew, data_slew,
                                                      load, bench.thresholds, **extra)
        summary = bench.run(initial, edges, {output: load}, stop, windows)
        return recipes.judge(check.rule, output, level, summary, marks, bench.vdd, bench.thresholds,
                             relaxed)

    tight, relaxed_end = _bracket(check, clock_slew, data_slew, bench.thresholds)
    passed, reference = trial(relaxed_end, None)
    if not passed:
        raise CharacteriseError(f"{label}: relaxed end {relaxed_end / NS:.3f} ns fails")

    if start is not None:
        def judged(x):
            passed, delay = trial(x, reference)
            return passed, pushout_margin(delay, reference)

        found = search_from(judged, start, tight, relaxed_end, label, bracket)
        return dict(found, reference_delay=reference, trials=found["trials"] + 1)

    passed, _ = trial(tight, reference)
    if passed:
        raise CharacteriseError(f"{label}: tight end {tight / NS:.3f} ns passes")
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
    return {"value": high, "fail": low, "steps": steps, "reference_delay": reference, "trials": steps + 2}


def pushout_margin(delay, reference):
    """How far a delay sits inside the pushout limit, s; None where the rule gives no delay."""
    if delay is None or reference is None:
        return None
    return (1 + recipes.PUSHOUT) * reference - delay


def search_from(trial, start, tight, relaxed, label="search", bracket=SHIFTED_BRACKET):
    """Least passing x about `start`, for trial(x) -> (passed, margin), with relaxed already passed.

    margin is positive on a pass and negative on a fail where the rule gives one, else None.
    Each end starts `bracket` from `start` and moves out by as much until it holds, at
    most SEARCH_STEPS times, then goes to the full bracket's end. Regula falsi then narrows the
    bracket to SEARCH_RESOLUTION in SEARCH_STEPS trials at most.
    """
    if not (math.isfinite(start) and tight < start < relaxed):
        raise CharacteriseError(f"{label}: start {start / NS:.4g} ns lies outside the bracket "
                                f"{tight / NS:.4g} to {relaxed / NS:.4g} ns")
    trials = 0
    low = f_low = None

    # relaxed end; a fail on the way is already the tight end
    x = min(start + bracket, relaxed)
    moves = 0
    while True:
        passed, margin = trial(x)
        trials += 1
        if passed:
            high, f_high = x, margin
            break
        if x >= relaxed:
            raise CharacteriseError(f"{label}: relaxed end {relaxed / NS:.3f} ns fails")
        low, f_low = x, margin
        x = min(x + bracket, relaxed) if moves < SEARCH_STEPS else relaxed
        moves += 1
    widened = moves

    # tight end; a pass on the way is the new relaxed end
    if low is None:
        x = max(start - bracket, tight)
        moves = 0
        while True:
            passed, margin = trial(x)
            trials += 1
            if not passed:
                low, f_low = x, margin
                break
            if x <= tight:
                raise CharacteriseError(f"{label}: tight end {tight / NS:.3f} ns passes")
            high, f_high = x, margin
            x = max(x - bracket, tight) if moves < SEARCH_STEPS else tight
            moves += 1
        widened += moves

    # Illinois variant: an end kept twice running has its margin halved. A false position that
    # took less than half the bracket off is followed by a halving, because a pushout margin is
    # flat on the passing side and steep on the failing one. A false position is taken only while
    # bisection could still reach the resolution after it, so the count holds.
    steps = 0
    kept = None
    halve = False
    while high - low > SEARCH_RESOLUTION:
        width = high - low
        needed = math.ceil(math.log2(width / SEARCH_RESOLUTION))
        if steps + needed > SEARCH_STEPS:
            raise CharacteriseError(f"{label}: {width / 1e-12:.1f} ps left after {steps} steps cannot "
                                    f"narrow to {SEARCH_RESOLUTION / 1e-12:g} ps within {SEARCH_STEPS}")
        margins = f_low is not None and f_high is not None and f_low < 0 <= f_high
        falsi = margins and not halve and steps + 1 + needed <= SEARCH_STEPS
        if falsi:
            x = high - f_high * width / (f_high - f_low)
            x = min(max(x, low + SEARCH_RESOLUTION / 4), high - SEARCH_RESOLUTION / 4)
        else:
            x = (low + high) / 2
        passed, margin = trial(x)
        trials += 1
        steps += 1
        if passed:
            high, f_high = x, margin
            if kept == "low" and f_low is not None:
                f_low /= 2
            kept = "low"
        else:
            low, f_low = x, margin
            if kept == "high" and f_high is not None:
                f_high /= 2
            kept = "high"
        halve = falsi and high - low > width / 2
    return {"value": high, "fail": low, "steps": steps, "widened": widened, "trials": trials, "start": start}


def check_job(session, setup, check, level, clock_slew, data_slew, load, start=None, stored=None,
              bracket=SHIFTED_BRACKET):
    bench = _bench(session, setup)
    return search(bench, Check(**check), level, clock_slew, data_slew, load, start, stored, bracket)


LEVELS = {"rise_constraint": 1, "fall_constraint": 0}

# the data edges of a pulse-width bench, whose table has the clock slew as its one index
PULSE_DATA_SLEW = 0.05 * NS


def search_entries(check, points):
    """Every search of a check at `points` in job order, as (table, level, stored, point).

    A point is (clock slew, data slew), with None for a pulse width's data slew. A pulse width is
    searched at both levels of the data (or of the clock, for a clear pulse) for its one table, and
    a select pin at both stored levels. The worse of each is written.
    """
    if check.timing_type == "min_pulse_width":
        return [(check.tables[0], level, None, point) for level in LEVELS.values() for point in points]
    return [(table, LEVELS[table], stored, point) for table in check.tables
            for stored in check.stores or (None,) for point in points]


def check_jobs(setup, check, points, load, starts=None, bracket=SHIFTED_BRACKET):
    """One search a job, in search_entries' order, from `starts` (s, in this order; None bisects)."""
    entries = search_entries(check, points)
    starts = starts or [None] * len(entries)
    if len(starts) != len(entries):
        raise CharacteriseError(f"{check.timing_type} {check.pin}/{check.related_pin}: {len(starts)} starts "
                                f"for {len(entries)} searches")
    return [(check_job, (setup, asdict(check), level, clock_slew,
                         PULSE_DATA_SLEW if data_slew is None else data_slew, load, start, stored, bracket))
            for (_, level, stored, (clock_slew, data_slew)), start in zip(entries, starts)]


def worst_by_point(check, points, results):
    """{point: {table: value}} from check_jobs' results, each value the worst over the levels searched."""
    entries = search_entries(check, points)
    if len(results) != len(entries):
        raise CharacteriseError(f"{check.timing_type} {check.pin}/{check.related_pin}: {len(results)} results "
                                f"for {len(entries)} searches")
    grouped = {}
    for (table, _, _, point), (result, _) in zip(entries, results):
        grouped.setdefault(point, {}).setdefault(table, []).append(result["value"])
    return {point: {table: measure.worst(values) for table, values in tables.items()}
            for point, tables in grouped.items()}


def _inside(check, point, start, thresholds):
    """`start` where it lies inside the search's full bracket, else None (a bisection)."""
    if start is None:
        return None
    clock_slew, data_slew = point
    tight, relaxed = _bracket(check, clock_slew, PULSE_DATA_SLEW if data_slew is None else data_slew, thresholds)
    return start if tight < start < relaxed else None


def _search_points(setup, checks, points, load, workers, start_of=None, bracket=SHIFTED_BRACKET):
    """Every check of a timing group at `points`: ({point: {table: value}}, job costs, search counts).

    start_of(table, point) gives the value a search starts from, `bracket` either side, or None to
    bisect the full bracket.
    """
    found = {point: {} for point in points}
    costs, counts = [], {"searches": 0, "steps": 0, "trials": 0}
    for check in checks:
        entries = search_entries(check, points)
        starts = [_inside(check, point, start_of(table, point), setup["thresholds"]) if start_of else None
                  for table, _, _, point in entries]
        results = _runner(workers)(check_jobs(setup, check, points, load, starts, bracket))
        costs += [stats for _, stats in results]
        counts["searches"] += len(results)
        counts["steps"] += sum(result["steps"] for result, _ in results)
        counts["trials"] += sum(result["trials"] for result, _ in results)
        for point, tables in worst_by_point(check, points, results).items():
            found[point].update(tables)
    return found, costs, counts


def _interpolator(found, index_1, index_2, names):
    tables = _tables(found, index_1, index_2, names)
    return lambda table, point: interpolate(index_1, index_2, tables[table], *point)


def characterise_constraint(setup, checks, index_1, index_2, load, workers=None, starts=None):
    """The tables of one constraint group on its first index points, then midpoints added where
    interpolation would miss, as the delay tables gain them.

    checks share one timing group and so one index (a clock's high and low pulse widths, or a check
    with its rise and fall tables). index_1 holds clock slews and index_2 data slews, in s (None for a
    pulse width). starts maps (table, point) of the first grid to the nominal scenario's value there,
    which its searches start from; a search anywhere else starts from the tables found so far.
    Returns index_1, index_2, {table: values}, the rounds, the job costs and the search counts.
    """
    label = f"{setup['cell']} {checks[0].timing_type} {checks[0].pin}/{checks[0].related_pin}"
    names = [table for check in checks for table in check.tables]
    index_1 = sorted(index_1)
    index_2 = None if index_2 is None else sorted(index_2)
    found, costs, counts = _search_points(setup, checks, grid_points(index_1, index_2), load, workers,
                                          (lambda table, point: starts.get((table, point))) if starts else None)
    history = []

    def more(points, start_of):
        probed, more_costs, more_counts = _search_points(setup, checks, points, load, workers, start_of,
                                                         GUESS_BRACKET)
        found.update(probed)
        costs.extend(more_costs)
        for key, value in more_counts.items():
            counts[key] += value

    for _round in range(CHECK_REFINE_ROUNDS):
        guess = _interpolator(found, index_1, index_2, names)
        probes = [point for point in midpoints(index_1, index_2) if point not in found]
        more(probes, guess)
        add_1, add_2, worst_pct, worst = _misses_between(found, {point: found[point] for point in probes},
                                                         index_1, index_2, names)
        history.append({"probes": len(probes), "worst_pct": worst_pct, "worst_ps": worst / 1e-12,
                        "added_index_1": sorted(add_1), "added_index_2": sorted(add_2)})
        if not add_1 and not add_2:
            break
        index_1 = sorted(set(index_1) | add_1)
        index_2 = None if index_2 is None else sorted(set(index_2) | add_2)
        more([point for point in grid_points(index_1, index_2) if point not in found], guess)
    else:
        raise CharacteriseError(f"{label}: interpolation still misses by {worst / 1e-12:.2f} ps after "
                                f"{CHECK_REFINE_ROUNDS} rounds")
    return index_1, index_2, _tables(found, index_1, index_2, names), history, costs, counts


def constraint_groups(cell):
    """The cell's checks grouped by timing group: pin, related pin, timing_type and related output pin."""
    groups = {}
    for check in CHECKS[cell]:
        key = (check.pin, check.related_pin, check.timing_type, check.related_output_pin)
        groups.setdefault(key, []).append(check)
    return list(groups.values())


def kit_grid(cell, checks):
    """The kit's index points of a group (ns), the same for every table it names."""
    found = []
    for check in checks:
        for table in check.tables:
            index = kitindex.index(cell, check.pin, check.related_pin, check.timing_type, table)
            if index not in found:
                found.append(index)
    if len(found) != 1:
        raise CharacteriseError(f"{cell} {checks[0].timing_type} {checks[0].pin}/{checks[0].related_pin}: the kit's "
                                f"tables of one group have different indices {found}")
    index_1, index_2 = found[0]
    if checks[0].timing_type == "min_pulse_width":
        index_2 = None
    return index_1, index_2


def nominal_grid(record, checks, kit_index):
    """Index points (ns) and starts of a group from the nominal record: {(table, point): value} in s.

    The nominal record keeps only the worse level of a pulse width or a select pin, so every level
    starts there. Its index points must hold the kit's, because they only ever gain points.
    """
    check = checks[0]
    key = (check.pin, check.related_pin, check.timing_type)
    found = [timing for timing in record["timing"]
             if (timing["pin"], timing["related_pin"], timing["timing_type"]) == key]
    label = f"nominal {record['cell']} {check.timing_type} {check.pin}/{check.related_pin}"
    if len(found) != 1:
        raise CharacteriseError(f"{label}: {len(found)} entries in the record, not one")
    timing = found[0]
    pulse = check.timing_type == "min_pulse_width"
    index = {}
    for name, kit in zip(("index_1", "index_2"), kit_index):
        theirs = timing.get(name)
        if kit is None:
            continue
        if (not isinstance(theirs, list) or len(theirs) < 2
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in theirs)
                or any(b <= a for a, b in zip(theirs, theirs[1:]))
                or not all(any(math.isclose(point, value, rel_tol=1e-9) for value in theirs) for point in kit)):
            raise CharacteriseError(f"{label}: {name} {theirs} does not hold the kit's {list(kit)}")
        index[name] = theirs
    index_1, index_2 = index["index_1"], None if pulse else index["index_2"]
    shape = (len(index_1),) if pulse else (len(index_1), len(index_2))
    points = grid_points([v * NS for v in index_1], None if pulse else [v * NS for v in index_2])
    starts = {}
    for table in [table for check in checks for table in check.tables]:
        values = np.asarray(timing.get(table, []), dtype=float)
        if values.shape != shape:
            raise CharacteriseError(f"{label}: {table} of shape {values.shape} does not fit its indices")
        if not np.all(np.isfinite(values)):
            raise CharacteriseError(f"{label}: {table} holds a value that is not finite")
        starts.update({(table, point): value * NS for point, value in zip(points, values.ravel())})
    return index_1, index_2, starts


# CI's carried constraint tables: the committed library's, held at the kit's index points to fresh
# searches within the rebuilt tolerance of signoff's [[rebuilt]] check
CARRIED_SHARE = 0.01
CARRIED_FLOOR = 0.5e-12


def committed_constraints(path, cell, groups):
    """The timing entries of `groups` from the cell's group in a library kavth wrote, in record form (ns)."""
    from kavth.cell.liberty import read_library

    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no committed library at {path} to carry {cell}'s constraint tables from")
    cells = [group for group in read_library(path).get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise CharacteriseError(f"{path} holds {len(cells)} groups of cell {cell}, not one")
    entries = []
    for checks in groups:
        check = checks[0]
        label = f"{path}: {cell} {check.timing_type} {check.pin}/{check.related_pin}"
        found = [timing for pin in cells[0].get_groups("pin") if str(pin.args[0]).strip('"') == check.pin
                 for timing in pin.get_groups("timing")
                 if str(timing["related_pin"]).strip('"') == check.related_pin
                 and str(timing["timing_type"]).strip('"') == check.timing_type]
        if len(found) != 1:
            raise CharacteriseError(f"{label}: {len(found)} timing groups, not one")
        entry = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type}
        if check.timing_type == "min_pulse_width":
            entry["related_output_pin"] = check.related_output_pin
        for table in [table for check in checks for table in check.tables]:
            groups_found = found[0].get_groups(table)
            if len(groups_found) != 1:
                raise CharacteriseError(f"{label}: {len(groups_found)} {table} tables, not one")
            values = np.asarray(groups_found[0].get_array("values"), dtype=float)
            index_1 = groups_found[0].get_array("index_1").ravel().tolist()
            index_2 = None
            if check.timing_type != "min_pulse_width":
                index_2 = groups_found[0].get_array("index_2").ravel().tolist()
            shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
            if values.size != np.prod(shape) or not np.all(np.isfinite(values)):
                raise CharacteriseError(f"{label}: {table} holds {values.size} finite values or fewer, "
                                        f"not a table of shape {shape}")
            values = values.reshape(shape)
            if entry.setdefault("index_1", index_1) != index_1 or entry.setdefault("index_2", index_2) != index_2:
                raise CharacteriseError(f"{label}: its tables have different indices")
            entry[table] = values.tolist()
        if entry["index_2"] is None:
            del entry["index_2"]
        entries.append(entry)
    return entries


def check_carried(record):
    """Each carried constraint table against the record's fresh searches at the kit's index points: a
    line for every point further apart than CARRIED_SHARE and CARRIED_FLOOR."""
    problems = []
    for search in record["searches"]:
        if "carried" not in search:
            continue
        kind, pins = search["check"].split(" ", 1)
        pin, related = pins.split("/")
        timing = [entry for entry in record["timing"]
                  if (entry["pin"], entry["related_pin"], entry["timing_type"]) == (pin, related, kind)]
        if len(timing) != 1:
            raise CharacteriseError(f"{record['cell']} {search['check']}: {len(timing)} carried entries, not one")
        index_1, index_2 = timing[0]["index_1"], timing[0].get("index_2")
        for table, values in search["kit_points"].items():
            if table not in timing[0]:
                raise CharacteriseError(f"{record['cell']} {search['check']}: no carried {table}")
            for (x, y), fresh in zip(grid_points(search["kit_index_1"], search.get("kit_index_2")),
                                     np.ravel(values)):
                carried = interpolate(index_1, index_2, timing[0][table], x, y)
                if not abs(carried - fresh) * NS <= max(CARRIED_SHARE * abs(carried) * NS, CARRIED_FLOOR):
                    where = f"{x:g} ns" + ("" if y is None else f", {y:g} ns")
                    problems.append(f"{record['cell']} {search['check']} {table} at {where}: carried "
                                    f"{carried * 1e3:.2f} ps, searched {fresh * 1e3:.2f} ps")
    return problems


# capacitance, input energy and leakage

def quiet_job(session, setup, pin, side, slews, load):
    """Charge over swing and internal energy of an input toggled with the output held still."""
    bench = _bench(session, setup)
    clock = bench.info.get("ff", {}).get("clocked_on", "")
    arc = Arc(pin=bench.outputs[0], related_pin=pin, timing_type="combinational",
              timing_sense="non_unate", side=side, start=side.get(pin, 0), clock=clock)
    values = []
    for slew in slews:
        initial, edges, stop, windows, marks = recipes.combinational(arc, bench.info["inputs"], slew, load,
                                                                     bench.thresholds)
        summary = bench.run(initial, edges, {bench.outputs[0]: load}, stop, windows)
        record = {}
        # a pin that rests high falls first
        for index, name in enumerate(("rise", "fall") if arc.start == 0 else ("fall", "rise")):
            window = summary["windows"][index]
            charge = window["charge"][f"vpin_{pin.lower()}"]
            record[f"{name}_capacitance"] = abs(charge) / bench.vdd
            label = f"pin {pin} {name} at slew {slew:.4g} s, load {load:.4g} F"
            record[f"{name}_energy"] = _window_energy(bench, initial, edges, window, label)
            node = bench.outputs[0].lower()
            record[f"{name}_output_swing"] = window["max"][node] - window["min"][node]
        values.append(record)
    return {"values": values}


def _check_output_at_rail(pin, value, vdd, levels):
    # written as a pass test so that a NaN fails
    if not (value <= 0.1 * vdd or value >= 0.9 * vdd):
        raise CharacteriseError(f"{pin} sits at {value:.3f} V in leakage state {levels}")


def _check_leakage_settled(earlier, current, levels):
    if not abs(current - earlier) <= LEAKAGE_SETTLED * abs(current) + 0.05e-12:
        raise CharacteriseError(f"leakage in state {levels} is still moving: {-earlier * 1e12:.3f} "
                                f"then {-current * 1e12:.3f} pA")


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
            _check_output_at_rail(pin, summary["final"][pin.lower()], bench.vdd, levels)
        earlier, current = (sum(window["settled"][supply] for supply in ("vvpwr", "vvpb"))
                            for window in summary["windows"])
        _check_leakage_settled(earlier, current, levels)
        values.append({"levels": levels, "outputs": outputs, "power": -current * bench.vdd})
    return {"values": values}


def _when(levels, outputs, inputs):
    names = list(inputs) + list(outputs)
    merged = dict(levels, **outputs)
    return "&".join(name if merged[name] else f"!{name}" for name in names)


def characterise(cell, scenario="tt", netlist=None, out_dir="build/char", cache_dir="build/cache",
                 executor=None, workers=None, carried=None):
    """Every table of one cell at one scenario, on workers that each load the cell's circuit once.

    With `carried` (a committed library), the constraint tables are taken from it and searched afresh
    at the kit's index points only, for check_carried.
    """
    with pool.Workers(workers=workers, executor=executor) as running:
        return _characterise(cell, scenario, netlist, out_dir, cache_dir, running, carried)


def worker_shares(cells, cores):
    """Workers for each cell when the cells run side by side: the cores split between them, one at least.

    Every worker parses the model library once for its cell (about 4 s), so three small cells on
    eight workers each would parse 24 times where 8 do.
    """
    if not cells:
        raise CharacteriseError("no cells to characterise")
    base, extra = divmod(cores, len(cells))
    return {cell: max(1, base + (index < extra)) for index, cell in enumerate(cells)}


def characterise_cells(cells, scenario="tt", out_dir="build/char", cache_dir="build/cache", carried=None):
    """Cells side by side, at most one cell a core at once, each on its own share of the workers."""
    cores = pool.cores()
    shares = worker_shares(cells, cores)
    with ThreadPoolExecutor(max_workers=min(len(cells), cores)) as threads:
        futures = [threads.submit(characterise, cell, scenario, None, out_dir, cache_dir, None, shares[cell],
                                  carried)
                   for cell in cells]
        return [future.result() for future in futures]


def _characterise(cell, scenario, netlist, out_dir, cache_dir, workers, carried=None):
    started, parent_cpu = time.time(), time.process_time()
    definition = scenario_plan.definition(scenario)
    netlist = netlist or scenario_plan.netlist(scenario, cell)
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no netlist for {cell} at {netlist}; run signoff extract first")
    setup = setup_for(cell, scenario, netlist, cache_dir, definition["corner"])
    info = setup["info"]
    record = {"cell": cell, "scenario": scenario, "netlist": str(netlist), "netlist_sha256": netlist_hash(netlist),
              "pins": {}, "timing": [],
              "internal_power": [], "leakage": [], "refinement": [], "searches": [], "jobs": []}

    # The constraint searches and the input benches are the long jobs, so they go to the workers
    # first and run while the delay arcs refine. Each constraint group refines in its own thread.
    first_slews, first_loads = kitindex.index(cell, *_any_delay(cell), "cell_rise")
    nominal = None
    if definition["form"] != "nominal" and CHECKS[cell]:
        base = scenario_plan.nominal_of(scenario)
        nominal = load_record(Path(out_dir) / base / f"{cell}.json", cell, base)
    groups = constraint_groups(cell)
    threads = ThreadPoolExecutor(max_workers=max(len(groups), 1))
    searches = []
    committed = committed_constraints(carried, cell, groups) if carried else None
    for checks in groups:
        kit = kit_grid(cell, checks)
        index_1, index_2 = kit
        starts = None
        if nominal:
            index_1, index_2, starts = nominal_grid(nominal, checks, kit)
        index_1 = [v * NS for v in index_1]
        index_2 = None if index_2 is None else [v * NS for v in index_2]
        load = first_loads[1] * PF
        if carried:
            # the kit's index points alone, each from the nominal table where there is one
            points = grid_points([v * NS for v in kit[0]], None if kit[1] is None else [v * NS for v in kit[1]])
            guess = None
            if starts:
                names = [table for check in checks for table in check.tables]
                start_grid = {}
                for (table, point), value in starts.items():
                    start_grid.setdefault(point, {})[table] = value
                guess = _interpolator(start_grid, index_1, index_2, names)
            future = threads.submit(_search_points, setup, checks, points, load, workers, guess)
        else:
            future = threads.submit(characterise_constraint, setup, checks, index_1, index_2, load, workers, starts)
        searches.append((checks, kit, future))
    slews = first_slews
    first_load = first_loads[0] * PF
    jobs = [(quiet_job, (setup, pin, QUIET_STATES[cell][pin], [s * NS for s in slews], first_load))
            for pin in info["inputs"]]
    jobs += [(leakage_job, (setup, [state])) for state in LEAKAGE[cell]]
    benches = workers.submit(jobs)

    # delay arcs
    loads_used = {}
    energies = []
    for arc in ARCS[cell]:
        slews, loads = kitindex.index(cell, arc.pin, arc.related_pin, arc.timing_type, _first_table(arc))
        slews_s, loads_f, found, history, costs = characterise_arc(
            setup, arc, [s * NS for s in slews], [c * PF for c in loads], workers)
        record["jobs"] += costs
        tables = _tables(found, slews_s, loads_f, delay_names(found) + delay_names(found, ENERGIES))
        timing = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "timing_sense": arc.timing_sense, "index_1": [s / NS for s in slews_s],
                  "index_2": [c / PF for c in loads_f]}
        for name in delay_names(found):
            timing[name] = (np.asarray(tables[name]) / NS).tolist()
        record["timing"].append(timing)
        energies.append(({"pin": arc.pin, "related_pin": arc.related_pin, "index_1": timing["index_1"],
                          "index_2": timing["index_2"]}, slews_s, *(tables.get(name) for name in ENERGIES)))
        record["refinement"].append({"arc": f"{arc.related_pin}->{arc.pin}", "rounds": history})
        loads_used[arc.pin] = _largest_load(loads_used, arc.pin, loads_f)

    # constraints
    for position, (checks, kit, future) in enumerate(searches):
        check = checks[0]
        label = f"{check.timing_type} {check.pin}/{check.related_pin}"
        if carried:
            found, costs, counts = future.result()
            names = [table for check in checks for table in check.tables]
            kit_s = [[v * NS for v in index] if index is not None else None for index in kit]
            fresh = _tables(found, *kit_s, names)
            search = dict(counts, check=label, tables=names, carried=str(carried), kit_index_1=kit[0],
                          kit_points={name: (np.asarray(values) / NS).tolist() for name, values in fresh.items()})
            if kit[1] is not None:
                search["kit_index_2"] = kit[1]
            timing = committed[position]
        else:
            index_1, index_2, tables, history, costs, counts = future.result()
            search = dict(counts, check=label, tables=list(tables), rounds=history)
            timing = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                      "index_1": [v / NS for v in index_1]}
            if index_2 is None:
                timing["related_output_pin"] = check.related_output_pin
            else:
                timing["index_2"] = [v / NS for v in index_2]
            for name, values in tables.items():
                timing[name] = (np.asarray(values) / NS).tolist()
        record["jobs"] += costs
        record["searches"].append(search)
        record["timing"].append(timing)
    threads.shutdown()

    # pins, input energy
    slews = first_slews
    results = benches.results()
    record["jobs"] += [stats for _, stats in results]
    count = len(info["inputs"])
    for pin, (result, _) in zip(info["inputs"], results[:count]):
        values = result["values"]
        # capacitance at the kit's second slew point, a sharp but realistic edge
        at = values[1]
        record["pins"][pin] = {"direction": "input",
                               "rise_capacitance": at["rise_capacitance"] / PF,
                               "fall_capacitance": at["fall_capacitance"] / PF}
        quiet = all(v["rise_output_swing"] < 0.1 * setup["corner"]["vdd"]
                    and v["fall_output_swing"] < 0.1 * setup["corner"]["vdd"] for v in values)
        if quiet:
            energies.append(({"pin": pin, "index_1": slews}, [s * NS for s in slews],
                             [v["rise_energy"] for v in values], [v["fall_energy"] for v in values]))
    for pin in info["outputs"]:
        record["pins"][pin] = {"direction": "output", "max_capacitance": loads_used[pin]}
    seen = set()
    for value in [value for result, _ in results[count:] for value in result["values"]]:
        when = _when(value["levels"], value["outputs"], info["inputs"])
        if when in seen:
            continue
        seen.add(when)
        record["leakage"].append({"when": when, "value": value["power"] * 1e9})

    # internal energy, less each window's own end-state leakage
    record["internal_power"] = internal_power(cell, energies, record["leakage"])

    record["cost"] = dict(pool.totals(record["jobs"]), wall_seconds=time.time() - started,
                          parent_cpu_seconds=time.process_time() - parent_cpu)
    out = Path(out_dir) / scenario / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, json.dumps(record, indent=1))
    return record


def load_record(path, cell, scenario):
    """A characterisation record, refused when its netlist has changed since it was made."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no characterisation of {cell} at {scenario} ({path})")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path} is not a characterisation record: {error}") from error
    for key in ("cell", "scenario", "netlist", "netlist_sha256"):
        if key not in record:
            raise CharacteriseError(f"{path} has no {key}")
    if (record["cell"], record["scenario"]) != (cell, scenario):
        raise CharacteriseError(f"{path} holds {record['cell']} at {record['scenario']}, not {cell} at {scenario}")
    netlist = Path(record["netlist"])
    if not netlist.is_file():
        raise CharacteriseError(f"{path}: its netlist {netlist} no longer exists")
    if netlist_hash(netlist) != record["netlist_sha256"]:
        raise CharacteriseError(f"{path}: netlist {netlist} has changed since the record was made; "
                                f"characterise {cell} again")
    return record


def _largest_load(loads_used, pin, loads):
    """Greatest load of an output over its arcs so far, pF (the pin's max_capacitance)."""
    loads = np.asarray(loads, dtype=float)
    if loads.size == 0 or not np.all(np.isfinite(loads) & (loads > 0)):
        raise CharacteriseError(f"{pin}: loads {loads.tolist()} are not positive numbers")
    return max(loads_used.get(pin, 0.0), float(loads.max()) / PF)


def _any_delay(cell):
    arc = ARCS[cell][0]
    return arc.pin, arc.related_pin, arc.timing_type


def _first_table(arc):
    """The kit table whose indices an arc takes: a clear has no rising output."""
    return "cell_fall" if arc.timing_type == "clear" else "cell_rise"
