"""kavth's figures at one point each against plain ngspice batch decks."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import asdict
from pathlib import Path

import pytest

from kavth.cell import characterise, kitindex, netlist, recipes
from kavth.cell.recipes import Arc
from kavth.device import shift, sweep
from kavth.spice import pool

CASES = Path(__file__).parent / "cases"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"

INVERTER = "sky130_fd_sc_hd__inv_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"

VDD = 1.8
PS = 1e-12
NS = 1e-9
FF = 1e-15

# 20-80% slew thresholds of the kit's Liberty: a slew s is a full ramp of s / 0.6
SLEW_SPAN = 0.6
MAX_STEP = 1 * PS
# a run goes a little past its last measured time, which ngspice may otherwise round off
RUN_PAST = 10 * PS

# points
CHARGE_SLEW, CHARGE_LOAD = 23 * PS, 0.5 * FF
# a slow input, so that the short-circuit energy of the falling output is well above the floor, and
# the kit's largest slew at its smallest load, where a window that closed inside the ramp would take
# short-circuit current for leakage
ENERGY_SLEW, ENERGY_LOAD = 500 * PS, 10 * FF
KIT_SLEWS, KIT_LOADS = kitindex.index(INVERTER, "Y", "A", "combinational", "cell_rise")
SLOW_SLEW, SLOW_LOAD = KIT_SLEWS[-1] * NS, KIT_LOADS[0] * 1e-12
ENERGY_POINTS = {"mid": (ENERGY_SLEW, ENERGY_LOAD), "slow": (SLOW_SLEW, SLOW_LOAD)}
CLOCK_SLEW = DATA_SLEW = 10 * PS
PULSE_DATA_SLEW = 50 * PS
LATCH_LOAD = 1.3 * FF
# the kit's second load on GCLK, where characterise takes its constraints
CLOCK_GATE_LOAD = 1.44863 * FF
RUNT_OFFSETS = [2 * PS, 5 * PS, 10 * PS, 20 * PS, 40 * PS]

INVERTER_ARC = characterise.ARCS[INVERTER][0]
INVERTER_STATES = [({"A": 0}, []), ({"A": 1}, [])]
LATCH_STATES = [({"D": 0, "GATE": 1}, [])]

MEASURED = re.compile(r"^\s*([\w()#.]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)",
                      re.MULTILINE | re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"\berror\b|failed|fatal|singular matrix|timestep too small|aborted|"
                           r"could not find|unknown (?:subckt|model|device)", re.IGNORECASE)


# kavth jobs, module level so that spawned workers can import them

def input_charge(session, setup):
    return characterise.quiet_job(session, setup, "A", {}, [CHARGE_SLEW], CHARGE_LOAD)["values"][0]


def arc_energy(session, setup):
    values = characterise.arc_job(session, setup, asdict(INVERTER_ARC), list(ENERGY_POINTS.values()))["values"]
    return dict(zip(ENERGY_POINTS, values))


def leakage(session, setup, states):
    return characterise.leakage_job(session, setup, states)["values"]


def latch_constraints(session, setup):
    bench = characterise._bench(session, setup)
    checks = {check.timing_type: check for check in characterise.CHECKS[LATCH]}
    return {
        "setup": characterise.search(bench, checks["setup_falling"], 1, CLOCK_SLEW, DATA_SLEW, LATCH_LOAD),
        "hold": characterise.search(bench, checks["hold_falling"], 1, CLOCK_SLEW, DATA_SLEW, LATCH_LOAD),
        "pulse": {level: characterise.search(bench, checks["min_pulse_width"], level, CLOCK_SLEW,
                                             PULSE_DATA_SLEW, LATCH_LOAD)
                  for level in (1, 0)},
    }


def clock_gate_setup(session, setup, offsets):
    """Setup of GATE falling before CLK rises, then kavth's own runs at points below it."""
    bench = characterise._bench(session, setup)
    check = [check for check in characterise.CHECKS[CLOCK_GATE] if check.timing_type == "setup_rising"][0]
    found = characterise.search(bench, check, 0, CLOCK_SLEW, DATA_SLEW, CLOCK_GATE_LOAD)
    points = []
    for offset in offsets:
        x = found["value"] - offset
        initial, edges, stop, windows, marks = recipes.gate_setup(
            check, bench.info["inputs"], x, 0, CLOCK_SLEW, DATA_SLEW, CLOCK_GATE_LOAD, bench.thresholds)
        summary = bench.run(initial, edges, {"GCLK": CLOCK_GATE_LOAD}, stop, windows)
        points.append({"x": x, "summary": summary, "marks": marks})
    return {"search": found, "points": points}


@pytest.fixture(scope="module")
def setups(tmp_path_factory):
    cache = tmp_path_factory.mktemp("kavth_cache")
    return {cell: characterise.setup_for(cell, "tt", EXTRACTED / f"{cell}.spice", cache)
            for cell in (INVERTER, LATCH, CLOCK_GATE)}


@pytest.fixture(scope="module")
def kavth(setups, tmp_path_factory):
    """Every kavth figure the tests compare, one circuit load per job, longest jobs first."""
    jobs = {
        "latch": (latch_constraints, (setups[LATCH],)),
        "clock_gate": (clock_gate_setup, (setups[CLOCK_GATE], RUNT_OFFSETS)),
        "energy": (arc_energy, (setups[INVERTER],)),
        "charge": (input_charge, (setups[INVERTER],)),
        "inverter_leakage": (leakage, (setups[INVERTER], INVERTER_STATES)),
        "latch_leakage": (leakage, (setups[LATCH], LATCH_STATES)),
    }
    results = pool.run_jobs(list(jobs.values()), run_root=str(tmp_path_factory.mktemp("kavth_run")))
    return {name: result for name, (result, _) in zip(jobs, results)}


