"""Ring period measurement and dead-state verdicts on synthetic waveforms, and one real run against
ngspice's own meas."""

from pathlib import Path

import numpy as np
import pytest

from kavth.ring import bench
from kavth.ring.netlist import RINGS, RingError
from kavth.spice import pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CELLS = ["sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_1"]
VDD = 1.8
NS = 1e-9
STEP = 1e-12
RAMP = 50e-12


def wave(periods, start=1 * NS, stop=None, high_share=0.5, swing=VDD):
    """Time and a trapezoid wave whose rising 50% crossings are `periods` apart, starting at `start`."""
    rises = start + np.concatenate(([0.0], np.cumsum(periods)))
    stop = stop or rises[-1] + 0.5 * periods[-1]
    points = [(0.0, 0.0)]
    for rise, period in zip(rises, list(periods) + [periods[-1]]):
        fall = rise + high_share * period
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, swing), (fall - RAMP / 2, swing), (fall + RAMP / 2, 0.0)]
    times, levels = zip(*[point for point in points if point[0] <= stop])
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, levels)


# period

def test_known_period():
    time, value = wave([5 * NS] * 11)
    found = bench.measure_period(time, value, VDD, "latch", "synthetic")
    assert found["period_s"] == pytest.approx(5 * NS, rel=1e-9)
    assert found["frequency_hz"] == pytest.approx(200e6, rel=1e-9)
    assert found["periods_s"] == pytest.approx([5 * NS] * 11, rel=1e-9)


def test_unequal_periods():
    # periods 1 to 3 are start-up and left out; 4 to 9 by hand: (5.00 + 5.02 + 4.98 + 5.01 + 4.99 + 5.03) / 6
    periods = np.array([7.0, 6.0, 5.5, 5.00, 5.02, 4.98, 5.01, 4.99, 5.03, 6.5, 4.5]) * NS
    time, value = wave(periods)
    found = bench.measure_period(time, value, VDD, "latch", "synthetic")
    assert found["period_s"] == pytest.approx(5.005 * NS, rel=1e-9)
    assert found["frequency_hz"] == pytest.approx(1 / (5.005 * NS), rel=1e-9)
    assert found["periods_s"] == pytest.approx(list(periods), rel=1e-9)
    assert found["spread"] == pytest.approx(0.025 / 5.005, rel=1e-6)


def test_spread_just_inside_and_past():
    for share, passes in ((0.0099, True), (0.0101, False)):
        periods = np.array([5.0] * 11) * NS
        periods[[3, 4, 5]] = 5 * NS * (1 + share)
        periods[[6, 7, 8]] = 5 * NS * (1 - share)
        time, value = wave(periods)
        if passes:
            assert bench.measure_period(time, value, VDD, "latch", "synthetic")["spread"] == pytest.approx(share)
        else:
            with pytest.raises(RingError, match="ring latch, synthetic: periods 4 to 9 .* not settled"):
                bench.measure_period(time, value, VDD, "latch", "synthetic")


def test_too_few_periods():
    time, value = wave([5 * NS] * 8)
    with pytest.raises(RingError, match=r"ring clock_gate, tt_dvth_p30: 8 full periods of n0 .* periods 4 to 9"):
        bench.measure_period(time, value, VDD, "clock_gate", "tt_dvth_p30")
    time, value = wave([5 * NS] * 9)
    assert len(bench.measure_period(time, value, VDD, "clock_gate", "tt_dvth_p30")["periods_s"]) == 9


def test_flat_waveform():
    time = np.arange(0.0, 80 * NS, STEP)
    for level in (0.0, VDD / 2, VDD):
        with pytest.raises(RingError, match="ring latch, flat: 0 full periods"):
            bench.measure_period(time, np.full(time.size, level), VDD, "latch", "flat")


def test_garbled_input():
    time, value = wave([5 * NS] * 11)
    spoilt = value.copy()
    spoilt[1000] = np.nan
    with pytest.raises(RingError, match="ring latch, garbled: waveform holds NaN"):
        bench.measure_period(time, spoilt, VDD, "latch", "garbled")
    with pytest.raises(RingError, match="ring latch, garbled: time and value"):
        bench.measure_period(time, value[:-1], VDD, "latch", "garbled")
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(RingError, match="ring latch, garbled: time is not a rising vector"):
        bench.measure_period(backwards, value, VDD, "latch", "garbled")
    with pytest.raises(RingError, match="ring latch, garbled: a waveform is not numbers"):
        bench.measure_period(time, np.where(value > 0.9, "high", "low"), VDD, "latch", "garbled")


