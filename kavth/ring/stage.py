"""The ring stage: predicted against direct frequency, the shift recovered from a reading, and the report."""

import datetime
import json
import math
import time
from pathlib import Path

from kavth import files, scenario
from kavth.cell import bridge
from kavth.ring import bench, predict
from kavth.ring.netlist import RINGS, RingError as NetlistRingError
from kavth.ring.predict import RingError
from kavth.spice import kit, pool

OUT = Path("build/ring")
LIBRARY = Path("build/liberty/kavth_sc_hd__tt_025C_1v80.lib")
EXTRACTED = Path("build/extracted")
SHIFTED = "tt_dvth_p30"
BODY = "tt_vnb_m300"
PLANTED_MV = 30.0

# gate bounds
FREQUENCY_SHARE = 0.10
CHANGE_SHARE = 0.10
RECOVERY_MV = 5.0

# direct runs, as the report and a failure name them
RUN_NAMES = {"nominal": "0 mV", "shifted": f"+{PLANTED_MV:g} mV", "pair": f"{BODY}, gate sources at direct dV",
             "body": f"{BODY}, VNB at -0.3 V, no gate sources"}


def loop_of(ring):
    """(instance, cell, input pin, output pin) around the ring, as the predictor walks it."""
    return [(item.name, item.cell, item.input, item.output) for item in ring.loop]


def bridged_arcs(cells, char_dir="build/char", bridge_dir=bridge.OUT):
    """{(cell, related_pin, pin): bridge.Shifted} of the cells' combinational arcs."""
    records = bridge.records(cells, char_dir, bridge.NOMINAL)
    found = {}
    for cell in cells:
        entry = bridge.load_entry(cell, bridge_dir)
        for (related, pin, kind), shifted in bridge.shifted_arcs(entry, records[cell]).items():
            if kind == "combinational":
                found[(cell, related, pin)] = shifted
    return found


def netlists(folder, cells, suffix):
    return {cell: Path(folder) / f"{cell}{suffix}" for cell in cells}


def mean_shifts(ring, record):
    """{instance: (dVn, dVp)} of a body-bias record: each cell's W-weighted means, as the bridge is read."""
    found = {}
    for instance, cell, *_ in loop_of(ring):
        summary = record["summary"].get(cell)
        if summary is None:
            raise RingError(f"{record['scenario']} has no shift of {cell}")
        found[instance] = (summary.get("dvn_mean_mv", 0.0), summary.get("dvp_mean_mv", 0.0))
    return found


def predicted(ring, arcs, shifts):
    seconds, detail = predict.period(loop_of(ring), arcs, shifts)
    return {"period_s": seconds, "frequency_hz": 1 / seconds, "passes": detail["passes"], "stages": detail["stages"]}


def ratio(value, base):
    return value / base - 1