# batch decks

def ramps(initial, edges):
    """PWL of straight full-swing ramps, each centred on its edge's 50% time."""
    points = [(0.0, initial * VDD)]
    level = initial
    for time, new, slew in sorted(edges):
        assert new != level, f"edge at {time:.4g} s does not change the level"
        half = ramp(slew) / 2
        assert time - half > points[-1][0], f"edge at {time:.4g} s overlaps the one before"
        points += [(time - half, level * VDD), (time + half, new * VDD)]
        level = new
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def recipe_ramps(initial, edges, pin):
    return ramps(initial[pin], [(edge.time, edge.level, edge.slew) for edge in edges if edge.pin == pin])


def expected_results(deck):
    names = re.findall(r"^\s*\.?meas\s+\w+\s+(\w+)", deck, re.MULTILINE | re.IGNORECASE)
    for line in re.findall(r"^\s*print\s+(.+)$", deck, re.MULTILINE | re.IGNORECASE):
        names += line.split()
    return names


def batch(folder, template, **fields):
    """Renders tests/cases/TEMPLATE.sp, runs `ngspice -b` on it and returns every measured value."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "no ngspice executable on PATH"
    kit_folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    shutil.copy(kit_folder / "ngspice" / "spinit", folder / ".spiceinit")
    deck = (CASES / f"{template}.sp").read_text().format(
        library=kit_folder / "combined" / "sky130.lib.spice", **fields)
    path = folder / f"{template}.sp"
    path.write_text(deck)
    run = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    (folder / f"{template}.log").write_text(output)
    assert run.returncode == 0, f"ngspice exited {run.returncode} on {template}:\n{output[-3000:]}"
    errors = [line for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    assert not errors, f"ngspice reported on {template}:\n" + "\n".join(errors[:20])
    assert "Compatibility modes selected: hs a" in output, "the kit's spinit was not read"
    values = {name.lower(): float(value) for name, value in MEASURED.findall(output)}
    missing = [name for name in expected_results(deck) if name.lower() not in values]
    assert not missing, f"{template} gave no {missing}"
    return values


def bench_lines(cell, name, inputs, output, load, waves):
    """One instance with its own sources; waves maps each input to (initial level, edges)."""
    lines = [f"v{pin}_{name} {pin}_{name} 0 {ramps(*waves[pin])}" for pin in inputs]
    nodes = " ".join(f"{pin}_{name}" for pin in inputs)
    lines += [f"x{name} {nodes} 0 0 vpb vpwr {output}_{name} {cell}",
              f"c{output}_{name} {output}_{name} 0 {load:.6g}"]
    return lines


def relative_error(ours, theirs):
    return abs(ours - theirs) / abs(theirs)


def ramp(slew):
    return slew / SLEW_SPAN


# pin capacitance

# a tenth of signoff's 1.35 factor, well inside a factor of 2
CHARGE_BOUND = 0.03


@pytest.fixture(scope="module")
def inverter_batch(setups, tmp_path_factory):
    """Input charge of inv_1, timed by kavth's recipe."""
    thresholds = setups[INVERTER]["thresholds"]
    quiet = Arc("Y", "A", "combinational", "non_unate")
    initial, edges, stop, windows, _ = recipes.combinational(quiet, ["A"], CHARGE_SLEW, CHARGE_LOAD, thresholds)
    fields = {"netlist": EXTRACTED / f"{INVERTER}.spice", "max_step": f"{MAX_STEP:.4g}",
              "stop": f"{stop + RUN_PAST:.9g}",
              "charge_a": recipe_ramps(initial, edges, "A"), "charge_load": f"{CHARGE_LOAD:.6g}"}
    for edge, (start, end) in zip(("rise", "fall"), windows):
        fields[f"charge_{edge}_start"] = f"{start:.9g}"
        fields[f"charge_{edge}_end"] = f"{end:.9g}"
    return batch(tmp_path_factory.mktemp("inverter"), "second_inverter", **fields)


def test_pin_capacitance(kavth, inverter_batch):
    values = inverter_batch
    ours = kavth["charge"]
    assert values["charge_rise"] * values["charge_fall"] < 0, "rise and fall charges share a sign"
    for edge in ("rise", "fall"):
        theirs = abs(values[f"charge_{edge}"]) / VDD
        assert relative_error(ours[f"{edge}_capacitance"], theirs) < CHARGE_BOUND, (
            f"{edge}: kavth {ours[f'{edge}_capacitance'] / FF:.4f} fF, batch {theirs / FF:.4f} fF")


# leakage

# picoampere currents at gmin 1e-15 and abstol 1e-16; the transient has held 200 us
LEAKAGE_BOUND = 0.05


def test_leakage(kavth, tmp_path):
    values = batch(tmp_path, "second_leakage", inverter=EXTRACTED / f"{INVERTER}.spice",
                   latch=EXTRACTED / f"{LATCH}.spice")

    def power(name):
        return -(values[f"i(vvpwr_{name})"] + values[f"i(vvpb_{name})"]) * VDD

    low, high = kavth["inverter_leakage"]
    [transparent] = kavth["latch_leakage"]
    assert (low["levels"], high["levels"]) == ({"A": 0}, {"A": 1})
    assert transparent["levels"] == {"D": 0, "GATE": 1}
    assert values["v(y_low)"] > 0.9 * VDD and values["v(y_high)"] < 0.1 * VDD
    assert values["v(q_open)"] < 0.1 * VDD
    for name, ours in (("low", low), ("high", high), ("open", transparent)):
        theirs = power(name)
        assert relative_error(ours["power"], theirs) < LEAKAGE_BOUND, (
            f"{name}: kavth {ours['power'] * 1e12:.4f} pW, batch {theirs * 1e12:.4f} pW")
    assert (high["power"] > low["power"]) == (power("high") > power("low")), "inverter states swapped"


