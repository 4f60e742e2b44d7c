"""Pass rules and refinement limits, on made-up run summaries."""

import pytest

from common import THRESHOLDS
from kavth.cell import characterise, recipes
from kavth.cell.recipes import NS

VDD = 1.8
LOW = recipes.RAIL_MARGIN * VDD
HIGH = (1 - recipes.RAIL_MARGIN) * VDD
MID = 0.5 * VDD


def summary(node, crossings, final):
    """A run summary as bench.summarise makes it, for one output node."""
    found = {f"{edge}@{level:.6g}": [] for level in (LOW, MID, HIGH) for edge in ("rise", "fall")}
    for edge, level, time in crossings:
        found[f"{edge}@{level:.6g}"].append(time)
    return {"crossings": {node: found}, "final": {node: final}, "windows": []}


def rising_output(at):
    """A clean rise through every level, 10 ps apart."""
    return [("rise", LOW, at - 10e-12), ("rise", MID, at), ("rise", HIGH, at + 10e-12)]


# pushout

@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_latch_setup_pushout_limit(share, passes):
    relaxed = 200e-12
    marks = {"data": 1 * NS, "clock": 1.2 * NS, "back": 3 * NS}
    run = summary("q", rising_output(1 * NS + relaxed * (1 + share)), VDD)
    passed, delay = recipes.judge("latch_setup", "Q", 1, run, marks, VDD, THRESHOLDS, relaxed)
    assert passed is passes
    assert delay == pytest.approx(relaxed * (1 + share))


def test_latch_setup_fails_when_q_lets_go():
    marks = {"data": 1 * NS, "clock": 1.2 * NS, "back": 3 * NS}
    crossings = rising_output(1.1 * NS) + [("fall", HIGH, 3.1 * NS), ("fall", MID, 3.12 * NS),
                                           ("fall", LOW, 3.14 * NS)]
    passed, _ = recipes.judge("latch_setup", "Q", 1, summary("q", crossings, 0.0), marks, VDD, THRESHOLDS, None)
    assert not passed


# rail margin, where the right answer is no output transition

def test_runt_fails_closed_gate():
    marks = {"data": 1 * NS, "clock": 1.2 * NS, "clock_fall": 3 * NS}
    runt = [("rise", LOW, 1.3 * NS), ("fall", LOW, 1.4 * NS)]
    passed, _ = recipes.judge("gate_setup", "GCLK", 0, summary("gclk", runt, 0.0), marks, VDD, THRESHOLDS)
    assert not passed


def test_quiet_output_passes_closed_gate():
    marks = {"data": 1 * NS, "clock": 1.2 * NS, "clock_fall": 3 * NS}
    passed, _ = recipes.judge("gate_setup", "GCLK", 0, summary("gclk", [], 0.01), marks, VDD, THRESHOLDS)
    assert passed


@pytest.mark.parametrize("final, passes", [(LOW * 0.99, True), (LOW * 1.01, False)])
def test_hold_final_level_limit(final, passes):
    marks = {"data": 1.3 * NS, "clock": 1.2 * NS}
    passed, _ = recipes.judge("latch_hold", "Q", 1, summary("q", [], final), marks, VDD, THRESHOLDS)
    assert passed is passes


def test_full_pulse_with_a_dip_fails():
    marks = {"clock": 1 * NS, "clock_fall": 3 * NS}
    dip = rising_output(1.1 * NS) + [("fall", HIGH, 2 * NS), ("rise", HIGH, 2.1 * NS)]
    passed, _ = recipes.judge("gate_hold", "GCLK", 0, summary("gclk", dip, 0.0), marks, VDD, THRESHOLDS)
    assert not passed


def test_full_pulse_passes_and_gives_delay():
    marks = {"clock": 1 * NS, "clock_fall": 3 * NS}
    run = summary("gclk", rising_output(1.1 * NS), 0.0)
    passed, delay = recipes.judge("gate_hold", "GCLK", 0, run, marks, VDD, THRESHOLDS, None)
    assert passed
    assert delay == pytest.approx(0.1 * NS)


def test_unknown_rule_fails():
    with pytest.raises(ValueError):
        recipes.judge("nokit_rule", "Q", 1, summary("q", [], 0.0), {}, VDD, THRESHOLDS)


# latch pulse width: Q takes D while GATE is open and keeps it

def falling_output(at):
    return [("fall", HIGH, at - 10e-12), ("fall", MID, at), ("fall", LOW, at + 10e-12)]


PULSE_MARKS = {"clock": 2 * NS, "shut": 2.5 * NS, "back": 4 * NS}


