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


def test_refinement_ignores_a_small_absolute_miss():
    # 10% of 5 ps is 0.5 ps, under the 1 ps floor
    found, slews, loads = _grid([5e-12] * 4)
    probe = (1e-11, 2e-15)
    found[probe] = {name: 5.5e-12 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    add_slews, add_loads, _ = characterise._misses_between(found, {probe: found[probe]}, slews, loads)
    assert not add_slews and not add_loads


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
