"""Stimulus and pass rules for each kind of arc, constraint and pulse of the cells we characterise.

Times are in seconds here and every recipe returns (initial levels, edges, stop, windows, marks),
where marks name the times the judge needs.
"""

from dataclasses import dataclass, field

from kavth.cell import measure
from kavth.cell.bench import Edge, cross

NS = 1e-9
PF = 1e-12

# a run must settle within this after each edge
SETTLE_BASE = 0.6 * NS
SETTLE_PER_FARAD = 6e4

# An energy window stays open this long after its input ramp has ended, because the latches keep
# drawing supply current well after the ramp. The load term covers the output's own tail.
ENERGY_HOLD = 1.5 * NS
ENERGY_HOLD_PER_FARAD = 6e4
# A flop's input windows stay open longer, because a node that an input edge leaves to settle
# through a device in subthreshold draws a current that falls only as 1/t.
FLOP_INPUT_HOLD = 6 * NS

# shape of the edges that are not under test
QUIET_SLEW = 0.05 * NS

# glitch bound where the right answer is no output transition, as a share of the supply
RAIL_MARGIN = 0.1

# violation_delay_degrade: a constrained point passes while its output delay grows by at most this
PUSHOUT = 0.10


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    side: dict = field(default_factory=dict)   # held levels of the other inputs
    start: int = 0                             # related pin's level at t = 0
    data: str = ""                             # data pin of an edge arc
    clock: str = ""                            # a flop's clock, which stores a known state first
    inverted: bool = False                     # the output takes the opposite of the data (Q_N)
    # Side states the arc allows, each (side levels, data pin); the slowest at each point is written
    states: tuple = ()


@dataclass
class Check:
    """A setup, hold or pulse width search: `rule` names the recipe below."""
    pin: str
    related_pin: str
    timing_type: str
    rule: str
    tables: tuple = ("rise_constraint", "fall_constraint")
    related_output_pin: str = ""
    side: dict = field(default_factory=dict)   # held levels of the other inputs
    # pins that carry the value a flop stores before the constrained cycle
    data: tuple = ()
    # a select pin's level to the input it passes at the clock edge ("" keeps the stored value)
    selects: dict = field(default_factory=dict)
    # stored levels searched at every entry, the worse of them written
    stores: tuple = ()
    clock: str = ""                            # a flop's clock where the related pin is another


def settle(load, ramp):
    return SETTLE_BASE + ramp + SETTLE_PER_FARAD * load


def ramp_of(slew, thresholds):
    return max(measure.ramp_duration(slew, thresholds, "rise"), measure.ramp_duration(slew, thresholds, "fall"))


def ramp_lead(level, slew, thresholds):
    """Time from the start of an input ramp to its threshold crossing, and the whole ramp, s.

    This is where bench.pwl places the ramp of an edge to `level`.
    """
    direction = "rise" if level else "fall"
    duration = measure.ramp_duration(slew, thresholds, direction)
    share = thresholds[f"input_threshold_pct_{direction}"] / 100
    return (share if level else 1 - share) * duration, duration


def energy_hold(load, hold=ENERGY_HOLD):
    return hold + ENERGY_HOLD_PER_FARAD * load


def energy_window(start, level, slew, load, thresholds, hold=ENERGY_HOLD):
    """Edge to `level` whose ramp starts at `start`, and its energy window (start, end)."""
    lead, duration = ramp_lead(level, slew, thresholds)
    return start + lead, (start, start + duration + energy_hold(load, hold))


# delay arcs

