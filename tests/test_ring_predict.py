import math

import pytest

from kavth.ring import predict
from kavth.ring.predict import Arc, RingError, Table

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def flat(value):
    return Table(SLEWS, LOADS, [[value] * 3 for _ in SLEWS])


def linear(base, per_slew=0.0, per_load=0.0):
    return Table(SLEWS, LOADS, [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS])


def arc(cell, sense, rise, fall, rise_slew=0.05, fall_slew=0.05, capacitance=(0.002, 0.002), bridged=None):
    tables = {"cell_rise": rise if isinstance(rise, Table) else flat(rise),
              "cell_fall": fall if isinstance(fall, Table) else flat(fall),
              "rise_transition": rise_slew if isinstance(rise_slew, Table) else flat(rise_slew),
              "fall_transition": fall_slew if isinstance(fall_slew, Table) else flat(fall_slew)}
    return Arc(cell, "A", "Y", sense, tables, dict(zip(("rise", "fall"), capacitance)), bridged)


LOOP = [("x1", "buf", "A", "Y"), ("x2", "buf", "A", "Y"), ("x3", "inv", "A", "Y")]


def arcs(**changes):
    return {("buf", "A", "Y"): arc("buf", "positive_unate", 0.10, 0.12, **changes.get("buf", {})),
            ("inv", "A", "Y"): arc("inv", "negative_unate", 0.05, 0.04, **changes.get("inv", {}))}


# the period by hand

def test_period_is_every_rise_and_fall_delay_once():
    # rising entry: buf rise 0.10, buf rise 0.10, inv fall 0.04; falling entry: 0.12, 0.12, inv rise 0.05
    found, detail = predict.period(LOOP, arcs(), {})
    assert found == pytest.approx(0.53e-9, rel=1e-12)
    assert [stage["output_edge"] for stage in detail["stages"]] == ["rise", "rise", "fall", "fall", "fall", "rise"]


def test_each_load_is_the_next_input_and_its_edge():
    # buf delay grows 10 ns/pF of load; inv's input is 0.003 pF rising, 0.005 pF falling
    changed = {"buf": {"capacitance": (0.002, 0.004)}, "inv": {"capacitance": (0.003, 0.005)}}
    found = arcs(**changed)
    found[("buf", "A", "Y")].tables["cell_rise"] = linear(0.10, per_load=10.0)
    found[("buf", "A", "Y")].tables["cell_fall"] = linear(0.12, per_load=10.0)
    total, _ = predict.period(LOOP, found, {})
    # x1 drives x2 (0.002 rising, 0.004 falling), x2 drives x3 (0.003 rising, 0.005 falling)
    expected = (0.10 + 0.02) + (0.10 + 0.03) + 0.04 + (0.12 + 0.04) + (0.12 + 0.05) + 0.05
    assert total == pytest.approx(expected * 1e-9, rel=1e-9)


def test_slews_settle_through_the_ring():
    # each delay grows 1 ns per ns of input slew, and each slew is half the input slew plus 0.02 ns
    slew = linear(0.02, per_slew=0.5)
    found = arcs(buf={"rise_slew": slew, "fall_slew": slew}, inv={"rise_slew": slew, "fall_slew": slew})
    for key in found:
        for name in ("cell_rise", "cell_fall"):
            found[key].tables[name] = linear(found[key].tables[name].values[0][0], per_slew=1.0)
    total, detail = predict.period(LOOP, found, {})
    # the slew settles at 0.04 ns everywhere, so every delay is 0.04 ns longer
    assert total == pytest.approx((0.53 + 6 * 0.04) * 1e-9, rel=1e-6)
    assert detail["passes"] <= predict.PASSES


@pytest.mark.parametrize("gain, settles", [(0.3, True), (0.97, False)])
def test_slews_that_do_not_settle_fail(gain, settles):
    slew = linear(0.03 * (1 - gain), per_slew=gain)
    found = arcs(buf={"rise_slew": slew, "fall_slew": slew}, inv={"rise_slew": slew, "fall_slew": slew})
    if settles:
        predict.period(LOOP, found, {}, start_slew_ns=0.5)
    else:
        with pytest.raises(RingError, match=f"still moved by .* after {predict.PASSES} passes"):
            predict.period(LOOP, found, {}, start_slew_ns=0.5)


def test_a_ring_without_an_odd_inversion_fails():
    with pytest.raises(RingError, match="2 inverting stages"):
        predict.period(LOOP + [("x4", "inv", "A", "Y")], arcs(), {})
    with pytest.raises(RingError, match="no instance"):
        predict.period([], arcs(), {})


def test_a_point_off_the_table_fails():
    found = arcs(buf={"capacitance": (0.5, 0.5)})
    with pytest.raises(RingError, match="outside the table"):
        predict.period(LOOP, found, {})


def test_an_arc_that_is_not_unate_or_lacks_a_table_fails():
    with pytest.raises(RingError, match="not unate"):
        arc("xor", "non_unate", 0.1, 0.1)
    tables = {"cell_rise": flat(0.1), "cell_fall": flat(0.1), "rise_transition": flat(0.05)}
    with pytest.raises(RingError, match="no fall_transition"):
        Arc("buf", "A", "Y", "positive_unate", tables, {"rise": 0.001, "fall": 0.001})


# shifts and the inversion

