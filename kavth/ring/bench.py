"""Direct transient runs of the rings, their period measurement and the dead-state bench."""

import hashlib
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kavth import files, plan
from kavth.cell import bench as cell_bench
from kavth.cell import measure
from kavth.ring.netlist import RingError, ring_of, ring_text
from kavth.spice import decks, kit, pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit

CELLS_PLAN = Path(__file__).resolve().parent.parent / "plans" / "cells.toml"
CORNER = "tt"
RING_DIR = Path("build/ring/netlists")

# the characterisation's own solver and tolerances, so that the rings and the library simulate alike
OPTIONS = f"{cell_bench.DECK_OPTIONS} {cell_bench.OPTIONS}"
MAX_STEP_S = 1e-12
PRINT_STEP_S = 0.1e-12

# run length and the periods the frequency is averaged over (1-based, inclusive)
PERIODS = 12
AVERAGED = (4, 9)
# periods 4 to 9 of a settled ring agree far better than this
SETTLED_SHARE = 0.01
# a ring carrying three edges runs at three times its frequency; this catches it
MODE_FACTOR = 1.5
RAIL_SHARE = 0.1

# dead-state bench
START_LOW_S = 2e-9
START_RAMP_S = 10e-12
STILL_S = 30e-9
LATCH_STATES = ("all_low", "all_high", "alternating")


def corner(name=CORNER):
    found = plan.load(CELLS_PLAN, {"corner": {"*": {"process": "str", "vdd": "number", "temp": "number",
                                                     "kit_liberty": "str"}},
                                   "cell": {"*": "table"}})
    if name not in found["corner"]:
        raise RingError(f"{CELLS_PLAN} has no corner {name}")
    return found["corner"][name]


# initial states

def state(ring, name):
    """{node: level} of a named start state; the inverter's output always agrees with stage 11.

    all_low, all_high and alternating set every stage's input and output. dead is the clock-gate
    ring's dead state: stage 1's CLK high with its latch holding 0, so every later GCLK stays low.
    """
    ring = ring_of(ring)
    chain = ring.nets[:-1]
    if name == "all_low":
        levels = [0] * len(chain)
    elif name == "all_high":
        levels = [1] * len(chain)
    elif name == "alternating":
        levels = [index % 2 for index in range(len(chain))]
    elif name == "dead":
        if ring.storage is None:
            raise RingError(f"ring {ring.name} has no dead state: its {ring.stage} stage has no storage node named")
        levels = [1] + [0] * (len(chain) - 1)
    else:
        raise RingError(f"no start state named {name!r}")
    found = dict(zip(chain, levels))
    found[ring.nets[-1]] = 1 - levels[-1]
    if name == "dead":
        found[ring.storage_node(ring.loop[0].name)] = 0
    return found


# waveform summary

def summarise_waves(time_s, waves, vdd):
    """Start, end, and for each node its value at the start, its extremes and its crossings of
    10%, 50% and 90% of the supply, both ways."""
    try:
        time_s = np.asarray(time_s, dtype=float)
        waves = {node: np.asarray(wave, dtype=float) for node, wave in waves.items()}
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"a waveform is not numbers: {error}") from None
    if time_s.ndim != 1 or time_s.size < 2 or not np.all(np.isfinite(time_s)) or not np.all(np.diff(time_s) > 0):
        raise measure.MeasureError("time is not a rising vector of finite values")
    summary = {"start": float(time_s[0]), "end": float(time_s[-1]), "vdd": float(vdd), "nodes": {}}
    for node, wave in waves.items():
        crossings = {}
        for share in (RAIL_SHARE, 0.5, 1 - RAIL_SHARE):
            for edge in ("rise", "fall"):
                found = measure.crossings(time_s, wave, share * vdd, edge)
                crossings[f"{edge}@{share:g}"] = [float(value) for value in found]
        summary["nodes"][node] = {"first": float(wave[0]), "min": float(wave.min()), "max": float(wave.max()),
                                  "crossings": crossings}
    return summary


def read_summary(session, nodes, vdd):
    waves = {node: session.vector(node) for node in nodes}
    return summarise_waves(session.vector("time"), waves, vdd)


def _crossings(summary, node, edge, share, after):
    return np.array([value for value in summary["nodes"][node]["crossings"][f"{edge}@{share:g}"] if value > after])


# period

