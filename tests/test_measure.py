import numpy as np
import pytest

from common import THRESHOLDS
from kavth.cell.bench import Edge, pwl
from kavth.cell.measure import MeasureError, best, crossing, delay_and_slew, integrate, worst

VDD = 1.8
NS = 1e-9
PS = 1e-12
TIME = np.linspace(0, 5 * NS, 5001)


def wave(*corners):
    times, values = zip(*corners)
    return np.interp(TIME, times, values)


# output ramps 0 to VDD: rise 300 ps, fall 100 ps; input 50% crossings 0.9 ns and 2.9 ns
RISE_FIRST = (
    wave((0, VDD), (0.8 * NS, VDD), (1.0 * NS, 0), (2.8 * NS, 0), (3.0 * NS, VDD), (5 * NS, VDD)),
    wave((0, 0), (1.0 * NS, 0), (1.3 * NS, VDD), (3.0 * NS, VDD), (3.1 * NS, 0), (5 * NS, 0)),
)
FALL_FIRST = (
    wave((0, 0), (0.8 * NS, 0), (1.0 * NS, VDD), (2.8 * NS, VDD), (3.0 * NS, 0), (5 * NS, 0)),
    wave((0, VDD), (1.0 * NS, VDD), (1.1 * NS, 0), (3.0 * NS, 0), (3.3 * NS, VDD), (5 * NS, VDD)),
)


# crossings, delays and slews

@pytest.mark.parametrize("waves, rise_after, rise_mid, fall_after, fall_mid", [
    (RISE_FIRST, 0.5 * NS, 1.15 * NS, 2.0 * NS, 3.05 * NS),
    (FALL_FIRST, 2.0 * NS, 3.15 * NS, 0.5 * NS, 1.05 * NS),
], ids=["rise first", "fall first"])
def test_unequal_edges(waves, rise_after, rise_mid, fall_after, fall_mid):
    stimulus, response = waves
    assert crossing(TIME, response, VDD / 2, "rise", after=rise_after) == pytest.approx(rise_mid, abs=1e-15)
    assert crossing(TIME, response, VDD / 2, "fall", after=fall_after) == pytest.approx(fall_mid, abs=1e-15)

    delay, slew = delay_and_slew(TIME, stimulus, response, "fall", "rise", THRESHOLDS, VDD, rise_after)
    assert delay == pytest.approx(250 * PS, abs=1e-15)
    assert slew == pytest.approx(0.6 * 300 * PS, abs=1e-15)
    delay, slew = delay_and_slew(TIME, stimulus, response, "rise", "fall", THRESHOLDS, VDD, fall_after)
    assert delay == pytest.approx(150 * PS, abs=1e-15)
    assert slew == pytest.approx(0.6 * 100 * PS, abs=1e-15)


def test_level_at_the_peak():
    peak = wave((0, 0), (1 * NS, 0.9), (2 * NS, 0), (5 * NS, 0))
    for edge in ("rise", "fall"):
        with pytest.raises(MeasureError, match=f"no {edge} crossing"):
            crossing(TIME, peak, 0.9001, edge)
    assert crossing(TIME, peak, 0.8999, "rise") == pytest.approx(0.8999 / 0.9 * NS, abs=1e-15)
    assert crossing(TIME, peak, 0.8999, "fall") == pytest.approx((2 - 0.8999 / 0.9) * NS, abs=1e-15)


def test_bad_waveforms():
    value = RISE_FIRST[1].copy()
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        crossing(TIME, value, 0.9, "rise")
    with pytest.raises(MeasureError, match="equal-length"):
        crossing(TIME[:-1], RISE_FIRST[1], 0.9, "rise")


# picking

def test_worst_and_best_ignore_order():
    items = [("slow", 30 * PS), ("fast", 10 * PS)]
    for order in (items, items[::-1]):
        assert worst(order, key=lambda item: item[1])[0] == "slow"
        assert best(order, key=lambda item: item[1])[0] == "fast"
    with pytest.raises(MeasureError):
        worst([])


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
    assert crossing(times, values, VDD / 2, "rise") == pytest.approx(1 * NS, abs=1e-18)
    assert crossing(times, values, VDD / 2, "fall") == pytest.approx(1 * NS + width, abs=1e-18)
    assert (max(values) < VDD) == runt
    assert values[-1] == 0


def test_edge_that_keeps_the_level():
    with pytest.raises(ValueError, match="does not change the level"):
        pwl(0, [Edge("A", 1 * NS, 0, 100 * PS)], THRESHOLDS, VDD)
    with pytest.raises(ValueError, match="does not change the level"):
        pwl(0, [Edge("A", 1 * NS, 1, 100 * PS), Edge("A", 2 * NS, 1, 100 * PS)], THRESHOLDS, VDD)
