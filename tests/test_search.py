"""Constraint searches at a shifted scenario: from the nominal result, widened by count, narrowed by regula falsi."""

import math
import shutil
from pathlib import Path

import pytest

from kavth.cell import characterise, netlist
from kavth.cell.characterise import SEARCH_RESOLUTION, SEARCH_STEPS, SHIFTED_BRACKET, CharacteriseError
from kavth.cell.recipes import NS, PF, PUSHOUT, Check
from kavth.spice import pool

PS = 1e-12
START = 100 * PS
TIGHT = -2 * NS
RELAXED = 2 * NS


class Rule:
    """A made-up monotone rule: x passes from `threshold` up, with a margin of `shape` where given."""

    def __init__(self, threshold, shape=None):
        self.threshold = threshold
        self.shape = shape
        self.tried = []

    def __call__(self, x):
        self.tried.append(x)
        return x >= self.threshold, None if self.shape is None else self.shape(x - self.threshold)


def linear(offset):
    return offset


def flat_then_steep(offset):
    # like a pushout margin: nearly flat where it passes, steep where it fails
    return 1 - math.exp(-offset / (5 * PS))


SHAPES = {"no margin": None, "linear": linear, "flat then steep": flat_then_steep}


def found_at(rule, start=START, tight=TIGHT, relaxed=RELAXED):
    found = characterise.search_from(rule, start, tight, relaxed)
    assert found["trials"] == len(rule.tried)
    assert rule(found["value"])[0] and not rule(found["fail"])[0]
    assert found["value"] - found["fail"] <= SEARCH_RESOLUTION
    assert found["steps"] <= SEARCH_STEPS
    return found


# the bracket about the nominal result

def test_first_trials_are_either_side_of_the_start():
    rule = Rule(START + 3 * PS)
    found = found_at(rule)
    assert rule.tried[:2] == [START + SHIFTED_BRACKET, START - SHIFTED_BRACKET]
    assert found["widened"] == 0


def test_a_narrower_bracket_starts_nearer():
    # searches between index points start 5 ps either side of the interpolated table
    rule = Rule(START + 3 * PS)
    found = characterise.search_from(rule, START, TIGHT, RELAXED, bracket=characterise.GUESS_BRACKET)
    assert rule.tried[:2] == [START + characterise.GUESS_BRACKET, START - characterise.GUESS_BRACKET]
    assert found["value"] - found["fail"] <= SEARCH_RESOLUTION and found["widened"] == 0


@pytest.mark.parametrize("offset, widened", [
    (SHIFTED_BRACKET - 0.1 * PS, 0), (SHIFTED_BRACKET + 0.1 * PS, 1),
    (-SHIFTED_BRACKET + 0.1 * PS, 0), (-SHIFTED_BRACKET - 0.1 * PS, 1),
], ids=["relaxed inside", "relaxed past", "tight inside", "tight past"])
def test_first_bracket_limit(offset, widened):
    rule = Rule(START + offset)
    assert found_at(rule)["widened"] == widened


@pytest.mark.parametrize("side", [1, -1], ids=["relaxed side", "tight side"])
@pytest.mark.parametrize("past", [False, True], ids=["inside the count", "past the count"])
def test_widening_by_count(side, past):
    # the last 20 ps move the count allows reaches START +- (SEARCH_STEPS + 1) x 20 ps
    reach = (SEARCH_STEPS + 1) * SHIFTED_BRACKET
    rule = Rule(START + side * (reach + (0.1 * PS if past else -0.1 * PS)))
    found = found_at(rule)
    full_end = RELAXED if side > 0 else TIGHT
    assert (full_end in rule.tried) is past
    assert found["widened"] == SEARCH_STEPS + past
    moves = [b - a for a, b in zip(rule.tried, rule.tried[1:SEARCH_STEPS + 1])]
    if side > 0:
        assert moves == pytest.approx([SHIFTED_BRACKET] * SEARCH_STEPS)


def test_widening_stops_at_the_full_bracket():
    rule = Rule(TIGHT + 5 * PS)
    found = found_at(rule, start=TIGHT + 50 * PS)
    assert rule.tried[:4] == pytest.approx([TIGHT + 70 * PS, TIGHT + 30 * PS, TIGHT + 10 * PS, TIGHT])
    assert found["widened"] == 2


# regula falsi

@pytest.mark.parametrize("shape", SHAPES.values(), ids=SHAPES.keys())
@pytest.mark.parametrize("threshold", [101.37 * PS, 117.2 * PS, 83.3 * PS, 161.1 * PS, -40.6 * PS])
def test_converges_on_a_known_threshold(shape, threshold):
    rule = Rule(threshold, shape)
    found = found_at(rule)
    assert found["fail"] < threshold <= found["value"]


def test_linear_margin_takes_fewer_steps_than_halving():
    halving = math.ceil(math.log2(2 * SHIFTED_BRACKET / SEARCH_RESOLUTION))
    assert found_at(Rule(START + 7.3 * PS, linear))["steps"] < halving
    assert found_at(Rule(START + 7.3 * PS))["steps"] == halving