# internal energy

# 3% of the energy, or 0.2 fJ where it is the small difference of two large integrals; at a 500 ps
# input the falling output's energy is about 0.9 fJ and at 1.5 ns about 1 fJ, so a factor of 2 on
# either still fails
ENERGY_BOUND = 0.03
ENERGY_FLOOR = 0.2 * FF

# The deck's own timing: full-swing ramps centred on their 50% times, each window open from its
# ramp's start until 4 ns after its end, far longer than either point needs.
DECK_LEAD = 0.5 * NS
DECK_SETTLE = 4 * NS
# what the inverter may still draw where a window closes, next to the tens of uA of its edges
DECK_SETTLED = 1e-9


def energy_timing(slew):
    """PWL of A rising then falling, and each edge's window (start, end)."""
    full = ramp(slew)
    rise = (DECK_LEAD, DECK_LEAD + full + DECK_SETTLE)
    fall = (rise[1], rise[1] + full + DECK_SETTLE)
    wave = ramps(0, [(rise[0] + full / 2, 1, slew), (fall[0] + full / 2, 0, slew)])
    return wave, {"rise": rise, "fall": fall}


@pytest.fixture(scope="module")
def energy_batch(tmp_path_factory):
    fields = {"netlist": EXTRACTED / f"{INVERTER}.spice", "max_step": f"{MAX_STEP:.4g}"}
    windows = {}
    for name, (slew, load) in ENERGY_POINTS.items():
        wave, windows[name] = energy_timing(slew)
        fields[f"{name}_a"] = wave
        fields[f"{name}_load"] = f"{load:.6g}"
        for edge, (start, end) in windows[name].items():
            fields[f"{name}_{edge}_start"] = f"{start:.9g}"
            fields[f"{name}_{edge}_end"] = f"{end:.9g}"
    fields["stop"] = f"{max(window['fall'][1] for window in windows.values()) + RUN_PAST:.9g}"
    values = batch(tmp_path_factory.mktemp("energy"), "second_energy", **fields)
    return values, windows


def test_energy_leakage_states(energy_batch):
    values, _ = energy_batch
    assert values["v(y_high)"] < 0.1 * VDD and values["v(y_low)"] > 0.9 * VDD


@pytest.mark.parametrize("point", list(ENERGY_POINTS))
def test_energy(kavth, energy_batch, point):
    values, windows = energy_batch
    _, load = ENERGY_POINTS[point]
    leakage = {name: -(values[f"i(vvpwr_{name})"] + values[f"i(vvpb_{name})"]) * VDD for name in ("high", "low")}
    states = {characterise._when(value["levels"], value["outputs"], ["A"]): value["power"]
              for value in kavth["inverter_leakage"]}
    ours = {f"{edge}_power": characterise._energy(kavth["energy"][point][f"{edge}_energy"], states, edge)
            for edge in ("rise", "fall")}

    # A rising makes Y fall and leaves A high; the load's C*V^2 comes out where Y rises
    for edge, power, state in (("rise", "fall_power", "high"), ("fall", "rise_power", "low")):
        start, end = windows[point][edge]
        assert abs(values[f"{point}_{edge}_last"]) < DECK_SETTLED, (
            f"{point} {edge}: the deck's window closes with {values[f'{point}_{edge}_last'] * 1e9:.3f} nA flowing")
        supply = -VDD * (values[f"{point}_{edge}_vpwr"] + values[f"{point}_{edge}_vpb"])
        theirs = supply - leakage[state] * (end - start)
        if power == "rise_power":
            theirs -= load * VDD * VDD
        bound = max(ENERGY_BOUND * abs(theirs), ENERGY_FLOOR)
        assert abs(ours[power] - theirs) < bound, (
            f"{point} {power}: kavth {ours[power] / FF:.4f} fJ, batch {theirs / FF:.4f} fJ")


# latch setup, hold and pulse width

# one step past the found value, twice kavth's 0.5 ps search resolution
PAST = 1 * PS
# well inside the failing side, as a share of the value
INSIDE = 0.3
# a hold value near zero still steps this far in
HOLD_INSIDE = 20 * PS
PULSE_INSIDE = 0.7
# the delay growth kavth's setup and pulse rules allow
PUSHOUT = 0.10
# the glitch and settle margin of kavth's rules, a tenth of the supply
RAIL = 0.1 * VDD

CLOSE = 1.5 * NS
OPEN = 1.2 * NS
SETTLE = 1 * NS


# Each bench below returns (name, deck lines, start, end): start is the D edge for setup, the
# GATE opening for a pulse, and where Q's watch begins for hold.

def setup_bench(name, x):
    """D rises x before GATE falls and goes back well after."""
    data = CLOSE - x
    back = CLOSE + max(-x, 0) + ramp(DATA_SLEW) + SETTLE
    waves = {"d": (0, [(data, 1, DATA_SLEW), (back, 0, DATA_SLEW)]), "gate": (1, [(CLOSE, 0, CLOCK_SLEW)])}
    return name, bench_lines(LATCH, name, ["d", "gate"], "q", LATCH_LOAD, waves), data, back + SETTLE


def hold_bench(name, x):
    """D rises x after GATE falls and stays."""
    waves = {"d": (0, [(CLOSE + x, 1, DATA_SLEW)]), "gate": (1, [(CLOSE, 0, CLOCK_SLEW)])}
    start = min(CLOSE, CLOSE + x) - 0.1 * NS
    end = CLOSE + max(x, 0) + 2 * SETTLE
    return name, bench_lines(LATCH, name, ["d", "gate"], "q", LATCH_LOAD, waves), start, end