def period_figures(summary, node, ring, label, after=0.0, expected_period_s=None):
    """Every full period of `node` (rising 50% crossings after `after`) and the mean of periods 4
    to 9, each of which must swing past 10% and 90% of the supply once."""
    where = f"ring {ring}, {label}"
    if node not in summary.get("nodes", {}):
        raise RingError(f"{where}: the run has no node {node}")
    rises = _crossings(summary, node, "rise", 0.5, after)
    falls = _crossings(summary, node, "fall", 0.5, after)
    found = np.diff(rises)
    first, last = AVERAGED
    if found.size < last:
        raise RingError(f"{where}: {found.size} full periods of {node} in "
                        f"{(summary['end'] - after) * 1e9:.3f} ns, and the frequency needs periods {first} to {last}")

    # periods 4 to 9, one whole swing each
    for index in range(first - 1, last):
        begin, end = rises[index], rises[index + 1]
        count = int(np.count_nonzero((falls > begin) & (falls < end)))
        high = _crossings(summary, node, "rise", 1 - RAIL_SHARE, begin)
        low = _crossings(summary, node, "fall", RAIL_SHARE, begin)
        if count != 1 or not (high.size and high[0] < end) or not (low.size and low[0] < end):
            raise RingError(f"{where}: period {index + 1} of {node} ({begin * 1e9:.4f} to {end * 1e9:.4f} ns) is "
                            f"not one full swing ({count} falling 50% crossings)")
    averaged = found[first - 1:last]
    mean = float(averaged.mean())
    spread = float(np.abs(averaged - mean).max() / mean)
    if spread > SETTLED_SHARE:
        raise RingError(f"{where}: periods {first} to {last} of {node} spread by {spread:.2%} of their mean, "
                        f"more than {SETTLED_SHARE:.0%}, so the ring has not settled")
    if expected_period_s is not None and not (expected_period_s / MODE_FACTOR <= mean
                                              <= expected_period_s * MODE_FACTOR):
        raise RingError(f"{where}: a period of {mean * 1e9:.4f} ns is not within a factor of {MODE_FACTOR:g} of "
                        f"the expected {expected_period_s * 1e9:.4f} ns, so the ring runs in another mode or "
                        "the expectation is wrong")
    return {"node": node, "periods_s": [float(value) for value in found], "period_s": mean,
            "frequency_hz": 1 / mean, "spread": spread}


def measure_period(time_s, wave, vdd, ring, label, node="n0"):
    """The period figures of one sampled waveform."""
    try:
        summary = summarise_waves(time_s, {node: wave}, vdd)
    except measure.MeasureError as error:
        raise RingError(f"ring {ring}, {label}: {error}") from error
    return period_figures(summary, node, ring, label)


# verdicts

def check_state(summary, initial, ring, label):
    """Every node set by the initial state holds its level at the start within 10% of the supply."""
    vdd = summary["vdd"]
    wrong = [f"{node} at {summary['nodes'][node]['first']:.3g} V" for node, level in initial.items()
             if abs(summary["nodes"][node]["first"] - level * vdd) > RAIL_SHARE * vdd]
    if wrong:
        raise RingError(f"ring {ring}, {label}: the run does not start from its state ({', '.join(wrong)})")


def judge_still(summary, nodes, ring, label):
    """Every node stays within 10% of the supply of one rail for the whole run."""
    vdd = summary["vdd"]
    moved = []
    for node in nodes:
        record = summary["nodes"][node]
        low = record["max"] <= RAIL_SHARE * vdd
        high = record["min"] >= (1 - RAIL_SHARE) * vdd
        if not (low or high):
            moved.append(f"{node} from {record['min']:.3g} to {record['max']:.3g} V")
    if moved:
        raise RingError(f"ring {ring}, {label}: must stay still and moves ({'; '.join(moved)})")
    return {node: [summary["nodes"][node]["min"], summary["nodes"][node]["max"]] for node in nodes}


# runs

@dataclass(frozen=True)
class Case:
    """One run: a start state, START's form, the run's length and what the ring must do."""
    name: str
    state: str
    start: str              # "high" from t = 0, or "pulse": low for START_LOW_S, then high
    must: str               # "run" or "still"
    stop_s: float


def start_source(form, vdd):
    if form == "high":
        return f"dc {vdd:g}"
    if form == "pulse":
        return f"pwl(0 0 {START_LOW_S:.6g} 0 {START_LOW_S + START_RAMP_S:.6g} {vdd:g})"
    raise RingError(f"START form {form!r} is neither high nor pulse")


def body_levels(body, vdd):
    """(VNB, VPB) in V; body gives each body's offset from its own rail (VNB from VGND, VPB from VPWR)."""
    body = dict(body or {})
    unknown = sorted(set(body) - {"VNB", "VPB"})
    if unknown:
        raise RingError(f"a body run moves VNB or VPB, not {', '.join(unknown)}")
    for name, value in body.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RingError(f"{name} offset of {value!r} V")
    return float(body.get("VNB", 0.0)), vdd + float(body.get("VPB", 0.0))