@pytest.mark.parametrize("width, converges", [
    (2 ** SEARCH_STEPS * SEARCH_RESOLUTION * (1 - 1e-9), True),
    (2 ** SEARCH_STEPS * SEARCH_RESOLUTION * (1 + 1e-6), False),
], ids=["inside", "past"])
def test_narrowing_count_limit(width, converges):
    # every widening fails, so the bracket runs from the last 20 ps move to the full relaxed end
    low = START + (SEARCH_STEPS + 1) * SHIFTED_BRACKET
    rule = Rule(low + width / 3)
    if converges:
        assert found_at(rule, relaxed=low + width)["steps"] == SEARCH_STEPS
    else:
        with pytest.raises(CharacteriseError, match="cannot narrow to 0.5 ps within 20"):
            characterise.search_from(rule, START, TIGHT, low + width)


# rules and starts that must fail

def test_rule_that_passes_at_both_ends_fails():
    rule = Rule(-math.inf)
    with pytest.raises(CharacteriseError, match="tight end -2.000 ns passes"):
        characterise.search_from(rule, START, TIGHT, RELAXED)
    assert rule.tried[-1] == TIGHT


def test_rule_that_fails_at_both_ends_fails():
    rule = Rule(math.inf)
    with pytest.raises(CharacteriseError, match="relaxed end 2.000 ns fails"):
        characterise.search_from(rule, START, TIGHT, RELAXED)
    assert rule.tried[-1] == RELAXED


@pytest.mark.parametrize("start", [TIGHT - PS, RELAXED, math.nan], ids=["below", "at the relaxed end", "nan"])
def test_start_outside_the_bracket_fails(start):
    with pytest.raises(CharacteriseError, match="lies outside the bracket"):
        characterise.search_from(Rule(START), start, TIGHT, RELAXED)


@pytest.mark.parametrize("delay, sign", [(1.099, 1), (1.101, -1), (None, 0)])
def test_pushout_margin(delay, sign):
    reference = 200 * PS
    margin = characterise.pushout_margin(None if delay is None else delay * reference, reference)
    if sign == 0:
        assert margin is None
    else:
        assert margin * sign > 0
        assert margin == pytest.approx((1 + PUSHOUT - delay) * reference)
    assert characterise.pushout_margin(200 * PS, None) is None


# starts from the nominal record

LATCH_SETUP = Check("D", "GATE", "setup_falling", "latch_setup")
LATCH_PULSE = Check("GATE", "GATE", "min_pulse_width", "latch_pulse", ("rise_constraint",), "Q")


def nominal_record():
    return {"cell": "sky130_fd_sc_hd__dlxtp_1", "timing": [
        {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling", "index_1": [0.01, 0.5],
         "index_2": [0.01, 0.5, 1.5], "rise_constraint": [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]],
         "fall_constraint": [[-0.1, -0.2, -0.3], [-0.4, -0.5, -0.6]]},
        {"pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width", "index_1": [0.01, 0.5],
         "related_output_pin": "Q", "rise_constraint": [0.25, 0.35]},
    ]}


KIT_SETUP = ([0.01, 0.5], [0.01, 0.5, 1.5])
KIT_PULSE = ([0.01, 0.5], None)


def test_starts_follow_the_job_order():
    index_1, index_2, starts = characterise.nominal_grid(nominal_record(), [LATCH_SETUP], KIT_SETUP)
    assert (index_1, index_2) == KIT_SETUP
    points = characterise.grid_points([v * NS for v in index_1], [v * NS for v in index_2])
    ordered = [starts[(table, point)] for table, _, _, point in characterise.search_entries(LATCH_SETUP, points)]
    assert ordered == pytest.approx([v * NS for v in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, -0.1, -0.2, -0.3, -0.4, -0.5, -0.6)])
    jobs = characterise.check_jobs({}, LATCH_SETUP, points, PF, ordered)
    assert [(args[2], args[3], args[4], args[6]) for _, args in jobs][5] == (1, 0.5 * NS, 1.5 * NS, 0.6 * NS)
    assert [args[2] for _, args in jobs][6:] == [0] * 6


def test_pulse_width_starts_both_levels_at_the_table():
    index_1, index_2, starts = characterise.nominal_grid(nominal_record(), [LATCH_PULSE], KIT_PULSE)
    assert index_2 is None
    points = characterise.grid_points([v * NS for v in index_1], None)
    ordered = [starts[(table, point)] for table, _, _, point in characterise.search_entries(LATCH_PULSE, points)]
    assert ordered == pytest.approx([0.25 * NS, 0.35 * NS, 0.25 * NS, 0.35 * NS])
    jobs = characterise.check_jobs({}, LATCH_PULSE, points, PF, ordered)
    assert {args[4] for _, args in jobs} == {characterise.PULSE_DATA_SLEW}


def test_refined_nominal_index_starts_the_shifted_grid():
    record = nominal_record()
    record["timing"][0].update(index_1=[0.01, 0.255, 0.5], rise_constraint=[[0.1, 0.2, 0.3], [0.2, 0.3, 0.4],
                                                                            [0.4, 0.5, 0.6]],
                               fall_constraint=[[-0.1, -0.2, -0.3], [-0.2, -0.3, -0.4], [-0.4, -0.5, -0.6]])
    index_1, _, starts = characterise.nominal_grid(record, [LATCH_SETUP], KIT_SETUP)
    assert index_1 == [0.01, 0.255, 0.5]
    assert starts[("fall_constraint", (0.255 * NS, 1.5 * NS))] == pytest.approx(-0.4 * NS)