@pytest.mark.parametrize("level, share, passes", [(1, 0.099, True), (1, 0.101, False),
                                                  (0, 0.099, True), (0, 0.101, False)])
def test_latch_pulse_pushout_limit(level, share, passes):
    relaxed = 150e-12
    arrival = PULSE_MARKS["clock"] + relaxed * (1 + share)
    run = summary("q", rising_output(arrival) if level else falling_output(arrival), VDD if level else 0.0)
    passed, delay = recipes.judge("latch_pulse", "Q", level, run, PULSE_MARKS, VDD, THRESHOLDS, relaxed)
    assert passed is passes
    assert delay == pytest.approx(relaxed * (1 + share))


@pytest.mark.parametrize("level, final, passes", [(1, HIGH * 1.001, True), (1, HIGH * 0.999, False),
                                                  (0, LOW * 0.999, True), (0, LOW * 1.001, False)])
def test_latch_pulse_final_level_limit(level, final, passes):
    arrival = PULSE_MARKS["clock"] + 100e-12
    run = summary("q", rising_output(arrival) if level else falling_output(arrival), final)
    passed, _ = recipes.judge("latch_pulse", "Q", level, run, PULSE_MARKS, VDD, THRESHOLDS, None)
    assert passed is passes


@pytest.mark.parametrize("early, passes", [(0.99 * NS, True), (1.01 * NS, False)])
def test_latch_pulse_arrival_window(early, passes):
    # a Q crossing up to 1 ns before GATE opens counts, and an earlier one does not
    run = summary("q", rising_output(PULSE_MARKS["clock"] - early), VDD)
    passed, _ = recipes.judge("latch_pulse", "Q", 1, run, PULSE_MARKS, VDD, THRESHOLDS, None)
    assert passed is passes


# clock gate pulse width: GCLK follows the short CLK low, then the next CLK high

GATE_MARKS = {"low": 2 * NS, "clock": 2.4 * NS, "clock_fall": 4 * NS}


@pytest.mark.parametrize("fall, passes", [(2 * NS + 1e-12, True), (2 * NS - 1e-12, False)])
def test_gate_pulse_fall_after_clock_low(fall, passes):
    run = summary("gclk", [("fall", LOW, fall)], 0.0)
    passed, _ = recipes.judge("gate_pulse", "GCLK", 0, run, GATE_MARKS, VDD, THRESHOLDS)
    assert passed is passes


@pytest.mark.parametrize("rise, passes", [(4 * NS - 1e-12, False), (4 * NS + 1e-12, True)])
def test_gate_pulse_stays_low_until_clock_falls(rise, passes):
    run = summary("gclk", [("fall", LOW, 2.1 * NS), ("rise", LOW, rise)], 0.0)
    passed, _ = recipes.judge("gate_pulse", "GCLK", 0, run, GATE_MARKS, VDD, THRESHOLDS)
    assert passed is passes


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_gate_pulse_pushout_limit(share, passes):
    relaxed = 120e-12
    run = summary("gclk", rising_output(GATE_MARKS["clock"] + relaxed * (1 + share)), 0.0)
    passed, delay = recipes.judge("gate_pulse", "GCLK", 1, run, GATE_MARKS, VDD, THRESHOLDS, relaxed)
    assert passed is passes
    assert delay == pytest.approx(relaxed * (1 + share))


def test_gate_pulse_with_a_dip_fails():
    dip = rising_output(2.5 * NS) + [("fall", HIGH, 3 * NS), ("rise", HIGH, 3.1 * NS)]
    passed, _ = recipes.judge("gate_pulse", "GCLK", 1, summary("gclk", dip, 0.0), GATE_MARKS, VDD, THRESHOLDS)
    assert not passed


# an output edge has settled by the end of its window

@pytest.mark.parametrize("edge, last, settled", [
    ("rise", HIGH * 1.001, True), ("rise", HIGH * 0.999, False),
    ("fall", LOW * 0.999, True), ("fall", LOW * 1.001, False),
    ("rise", float("nan"), False), ("fall", float("nan"), False),
])
def test_settled_at(edge, last, settled):
    assert recipes.settled_at({"last": {"y": last}}, "Y", edge, VDD) is settled


def test_settled_at_without_the_output():
    with pytest.raises(KeyError):
        recipes.settled_at({"last": {"a": 0.0}}, "Y", "rise", VDD)


# leakage states: every output at a rail, and the current no longer moving

@pytest.mark.parametrize("value, passes", [(LOW * 0.999, True), (LOW * 1.001, False), (HIGH * 1.001, True),
                                           (HIGH * 0.999, False), (float("nan"), False)])