def test_runt_and_glitch_in_an_averaged_period():
    # period 5 runs from 21 to 26 ns, high from 21 to 23.5 ns
    time, value = wave([5 * NS] * 11)
    runt = value.copy()
    inside = (time > 20.9 * NS) & (time < 23.6 * NS)
    runt[inside] = np.minimum(runt[inside], 0.6 * VDD)
    with pytest.raises(RingError, match="period 5 of n0 .21.0000 to 26.0000 ns. is not one full swing"):
        bench.measure_period(time, runt, VDD, "latch", "runt")

    glitch = value.copy()
    inside = (time > 22.0 * NS) & (time < 22.2 * NS)
    glitch[inside] = 0.4 * VDD
    with pytest.raises(RingError, match=r"period 5 of n0 \(21.0000 to 22.1992 ns\) is not one full swing"):
        bench.measure_period(time, glitch, VDD, "latch", "glitch")


def test_another_mode_is_refused():
    time, value = wave([5 * NS] * 11)
    summary = bench.summarise_waves(time, {"n0": value}, VDD)
    assert bench.period_figures(summary, "n0", "latch", "mode", expected_period_s=7.4 * NS)["period_s"] > 0
    for expected in (7.6 * NS, 15 * NS, 3.3 * NS):
        with pytest.raises(RingError, match="ring latch, mode: a period of 5.0000 ns is not within a factor"):
            bench.period_figures(summary, "n0", "latch", "mode", expected_period_s=expected)


# verdicts

def job_for(ring, case, nodes, initial):
    return {"ring": ring, "label": f"dead state, case {case.name}", "case": case, "nodes": nodes,
            "initial": initial}


def dead_summary(running):
    """The clock-gate ring's nodes from its dead state, n0 oscillating when `running`."""
    ring = RINGS["clock_gate"]
    initial = bench.state(ring, "dead")
    time, oscillating = wave([3.5 * NS] * 12, start=2.1 * NS, stop=44 * NS)
    waves = {node: np.full(time.size, level * VDD) for node, level in initial.items()}
    if running:
        waves["n0"] = np.where(time < 1 * NS, VDD, oscillating)
    return bench.summarise_waves(time, waves, VDD), initial


def test_still_verdicts():
    cases = {case.name: case for case in bench.dead_state_cases("clock_gate", 3.47 * NS)}
    held, released = cases["dead_held"], cases["dead_released"]
    assert (held.must, held.start, held.stop_s) == ("still", "high", 30e-9)
    assert (released.must, released.start) == ("run", "pulse")
    assert released.stop_s == pytest.approx(2 * NS + 12 * 3.47 * NS)

    summary, initial = dead_summary(running=False)
    job = job_for("clock_gate", held, list(initial), initial)
    assert bench.judge(job, {"summary": summary}, 3.5 * NS)["verdict"] == "still"

    # a ring that stays still when it must run
    with pytest.raises(RingError, match="ring clock_gate, dead state, case dead_released: 0 full periods"):
        bench.judge(job_for("clock_gate", released, list(initial), initial), {"summary": summary}, 3.5 * NS)

    # a ring that runs when it must not
    summary, initial = dead_summary(running=True)
    with pytest.raises(RingError, match="case dead_held: must stay still and moves .n0 from 0 to 1.8 V"):
        bench.judge(job, {"summary": summary}, 3.5 * NS)
    found = bench.judge(job_for("clock_gate", released, list(initial), initial), {"summary": summary}, 3.5 * NS)
    assert found["verdict"] == "runs" and found["period_s"] == pytest.approx(3.5 * NS, rel=1e-9)


def test_still_just_inside_and_past_the_rail_band():
    ring = RINGS["clock_gate"]
    initial = bench.state(ring, "dead")
    held = bench.dead_state_cases(ring, 3.47 * NS)[0]
    time = np.arange(0.0, 30 * NS, 10 * STEP)
    for lift, still in ((0.099, True), (0.101, False)):
        waves = {node: np.full(time.size, level * VDD) for node, level in initial.items()}
        waves["n5"][time > 10 * NS] = lift * VDD
        summary = bench.summarise_waves(time, waves, VDD)
        job = job_for("clock_gate", held, list(initial), initial)
        if still:
            assert bench.judge(job, {"summary": summary}, 3.5 * NS)["verdict"] == "still"
        else:
            with pytest.raises(RingError, match="must stay still and moves .n5 from 0 to 0.182 V"):
                bench.judge(job, {"summary": summary}, 3.5 * NS)


def test_a_run_that_misses_its_state_fails():
    summary, initial = dead_summary(running=False)
    held = bench.dead_state_cases("clock_gate", 3.47 * NS)[0]
    wrong = dict(initial, **{"xstage1.a_643_307": 1})
    with pytest.raises(RingError, match=r"does not start from its state \(xstage1.a_643_307 at 0 V\)"):
        bench.judge(job_for("clock_gate", held, list(initial), wrong), {"summary": summary}, 3.5 * NS)