def ring_figures(ring, arcs, direct, pair_shifts, knots):
    """Gate rows, inversions and sensitivities of one ring from its predictions and direct runs."""
    loop = loop_of(ring)
    found = {"predicted": {"nominal": predicted(ring, arcs, {}),
                           "shifted": predicted(ring, arcs, predict.uniform(loop, PLANTED_MV)),
                           "pair": predicted(ring, arcs, pair_shifts)}}
    guess = {name: item["frequency_hz"] for name, item in found["predicted"].items()}
    measured = {name: item["frequency_hz"] for name, item in direct.items()}
    rows = [predict.frequency_row("frequency at 0 mV", guess["nominal"], measured["nominal"], FREQUENCY_SHARE),
            predict.frequency_row(f"frequency at +{PLANTED_MV:g} mV", guess["shifted"], measured["shifted"],
                                  FREQUENCY_SHARE),
            predict.change_row(f"change at +{PLANTED_MV:g} mV", ratio(guess["shifted"], guess["nominal"]),
                               ratio(measured["shifted"], measured["nominal"]), CHANGE_SHARE),
            predict.change_row(f"{BODY} change (dVp = 0)", ratio(guess["pair"], guess["nominal"]),
                               ratio(measured["pair"], measured["nominal"]), CHANGE_SHARE)]
    recovered = predict.relative_inversion(loop, arcs, measured["shifted"], measured["nominal"], knots)
    rows.append(predict.recovery_row(f"relative inversion of +{PLANTED_MV:g} mV", recovered, PLANTED_MV, RECOVERY_MV))
    try:
        absolute = {"shift_mv": predict.absolute_inversion(loop, arcs, measured["shifted"], knots)}
        absolute["error_mv"] = absolute["shift_mv"] - PLANTED_MV
    except RingError as error:
        absolute = {"shift_mv": None, "error": str(error)}
    found.update(gates=rows, absolute=absolute, direct=direct)

    # sensitivity, each axis apart, predicted about 0 and about the planted shift
    found["sensitivity"] = []
    for at in (0.0, PLANTED_MV):
        base = predict.frequency(loop, arcs, predict.uniform(loop, at))
        for axis, value in predict.sensitivity(loop, arcs, at).items():
            found["sensitivity"].append({"at_mv": at, "axis": axis, "mhz_per_mv": value / 1e6,
                                         "percent_per_mv": 100 * value / base})
    found["direct_secant"] = {"mhz_per_mv": (measured["shifted"] - measured["nominal"]) / PLANTED_MV / 1e6,
                              "percent_per_mv": 100 * ratio(measured["shifted"], measured["nominal"]) / PLANTED_MV}

    # body really biased: how much of its change the threshold alone explains
    if "body" not in measured:
        found["body"] = None
        return found
    body_change = ratio(measured["body"], measured["nominal"])
    predicted_change = ratio(guess["pair"], guess["nominal"])
    direct_change = ratio(measured["pair"], measured["nominal"])
    found["body"] = {"direct_change": body_change, "vth_only_predicted": predicted_change,
                     "vth_only_direct": direct_change,
                     "share_predicted": predicted_change / body_change if body_change else None,
                     "share_direct": direct_change / body_change if body_change else None}
    return found


def run(library=LIBRARY, char_dir="build/char", bridge_dir=bridge.OUT, extracted_dir=EXTRACTED,
        netlist_dir=scenario.NETLISTS, shifts_dir=scenario.SHIFTS, cache_dir="build/cache", out_dir=OUT,
        command="", version="", body_study=True):
    started, parent_cpu = time.time(), time.process_time()
    cells = sorted({cell for ring in RINGS.values() for cell in ring.cells})
    bridged = bridged_arcs(cells, char_dir, bridge_dir)
    knots = predict.knots_of(bridged)
    record_path = Path(shifts_dir) / f"{BODY}.json"
    if not record_path.is_file():
        raise RingError(f"no {record_path}; run kavth scenario {BODY} first")
    pair_record = json.loads(record_path.read_text())

    # predictions first, since they set each direct run's length
    prepared = {}
    for name, ring in RINGS.items():
        arcs = predict.read_arcs(library, loop_of(ring), bridged)
        pair = mean_shifts(ring, pair_record)
        prepared[name] = (ring, arcs, pair)
    requests, keys = [], []
    for name, (ring, arcs, pair) in prepared.items():
        sources = {"nominal": (netlists(extracted_dir, ring.cells, ".spice"), {}, None),
                   "shifted": (netlists(Path(netlist_dir) / SHIFTED, ring.cells, ".sp"),
                               predict.uniform(loop_of(ring), PLANTED_MV), None),
                   "pair": (netlists(Path(netlist_dir) / f"{BODY}_direct", ring.cells, ".sp"), pair, None),
                   "body": (netlists(extracted_dir, ring.cells, ".spice"), {}, {"VNB": -0.3})}
        if not body_study:
            del sources["body"]
        for label, (paths, shifts, body) in sources.items():
            expected = predicted(ring, arcs, shifts)["period_s"]
            requests.append({"ring": name, "netlists": paths, "label": RUN_NAMES[label], "expected_period_s": expected,
                             "body": body})
            keys.append((name, label))
    runs = bench.direct_runs(requests, cache_dir=cache_dir)
    direct = {}
    for (name, label), result in zip(keys, runs):
        direct.setdefault(name, {})[label] = result
    dead = {name: bench.dead_state_bench(ring, netlists(extracted_dir, ring.cells, ".spice"),
                                         expected_period_s=predicted(ring, arcs, {})["period_s"], cache_dir=cache_dir)
            for name, (ring, arcs, _) in prepared.items()}

    rings = {name: ring_figures(ring, arcs, direct[name], pair, knots) for name, (ring, arcs, pair) in prepared.items()}
    problems = [f"ring {name}: {row['figure']}: predicted {row['predicted']:.6g} against direct {row['direct']:.6g}, "
                f"bound {row['bound']:.4g}" for name, figures in rings.items() for row in figures["gates"]
                if not row["passed"]]
    stats = [result["stats"] for result in runs] + [case["stats"] for item in dead.values() for case in item["cases"]]
    cost = dict(pool.totals(stats), wall_seconds=time.time() - started,
                parent_cpu_seconds=time.process_time() - parent_cpu, cores=pool.cores())
    result = {"command": command, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"), "ngspice": version,
              "commit": scenario.commit(), "kit": kit.KIT, "library": str(library), "knots_mv": knots,
              "pair_record": str(record_path), "rings": rings, "dead_state": dead, "problems": problems, "cost": cost}
    files.write_text(Path(out_dir) / "ring.json", json.dumps(result, indent=1, default=float))
    result["jobs"] = stats
    return result