@pytest.mark.parametrize("change, says", [
    (lambda record: record["timing"].pop(0), "0 entries in the record"),
    (lambda record: record["timing"].append(dict(record["timing"][0])), "2 entries in the record"),
    (lambda record: record["timing"][0].update(index_2=[0.01, 0.6, 1.5]), "index_2 .* does not hold the kit's"),
    (lambda record: record["timing"][0].update(index_1=[0.01]), "index_1 .* does not hold the kit's"),
    (lambda record: record["timing"][0].update(index_1=[0.5, 0.01]), "index_1 .* does not hold the kit's"),
    (lambda record: record["timing"][0].pop("index_2"), "index_2 None does not hold the kit's"),
    (lambda record: record["timing"][0]["fall_constraint"].pop(), "fall_constraint of shape"),
    (lambda record: record["timing"][0].pop("rise_constraint"), "rise_constraint of shape"),
    (lambda record: record["timing"][0]["rise_constraint"][1].__setitem__(2, math.nan), "not finite"),
], ids=["missing", "twice", "other index", "short index", "falling index", "no index", "short table", "no table",
        "nan"])
def test_record_that_does_not_fit_fails(change, says):
    record = nominal_record()
    change(record)
    with pytest.raises(CharacteriseError, match=says):
        characterise.nominal_grid(record, [LATCH_SETUP], KIT_SETUP)


def test_start_count_must_match_the_searches():
    points = characterise.grid_points([0.01 * NS, 0.5 * NS], [0.01 * NS, 0.5 * NS, 1.5 * NS])
    with pytest.raises(CharacteriseError, match="3 starts for 12 searches"):
        characterise.check_jobs({}, LATCH_SETUP, points, PF, [0.0] * 3)


# one constraint in ngspice, nominal against +30 mV

LATCH = "sky130_fd_sc_hd__dlxtp_1"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CLOCK_SLEW = DATA_SLEW = 0.01 * NS
SETUP_LOAD = 0.00130797 * PF
ARC_SLEW = 0.0230506 * NS
ARC_LOAD = 0.00342157 * PF


def latch_figures(session, setup, start):
    """D setup to GATE falling (Q rising) and the D to Q delay; at a shifted scenario also a full bisection."""
    bench = characterise._bench(session, setup)
    found = {"setup": characterise.search(bench, LATCH_SETUP, 1, CLOCK_SLEW, DATA_SLEW, SETUP_LOAD, start),
             "delay": characterise.measure_arc(bench, characterise.ARCS[LATCH][0], ARC_SLEW, ARC_LOAD)}
    if start is not None:
        found["bisection"] = characterise.search(bench, LATCH_SETUP, 1, CLOCK_SLEW, DATA_SLEW, SETUP_LOAD)
    return found


def test_shifted_latch_is_slower_and_needs_more_setup(tmp_path):
    source = tmp_path / f"{LATCH}.spice"
    shutil.copy(EXTRACTED / source.name, source)
    shifted = netlist.write_shifted(source, tmp_path / f"{LATCH}.sp", 30, 30)
    cache, runs = tmp_path / "cache", str(tmp_path / "run")

    [(nominal, _)] = pool.run_jobs([(latch_figures, (characterise.setup_for(LATCH, "tt", source, cache), None))],
                                   run_root=runs)
    start = nominal["setup"]["value"]
    setup = characterise.setup_for(LATCH, "tt_dvth_p30", shifted, cache)
    [(moved, _)] = pool.run_jobs([(latch_figures, (setup, start))], run_root=runs)

    print(f"\ndlxtp_1 D setup to GATE fall, Q rising, slews 10 ps, load {SETUP_LOAD / PF * 1000:.3f} fF: "
          f"nominal {start / PS:.2f} ps in {nominal['setup']['trials']} runs, +30 mV {moved['setup']['value'] / PS:.2f} ps "
          f"in {moved['setup']['trials']} runs (bisection {moved['bisection']['value'] / PS:.2f} ps in "
          f"{moved['bisection']['trials']})")
    for edge in ("cell_rise", "cell_fall"):
        print(f"dlxtp_1 D to Q {edge} at {ARC_SLEW / PS:.2f} ps, {ARC_LOAD / PF * 1000:.3f} fF: nominal "
              f"{nominal['delay'][edge] / PS:.2f} ps, +30 mV {moved['delay'][edge] / PS:.2f} ps")

    assert moved["setup"]["value"] > start + SEARCH_RESOLUTION
    assert abs(moved["setup"]["value"] - moved["bisection"]["value"]) <= SEARCH_RESOLUTION
    assert moved["setup"]["trials"] < moved["bisection"]["trials"]
    for edge in ("cell_rise", "cell_fall"):
        assert moved["delay"][edge] > nominal["delay"][edge]