def ring_file(ring, netlists, ring_dir, body):
    """The ring netlist under ring_dir, named by its content, and its hash."""
    text, cells = ring_text(ring, netlists)
    if body:
        shifted = [cell for cell, (_, netlist) in cells.items() if netlist.currents]
        if shifted:
            raise RingError(f"ring {ring.name}: a body run takes the nominal netlists, and {', '.join(shifted)} "
                            "carries gate shifts")
    digest = hashlib.sha256(text.encode()).hexdigest()
    path = Path(ring_dir).resolve() / f"{ring.name}-{digest[:16]}.sp"
    if not path.is_file() or path.read_text(encoding="utf-8") != text:
        files.write_text(path, text)
    return path, digest


def setup(ring, netlists, label, case, body=None, cache_dir="build/cache", ring_dir=RING_DIR):
    """Everything a worker needs for one run: the rendered deck, the analysis and the nodes to read."""
    ring = ring_of(ring)
    settings = corner()
    vdd = settings["vdd"]
    vnb, vpb = body_levels(body, vdd)
    path, digest = ring_file(ring, netlists, ring_dir, body)
    initial = state(ring, case.state)
    nodes = list(ring.nets) + ([ring.storage_node(ring.loop[0].name)] if ring.storage else [])
    deck = decks.render(
        "ring_bench", ring=ring.name, state=case.state, start_form=case.start, process=settings["process"],
        vdd=vdd, temp=settings["temp"], library=kit.model_library(), options=OPTIONS, ring_hash=digest,
        ring_netlist=path, vpb=f"{vpb:.6g}", vnb=f"{vnb:.6g}", start=start_source(case.start, vdd),
        initial=" ".join(f"v({node})={level * vdd:g}" for node, level in initial.items()),
        saved=" ".join(nodes))
    return {"ring": ring.name, "label": label, "case": case, "initial": initial, "nodes": nodes, "vdd": vdd,
            "deck": deck, "title": f"{ring.name} ring {label}", "cache": str(Path(cache_dir).resolve()),
            "root": str(Path.cwd().resolve()), "body": {"VNB": vnb, "VPB": vpb},
            "analysis": f"tran {PRINT_STEP_S:.4g} {case.stop_s:.12g} 0 {MAX_STEP_S:.4g}"}


def ring_job(session, job):
    """One ring transient in this worker's session, cached by its deck and this module's code."""
    begin = time.time()
    circuit = Circuit(session, job["deck"], job["title"], Cache(job["cache"]), job["root"])
    try:
        summary = circuit.run(job["analysis"], read_summary, job["nodes"], job["vdd"])
    except Exception as error:
        # returned, not raised, so that the parent names the first failure in job order
        return {"error": f"ring {job['ring']}, {job['label']}: {type(error).__name__}: {error}"}
    return {"summary": summary, "wall_seconds": time.time() - begin, "cached": circuit.hits > 0}


def run_cases(jobs, run_root="build/run", executor=None):
    """(result, stats) of each job, in job order; a failed run raises naming its ring and label."""
    found = pool.run_jobs([(ring_job, (job,)) for job in jobs], run_root=run_root, executor=executor)
    failed = [result["error"] for result, _ in found if "error" in result]
    if failed:
        raise RingError("\n".join(failed))
    return found


def judge(job, result, expected_period_s):
    """The verdict of one run: its period figures when it must run, its extremes when it must stay still."""
    case, summary = job["case"], result["summary"]
    label = job["label"]
    check_state(summary, job["initial"], job["ring"], label)
    if case.must == "still":
        return {"verdict": "still", "extremes_v": judge_still(summary, job["nodes"], job["ring"], label)}
    if case.must != "run":
        raise RingError(f"ring {job['ring']}, {label}: a case must run or stay still, not {case.must!r}")
    after = START_LOW_S if case.start == "pulse" else 0.0
    found = period_figures(summary, job["nodes"][0], job["ring"], label, after, expected_period_s)
    return dict(found, verdict="runs")


def _expected(ring, expected_period_s):
    value = ring.expected_period_s if expected_period_s is None else expected_period_s
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise RingError(f"ring {ring.name}: expected period of {value!r} s")
    return float(value)