def pulse_bench(name, width, level):
    """D moves to `level` with GATE closed, then GATE opens for `width`."""
    shut = OPEN + width
    waves = {"d": (1 - level, [(0.6 * NS, level, PULSE_DATA_SLEW), (shut + SETTLE, 1 - level, PULSE_DATA_SLEW)]),
             "gate": (1, [(0.3 * NS, 0, CLOCK_SLEW), (OPEN, 1, CLOCK_SLEW), (shut, 0, CLOCK_SLEW)])}
    return name, bench_lines(LATCH, name, ["d", "gate"], "q", LATCH_LOAD, waves), OPEN, shut + 2 * SETTLE


@pytest.fixture(scope="module")
def latch_batch(kavth, tmp_path_factory):
    found = kavth["latch"]
    setup, hold = found["setup"]["value"], found["hold"]["value"]
    widths = {level: found["pulse"][level]["value"] for level in (1, 0)}
    width = max(widths.values())
    limiting = max(widths, key=widths.get)
    relaxed_setup = 1 * NS + ramp(CLOCK_SLEW) + ramp(DATA_SLEW)
    relaxed_width = 3 * NS + 2 * ramp(CLOCK_SLEW)

    made = [setup_bench("setup_relaxed", relaxed_setup),
            setup_bench("setup_pass", setup + PAST),
            setup_bench("setup_fail", setup - INSIDE * abs(setup)),
            hold_bench("hold_pass", hold + PAST),
            hold_bench("hold_fail", min(hold - INSIDE * abs(hold), hold - HOLD_INSIDE))]
    for level in (1, 0):
        made += [pulse_bench(f"pulse{level}_relaxed", relaxed_width, level),
                 pulse_bench(f"pulse{level}_pass", width + PAST, level)]
    made.append(pulse_bench("pulse_fail", PULSE_INSIDE * width, limiting))
    benches = [line for _, lines, _, _ in made for line in lines]
    starts = {name: start for name, _, start, _ in made}
    stop = max(end for _, _, _, end in made)

    def arrival(name, level):
        edge = "rise" if level else "fall"
        return f"meas tran {name}_arrival when v(q_{name})={VDD / 2} {edge}=1 td={starts[name] - 0.5 * NS:.9g}"

    def at_limit(name, relaxed):
        delay = f"({relaxed}_arrival - {starts[relaxed]:.9g})"
        return [f"let {name}_limit = {starts[name]:.9g} + {1 + PUSHOUT} * {delay}",
                f"meas tran {name}_at_limit find v(q_{name}) at=$&{name}_limit"]

    # arrivals, Q at the pushout limit, Q's peak and Q at the end
    measures = [arrival("setup_relaxed", 1), arrival("setup_pass", 1)] + at_limit("setup_fail", "setup_relaxed")
    measures += [f"meas tran {name}_max max v(q_{name}) from={starts[name]:.9g} to={stop:.9g}"
                 for name in ("hold_pass", "hold_fail")]
    for level in (1, 0):
        measures += [arrival(f"pulse{level}_relaxed", level), arrival(f"pulse{level}_pass", level)]
    measures += at_limit("pulse_fail", f"pulse{limiting}_relaxed")
    measures += [f"meas tran {name}_end find v(q_{name}) at={stop:.9g}" for name in starts]

    values = batch(tmp_path_factory.mktemp("latch"), "second_latch", netlist=EXTRACTED / f"{LATCH}.spice",
                   benches="\n".join(benches), measures="\n".join(measures), stop=f"{stop + RUN_PAST:.9g}",
                   max_step=f"{MAX_STEP:.4g}")
    delays = {name: values[f"{name}_arrival"] - starts[name] for name in starts if f"{name}_arrival" in values}
    return {"values": values, "delays": delays, "limiting": limiting}


def settled(value, level):
    return value > VDD - RAIL if level else value < RAIL


def test_latch_setup(latch_batch):
    values, delays = latch_batch["values"], latch_batch["delays"]
    assert settled(values["setup_relaxed_end"], 1)
    assert settled(values["setup_pass_end"], 1), "Q lost the new level with D early by S + 1 ps"
    assert delays["setup_pass"] <= (1 + PUSHOUT) * delays["setup_relaxed"], (
        f"D->Q {delays['setup_pass'] / PS:.1f} ps against relaxed {delays['setup_relaxed'] / PS:.1f} ps")
    kept = settled(values["setup_fail_end"], 1)
    in_time = values["setup_fail_at_limit"] > VDD / 2
    assert not (kept and in_time), "Q took D in time with D late by 0.3 S"


def test_latch_hold(latch_batch):
    values = latch_batch["values"]
    assert values["hold_pass_max"] < RAIL and settled(values["hold_pass_end"], 0), (
        f"Q reached {values['hold_pass_max']:.3f} V with D changing at H + 1 ps")
    assert values["hold_fail_max"] > RAIL, f"Q stayed at {values['hold_fail_max']:.3f} V inside the hold window"


def test_latch_pulse_width(latch_batch):
    values, delays, limiting = latch_batch["values"], latch_batch["delays"], latch_batch["limiting"]
    for level in (1, 0):
        name = f"pulse{level}_pass"
        assert settled(values[f"pulse{level}_relaxed_end"], level)
        assert settled(values[f"{name}_end"], level), f"a W + 1 ps pulse did not capture D = {level}"
        assert delays[name] <= (1 + PUSHOUT) * delays[f"pulse{level}_relaxed"], (
            f"D = {level}: GATE->Q {delays[name] / PS:.1f} ps against relaxed "
            f"{delays[f'pulse{level}_relaxed'] / PS:.1f} ps")
    # Q's mid crossing by the limit, in the direction of the captured level
    reached = values["pulse_fail_at_limit"] > VDD / 2 if limiting else values["pulse_fail_at_limit"] < VDD / 2
    assert not (settled(values["pulse_fail_end"], limiting) and reached), (
        f"a 0.7 W pulse captured D = {limiting}")