def test_leakage_output_at_a_rail(value, passes):
    if passes:
        characterise._check_output_at_rail("Q", value, VDD, {"D": 1})
    else:
        with pytest.raises(characterise.CharacteriseError, match="sits at"):
            characterise._check_output_at_rail("Q", value, VDD, {"D": 1})


# the bound is 2% of the later current plus 0.05 pA, so 2.05 pA at 100 pA and 0.07 pA at 1 pA
@pytest.mark.parametrize("current, step, passes", [
    (-100e-12, 2.04e-12, True), (-100e-12, -2.04e-12, True),
    (-100e-12, 2.06e-12, False), (-100e-12, -2.06e-12, False),
    (-1e-12, 0.069e-12, True), (-1e-12, -0.069e-12, True),
    (-1e-12, 0.071e-12, False), (-1e-12, -0.071e-12, False),
    (float("nan"), 0.0, False), (-1e-12, float("nan"), False),
])
def test_leakage_settled_limit(current, step, passes):
    earlier = current + step
    if passes:
        characterise._check_leakage_settled(earlier, current, {"A": 0})
    else:
        with pytest.raises(characterise.CharacteriseError, match="still moving"):
            characterise._check_leakage_settled(earlier, current, {"A": 0})


# max_capacitance: the greatest load over an output's arcs

@pytest.mark.parametrize("first, second", [([0.1e-12, 0.5e-12], [0.2e-12, 0.3e-12]),
                                           ([0.2e-12, 0.3e-12], [0.1e-12, 0.5e-12])],
                         ids=["greater first", "greater second"])
def test_largest_load_over_arcs(first, second):
    used = {"GCLK": 9.0}
    used["Q"] = characterise._largest_load(used, "Q", first)
    used["Q"] = characterise._largest_load(used, "Q", second)
    assert used == {"GCLK": 9.0, "Q": pytest.approx(0.5)}


def test_largest_load_of_unsorted_loads():
    assert characterise._largest_load({}, "Y", [0.5e-12, 0.1e-12]) == pytest.approx(0.5)


@pytest.mark.parametrize("loads", [[], [0.1e-12, float("nan")], [0.1e-12, -0.2e-12], [0.0]],
                         ids=["empty", "nan", "negative", "zero"])
def test_largest_load_of_garbled_loads(loads):
    with pytest.raises(characterise.CharacteriseError, match="not positive numbers"):
        characterise._largest_load({}, "Y", loads)


# refinement limit