# a committed case for the tests

CASE_DIGITS = 5


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{CASE_DIGITS}g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def write_case(result, out, library=LIBRARY, char_dir="build/char", bridge_dir=bridge.OUT):
    """tests/cases/ring_case.json: each ring arc's library tables and bridge changes, and the direct
    frequencies of a run, so that the tests can predict and judge without a build."""
    cells = sorted({cell for ring in RINGS.values() for cell in ring.cells})
    arcs = {}
    for name, ring in RINGS.items():
        for key, item in predict.read_arcs(library, loop_of(ring)).items():
            cell, related, pin = key
            entry = bridge.load_entry(cell, bridge_dir)
            [bridged] = [arc for arc in entry["arcs"] if (arc["related_pin"], arc["pin"], arc["timing_type"])
                         == (related, pin, "combinational")]
            arcs["/".join(key)] = {
                "cell": cell, "related_pin": related, "pin": pin, "sense": item.sense,
                "capacitance": item.capacitance, "knots_mv": entry["knots_mv"],
                "library": {table: {"index_1": value.index_1, "index_2": value.index_2, "values": value.values}
                            for table, value in item.tables.items()},
                "bridged": {field: bridged[field] for field in ("index_1", "index_2", "tables", "changes")}}
    direct = {name: {label: {"frequency_hz": item["frequency_hz"]} for label, item in figures["direct"].items()}
              for name, figures in result["rings"].items()}
    pair = {name: {instance: list(shift) for instance, shift in mean_shifts(RINGS[name], json.loads(
        Path(result["pair_record"]).read_text())).items()} for name in RINGS}
    data = {"generated": f"Written by kavth.ring.stage.write_case (kavth ring --write-case) from the run of "
                         f"{result['date']} ({result['command']}, {result['commit']}); rerun that, never edit.",
            "knots_mv": result["knots_mv"], "arcs": _rounded(arcs), "direct": direct, "pair_shifts": pair}
    return files.write_text(out, json.dumps(data, separators=(",", ":")) + "\n")