# the clock gate's runt rule

def low_when_clock_falls(summary, marks):
    """A rule on GCLK's final value alone: low at the end of the run and when CLK falls."""
    level = f"{0.1 * VDD:.6g}"
    crossings = summary["crossings"]["gclk"]
    rises = [t for t in crossings[f"rise@{level}"] if t < marks["clock_fall"]]
    falls = [t for t in crossings[f"fall@{level}"] if t < marks["clock_fall"]]
    return len(rises) == len(falls) and summary["final"]["gclk"] < 0.1 * VDD


def test_clock_gate_runt(kavth, setups, tmp_path):
    found = kavth["clock_gate"]
    setup = found["search"]["value"]
    rise = 1 * NS
    fall = rise + 1.2 * NS
    stop = fall + SETTLE
    benches, measures = [], []
    for index, offset in enumerate(RUNT_OFFSETS):
        name = f"early{index}"
        waves = {"clk": (0, [(rise, 1, CLOCK_SLEW), (fall, 0, CLOCK_SLEW)]),
                 "gate": (1, [(rise - (setup - offset), 0, DATA_SLEW), (rise + 0.6 * NS, 1, DATA_SLEW)])}
        benches += bench_lines(CLOCK_GATE, name, ["clk", "gate"], "gclk", CLOCK_GATE_LOAD, waves)
        measures += [f".meas tran {name}_max max v(gclk_{name}) from={rise - 0.5 * NS:.9g} to={fall:.9g}",
                     f".meas tran {name}_cycle_end find v(gclk_{name}) at={fall - ramp(CLOCK_SLEW):.9g}",
                     f".meas tran {name}_end find v(gclk_{name}) at={stop:.9g}"]
    values = batch(tmp_path, "second_clock_gate", netlist=EXTRACTED / f"{CLOCK_GATE}.spice",
                   benches="\n".join(benches), measures="\n".join(measures), stop=f"{stop + RUN_PAST:.9g}",
                   max_step=f"{MAX_STEP:.4g}")

    scanned = [(offset, *(values[f"early{index}_{what}"] for what in ("max", "cycle_end", "end")))
               for index, offset in enumerate(RUNT_OFFSETS)]
    runts = [index for index, (_, top, cycle_end, end) in enumerate(scanned)
             if top > RAIL and cycle_end < RAIL and end < RAIL]
    if not runts:
        pytest.fail(f"no GCLK runt from S - {RUNT_OFFSETS[0] / PS:.0f} ps to S - {RUNT_OFFSETS[-1] / PS:.0f} ps, "
                    f"S = {setup / PS:.2f} ps: "
                    + ", ".join(f"S - {o / PS:.0f} ps peaks {top:.3f} V, ends {c:.3f} V"
                                for o, top, c, _ in scanned))
    point = found["points"][runts[0]]
    assert math.isclose(point["x"], setup - RUNT_OFFSETS[runts[0]])
    passed, _ = recipes.judge("gate_setup", "GCLK", 0, point["summary"], point["marks"], VDD,
                              setups[CLOCK_GATE]["thresholds"])
    assert not passed, f"kavth's judge passed a runt at S - {RUNT_OFFSETS[runts[0]] / PS:.0f} ps"
    assert low_when_clock_falls(point["summary"], point["marks"]), "a final-value rule would fail it too"


# shift mechanisms

# both sides interpolate the same 1 mV samples, so they agree far inside this
SHIFT_AGREEMENT = 0.2e-3
SHIFT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
SHIFT_L, SHIFT_W, SHIFT_VDS, SHIFT_MV = 0.35, 1.0, 0.05, 30.0


def shift_mechanisms(session, plan, cache, root):
    return shift.compare_job(session, SHIFT_MODEL, SHIFT_L, SHIFT_W, SHIFT_VDS, SHIFT_MV, plan, cache, root)


def test_shift_mechanisms(tmp_path):
    """kavth's delvto comparison on the PMOS flavour where the two mechanisms differ most."""
    plan = sweep.load_plan()
    ours, _ = pool.run_jobs([(shift_mechanisms, (plan, str(tmp_path / "cache"), str(tmp_path)))],
                            run_root=str(tmp_path / "run"))[0]

    # PMOS: source at 0, so the gate, drain and currents are negative
    current = 0.1e-6 * SHIFT_W / SHIFT_L
    theirs = batch(tmp_path, "second_shift", model=SHIFT_MODEL, w=SHIFT_W, l=SHIFT_L, vds=-SHIFT_VDS,
                   stop=-1.8, step=-0.001, current=f"{current:.6g}",
                   source=f"{shift.gate_source_value(SHIFT_MODEL, SHIFT_MV):.6g}",
                   delvto_change=f"{-SHIFT_MV / 1000:.6g}")
    assert ours["kit_delvto"] == pytest.approx(theirs["kit"], abs=1e-9)
    for name in ("nominal", "by_source", "by_delvto"):
        assert ours[name] == pytest.approx(abs(theirs[name]), abs=SHIFT_AGREEMENT), name
    by_source = (ours["by_source"] - ours["nominal"]) * 1000
    by_delvto = (ours["by_delvto"] - ours["nominal"]) * 1000
    assert by_source == pytest.approx(SHIFT_MV, abs=0.5)
    assert 0 < by_delvto < SHIFT_MV, f"delvto moved the threshold by {by_delvto:.2f} mV"