def direct_runs(requests, cache_dir="build/cache", run_root="build/run", ring_dir=RING_DIR, executor=None):
    """Several direct runs side by side, one job each; results in request order.

    A request is a dict of direct_run's arguments (ring, netlists, label and any of periods,
    expected_period_s, body and state).
    """
    jobs, expectations = [], []
    for request in requests:
        request = dict(request)
        ring = ring_of(request.pop("ring"))
        netlists, label = request.pop("netlists"), request.pop("label")
        count = request.pop("periods", PERIODS)
        expected = _expected(ring, request.pop("expected_period_s", None))
        body = request.pop("body", None)
        start_state = request.pop("state", "all_low")
        if request:
            raise RingError(f"ring {ring.name}, {label}: unknown arguments {', '.join(sorted(request))}")
        if isinstance(count, bool) or not isinstance(count, int) or count <= AVERAGED[1]:
            raise RingError(f"ring {ring.name}, {label}: a run of {count!r} periods cannot hold periods "
                            f"{AVERAGED[0]} to {AVERAGED[1]}")
        case = Case("direct", start_state, "high", "run", count * expected)
        job = setup(ring, netlists, label, case, body, cache_dir, ring_dir)
        job["periods"] = count
        jobs.append(job)
        expectations.append(expected)

    begin = time.time()
    results = run_cases(jobs, run_root, executor)
    wall = time.time() - begin
    found = []
    for job, expected, (result, stats) in zip(jobs, expectations, results):
        figures = judge(job, result, expected)
        found.append({
            "ring": job["ring"], "label": job["label"], "state": job["case"].state, "periods": job["periods"],
            "expected_period_s": expected, "stop_s": job["case"].stop_s, "max_step_s": MAX_STEP_S,
            "body_v": job["body"], "node": figures["node"], "frequency_hz": figures["frequency_hz"],
            "period_s": figures["period_s"], "periods_s": figures["periods_s"], "spread": figures["spread"],
            "stats": dict(stats, wall_seconds=result["wall_seconds"], cached=result["cached"]),
            "batch_wall_seconds": wall})
    return found


def direct_run(ring, netlists, label, periods=PERIODS, expected_period_s=None, body=None, state="all_low",
               cache_dir="build/cache", run_root="build/run", ring_dir=RING_DIR, executor=None):
    """One direct run: START high from t = 0, `periods` expected periods long, 1 ps maximum step.

    The frequency is the inverse of the mean of periods 4 to 9 (rising 50% crossings of n0). A run
    that does not reach them, or whose periods 4 to 9 spread by more than 1%, raises naming the
    ring and the label. body = {"VNB": -0.3} runs the nominal netlists with VNB 0.3 V below VGND.
    """
    request = {"ring": ring, "netlists": netlists, "label": label, "periods": periods,
               "expected_period_s": expected_period_s, "body": body, "state": state}
    return direct_runs([request], cache_dir, run_root, ring_dir, executor)[0]


def dead_state_cases(ring, expected_period_s, periods=PERIODS):
    """The clock-gate ring from its dead state with START held high and with START pulsed low; the
    latch ring from every state tried, START high."""
    ring = ring_of(ring)
    running = periods * expected_period_s
    if ring.storage is not None:
        return [Case("dead_held", "dead", "high", "still", STILL_S),
                Case("dead_released", "dead", "pulse", "run", START_LOW_S + max(STILL_S - START_LOW_S, running))]
    return [Case(name, name, "high", "run", running) for name in LATCH_STATES]


def dead_state_bench(ring, netlists, label="dead state", expected_period_s=None, periods=PERIODS,
                     cache_dir="build/cache", run_root="build/run", ring_dir=RING_DIR, executor=None):
    """Run every case of dead_state_cases(), judge each, and raise naming the ring and every case
    that failed; otherwise return each case's verdict and figures."""
    ring = ring_of(ring)
    expected = _expected(ring, expected_period_s)
    cases = dead_state_cases(ring, expected, periods)
    jobs = [setup(ring, netlists, f"{label}, case {case.name}", case, None, cache_dir, ring_dir) for case in cases]
    begin = time.time()
    results = run_cases(jobs, run_root, executor)
    wall = time.time() - begin
    found, failures = [], []
    for case, job, (result, stats) in zip(cases, jobs, results):
        row = {"case": case.name, "state": case.state, "start": case.start, "must": case.must, "stop_s": case.stop_s,
               "stats": dict(stats, wall_seconds=result["wall_seconds"], cached=result["cached"])}
        try:
            row.update(judge(job, result, expected))
            row["passed"] = True
        except RingError as error:
            row.update(passed=False, error=str(error))
            failures.append(str(error))
        found.append(row)
    if failures:
        raise RingError(f"ring {ring.name}, {label}: " + " | ".join(failures))
    return {"ring": ring.name, "label": label, "expected_period_s": expected, "cases": found, "passed": True,
            "batch_wall_seconds": wall}