class Linear:
    """A made-up bridge: every delay grows by n ps per mV of dVn and p ps per mV of dVp."""

    knots = (-40.0, 60.0)

    def __init__(self, n_ps, p_ps):
        self.n_ps, self.p_ps = n_ps, p_ps

    def change(self, name, slew, load, dvn_mv, dvp_mv):
        if not (self.knots[0] <= dvn_mv <= self.knots[1] and self.knots[0] <= dvp_mv <= self.knots[1]):
            raise ValueError("outside the knots")
        if "transition" in name:
            return 0.0
        return 1e-3 * (self.n_ps * dvn_mv + self.p_ps * dvp_mv)


def shifted_arcs(n_ps=0.2, p_ps=0.1):
    bridged = Linear(n_ps, p_ps)
    return {key: Arc(item.cell, item.related_pin, item.pin, item.sense, item.tables, item.capacitance, bridged)
            for key, item in arcs().items()}


def test_a_uniform_shift_moves_every_delay_by_hand():
    # six delays a period, each 0.3 ps per mV longer at dVn = dVp
    found = shifted_arcs()
    total, _ = predict.period(LOOP, found, predict.uniform(LOOP, 30.0))
    assert total == pytest.approx((0.53 + 6 * 0.3 * 30 * 1e-3) * 1e-9, rel=1e-12)


def test_a_shift_without_the_bridge_fails():
    with pytest.raises(RingError, match="needs the bridge"):
        predict.period(LOOP, arcs(), predict.uniform(LOOP, 10.0))


@pytest.mark.parametrize("planted_mv", [30.0, -25.0])
def test_relative_inversion_recovers_a_planted_shift(planted_mv):
    found = shifted_arcs()
    # readings that both run 7% slower than the prediction, so only the ratio is right
    nominal = 0.93 * predict.frequency(LOOP, found, predict.uniform(LOOP, 0.0))
    reading = 0.93 * predict.frequency(LOOP, found, predict.uniform(LOOP, planted_mv))
    recovered = predict.relative_inversion(LOOP, found, reading, nominal, Linear.knots)
    assert recovered == pytest.approx(planted_mv, abs=1e-4)
    # by hand: f0/f = (0.53 + 1.8e-3 dV) / 0.53
    assert nominal / reading == pytest.approx((0.53 + 1.8e-3 * planted_mv) / 0.53, rel=1e-9)
    absolute = predict.absolute_inversion(LOOP, found, reading, Linear.knots)
    assert absolute != pytest.approx(planted_mv, abs=5.0)


@pytest.mark.parametrize("share, inside", [(0.999, True), (1.001, False)])
def test_reading_just_inside_and_outside_the_range(share, inside):
    found = shifted_arcs()
    nominal = predict.frequency(LOOP, found, predict.uniform(LOOP, 0.0))
    slowest = predict.frequency(LOOP, found, predict.uniform(LOOP, Linear.knots[1]))
    # a reading a share of the way from nominal to the slowest the bridge can give, or just past it
    reading = nominal + share * (slowest - nominal)
    if inside:
        assert predict.relative_inversion(LOOP, found, reading, nominal, Linear.knots) < Linear.knots[1]
    else:
        with pytest.raises(RingError, match="outside the predicted range"):
            predict.relative_inversion(LOOP, found, reading, nominal, Linear.knots)


@pytest.mark.parametrize("reading, nominal", [(0.0, 1e8), (1e8, float("nan")), (-1e8, 1e8)])
def test_a_garbled_reading_fails(reading, nominal):
    with pytest.raises(RingError, match="not a positive frequency"):
        predict.relative_inversion(LOOP, shifted_arcs(), reading, nominal, Linear.knots)


def test_sensitivity_of_each_axis_by_hand():
    found = shifted_arcs(n_ps=0.2, p_ps=0.1)
    base = predict.frequency(LOOP, found, predict.uniform(LOOP, 0.0))
    sensitivity = predict.sensitivity(LOOP, found, 0.0)
    # the secant of 1 / T over +-5 mV, with dT/dVn = 6 x 0.2 ps and dT/dVp = 6 x 0.1 ps per mV
    period = 1 / base
    for axis, slope in (("n", 1.2e-12), ("p", 0.6e-12)):
        expected = (1 / (period + 5 * slope) - 1 / (period - 5 * slope)) / 10
        assert sensitivity[axis] == pytest.approx(expected, rel=1e-9)
        assert sensitivity[axis] == pytest.approx(-base ** 2 * slope, rel=1e-3)


# the gates' rows

@pytest.mark.parametrize("predicted, passed", [(1.0999e8, True), (1.1001e8, False), (0.9001e8, True),
                                               (0.8999e8, False)])
def test_frequency_row_at_its_limit(predicted, passed):
    assert predict.frequency_row("f", predicted, 1e8, 0.10)["passed"] is passed


@pytest.mark.parametrize("predicted, passed", [(-0.04399, True), (-0.04401, False), (-0.03601, True),
                                               (-0.03599, False)])
def test_change_row_at_its_limit(predicted, passed):
    assert predict.change_row("change", predicted, -0.04, 0.10)["passed"] is passed


def test_change_row_refuses_a_zero_or_nan_change():
    with pytest.raises(RingError, match="direct change is zero"):
        predict.change_row("change", 0.01, 0.0, 0.10)
    with pytest.raises(RingError, match="not a finite number"):
        predict.change_row("change", math.nan, 0.01, 0.10)


@pytest.mark.parametrize("recovered, passed", [(34.99, True), (35.01, False), (25.01, True), (24.99, False)])
def test_recovery_row_at_its_limit(recovered, passed):
    assert predict.recovery_row("inversion", recovered, 30.0, 5.0)["passed"] is passed