# flops: recovery, removal, DE setup, SCE setup and the Q_N delay

RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_4"
BOTH_FLOP = "sky130_fd_sc_hd__dfxbp_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
FLOP_LOAD = 1.32 * FF
# a CLK to Q_N point off the kit's grid, where its rise and fall differ by far more than the bound
QN_SLEW, QN_LOAD = 80 * PS, 12 * FF
# both sides run the same netlist and models, so the delays differ only by time step
QN_BOUND = 0.02
QN_FLOOR = 1 * PS


def flop_checks(cell):
    return {(check.pin, check.timing_type): check for check in characterise.CHECKS[cell]}


def flop_constraints(session, setups):
    """kavth's searches at one point: recovery and removal of dfrtp_1, DE falling and SCE rising setup
    at both stored levels, and the CLK to Q_N delay of dfxbp_1."""
    found = {}
    bench = characterise._bench(session, setups[RESET_FLOP])
    for kind in ("recovery_rising", "removal_rising"):
        found[kind] = characterise.search(bench, flop_checks(RESET_FLOP)[("RESET_B", kind)], 1, CLOCK_SLEW,
                                          DATA_SLEW, FLOP_LOAD)
    bench = characterise._bench(session, setups[ENABLE_FLOP])
    check = flop_checks(ENABLE_FLOP)[("DE", "setup_rising")]
    found["de_setup"] = {stored: characterise.search(bench, check, 0, CLOCK_SLEW, DATA_SLEW, FLOP_LOAD,
                                                     stored=stored) for stored in (1, 0)}
    bench = characterise._bench(session, setups[SCAN_FLOP])
    check = flop_checks(SCAN_FLOP)[("SCE", "setup_rising")]
    found["sce_setup"] = {stored: characterise.search(bench, check, 1, CLOCK_SLEW, DATA_SLEW, FLOP_LOAD,
                                                      stored=stored) for stored in (1, 0)}
    bench = characterise._bench(session, setups[BOTH_FLOP])
    found["q_n"] = characterise.measure_arc(bench, characterise.ARCS[BOTH_FLOP][1], QN_SLEW, QN_LOAD)
    return found


@pytest.fixture(scope="module")
def flop_kavth(tmp_path_factory):
    cache = tmp_path_factory.mktemp("flop_cache")
    setups = {cell: characterise.setup_for(cell, "tt", EXTRACTED / f"{cell}.spice", cache)
              for cell in (RESET_FLOP, SCAN_FLOP, BOTH_FLOP, ENABLE_FLOP)}
    [(found, _)] = pool.run_jobs([(flop_constraints, (setups,))],
                                 run_root=str(tmp_path_factory.mktemp("flop_run")))
    return found


# The deck's own timing: a clock pulse at 0.5 ns stores the prior value, the inputs move at 2 ns, and the
# constrained clock edge is at 4 ns.
PRIME = 0.5 * NS
MOVE = 2 * NS
EDGE = 4 * NS
FLOP_END = EDGE + 3 * NS
RELAXED = 1 * NS
FLOP_PORTS = {RESET_FLOP: (["clk", "d", "reset_b"], ["q"]), SCAN_FLOP: (["clk", "d", "scd", "sce"], ["q"]),
              BOTH_FLOP: (["clk", "d"], ["q", "q_n"]), ENABLE_FLOP: (["clk", "d", "de"], ["q"])}


def flop_lines(cell, name, waves, load=FLOP_LOAD, loaded="q"):
    """One instance with its own sources; waves maps each input to (initial level, edges)."""
    inputs, outputs = FLOP_PORTS[cell]
    lines = [f"v{pin}_{name} {pin}_{name} 0 {ramps(*waves[pin])}" for pin in inputs]
    nodes = " ".join(f"{pin}_{name}" for pin in inputs)
    outs = " ".join(f"{pin}_{name}" for pin in outputs)
    lines.append(f"x{name} {nodes} 0 0 vpb vpwr {outs} {cell}")
    lines += [f"c{pin}_{name} {pin}_{name} 0 {load if pin == loaded else 1 * FF:.6g}" for pin in outputs]
    return lines


def primed_clock(*edges):
    """CLK: the storing pulse, then the given (time, level) edges."""
    return (0, [(PRIME, 1, CLOCK_SLEW), (PRIME + 0.5 * NS, 0, CLOCK_SLEW)]
            + [(time, level, CLOCK_SLEW) for time, level in edges])


def step(level, time=None, slew=DATA_SLEW):
    """An input that starts at `level` and moves once, at `time`, or never."""
    return (level, [] if time is None else [(time, 1 - level, slew)])


def fail_offset(value):
    """How far inside a constraint the failing bench sits: 0.3 of it, and at least 20 ps."""
    return max(INSIDE * abs(value), 20 * PS)