def combinational(arc, inputs, slew, load, thresholds):
    """Related pin toggles twice with the side pins held; each edge's ramp starts as the window
    before it closes."""
    initial = {pin: arc.side.get(pin, 0) for pin in inputs}
    initial[arc.related_pin] = arc.start
    start, edges, windows = 0.2 * NS, [], []
    hold = FLOP_INPUT_HOLD if arc.clock else ENERGY_HOLD
    if arc.clock:
        # a flop first stores the value the side levels give, then its clock takes its side level
        initial, edges, start = primed(inputs, arc.clock, initial, load, thresholds)
        if arc.related_pin != arc.clock and arc.side.get(arc.clock, 0):
            quiet = ramp_of(QUIET_SLEW, thresholds)
            edges.append(Edge(arc.clock, start, 1, QUIET_SLEW))
            start += quiet + settle(load, quiet)
    marks = []
    for level in (1 - arc.start, arc.start):
        time, window = energy_window(start, level, slew, load, thresholds, hold)
        edges.append(Edge(arc.related_pin, time, level, slew))
        marks.append(time)
        windows.append(window)
        start = window[1]
    return initial, edges, start, windows, {"edges": marks}


def latch_rising_edge(arc, inputs, slew, load, thresholds):
    """Data is set while the gate is closed; the gate opening moves the output, once each way."""
    ramp = ramp_of(slew, thresholds)
    quiet = ramp_of(QUIET_SLEW, thresholds)
    data = arc.data
    edges = []
    time = ramp + 0.2 * NS
    marks = []
    windows = []
    for level in (1, 0):
        edges.append(Edge(arc.related_pin, time, 0, slew))
        time += ramp + 0.3 * NS
        edges.append(Edge(data, time, level, QUIET_SLEW))
        time += quiet + 0.5 * NS + ramp
        edges.append(Edge(arc.related_pin, time, 1, slew))
        marks.append(time)
        lead, duration = ramp_lead(1, slew, thresholds)
        windows.append((time - lead, time - lead + duration + energy_hold(load)))

        # the next closing ramp starts as this window closes
        time = windows[-1][1] + ramp_lead(0, slew, thresholds)[0]
    initial = {pin: 0 for pin in inputs}
    initial[arc.related_pin] = 1
    return initial, edges, windows[-1][1], windows, {"edges": marks}


# constraint searches; x is the constraint value in seconds

def _frame(clock_slew, data_slew, thresholds, load):
    clock_ramp = ramp_of(clock_slew, thresholds)
    data_ramp = ramp_of(data_slew, thresholds)
    reach = 2 * NS + 2 * (clock_ramp + data_ramp)
    return clock_ramp, data_ramp, reach, settle(load, max(clock_ramp, data_ramp))


