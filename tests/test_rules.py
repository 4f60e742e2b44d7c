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
    add_slews, add_loads, worst = characterise._misses_between(found, {probe: found[probe]}, slews, loads)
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
    add_slews, add_loads, worst = characterise._misses_between(found, {probe: found[probe]}, slews, loads)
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
    add_slews, add_loads, worst = characterise._misses_between(found, probes, slews, loads)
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