@pytest.fixture(scope="module")
def flop_batch(flop_kavth, tmp_path_factory):
    found = flop_kavth
    recovery = found["recovery_rising"]["value"]
    removal = found["removal_rising"]["value"]
    de = {stored: result["value"] for stored, result in found["de_setup"].items()}
    sce = {stored: result["value"] for stored, result in found["sce_setup"].items()}
    de_limit, sce_limit = max(de, key=de.get), max(sce, key=sce.get)
    benches, watch = [], {}

    # recovery and removal: D = 1, RESET_B low from the start and released around the edge
    for name, release in (("recovery_relaxed", EDGE - RELAXED), ("recovery_pass", EDGE - recovery - PAST),
                          ("recovery_fail", EDGE - recovery + fail_offset(recovery)),
                          ("removal_pass", EDGE + removal + PAST),
                          ("removal_fail", EDGE + removal - fail_offset(removal))):
        waves = {"clk": (0, [(EDGE, 1, CLOCK_SLEW)]), "d": step(1), "reset_b": step(0, release)}
        benches += flop_lines(RESET_FLOP, name, waves)
        watch[name] = 0.5 * NS

    # DE falls before the edge: the flop must keep the stored level while D carries the other
    for stored in (1, 0):
        for name, x in ((f"de{stored}_pass", de[stored] + PAST),):
            waves = {"clk": primed_clock((EDGE, 1)), "d": step(stored, MOVE), "de": step(1, EDGE - x)}
            benches += flop_lines(ENABLE_FLOP, name, waves)
            watch[name] = MOVE - 0.5 * NS
    waves = {"clk": primed_clock((EDGE, 1)), "d": step(de_limit, MOVE),
             "de": step(1, EDGE - de[de_limit] + fail_offset(de[de_limit]))}
    benches += flop_lines(ENABLE_FLOP, "de_fail", waves)
    watch["de_fail"] = MOVE - 0.5 * NS

    # SCE rises before the edge: SCD carries the stored level, D and the prior value the other
    def scan(name, stored, x):
        waves = {"clk": primed_clock((EDGE, 1)), "d": step(1 - stored), "scd": step(1 - stored, MOVE),
                 "sce": step(0, EDGE - x)}
        watch[name] = EDGE
        return flop_lines(SCAN_FLOP, name, waves)

    for stored in (1, 0):
        benches += scan(f"sce{stored}_relaxed", stored, RELAXED) + scan(f"sce{stored}_pass", stored, sce[stored] + PAST)
    benches += scan("sce_fail", sce_limit, sce[sce_limit] - fail_offset(sce[sce_limit]))

    # CLK to Q_N: D rises for the first edge and falls for the second
    second = EDGE + 2 * NS
    waves = {"clk": primed_clock((EDGE, 1), (EDGE + 1 * NS, 0), (second, 1)),
             "d": (0, [(MOVE, 1, DATA_SLEW), (EDGE + 1.5 * NS, 0, DATA_SLEW)])}
    waves["clk"] = (0, [(t, lvl, QN_SLEW if t in (EDGE, second) else s) for t, lvl, s in waves["clk"][1]])
    benches += flop_lines(BOTH_FLOP, "qn", waves, load=QN_LOAD, loaded="q_n")

    stop = FLOP_END + 2 * NS

    def arrival(name, level, after):
        edge = "rise" if level else "fall"
        return f"meas tran {name}_arrival when v(q_{name})={VDD / 2} {edge}=1 td={after:.9g}"

    measures = [arrival("recovery_relaxed", 1, EDGE - 0.5 * NS), arrival("recovery_pass", 1, EDGE - 0.5 * NS),
                "let recovery_limit = {:.9g} + {} * (recovery_relaxed_arrival - {:.9g})".format(EDGE, 1 + PUSHOUT, EDGE),
                "meas tran recovery_fail_at_limit find v(q_recovery_fail) at=$&recovery_limit"]
    for stored in (1, 0):
        for kind in ("relaxed", "pass"):
            measures.append(arrival(f"sce{stored}_{kind}", stored, EDGE - 0.5 * NS))
    measures += [f"let sce_limit = {EDGE:.9g} + {1 + PUSHOUT} * (sce{sce_limit}_relaxed_arrival - {EDGE:.9g})",
                 "meas tran sce_fail_at_limit find v(q_sce_fail) at=$&sce_limit"]
    for name in watch:
        measures += [f"meas tran {name}_max max v(q_{name}) from={watch[name]:.9g} to={stop:.9g}",
                     f"meas tran {name}_min min v(q_{name}) from={watch[name]:.9g} to={stop:.9g}",
                     f"meas tran {name}_end find v(q_{name}) at={stop:.9g}"]
    measures += [f"meas tran qn_clk_rise when v(clk_qn)={VDD / 2} rise=2",
                 f"meas tran qn_fall when v(q_n_qn)={VDD / 2} fall=1 td={EDGE - 0.5 * NS:.9g}",
                 f"meas tran qn_clk_second when v(clk_qn)={VDD / 2} rise=3",
                 f"meas tran qn_rise when v(q_n_qn)={VDD / 2} rise=1 td={second - 0.5 * NS:.9g}"]
    netlists = "\n".join(f".include {EXTRACTED / f'{cell}.spice'}"
                         for cell in (RESET_FLOP, SCAN_FLOP, BOTH_FLOP, ENABLE_FLOP))
    values = batch(tmp_path_factory.mktemp("flops"), "second_flops", netlists=netlists,
                   benches="\n".join(benches), measures="\n".join(measures), stop=f"{stop + RUN_PAST:.9g}",
                   max_step=f"{MAX_STEP:.4g}")
    return {"values": values, "limits": {"de": de_limit, "sce": sce_limit}}


def test_recovery(flop_batch):
    values = flop_batch["values"]
    relaxed = values["recovery_relaxed_arrival"] - EDGE
    assert settled(values["recovery_relaxed_end"], 1)
    assert settled(values["recovery_pass_end"], 1), "Q did not capture D with RESET_B released at R + 1 ps"
    assert values["recovery_pass_arrival"] - EDGE <= (1 + PUSHOUT) * relaxed, (
        f"CLK->Q {(values['recovery_pass_arrival'] - EDGE) / PS:.1f} ps against relaxed {relaxed / PS:.1f} ps")
    in_time = values["recovery_fail_at_limit"] > VDD / 2
    assert not (settled(values["recovery_fail_end"], 1) and in_time), "Q captured D in time inside the recovery"