def latch_setup(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """D moves to `level` x before GATE falls and returns well after; Q must keep `level`."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    close = reach + clock_ramp + 0.3 * NS
    back = close + max(-x, 0) + data_ramp + window
    initial = {pin: 0 for pin in inputs}
    initial[check.related_pin] = 1
    initial[check.pin] = 1 - level
    edges = [Edge(check.pin, close - x, level, data_slew),
             Edge(check.related_pin, close, 0, clock_slew),
             Edge(check.pin, back, 1 - level, data_slew)]
    stop = back + window
    return initial, edges, stop, [(0, stop)], {"data": close - x, "clock": close, "back": back}


def latch_hold(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """D moves to `level` x after GATE falls; Q must keep the old value throughout."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    close = reach + clock_ramp + 0.3 * NS
    initial = {pin: 0 for pin in inputs}
    initial[check.related_pin] = 1
    initial[check.pin] = 1 - level
    edges = [Edge(check.related_pin, close, 0, clock_slew), Edge(check.pin, close + x, level, data_slew)]
    stop = close + max(x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], {"data": close + x, "clock": close}


def gate_setup(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """GATE moves to `level` x before CLK rises and back after; GCLK must pulse exactly when level is 1."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    rise = reach + clock_ramp + 0.3 * NS
    back = rise + max(0.0, -x) + clock_ramp + data_ramp + 0.3 * NS
    fall = back + window
    initial = {pin: 0 for pin in inputs}
    initial[check.pin] = 1 - level
    edges = [Edge(check.pin, rise - x, level, data_slew),
             Edge(check.related_pin, rise, 1, clock_slew),
             Edge(check.pin, back, 1 - level, data_slew),
             Edge(check.related_pin, fall, 0, clock_slew)]
    stop = fall + window
    return initial, edges, stop, [(0, stop)], {"data": rise - x, "clock": rise, "clock_fall": fall}


def gate_hold(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """GATE moves to `level` x after CLK rises; GCLK must keep the old GATE's answer for this cycle."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    rise = reach + clock_ramp + 0.3 * NS
    fall = rise + max(x, 0) + data_ramp + window
    initial = {pin: 0 for pin in inputs}
    initial[check.pin] = 1 - level
    edges = [Edge(check.related_pin, rise, 1, clock_slew),
             Edge(check.pin, rise + x, level, data_slew),
             Edge(check.related_pin, fall, 0, clock_slew)]
    stop = fall + window
    return initial, edges, stop, [(0, stop)], {"data": rise + x, "clock": rise, "clock_fall": fall}


def latch_pulse(check, inputs, width, level, clock_slew, data_slew, load, thresholds):
    """GATE opens for `width` with D already at `level`; Q must take it and keep it."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    close = reach + clock_ramp
    data = close + clock_ramp + 0.3 * NS
    open_ = data + data_ramp + 0.5 * NS + clock_ramp
    shut = open_ + width
    back = shut + clock_ramp + window
    initial = {pin: 0 for pin in inputs}
    initial[check.related_pin] = 1
    initial["D"] = 1 - level
    edges = [Edge(check.related_pin, close, 0, clock_slew),
             Edge("D", data, level, data_slew),
             Edge(check.related_pin, open_, 1, clock_slew),
             Edge(check.related_pin, shut, 0, clock_slew),
             Edge("D", back, 1 - level, data_slew)]
    stop = back + window
    return initial, edges, stop, [(0, stop)], {"clock": open_, "shut": shut, "back": back}


def gate_pulse(check, inputs, width, level, clock_slew, data_slew, load, thresholds):
    """CLK goes low for `width` after GATE moved to `level`; the next CLK high must follow it."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    first = reach + clock_ramp
    gate = first + clock_ramp + window
    low = gate + data_ramp + 0.5 * NS + clock_ramp
    high = low + width
    fall = high + window
    initial = {pin: 0 for pin in inputs}
    initial["GATE"] = 1 - level
    edges = [Edge(check.related_pin, first, 1, clock_slew),
             Edge("GATE", gate, level, data_slew),
             Edge(check.related_pin, low, 0, clock_slew),
             Edge(check.related_pin, high, 1, clock_slew),
             Edge(check.related_pin, fall, 0, clock_slew)]
    stop = fall + window
    return initial, edges, stop, [(0, stop)], {"clock": high, "low": low, "clock_fall": fall}


# flops

def primed(inputs, clock, levels, load, thresholds):
    """Initial levels, and one clock pulse that stores the value `levels` set up.

    A flop's stored value at the operating point is arbitrary, so every flop run first stores a
    known one. Returns (initial, edges, time by which the clock is low and the output settled).
    """
    quiet = ramp_of(QUIET_SLEW, thresholds)
    initial = {pin: 0 for pin in inputs}
    initial.update(levels)
    initial[clock] = 0
    rise = 0.2 * NS + quiet
    fall = rise + settle(load, quiet)
    edges = [Edge(clock, rise, 1, QUIET_SLEW), Edge(clock, fall, 0, QUIET_SLEW)]
    return initial, edges, fall + quiet + 0.3 * NS


def _moves(edges, levels, pins, time):
    """Quiet edges at `time` that take each pin from its level so far to `pins`' level."""
    for pin, level in pins.items():
        if levels[pin] != level:
            edges.append(Edge(pin, time, level, QUIET_SLEW))
            levels[pin] = level


def flop_rising_edge(arc, inputs, slew, load, thresholds):
    """A clock pulse stores 0, then data is set while the clock is low and each rising edge moves the
    output, once each way."""
    levels = dict(arc.side)
    levels[arc.data] = 0
    initial, edges, time = primed(inputs, arc.related_pin, levels, load, thresholds)
    ramp = ramp_of(slew, thresholds)
    quiet = ramp_of(QUIET_SLEW, thresholds)
    marks, windows = [], []
    for level in (1, 0):
        if windows:
            edges.append(Edge(arc.related_pin, time, 0, slew))
            time += ramp + 0.3 * NS
        edges.append(Edge(arc.data, time, level, QUIET_SLEW))
        time += quiet + 0.5 * NS + ramp
        edges.append(Edge(arc.related_pin, time, 1, slew))
        marks.append(time)
        lead, duration = ramp_lead(1, slew, thresholds)
        windows.append((time - lead, time - lead + duration + energy_hold(load)))

        # the clock falls as this window closes
        time = windows[-1][1] + ramp_lead(0, slew, thresholds)[0]
    return initial, edges, windows[-1][1], windows, {"edges": marks}


def flop_clear(arc, inputs, slew, load, thresholds):
    """A clock pulse stores 1, the clock and data move to their side levels, and the clear pin falls."""
    quiet = ramp_of(QUIET_SLEW, thresholds)
    levels = {arc.related_pin: 1, arc.data: 1}
    initial, edges, time = primed(inputs, arc.clock, levels, load, thresholds)

    # the clock first, so that a data move can never be stored
    now = dict(initial)
    for pin in [arc.clock] + [pin for pin in arc.side if pin not in (arc.clock, arc.related_pin)]:
        if pin in arc.side:
            _moves(edges, now, {pin: arc.side[pin]}, time)
            time += quiet + 0.5 * NS
    time += settle(load, quiet)
    clear, window = energy_window(time, 0, slew, load, thresholds)
    edges.append(Edge(arc.related_pin, clear, 0, slew))
    return initial, edges, window[1], [window], {"edges": [clear]}


def _flop_start(check, inputs, levels, load, clock_slew, data_slew, thresholds):
    """Stores what `levels` set up, and places the constrained clock edge far enough on."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    initial, edges, ready = primed(inputs, check.clock or check.related_pin, levels, load, thresholds)
    return initial, edges, ready, ready + reach + clock_ramp + 0.3 * NS, data_ramp, window


def flop_setup(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """The data pin moves to `level` x before the clock rises; the output must take it in time."""
    levels = dict(check.side, **{check.pin: 1 - level})
    initial, edges, ready, rise, data_ramp, window = _flop_start(check, inputs, levels, load, clock_slew,
                                                                 data_slew, thresholds)
    edges += [Edge(check.pin, rise - x, level, data_slew), Edge(check.related_pin, rise, 1, clock_slew)]
    stop = rise + max(-x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], {"data": rise - x, "clock": rise, "watch": ready,
                                               "target": level, "moves": True}


def flop_hold(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """The data pin moves to `level` x after the clock rises; the output must take the value it had at
    the edge, and was holding `level` before."""
    levels = dict(check.side, **{check.pin: level})
    initial, edges, ready, rise, data_ramp, window = _flop_start(check, inputs, levels, load, clock_slew,
                                                                 data_slew, thresholds)
    edges += [Edge(check.pin, ready, 1 - level, QUIET_SLEW), Edge(check.related_pin, rise, 1, clock_slew),
              Edge(check.pin, rise + x, level, data_slew)]
    stop = rise + max(x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], {"data": rise + x, "clock": rise, "watch": ready,
                                               "target": 1 - level, "moves": True}


def _cleared(check, inputs, load, clock_slew, data_slew, thresholds):
    """The clear pin held low from the start, so the output starts at 0 with no clock pulse."""
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    initial = {pin: 0 for pin in inputs}
    initial.update(check.side)
    initial[check.pin] = 0
    ready = 0.2 * NS
    return initial, ready, ready + reach + clock_ramp + 0.3 * NS, data_ramp, window


def recovery(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """The clear pin is released x before the clock rises with data at 1; the output must capture it."""
    initial, ready, rise, data_ramp, window = _cleared(check, inputs, load, clock_slew, data_slew, thresholds)
    edges = [Edge(check.pin, rise - x, 1, data_slew), Edge(check.related_pin, rise, 1, clock_slew)]
    stop = rise + max(-x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], {"data": rise - x, "clock": rise, "watch": ready,
                                               "target": 1, "moves": True}


def removal(check, inputs, x, level, clock_slew, data_slew, load, thresholds):
    """The clear pin is released x after the clock rises with data at 1; the output must stay 0."""
    initial, ready, rise, data_ramp, window = _cleared(check, inputs, load, clock_slew, data_slew, thresholds)
    edges = [Edge(check.related_pin, rise, 1, clock_slew), Edge(check.pin, rise + x, 1, data_slew)]
    stop = rise + max(x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], {"data": rise + x, "clock": rise, "watch": ready,
                                               "target": 0, "moves": False}


def select_case(check, at_edge, stored):
    """Levels of the selected inputs at the edge, the value stored before it, and whether the
    output must move: the input passed at the edge carries `stored` and every other one the
    opposite, and where the select level passes no input the output must keep `stored`."""
    passed = check.selects[at_edge]
    data = {pin: 1 - stored for pin in check.selects.values() if pin}
    if passed:
        data[passed] = stored
        return data, 1 - stored, True
    return data, stored, False


def _select(check, inputs, level, stored, at_edge, clock_slew, data_slew, load, thresholds):
    data, prior, moves = select_case(check, at_edge, stored)

    # store the prior value through a select level that passes an input
    storing = next(key for key, pin in check.selects.items() if pin)
    levels = dict(check.side, **{pin: prior for pin in data}, **{check.pin: storing})
    initial, edges, ready, rise, data_ramp, window = _flop_start(check, inputs, levels, load, clock_slew,
                                                                 data_slew, thresholds)
    now = dict(initial, **{check.related_pin: 0})
    _moves(edges, now, dict(data, **{check.pin: 1 - level}), ready)
    return initial, edges, ready, rise, data_ramp, window, {"watch": ready, "target": stored, "moves": moves}


def select_setup(check, inputs, x, level, clock_slew, data_slew, load, thresholds, stored=1):
    """The select pin moves to `level` x before the clock rises; the output must store what that level
    passes (`stored`)."""
    initial, edges, ready, rise, data_ramp, window, marks = _select(
        check, inputs, level, stored, level, clock_slew, data_slew, load, thresholds)
    edges += [Edge(check.pin, rise - x, level, data_slew), Edge(check.related_pin, rise, 1, clock_slew)]
    stop = rise + max(-x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], dict(marks, data=rise - x, clock=rise)


def select_hold(check, inputs, x, level, clock_slew, data_slew, load, thresholds, stored=1):
    """The select pin moves to `level` x after the clock rises; the output must store what the level
    before passed (`stored`)."""
    initial, edges, ready, rise, data_ramp, window, marks = _select(
        check, inputs, level, stored, 1 - level, clock_slew, data_slew, load, thresholds)
    edges += [Edge(check.related_pin, rise, 1, clock_slew), Edge(check.pin, rise + x, level, data_slew)]
    stop = rise + max(x, 0) + data_ramp + window
    return initial, edges, stop, [(0, stop)], dict(marks, data=rise + x, clock=rise)


def clock_high(check, inputs, width, level, clock_slew, data_slew, load, thresholds):
    """Data moves to `level`, then the clock is high for `width`; the output must take it and keep it."""
    quiet = ramp_of(QUIET_SLEW, thresholds)
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    levels = dict(check.side, **{pin: 1 - level for pin in check.data})
    initial, edges, ready = primed(inputs, check.related_pin, levels, load, thresholds)
    _moves(edges, dict(initial), {pin: level for pin in check.data}, ready)
    rise = ready + quiet + 0.5 * NS + clock_ramp
    edges += [Edge(check.related_pin, rise, 1, clock_slew), Edge(check.related_pin, rise + width, 0, clock_slew)]
    stop = rise + width + clock_ramp + window
    return initial, edges, stop, [(0, stop)], {"clock": rise, "shut": rise + width, "watch": ready,
                                               "target": level, "moves": True}


def clock_low(check, inputs, width, level, clock_slew, data_slew, load, thresholds):
    """Data moves to `level` while the clock is high, then the clock is low for `width`; the output must
    take it at the next rising edge."""
    quiet = ramp_of(QUIET_SLEW, thresholds)
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    levels = dict(check.side, **{pin: 1 - level for pin in check.data})
    initial, edges, ready = primed(inputs, check.related_pin, levels, load, thresholds)
    first = ready + clock_ramp
    data = first + clock_ramp + 0.3 * NS
    _moves(edges, dict(initial), {pin: level for pin in check.data}, data)
    low = data + quiet + 0.5 * NS + clock_ramp
    edges += [Edge(check.related_pin, first, 1, clock_slew), Edge(check.related_pin, low, 0, clock_slew),
              Edge(check.related_pin, low + width, 1, clock_slew)]
    stop = low + width + clock_ramp + window
    return initial, edges, stop, [(0, stop)], {"clock": low + width, "low": low, "watch": ready,
                                               "target": level, "moves": True}


def reset_low(check, inputs, width, level, clock_slew, data_slew, load, thresholds):
    """With 1 stored and the clock at `level`, the clear pin is low for `width`; the output must clear
    and stay clear."""
    quiet = ramp_of(QUIET_SLEW, thresholds)
    clock_ramp, data_ramp, reach, window = _frame(clock_slew, data_slew, thresholds, load)
    levels = dict(check.side, **{check.pin: 1})
    initial, edges, ready = primed(inputs, check.clock, levels, load, thresholds)
    _moves(edges, dict(initial, **{check.clock: 0}), {check.clock: level}, ready)
    fall = ready + quiet + settle(load, quiet) + clock_ramp
    edges += [Edge(check.pin, fall, 0, clock_slew), Edge(check.pin, fall + width, 1, clock_slew)]
    stop = fall + width + clock_ramp + window
    return initial, edges, stop, [(0, stop)], {"clock": fall, "shut": fall + width, "watch": ready,
                                               "target": 0, "moves": True}


RECIPES = {
    "latch_setup": latch_setup,
    "latch_hold": latch_hold,
    "gate_setup": gate_setup,
    "gate_hold": gate_hold,
    "latch_pulse": latch_pulse,
    "gate_pulse": gate_pulse,
    "flop_setup": flop_setup,
    "flop_hold": flop_hold,
    "recovery": recovery,
    "removal": removal,
    "select_setup": select_setup,
    "select_hold": select_hold,
    "clock_high": clock_high,
    "clock_low": clock_low,
    "reset_low": reset_low,
}

# rules whose recipe names the output's target level and whether it must move to it
FLOP_RULES = {"flop_setup", "flop_hold", "recovery", "removal", "select_setup", "select_hold",
              "clock_high", "clock_low", "reset_low"}
# rules searched at each stored level as well
STORING_RULES = {"select_setup", "select_hold"}


def judge(rule, output, level, summary, marks, vdd, thresholds, relaxed=None):
    """Pass or fail of one constrained run, and the output delay the pushout rule compares.

    Where the right answer is no output transition (a clock gate closed for the cycle, or a latch
    that must hold), the output must stay within RAIL_MARGIN of its rail, so a runt pulse fails.
    """
    mid = thresholds["output_threshold_pct_rise"] / 100 * vdd
    edge = "rise" if level else "fall"

    if rule in ("latch_setup", "latch_pulse"):
        # Q must take the new level and still hold it at the end, after D has gone back
        if not _settled(summary, output, level, vdd):
            return False, None
        start = marks["data"] if rule == "latch_setup" else marks["clock"]
        try:
            arrival = cross(summary, output, edge, mid, after=start - 1 * NS)
        except measure.MeasureError:
            return False, None
        return _pushout(arrival - start, relaxed), arrival - start

    if rule == "latch_hold":
        old = 1 - level
        return _stays(summary, output, old, vdd, min(marks["data"], marks["clock"]) - 0.1 * NS), None

    if rule in ("gate_setup", "gate_hold"):
        closed = level == 0 if rule == "gate_setup" else level == 1
        if closed:
            return _stays(summary, output, 0, vdd, marks["clock"] - 0.5 * NS), None
        return _full_pulse(summary, output, marks, mid, vdd, relaxed)

    if rule == "gate_pulse":
        if level == 0:
            return _falls_and_stays(summary, output, vdd, marks["low"], marks["clock_fall"]), None
        return _full_pulse(summary, output, marks, mid, vdd, relaxed)

    if rule in FLOP_RULES:
        if not marks["moves"]:
            return _stays(summary, output, marks["target"], vdd, marks["watch"]), None
        return _captures(summary, output, marks["target"], marks, mid, vdd, relaxed)

    raise ValueError(f"no rule {rule}")


def settled_at(window, output, edge, vdd):
    """The output has reached the far slew margin by the end of its window."""
    last = window["last"][output.lower()]
    return last > _margin_level(1, vdd) if edge == "rise" else last < _margin_level(0, vdd)


def _pushout(delay, relaxed):
    if relaxed is None:
        return True
    return delay <= relaxed * (1 + PUSHOUT)


def _margin_level(level, vdd):
    return (1 - RAIL_MARGIN) * vdd if level else RAIL_MARGIN * vdd


def _settled(summary, output, level, vdd):
    final = summary["final"][output.lower()]
    return final > _margin_level(1, vdd) if level else final < _margin_level(0, vdd)


def _away(summary, output, level, vdd):
    """Crossing times at which the output leaves the rail `level` by more than the margin."""
    edge = "fall" if level else "rise"
    return summary["crossings"][output.lower()][f"{edge}@{_margin_level(level, vdd):.6g}"]


def _stays(summary, output, level, vdd, after):
    """The output leaves its rail by no more than the margin after `after`, and ends there."""
    if any(t > after for t in _away(summary, output, level, vdd)):
        return False
    return _settled(summary, output, level, vdd)


def _full_pulse(summary, output, marks, mid, vdd, relaxed):
    """GCLK rises past the upper margin after CLK rises and stays there until CLK falls."""
    high = _margin_level(1, vdd)
    try:
        arrival = cross(summary, output, "rise", mid, after=marks["clock"] - 0.5 * NS,
                        before=marks["clock_fall"])
        top = cross(summary, output, "rise", high, after=marks["clock"] - 0.5 * NS,
                    before=marks["clock_fall"])
    except measure.MeasureError:
        return False, None
    if any(top < t < marks["clock_fall"] for t in _away(summary, output, 1, vdd)):
        return False, None
    delay = arrival - marks["clock"]
    return _pushout(delay, relaxed), delay


def _falls_and_stays(summary, output, vdd, start, end):
    """GCLK falls below the lower margin after `start` and does not leave it again before `end`."""
    low = _margin_level(0, vdd)
    falls = [t for t in summary["crossings"][output.lower()][f"fall@{low:.6g}"] if start < t < end]
    if not falls:
        return False
    return not any(falls[0] < t < end for t in _away(summary, output, 0, vdd))


def _captures(summary, output, level, marks, mid, vdd, relaxed):
    """The output reaches `level`'s rail and stays there to the end; the delay runs from the clock mark
    to its last mid crossing before it reached the rail, so a glitch earlier does not shorten it."""
    edge = "rise" if level else "fall"
    try:
        top = cross(summary, output, edge, _margin_level(level, vdd), after=marks["watch"])
    except measure.MeasureError:
        return False, None
    arrivals = [t for t in summary["crossings"][output.lower()][f"{edge}@{mid:.6g}"] if marks["watch"] < t <= top]
    if not arrivals:
        return False, None
    if any(t > top for t in _away(summary, output, level, vdd)) or not _settled(summary, output, level, vdd):
        return False, None
    delay = arrivals[-1] - marks["clock"]
    return _pushout(delay, relaxed), delay
