from types import SimpleNamespace

import numpy as np
import pytest

from common import THRESHOLDS
from kavth import report
from kavth.cell import characterise
from kavth.cell.bench import Bench, Edge, cross, pwl, summarise
from kavth.cell.measure import MeasureError, crossings, integrate, worst
from kavth.cell.recipes import Arc

VDD = 1.8
NS = 1e-9
PS = 1e-12
TIME = np.linspace(0, 5 * NS, 5001)


def wave(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, times, values)


# delay and slew of an arc, from a run summary

class InverterBench:
    """Answers each run with an ideal inverter whose output crosses mid-rail `delay` after the
    input does, on a straight ramp of `ramp` from rail to rail, cut off at `top`."""

    def __init__(self, delay, ramp, top=VDD):
        self.delay = delay
        self.ramp = ramp
        self.top = top
        self.thresholds = THRESHOLDS
        self.vdd = VDD
        self.info = {"name": "made_up_inv", "inputs": ["A"], "outputs": ["Y"]}
        self.outputs = ["Y"]

    def run(self, initial, edges, loads, stop, windows):
        time = np.linspace(0, stop, 40001)
        points = pwl(initial["A"], edges, THRESHOLDS, VDD)
        corners = [(0.0, VDD * (1 - initial["A"]))]
        for edge in edges:
            out = "fall" if edge.level else "rise"
            middle = edge.time + self.delay[out]
            corners += [(middle - self.ramp[out] / 2, VDD * edge.level),
                        (middle + self.ramp[out] / 2, VDD * (1 - edge.level))]
        corners.append((max(stop, corners[-1][0]), corners[-1][1]))
        vectors = {"time": time, "a": np.interp(time, points[0::2], points[1::2]),
                   "y": np.minimum(np.interp(time, *zip(*corners)), self.top),
                   "vvpwr#branch": np.zeros_like(time), "vvpb#branch": np.zeros_like(time)}
        session = SimpleNamespace(vector=vectors.__getitem__)
        return summarise(session, ["a", "y"], Bench.levels(self), [list(w) for w in windows], ["vvpwr", "vvpb"])


@pytest.mark.parametrize("start", [0, 1], ids=["output falls first", "output rises first"])
def test_unequal_edges(start):
    bench = InverterBench({"rise": 250 * PS, "fall": 150 * PS}, {"rise": 300 * PS, "fall": 100 * PS})
    arc = Arc("Y", "A", "combinational", "negative_unate", start=start)
    found = characterise.measure_arc(bench, arc, 0.1 * NS, 1e-15)
    assert found["cell_rise"] == pytest.approx(250 * PS, abs=1e-15)
    assert found["cell_fall"] == pytest.approx(150 * PS, abs=1e-15)
    assert found["rise_transition"] == pytest.approx(0.6 * 300 * PS, abs=1e-15)
    assert found["fall_transition"] == pytest.approx(0.6 * 100 * PS, abs=1e-15)


def test_output_that_never_settles():
    # the rising output passes both slew levels but stops short of the upper rail margin
    bench = InverterBench({"rise": 250 * PS, "fall": 150 * PS}, {"rise": 300 * PS, "fall": 100 * PS}, top=0.85 * VDD)
    with pytest.raises(characterise.CharacteriseError, match="has not settled"):
        characterise.measure_arc(bench, Arc("Y", "A", "combinational", "negative_unate"), 0.1 * NS, 1e-15)


# crossings

def test_level_at_the_peak():
    peak = wave((0, 0), (1 * NS, 0.9), (2 * NS, 0), (5 * NS, 0))
    for edge in ("rise", "fall"):
        assert crossings(TIME, peak, 0.9001, edge).size == 0
    assert crossings(TIME, peak, 0.8999, "rise") == pytest.approx([0.8999 / 0.9 * NS], abs=1e-15)
    assert crossings(TIME, peak, 0.8999, "fall") == pytest.approx([(2 - 0.8999 / 0.9) * NS], abs=1e-15)


def test_bad_waveforms():
    ramp = wave((0, 0), (1 * NS, 0), (1.3 * NS, VDD), (5 * NS, VDD))
    value = ramp.copy()
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        crossings(TIME, value, 0.9, "rise")
    with pytest.raises(MeasureError, match="equal-length"):
        crossings(TIME[:-1], ramp, 0.9, "rise")
    with pytest.raises(MeasureError, match="edge must be rise or fall"):
        crossings(TIME, ramp, 0.9, "up")