def test_states():
    latch = RINGS["latch"]
    low = bench.state(latch, "all_low")
    assert [low[f"n{index}"] for index in range(13)] == [0] * 12 + [1]
    high = bench.state(latch, "all_high")
    assert [high[f"n{index}"] for index in range(13)] == [1] * 12 + [0]
    alternating = bench.state(latch, "alternating")
    assert [alternating[f"n{index}"] for index in range(13)] == [0, 1] * 6 + [0]
    dead = bench.state("clock_gate", "dead")
    assert dead == dict({"n0": 1, "n12": 1, "xstage1.a_643_307": 0}, **{f"n{index}": 0 for index in range(1, 12)})
    with pytest.raises(RingError, match="ring latch has no dead state"):
        bench.state(latch, "dead")
    assert [case.name for case in bench.dead_state_cases(latch, 6.42 * NS)] == list(bench.LATCH_STATES)


def test_arguments_are_checked(tmp_path):
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
    with pytest.raises(RingError, match="a run of 9 periods cannot hold periods 4 to 9"):
        bench.direct_run("clock_gate", netlists, "short", periods=9, cache_dir=tmp_path)
    with pytest.raises(RingError, match="moves VNB or VPB, not VDD"):
        bench.direct_run("clock_gate", netlists, "body", body={"VDD": 1.0}, cache_dir=tmp_path)
    with pytest.raises(RingError, match="expected period of -1"):
        bench.direct_run("clock_gate", netlists, "period", expected_period_s=-1, cache_dir=tmp_path)
    shifted = tmp_path / "inv_1.sp"
    from kavth.cell.netlist import write_shifted

    write_shifted(netlists["sky130_fd_sc_hd__inv_1"], shifted, 30, 30)
    with pytest.raises(RingError, match="a body run takes the nominal netlists, and sky130_fd_sc_hd__inv_1"):
        bench.direct_run("clock_gate", dict(netlists, sky130_fd_sc_hd__inv_1=shifted), "body",
                         body={"VNB": -0.3}, cache_dir=tmp_path, ring_dir=tmp_path)


# one real run against ngspice's meas

def summary_and_meas(session, nodes, vdd):
    """kavth's summary of the run, and ngspice's own meas of the same rising crossings of n0."""
    summary = bench.read_summary(session, nodes, vdd)
    half = vdd / 2
    commands = {
        "span": f"meas tran span trig v(n0) val={half} rise=4 targ v(n0) val={half} rise=10",
        "fourth": f"meas tran fourth trig v(n0) val={half} rise=4 targ v(n0) val={half} rise=5",
        "rise4": f"meas tran rise4 when v(n0)={half} rise=4",
    }
    found = {}
    for name, command in commands.items():
        session.command(command)
        found[name] = float(session.vector(name)[0])
    return {"summary": summary, "meas": found}


def real_run(session, job):
    circuit = Circuit(session, job["deck"], job["title"], Cache(job["cache"]), job["root"])
    return circuit.run(job["analysis"], summary_and_meas, job["nodes"], job["vdd"])


def test_period_against_meas(tmp_path):
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
    case = bench.Case("direct", "all_low", "high", "run", 10 * RINGS["clock_gate"].expected_period_s)
    job = bench.setup("clock_gate", netlists, "meas", case, cache_dir=tmp_path / "cache", ring_dir=tmp_path)
    assert job["analysis"] == f"tran 1e-13 {case.stop_s:.12g} 0 1e-12"
    deck = "\n".join(job["deck"])
    assert ".temp 25" in deck and "vvpwr vpwr 0 1.8" in deck and "vstart start 0 dc 1.8" in deck

    (result, stats), = pool.run_jobs([(real_run, (job,))], run_root=str(tmp_path / "run"))
    assert stats["parses"] == 1
    found = bench.judge(job, result, RINGS["clock_gate"].expected_period_s)
    meas = result["meas"]

    # the same crossings: a wrong edge is half a period off, a wrong count a whole one
    rises = [value for value in result["summary"]["nodes"]["n0"]["crossings"]["rise@0.5"]]
    assert rises[3] == pytest.approx(meas["rise4"], abs=0.5e-12)
    assert found["period_s"] == pytest.approx(meas["span"] / 6, rel=1e-5)
    assert found["periods_s"][3] == pytest.approx(meas["fourth"], rel=1e-5)
    assert found["frequency_hz"] == pytest.approx(6 / meas["span"], rel=1e-5)


def test_a_failed_run_is_named(tmp_path):
    job = {"ring": "latch", "label": "broken", "deck": ["* broken ring", "x1 n0 n1 nokit_cell", ".end"],
           "title": "broken", "cache": str(tmp_path / "cache"), "root": str(tmp_path), "nodes": ["n0"], "vdd": VDD,
           "analysis": "tran 1e-13 1e-9 0 1e-12"}
    with pytest.raises(RingError, match="ring latch, broken: NgspiceError: broken: load failed"):
        bench.run_cases([job], run_root=str(tmp_path / "run"))
    assert not list((tmp_path / "cache").glob("*/*"))