def case_arcs(data, loop):
    """{(cell, related_pin, pin): Arc} of a committed case, each with its bridge."""
    found = {}
    for _, cell, related, pin in loop:
        item = data["arcs"][f"{cell}/{related}/{pin}"]
        tables = {name: predict.Table(value["index_1"], value["index_2"], value["values"])
                  for name, value in item["library"].items()}
        # the library's tables stand for the nominal record, which they were written from
        first = item["library"]["cell_rise"]
        nominal = {"index_1": first["index_1"], "index_2": first["index_2"],
                   **{name: value["values"] for name, value in item["library"].items()}}
        shifted = bridge.Shifted(f"{cell} {related}->{pin}", nominal, item["bridged"], item["knots_mv"])
        found[(cell, related, pin)] = predict.Arc(cell, related, pin, item["sense"], tables, item["capacitance"],
                                                  shifted)
    return found


# the report

def _mhz(value):
    return f"{value / 1e6:.2f}"


def write_report(result, out):
    cost = result["cost"]
    commit = f"commit {result['commit']}" if result["commit"] else "commit not known"
    lines = [
        "# Ring oscillators",
        "",
        "Each ring is 11 stages closed by one inv_1 and one and2_1, whose B input is the start signal START. The "
        "latch ring's stages are sky130_fd_sc_hd__dlxtp_1 with GATE high (D to Q), and the clock-gate ring's are "
        "sky130_fd_sc_hd__dlclkp_2 with GATE high (CLK to GCLK). We predict the period as the sum of every "
        "instance's rise and fall delay around the loop, read from the nominal library at the instance's own input "
        "slew and load and moved by the bridge's change for a shift. A direct run is a transient of the extracted "
        "netlists with a 1 ps maximum step, and its frequency is the inverse of the mean of periods 4 to 9. A "
        "reading is turned back into a shift by the relative inversion, which solves the predicted f(dV)/f(0) for "
        "the reading over the same ring's nominal reading.",
        "",
        f"Made by `{result['command']}` on {result['date']}, ngspice {result['ngspice']}, {commit}, kit {result['kit']}, "
        f"tt, 25 C, from {result['library']} and the bridge of the ring cells, on {cost['cores']} cores: "
        f"{cost['parses']} library parses, {cost['analyses']} transients (a cached one counts none), "
        f"{cost['wall_seconds']:.0f} s. Generated by kavth.ring.stage from build/ring/ring.json.",
        "",
        "## Gates",
        "",
        f"Frequencies within {FREQUENCY_SHARE:.0%} of the direct run, relative changes from nominal within "
        f"{CHANGE_SHARE:.0%} of the direct change, and the planted +{PLANTED_MV:g} mV recovered within "
        f"{RECOVERY_MV:g} mV. Under {BODY} the prediction reads each cell's W-weighted mean dVn from the fit card "
        "with dVp = 0, and the direct run carries every transistor's directly extracted dV.",
        "",
        "| ring | figure | predicted | direct | error | bound | passed |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, figures in result["rings"].items():
        for row in figures["gates"]:
            if row["figure"].startswith("frequency"):
                text = (f"{_mhz(row['predicted'])} MHz | {_mhz(row['direct'])} MHz | {row['error']:+.2%} | "
                        f"{row['bound']:.0%}")
            elif row["figure"].startswith("relative inversion"):
                text = f"{row['predicted']:+.2f} mV | {row['direct']:+.2f} mV | {row['error']:+.2f} mV | {row['bound']:g} mV"
            else:
                text = (f"{row['predicted']:+.3%} | {row['direct']:+.3%} | {row['error']:+.3%} | "
                        f"{row['bound']:.3%}")
            lines.append(f"| {name} | {row['figure']} | {text} | {'yes' if row['passed'] else 'no'} |")

    lines += ["", "## Frequencies", "",
              "| ring | run | predicted (MHz) | direct (MHz) | direct period (ns) | periods in the run | run wall (s) |",
              "|---|---|---|---|---|---|---|"]
    for name, figures in result["rings"].items():
        for label, item in figures["direct"].items():
            guess = figures["predicted"].get(label)
            lines.append(f"| {name} | {RUN_NAMES[label]} | {_mhz(guess['frequency_hz']) if guess else ''} | "
                         f"{_mhz(item['frequency_hz'])} | {item['period_s'] * 1e9:.4f} | {len(item['periods_s'])} | "
                         f"{item['stats']['wall_seconds']:.0f} |")

    lines += ["", "## Absolute inversion", "",
              f"The predicted f(dV) solved for the +{PLANTED_MV:g} mV reading alone, with no nominal reading. It is "
              "reported, not gated, because the absolute prediction is only held to 10%.", "",
              "| ring | recovered (mV) | error (mV) |", "|---|---|---|"]
    for name, figures in result["rings"].items():
        item = figures["absolute"]
        if item["shift_mv"] is None:
            lines.append(f"| {name} | outside the range | {item['error']} |")
        else:
            lines.append(f"| {name} | {item['shift_mv']:+.2f} | {item['error_mv']:+.2f} |")

    lines += ["", "## Sensitivity", "",
              "Predicted by central differences of 5 mV on one polarity at a time, about a uniform shift. The direct "
              f"secant is the change of the direct runs from 0 to +{PLANTED_MV:g} mV on both polarities.", "",
              "| ring | about | axis | MHz per mV | % per mV |", "|---|---|---|---|---|"]
    for name, figures in result["rings"].items():
        for row in figures["sensitivity"]:
            lines.append(f"| {name} | {row['at_mv']:+g} mV | {'NMOS' if row['axis'] == 'n' else 'PMOS'} | "
                         f"{row['mhz_per_mv']:+.3f} | {row['percent_per_mv']:+.4f} |")
        secant = figures["direct_secant"]
        lines.append(f"| {name} | 0 to +{PLANTED_MV:g} mV | both, direct | {secant['mhz_per_mv']:+.3f} | "
                     f"{secant['percent_per_mv']:+.4f} |")

    lines += ["", "## Body-bias study", "",
              f"Each ring is also run with VNB really 0.3 V below VGND and no gate sources. That moves junction "
              "capacitance as well as Vth, so the share of its change that the Vth-only prediction explains (the "
              f"{BODY} change predicted through the bridge over the body-biased run's change) is a study, not a "
              "gate. The share of the Vth-only direct run is given beside it. CI's `kavth all` leaves the study "
              "out to keep its time, and `kavth ring --body-study` or `kavth all --full` runs it.", "",
              "| ring | body biased | Vth only, predicted | Vth only, direct | share explained, predicted | "
              "share, direct |", "|---|---|---|---|---|---|"]
    for name, figures in result["rings"].items():
        body = figures["body"]
        if body is None:
            lines.append(f"| {name} | not run | | | | |")
            continue
        shares = [f"{body[key]:.2f}" if body[key] is not None else "none" for key in ("share_predicted", "share_direct")]
        lines.append(f"| {name} | {body['direct_change']:+.3%} | {body['vth_only_predicted']:+.3%} | "
                     f"{body['vth_only_direct']:+.3%} | {' | '.join(shares)} |")

    lines += ["", "## Start-up", "",
              "The clock-gate ring has a dead state: stage 1's latch holds 0 while its CLK is high. From it, with "
              "START high from the start, the ring must stay still for 30 ns, and with START low for 2 ns it must "
              "run. The latch ring has no dead state and must run from every state tried.", "",
              "| ring | case | must | verdict | frequency (MHz) |", "|---|---|---|---|---|"]
    for name, item in result["dead_state"].items():
        for case in item["cases"]:
            frequency = _mhz(case["frequency_hz"]) if case.get("frequency_hz") else ""
            lines.append(f"| {name} | {case['case']} | {case['must']} | {case.get('verdict', 'failed')} | {frequency} |")

    lines += ["", "## What was run and what was not", "",
              "Every figure above comes from the run named at the top. Slews are not gated. The and2_1 is timed from "
              "its A input with B high. A silicon reading has no direct nominal run, so there the relative inversion "
              "needs a reference ring or the same ring before stress."]
    if result["problems"]:
        lines += ["", "## Failures of this run", ""] + [f"- {problem}" for problem in result["problems"]]
    return files.write_text(out, "\n".join(lines) + "\n")