def test_removal(flop_batch):
    values = flop_batch["values"]
    assert values["removal_pass_max"] < RAIL and settled(values["removal_pass_end"], 0), (
        f"Q reached {values['removal_pass_max']:.3f} V with RESET_B released at M + 1 ps")
    assert values["removal_fail_max"] > RAIL, (
        f"Q stayed at {values['removal_fail_max']:.3f} V with RESET_B released inside the removal")


def test_enable_setup_keeps_the_stored_level(flop_batch):
    values, limit = flop_batch["values"], flop_batch["limits"]["de"]
    for stored in (1, 0):
        name = f"de{stored}_pass"
        inside = values[f"{name}_min"] > VDD - RAIL if stored else values[f"{name}_max"] < RAIL
        assert inside, f"DE falling at S + 1 ps let Q leave {stored}: {values[f'{name}_min']:.3f} to {values[f'{name}_max']:.3f} V"
    moved = values["de_fail_min"] < VDD - RAIL if limit else values["de_fail_max"] > RAIL
    assert moved, f"Q kept {limit} with DE falling inside the setup"


# Listed miss: with SCE rising 1 ps before kavth's setup (146.6 ps at 10 ps slews, 1.32 fF), the batch
# deck's CLK to Q is 338.6 ps against 1.1 x 307.7 = 338.5 ps. Near the limit the delay grows by 1 ps for
# each ps of setup, and the deck's delay there is 1.0 to 1.3 ps above kavth's own at the same setup.
@pytest.mark.xfail(strict=True, reason="pending arc:sky130_fd_sc_hd__sdfxtp_4/tt/CLK->SCE/setup_rising: the deck's delay 1 ps inside the SCE setup is 0.1 ps past the pushout limit")
def test_scan_enable_setup(flop_batch):
    values, limit = flop_batch["values"], flop_batch["limits"]["sce"]
    for stored in (1, 0):
        relaxed = values[f"sce{stored}_relaxed_arrival"] - EDGE
        delay = values[f"sce{stored}_pass_arrival"] - EDGE
        assert settled(values[f"sce{stored}_pass_end"], stored), f"Q did not take SCD = {stored} at S + 1 ps"
        assert delay <= (1 + PUSHOUT) * relaxed, (
            f"SCD = {stored}: CLK->Q {delay / PS:.1f} ps against relaxed {relaxed / PS:.1f} ps")
    reached = values["sce_fail_at_limit"] > VDD / 2 if limit else values["sce_fail_at_limit"] < VDD / 2
    assert not (settled(values["sce_fail_end"], limit) and reached), f"Q took SCD = {limit} in time inside the setup"


def test_q_n_delay(flop_kavth, flop_batch):
    values, ours = flop_batch["values"], flop_kavth["q_n"]
    theirs = {"cell_fall": values["qn_fall"] - values["qn_clk_rise"],
              "cell_rise": values["qn_rise"] - values["qn_clk_second"]}
    assert abs(theirs["cell_rise"] - theirs["cell_fall"]) > 4 * max(QN_BOUND * theirs["cell_fall"], QN_FLOOR), (
        "the point does not tell the edges apart")
    for name, value in theirs.items():
        assert abs(ours[name] - value) <= max(QN_BOUND * value, QN_FLOOR), (
            f"{name}: kavth {ours[name] / PS:.2f} ps, batch {value / PS:.2f} ps")


# leakage through the shifted netlist's gate current sources

AND2 = "sky130_fd_sc_hd__and2_1"
AND2_STATES = [({"A": 0, "B": 0}, []), ({"A": 1, "B": 1}, [])]


def series_sources(source, target, shift_v):
    """`source` with each gate behind a series voltage source of the shift, coded here and not by
    kavth.cell.netlist: an NMOS gate sits `shift_v` below its net and a PMOS gate `shift_v` above."""
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            inner = f"{words[2]}__series_{words[0]}"
            offset = -shift_v if "nfet" in words[5] else shift_v
            lines += [" ".join([words[0], words[1], inner, *words[3:]]), f"Vseries_{words[0]} {inner} {words[2]} {offset}"]
        else:
            lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def test_shifted_leakage_against_series_sources(tmp_path):
    written = netlist.write_shifted(EXTRACTED / f"{AND2}.spice", tmp_path / "and2_norton.sp", 30.0, 30.0)
    setup = characterise.setup_for(AND2, "tt_dvth_p30", written, tmp_path / "cache")
    [(ours, _)] = pool.run_jobs([(leakage, (setup, AND2_STATES))], run_root=str(tmp_path / "run"))
    plain = characterise.setup_for(AND2, "tt", EXTRACTED / f"{AND2}.spice", tmp_path / "cache")
    [(unshifted, _)] = pool.run_jobs([(leakage, (plain, AND2_STATES))], run_root=str(tmp_path / "run0"))
    values = batch(tmp_path, "second_shifted_leakage",
                   shifted=series_sources(EXTRACTED / f"{AND2}.spice", tmp_path / "and2_series.sp", 0.030))
    for name, found, before in zip(("low", "high"), ours, unshifted):
        theirs = -(values[f"i(vvpwr_{name})"] + values[f"i(vvpb_{name})"]) * VDD
        assert relative_error(found["power"], theirs) < LEAKAGE_BOUND, (
            f"{name}: kavth {found['power'] * 1e12:.4f} pW, series sources {theirs * 1e12:.4f} pW")
        # The shift is applied: leakage moves by far more than the bound. It rises, because a gate
        # offset also raises the gate-drain voltage that drives the off devices' GIDL.
        assert relative_error(theirs, before["power"]) > 2 * LEAKAGE_BOUND, (
            f"{name}: shifted {theirs * 1e12:.4f} pW against unshifted {before['power'] * 1e12:.4f} pW")