def _grid(values):
    slews = [1e-11, 3e-11]
    loads = [1e-15, 3e-15]
    found = {}
    for (slew, load), value in zip([(s, c) for s in slews for c in loads], values):
        found[(slew, load)] = {name: value for name in
                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return found, slews, loads


@pytest.mark.parametrize("miss_pct, added", [(2.4, False), (2.6, True)])
def test_refinement_limit(miss_pct, added):
    found, slews, loads = _grid([100e-12] * 4)
    probe = (2e-11, 1e-15)
    found[probe] = {name: 100e-12 * (1 + miss_pct / 100) for name in
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    add_slews, add_loads, worst, _ = characterise._misses_between(found, {probe: found[probe]}, slews, loads)
    assert (2e-11 in add_slews) is added
    assert not add_loads
    assert worst == pytest.approx(miss_pct / (1 + miss_pct / 100), rel=1e-6)


@pytest.mark.parametrize("miss_ps, added", [(1.01, True), (0.99, False)])
def test_refinement_floor(miss_ps, added):
    # both misses are 3% of the probed value, so only the 1 ps floor tells them apart
    probed = miss_ps * 1e-12 / 0.03
    found, slews, loads = _grid([probed - miss_ps * 1e-12] * 4)
    probe = (1e-11, 2e-15)
    found[probe] = _delays(probed)
    add_slews, add_loads, worst, _ = characterise._misses_between(found, {probe: found[probe]}, slews, loads)
    assert (2e-15 in add_loads) is added
    assert not add_slews
    assert worst == (pytest.approx(3.0, rel=1e-6) if added else 0.0)


def _delays(value):
    return {name: value for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_miss_between_points(order):
    # 3% and 5% misses over the floor, and a 9% miss of 0.5 ps under it, which must not count
    found, slews, loads = _grid([5e-12, 100e-12, 5e-12, 100e-12])
    probes = [((2e-11, 1e-15), _delays(5.5e-12)),
              ((2e-11, 3e-15), _delays(100e-12 / 0.95)),
              ((1e-11, 2e-15), _delays(52.5e-12 / 0.97))]
    if order == "reversed":
        probes.reverse()
    probes = dict(probes)
    found.update(probes)
    add_slews, add_loads, worst, _ = characterise._misses_between(found, probes, slews, loads)
    assert worst == pytest.approx(5.0, rel=1e-6)
    assert add_slews == {2e-11} and add_loads == {2e-15}


def test_probe_that_is_not_a_number():
    found, slews, loads = _grid([100e-12] * 4)
    probe = (2e-11, 1e-15)
    found[probe] = _delays(float("nan"))
    with pytest.raises((ValueError, characterise.CharacteriseError)):
        characterise._misses_between(found, {probe: found[probe]}, slews, loads)


# refinement rounds

def _curved_runs(monkeypatch, first_miss):
    """Simulated delays that grow as the square of the slew, so that halving a slew interval
    quarters the miss at its midpoint. first_miss is the first midpoint's miss in multiples of
    REFINE_PCT of the smallest delay."""
    slews, loads = [10e-12, 330e-12], [1e-15, 5e-15]
    base = 100e-12
    curvature = 4 * first_miss * characterise.REFINE_PCT / 100 * base / (slews[1] - slews[0]) ** 2

    def run_points(setup, arc, points, *args, **kwargs):
        return {tuple(p): _delays(base + curvature * (p[0] - slews[0]) ** 2) for p in points}, []

    monkeypatch.setattr(characterise, "_run_points", run_points)
    return slews, loads


ARC = recipes.Arc("Y", "A", "combinational", "negative_unate")


def test_refinement_within_the_round_limit(monkeypatch):
    # misses of about 10, 2.5 and 0.6 times the bound need exactly REFINE_ROUNDS rounds
    slews, loads = _curved_runs(monkeypatch, 10)
    found_slews, _, _, history, _ = characterise.characterise_arc({"cell": "made_up"}, ARC, slews, loads)
    assert len(history) == characterise.REFINE_ROUNDS
    assert history[-1]["added_slews"] == [] and history[-2]["added_slews"]
    assert len(found_slews) == 5


def test_refinement_past_the_round_limit(monkeypatch):
    # misses of about 20, 5, 1.25 and 0.3 times the bound need one round more than allowed
    slews, loads = _curved_runs(monkeypatch, 20)
    with pytest.raises(characterise.CharacteriseError, match=f"after {characterise.REFINE_ROUNDS} rounds"):
        characterise.characterise_arc({"cell": "made_up"}, ARC, slews, loads)
    monkeypatch.setattr(characterise, "REFINE_ROUNDS", characterise.REFINE_ROUNDS + 1)
    _, _, _, history, _ = characterise.characterise_arc({"cell": "made_up"}, ARC, slews, loads)
    assert len(history) == characterise.REFINE_ROUNDS


# search brackets

class _FakeBench:
    """Judges a search point by a fixed threshold instead of a simulation."""

    def __init__(self, threshold, relaxed_passes=True):
        self.threshold = threshold
        self.relaxed_passes = relaxed_passes
        self.outputs = ["Q"]
        self.info = {"inputs": ["D", "GATE"]}
        self.thresholds = THRESHOLDS
        self.vdd = VDD


def _search(monkeypatch, threshold, tight_passes=False, relaxed_passes=True):
    bench = _FakeBench(threshold)
    check = characterise.Check("D", "GATE", "setup_falling", "latch_setup")
    tight, relaxed = characterise._bracket(check, 1e-11, 1e-11, THRESHOLDS)

    def fake_run(initial, edges, loads, stop, windows):
        data = [edge.time for edge in edges if edge.pin == "D"][0]
        clock = [edge.time for edge in edges if edge.pin == "GATE"][0]
        return {"x": clock - data}

    def fake_judge(rule, output, level, run, marks, vdd, thresholds, reference=None):
        x = run["x"]
        if abs(x - relaxed) < 1e-15:
            return relaxed_passes, 1e-10
        if abs(x - tight) < 1e-15:
            return tight_passes, None
        return x >= threshold, 1e-10

    bench.run = fake_run
    monkeypatch.setattr(recipes, "judge", fake_judge)
    return characterise.search(bench, check, 1, 1e-11, 1e-11, 1e-15)


def test_search_finds_threshold(monkeypatch):
    result = _search(monkeypatch, 123.4e-12)
    assert result["value"] >= 123.4e-12
    assert result["value"] - result["fail"] <= characterise.SEARCH_RESOLUTION
    assert result["value"] - 123.4e-12 <= characterise.SEARCH_RESOLUTION
    assert result["steps"] <= characterise.SEARCH_STEPS


def test_search_refuses_passing_tight_end(monkeypatch):
    with pytest.raises(characterise.CharacteriseError, match="tight end"):
        _search(monkeypatch, 0.0, tight_passes=True)


def test_search_refuses_failing_relaxed_end(monkeypatch):
    with pytest.raises(characterise.CharacteriseError, match="relaxed end"):
        _search(monkeypatch, 0.0, relaxed_passes=False)


@pytest.mark.parametrize("cells, cores, shares", [
    (["a", "b", "c"], 8, [3, 3, 2]),
    (["a", "b", "c"], 2, [1, 1, 1]),
    (["a"], 8, [8]),
    (["a", "b"], 1, [1, 1]),
])
def test_worker_shares(cells, cores, shares):
    assert list(characterise.worker_shares(cells, cores).values()) == shares


def test_worker_shares_of_no_cells():
    with pytest.raises(characterise.CharacteriseError, match="no cells"):
        characterise.worker_shares([], 8)


# flops: the output must reach its target rail and stay, or stay where no transition is right

FLOP_MARKS = {"watch": 1 * NS, "clock": 2 * NS, "data": 1.9 * NS}


def flop_marks(target, moves):
    return dict(FLOP_MARKS, target=target, moves=moves)


def moving_output(level, at):
    return rising_output(at) if level else falling_output(at)


FLOP_CAPTURES = [("flop_setup", 1), ("flop_setup", 0), ("flop_hold", 1), ("flop_hold", 0), ("recovery", 1),
                 ("select_setup", 1), ("select_hold", 0), ("clock_high", 1), ("clock_low", 0), ("reset_low", 0)]


@pytest.mark.parametrize("rule, target", FLOP_CAPTURES)
@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_flop_pushout_limit(rule, target, share, passes):
    relaxed = 300e-12
    arrival = FLOP_MARKS["clock"] + relaxed * (1 + share)
    run = summary("q", moving_output(target, arrival), VDD if target else 0.0)
    passed, delay = recipes.judge(rule, "Q", 1, run, flop_marks(target, True), VDD, THRESHOLDS, relaxed)
    assert passed is passes
    assert delay == pytest.approx(relaxed * (1 + share))


@pytest.mark.parametrize("rule, target", FLOP_CAPTURES)
@pytest.mark.parametrize("final, passes", [(0.001, True), (-0.001, False)], ids=["at rail", "short of rail"])
def test_flop_final_level_limit(rule, target, final, passes):
    # final is the distance inside the target's rail margin
    level = HIGH + final if target else LOW - final
    run = summary("q", moving_output(target, 2.3 * NS), level)
    passed, _ = recipes.judge(rule, "Q", 1, run, flop_marks(target, True), VDD, THRESHOLDS, None)
    assert passed is passes


@pytest.mark.parametrize("target", [1, 0])
@pytest.mark.parametrize("dip, passes", [(False, True), (True, False)], ids=["clean", "dips"])
def test_flop_output_must_keep_its_level(target, dip, passes):
    crossings = moving_output(target, 2.3 * NS)
    if dip:
        far = HIGH if target else LOW
        crossings += [("fall" if target else "rise", far, 3 * NS), ("rise" if target else "fall", far, 3.1 * NS)]
    run = summary("q", crossings, VDD if target else 0.0)
    passed, _ = recipes.judge("flop_setup", "Q", 1, run, flop_marks(target, True), VDD, THRESHOLDS, None)
    assert passed is passes


def test_flop_delay_from_the_last_mid_crossing():
    # a runt across mid, then the real edge: the delay is the real edge's, so pushout fails
    runt = [("rise", MID, 2.05 * NS), ("fall", MID, 2.08 * NS)]
    run = summary("q", runt + rising_output(2.4 * NS), VDD)
    passed, delay = recipes.judge("flop_setup", "Q", 1, run, flop_marks(1, True), VDD, THRESHOLDS, 300e-12)
    assert delay == pytest.approx(0.4 * NS)
    assert not passed


def test_flop_that_never_moves_fails():
    passed, delay = recipes.judge("flop_setup", "Q", 1, summary("q", [], 0.0), flop_marks(1, True), VDD,
                                  THRESHOLDS, 300e-12)
    assert not passed and delay is None


# removal, DE low: no output transition is right, so the output stays within 10% of its rail

@pytest.mark.parametrize("rule", ["removal", "select_setup", "select_hold"])
@pytest.mark.parametrize("target", [0, 1])
@pytest.mark.parametrize("runt, passes", [(False, True), (True, False)], ids=["quiet", "runt"])
def test_no_transition_rail_margin(rule, target, runt, passes):
    away = ("rise", LOW) if target == 0 else ("fall", HIGH)
    crossings = [(*away, 2.2 * NS), ("fall" if target == 0 else "rise", away[1], 2.3 * NS)] if runt else []
    run = summary("q", crossings, 0.0 if target == 0 else VDD)
    passed, delay = recipes.judge(rule, "Q", 1, run, flop_marks(target, False), VDD, THRESHOLDS)
    assert passed is passes and delay is None


@pytest.mark.parametrize("time, passes", [(FLOP_MARKS["watch"] - 1e-12, True), (FLOP_MARKS["watch"] + 1e-12, False)])
def test_no_transition_watch_starts_once_the_flop_is_stored(time, passes):
    # the clock pulse that stores the prior value may move the output before the watch
    run = summary("q", [("rise", LOW, time), ("fall", LOW, time + 50e-12)], 0.0)
    passed, _ = recipes.judge("removal", "Q", 1, run, flop_marks(0, False), VDD, THRESHOLDS)
    assert passed is passes


@pytest.mark.parametrize("final, passes", [(LOW * 0.99, True), (LOW * 1.01, False)])
def test_no_transition_final_level_limit(final, passes):
    passed, _ = recipes.judge("removal", "Q", 1, summary("q", [], final), flop_marks(0, False), VDD, THRESHOLDS)
    assert passed is passes


# what each flop recipe asks of the output

FLOP = {"inputs": ["CLK", "D", "RESET_B"], "load": 2e-15, "slew": 0.01 * NS}


def run_recipe(check, x, level, **extra):
    inputs = ["CLK", "D", "DE", "RESET_B", "SCD", "SCE"]
    return recipes.RECIPES[check.rule](check, inputs, x, level, FLOP["slew"], FLOP["slew"], FLOP["load"],
                                       THRESHOLDS, **extra)


def edges_of(edges, pin):
    return [(edge.time, edge.level) for edge in edges if edge.pin == pin]


def test_recovery_recipe():
    check = recipes.Check("RESET_B", "CLK", "recovery_rising", "recovery", ("rise_constraint",), side={"D": 1})
    initial, edges, stop, _, marks = run_recipe(check, 100e-12, 1)
    assert (initial["RESET_B"], initial["D"], initial["CLK"]) == (0, 1, 0)
    assert edges_of(edges, "RESET_B") == [(marks["clock"] - 100e-12, 1)]
    assert edges_of(edges, "CLK") == [(marks["clock"], 1)]
    assert (marks["target"], marks["moves"]) == (1, True)


def test_removal_recipe():
    check = recipes.Check("RESET_B", "CLK", "removal_rising", "removal", ("rise_constraint",), side={"D": 1})
    initial, edges, stop, _, marks = run_recipe(check, 100e-12, 1)
    assert edges_of(edges, "RESET_B") == [(marks["clock"] + 100e-12, 1)]
    assert (marks["target"], marks["moves"]) == (0, False)
    assert stop > marks["clock"] + 100e-12


@pytest.mark.parametrize("level", [1, 0])
def test_flop_setup_and_hold_recipes(level):
    setup = recipes.Check("D", "CLK", "setup_rising", "flop_setup", side={"RESET_B": 1})
    initial, edges, _, _, marks = run_recipe(setup, 80e-12, level)
    assert initial["D"] == 1 - level and initial["RESET_B"] == 1
    assert edges_of(edges, "D") == [(marks["clock"] - 80e-12, level)]
    # a clock pulse stores the old level, then the constrained edge
    assert [lvl for _, lvl in edges_of(edges, "CLK")] == [1, 0, 1]
    assert marks["target"] == level and marks["watch"] < marks["data"]

    hold = recipes.Check("D", "CLK", "hold_rising", "flop_hold", side={"RESET_B": 1})
    initial, edges, _, _, marks = run_recipe(hold, -30e-12, level)
    assert initial["D"] == level
    assert edges_of(edges, "D")[-1] == (marks["clock"] - 30e-12, level)
    assert edges_of(edges, "D")[0][1] == 1 - level
    assert marks["target"] == 1 - level


SCE = recipes.Check("SCE", "CLK", "setup_rising", "select_setup", selects={0: "D", 1: "SCD"}, stores=(1, 0))
DE = recipes.Check("DE", "CLK", "setup_rising", "select_setup", selects={1: "D", 0: ""}, stores=(1, 0))


@pytest.mark.parametrize("check, level, stored, data, prior, moves", [
    (SCE, 1, 1, {"SCD": 1, "D": 0}, 0, True),
    (SCE, 1, 0, {"SCD": 0, "D": 1}, 1, True),
    (SCE, 0, 1, {"D": 1, "SCD": 0}, 0, True),
    (DE, 1, 1, {"D": 1}, 0, True),
    (DE, 0, 1, {"D": 0}, 1, False),
    (DE, 0, 0, {"D": 1}, 0, False),
], ids=["SCE on, storing 1", "SCE on, storing 0", "SCE off, storing 1", "DE on", "DE off, holding 1",
        "DE off, holding 0"])
def test_select_cases(check, level, stored, data, prior, moves):
    assert recipes.select_case(check, level, stored) == (data, prior, moves)
    initial, edges, _, _, marks = run_recipe(check, 90e-12, level, stored=stored)
    assert (marks["target"], marks["moves"]) == (stored, moves)
    assert edges_of(edges, check.pin)[-1] == (marks["clock"] - 90e-12, level)
    # the prior value is stored through a level that passes an input, and the inputs are set after
    assert all(initial[pin] == prior for pin in data)
    for pin, value in data.items():
        assert ([] if value == prior else [value]) == [lvl for _, lvl in edges_of(edges, pin)]


def test_select_hold_passes_the_level_before_the_edge():
    hold = recipes.Check("SCE", "CLK", "hold_rising", "select_hold", selects={0: "D", 1: "SCD"}, stores=(1, 0))
    initial, edges, _, _, marks = run_recipe(hold, -20e-12, 1, stored=1)
    # SCE is low at the edge, so D carries the stored level and SCD the other
    assert marks["target"] == 1 and marks["moves"]
    assert edges_of(edges, "D") == [(marks["watch"], 1)] and edges_of(edges, "SCD") == []
    assert edges_of(edges, "SCE")[-1] == (marks["clock"] - 20e-12, 1)


@pytest.mark.parametrize("rule, table", [("clock_high", "rise_constraint"), ("clock_low", "fall_constraint")])
def test_clock_pulse_recipes(rule, table):
    check = recipes.Check("CLK", "CLK", "min_pulse_width", rule, (table,), "Q", data=("D",))
    initial, edges, _, _, marks = run_recipe(check, 150e-12, 1)
    clock = edges_of(edges, "CLK")
    high = [(b[0] - a[0]) for a, b in zip(clock, clock[1:]) if a[1] == 1]
    low = [(b[0] - a[0]) for a, b in zip(clock, clock[1:]) if a[1] == 0]
    assert (high if rule == "clock_high" else low)[-1] == pytest.approx(150e-12)
    assert initial["D"] == 0 and edges_of(edges, "D")[0][1] == 1 and marks["target"] == 1


@pytest.mark.parametrize("level", [1, 0])
def test_reset_pulse_recipe(level):
    check = recipes.Check("RESET_B", "RESET_B", "min_pulse_width", "reset_low", ("fall_constraint",), "Q",
                          side={"D": 1}, clock="CLK")
    initial, edges, _, _, marks = run_recipe(check, 200e-12, level)
    assert edges_of(edges, "RESET_B") == [(marks["clock"], 0), (marks["clock"] + 200e-12, 1)]
    assert [lvl for _, lvl in edges_of(edges, "CLK")] == [1, 0] + ([1] if level else [])
    assert (marks["target"], marks["moves"]) == (0, True)


def test_select_search_without_a_stored_level_fails():
    bench = _FakeBench(0.0)
    with pytest.raises(characterise.CharacteriseError, match="needs the level it stores"):
        characterise.search(bench, SCE, 1, 1e-11, 1e-11, 1e-15)


# the slowest side state an arc allows

def state(rise, fall=None, tag=""):
    """A side state's figures, with an energy that grows with its delay."""
    found = {"cell_rise": rise, "rise_transition": rise / 4, "rise_energy": {"supply": rise * 1e-4, "tag": tag}}
    if fall is not None:
        found.update(cell_fall=fall, fall_transition=fall / 5, fall_energy={"supply": fall * 1e-4, "tag": tag})
    return found


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_slowest_side_state(order):
    states = [state(300e-12, 420e-12, "a"), state(350e-12, 400e-12, "b")]
    if order == "reversed":
        states.reverse()
    picked = characterise.slowest(states)
    assert picked["cell_rise"] == 350e-12 and picked["rise_transition"] == 350e-12 / 4
    assert picked["rise_energy"]["tag"] == "b"
    assert picked["cell_fall"] == 420e-12 and picked["fall_energy"]["tag"] == "a"
    assert states[picked["rise_state"]]["rise_energy"]["tag"] == "b"


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_slowest_side_state_slew_and_energy_are_their_own_greatest(order):
    # the slower state has the faster edge and draws less: each table takes its own greatest
    states = [dict(state(300e-12, tag="a"), rise_transition=90e-12),
              dict(state(320e-12, tag="b"), rise_transition=80e-12, rise_energy={"supply": 1e-15, "tag": "b"})]
    if order == "reversed":
        states.reverse()
    picked = characterise.slowest(states)
    assert (picked["cell_rise"], picked["rise_transition"], picked["rise_energy"]["tag"]) == (320e-12, 90e-12, "a")
    assert states[picked["rise_state"]]["cell_rise"] == 320e-12


def test_slowest_side_state_tie_keeps_the_first():
    picked = characterise.slowest([state(300e-12, tag="a"), state(300e-12, tag="b")])
    assert picked["rise_energy"]["tag"] == "a" and "cell_fall" not in picked


@pytest.mark.parametrize("states, says", [
    ([], "no side state"),
    ([state(300e-12, 400e-12), state(300e-12)], "different output edges"),
    ([state(300e-12), state(float("nan"))], "rise delays, slews and energies of the side states"),
    ([state(300e-12), dict(state(200e-12), rise_transition=float("nan"))], "rise delays, slews"),
    ([state(300e-12), dict(state(200e-12), rise_energy={"supply": float("nan")})], "rise delays, slews"),
    ([{"rise_transition": 1e-12}], "different output edges"),
], ids=["none", "edges differ", "nan", "nan slew", "nan energy", "no delay"])
def test_slowest_side_state_of_garbled_states(states, says):
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.slowest(states)


# constraint tables: a select pin's entry is the worse of its two stored levels

POINT = (0.01 * NS, 0.01 * NS)


def select_results(first, second):
    """Results in search_entries' order for a 1 by 1 table: rise storing 1 and 0, then fall."""
    return [({"value": value}, {}) for value in (first, second, 0.5 * NS, 0.2 * NS)]


@pytest.mark.parametrize("first, second", [(0.3 * NS, 0.1 * NS), (0.1 * NS, 0.3 * NS)])
def test_select_table_takes_the_worse_stored_level(first, second):
    found = characterise.worst_by_point(SCE, [POINT], select_results(first, second))
    assert found == {POINT: {"rise_constraint": 0.3 * NS, "fall_constraint": 0.5 * NS}}


def test_select_table_with_a_missing_result_fails():
    with pytest.raises(characterise.CharacteriseError, match="3 results for 4 searches"):
        characterise.worst_by_point(SCE, [POINT], select_results(1e-10, 1e-10)[:3])


def test_search_entries_of_a_select_pin_and_a_recovery():
    points = [(1e-11, 3e-11), (2e-11, 3e-11)]
    entries = characterise.search_entries(SCE, points)
    assert [(table, level, stored) for table, level, stored, _ in entries] == [
        ("rise_constraint", 1, 1), ("rise_constraint", 1, 1), ("rise_constraint", 1, 0), ("rise_constraint", 1, 0),
        ("fall_constraint", 0, 1), ("fall_constraint", 0, 1), ("fall_constraint", 0, 0), ("fall_constraint", 0, 0)]
    recovery = recipes.Check("RESET_B", "CLK", "recovery_rising", "recovery", ("rise_constraint",))
    assert len(characterise.search_entries(recovery, points)) == 2


def test_a_clocks_high_and_low_pulse_widths_share_one_group():
    groups = characterise.constraint_groups("sky130_fd_sc_hd__dfrtp_1")
    pulses = [[check.tables for check in group] for group in groups
              if group[0].timing_type == "min_pulse_width" and group[0].pin == "CLK"]
    assert pulses == [[("rise_constraint",), ("fall_constraint",)]]
    assert sum(len(group) for group in groups) == len(characterise.CHECKS["sky130_fd_sc_hd__dfrtp_1"])


# flop leakage states

def test_flop_leakage_states_store_before_they_move():
    states = characterise.flop_states(["CLK", "D", "RESET_B"], "CLK", ("D",), {"RESET_B": 1}, "RESET_B")
    assert len(states) == 12
    for initial, steps in states:
        assert initial["RESET_B"] == 1 and initial["CLK"] == 0
        assert steps[0] == ("CLK", 1)
        # the clock settles before any data moves, and a clear moves last
        moved = [pin for pin, _ in steps[1:]]
        assert moved == sorted(moved, key=lambda pin: (pin != "CLK", pin == "RESET_B"))
    cleared_and_stored = [s for s in states if s[0]["D"] == 1 and ("RESET_B", 0) in s[1]]
    assert not cleared_and_stored