@pytest.mark.parametrize("after, before, found", [(1.0 * NS, None, 3.0 * NS), (0.99 * NS, None, 1.0 * NS),
                                                   (0.5 * NS, 1.0 * NS, None), (3.0 * NS, None, None)])
def test_cross_from_a_summary(after, before, found):
    # strictly after `after` and strictly before `before`
    run = {"crossings": {"y": {"rise@0.9": [1.0 * NS, 3.0 * NS]}}}
    if found is None:
        with pytest.raises(MeasureError, match="no rise crossing"):
            cross(run, "Y", "rise", 0.9, after, before)
    else:
        assert cross(run, "Y", "rise", 0.9, after, before) == found


def test_cross_of_a_level_the_summary_lacks():
    with pytest.raises(KeyError):
        cross({"crossings": {"y": {"rise@0.9": []}}}, "Y", "rise", 0.8, 0.0)


# picking

def test_worst_ignores_order():
    items = [("slow", 30 * PS), ("fast", 10 * PS)]
    for order in (items, items[::-1]):
        assert worst(order, key=lambda item: item[1])[0] == "slow"
    with pytest.raises(MeasureError):
        worst([])


@pytest.mark.parametrize("values", [[float("nan"), 10 * PS], [10 * PS, float("nan")]], ids=["first", "last"])
def test_worst_of_a_value_that_is_not_a_number(values):
    with pytest.raises(MeasureError):
        worst(values)


# least and greatest leakage of a cell, as the ring report gives them (pW from nW)

@pytest.mark.parametrize("values", [[0.002, 0.0035, 0.005], [0.005, 0.0035, 0.002], [0.0035, 0.005, 0.002]],
                         ids=["rising", "falling", "mixed"])
def test_leakage_range(values):
    record = {"cell": "made_up", "leakage": [{"when": f"s{index}", "value": value}
                                             for index, value in enumerate(values)]}
    count, least, greatest = report.leakage_range(record)
    assert count == 3
    assert least == pytest.approx(2.0) and greatest == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [0.002, float("nan")], [float("nan"), 0.002]],
                         ids=["no states", "nan last", "nan first"])
def test_leakage_range_of_garbled_states(values):
    record = {"cell": "made_up", "leakage": [{"when": f"s{index}", "value": value}
                                             for index, value in enumerate(values)]}
    with pytest.raises(ValueError):
        report.leakage_range(record)


# charge

def test_integrate_triangle():
    time = np.linspace(0, 3 * NS, 31)
    current = np.interp(time, [0, 1 * NS, 2 * NS, 3 * NS], [0, 1e-3, 0, 0])
    assert integrate(time, current, 0, 3 * NS) == pytest.approx(1e-12, rel=1e-12)

    # ends between samples: the triangle less two corners of 0.55 ns by 0.55 mA
    assert integrate(time, current, 0.55 * NS, 1.45 * NS) == pytest.approx(0.6975e-12, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-1 * NS, 1 * NS), (1 * NS, 4 * NS), (2 * NS, 1 * NS)])
def test_integrate_outside_the_run(start, end):
    time = np.linspace(0, 3 * NS, 31)
    with pytest.raises(MeasureError, match="outside the run"):
        integrate(time, np.ones_like(time), start, end)


# stimulus

@pytest.mark.parametrize("width, runt", [(50 * PS, True), (1 * NS, False)])
def test_pulse_crossings(width, runt):
    edges = [Edge("A", 1 * NS, 1, 100 * PS), Edge("A", 1 * NS + width, 0, 150 * PS)]
    points = pwl(0, edges, THRESHOLDS, VDD)
    times, values = points[0::2], points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert crossings(times, values, VDD / 2, "rise") == pytest.approx([1 * NS], abs=1e-18)
    assert crossings(times, values, VDD / 2, "fall") == pytest.approx([1 * NS + width], abs=1e-18)
    assert (max(values) < VDD) == runt
    assert values[-1] == 0


def test_edge_that_keeps_the_level():
    with pytest.raises(ValueError, match="does not change the level"):
        pwl(0, [Edge("A", 1 * NS, 0, 100 * PS)], THRESHOLDS, VDD)
    with pytest.raises(ValueError, match="does not change the level"):
        pwl(0, [Edge("A", 1 * NS, 1, 100 * PS), Edge("A", 2 * NS, 1, 100 * PS)], THRESHOLDS, VDD)
