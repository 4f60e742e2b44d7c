"""The kavth command: one subcommand a stage."""

import argparse
import difflib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from kavth import files, pending
from kavth import plan as plan_module
from kavth import report as report_module
from kavth import scenario as scenario_module
from kavth.cell import characterise as char_module
from kavth.plans import scenarios as scenario_plan
from kavth.cell import lef, liberty
from kavth.cell.header import read_thresholds
from kavth.spice import kit, pool

RING_CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1",
              "sky130_fd_sc_hd__and2_1"]
FLOP_CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_4", "sky130_fd_sc_hd__dfxbp_1",
              "sky130_fd_sc_hd__edfxtp_1"]
# every cell of both libraries, in their order; CI recharacterises the ring cells and carries the rest
ALL_CELLS = RING_CELLS + FLOP_CELLS
COMMITTED = Path("liberty")
# the scenarios `kavth all` builds; nominal first, because the shifted searches start from its results
SCENARIOS = ["tt", "tt_dvth_p30"]
# the body-bias scenarios `kavth all` checks against the fit card and the bridge
BODY_BIAS = ["tt_vnb_m300"]
LIBRARY_PREFIX = "kavth_sc_hd__"
SWEEP_DIR = Path("build/sweep")
EXTRACT_DIR = Path("build/extract")
COST_DIR = Path("build/cost")


class StageError(RuntimeError):
    pass


def ngspice_version():
    printed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    found = re.search(r"ngspice-(\S+)", printed)
    if not found:
        raise RuntimeError("ngspice --version printed no version")
    return found.group(1)


def write_cost(stage, jobs, wall, parent_cpu, **extra):
    """Parses, analyses and CPU of one stage, for the performance report."""
    COST_DIR.mkdir(parents=True, exist_ok=True)
    record = dict(pool.totals(jobs), wall_seconds=wall, parent_cpu_seconds=parent_cpu, cores=pool.cores(),
                  command="kavth " + " ".join(sys.argv[1:]), date=time.strftime("%Y-%m-%d %H:%M"),
                  commit=scenario_module.commit(), **extra)
    (COST_DIR / f"{stage}.json").write_text(json.dumps(record, indent=1))
    return record


# device stages

def write_plan(out):
    from kavth.device import sweep_plan

    text = sweep_plan.make_plan()
    files.write_text(out, text)
    found = sweep_plan.load_plan(out)
    for flavour in found["flavour"]:
        model, devices = sweep_plan.check_plan(found, flavour)
        print(f"{flavour}: {len(devices)} devices in the full plan, "
              f"{len(sweep_plan.points(found, flavour, 'ci')[1])} in CI's")
    print(f"wrote {out}")


def run_sweep(full):
    from kavth.device import sweep

    start, cpu = time.time(), time.process_time()
    plan = "full" if full else "ci"
    summary = sweep.sweep(name=plan, out_dir=SWEEP_DIR)
    seconds = time.time() - start
    jobs = []
    for row in summary:
        parses = sum(stats["parses"] for stats in row["jobs"])
        print(f"swept {row['flavour']}: {row['devices']} devices in {len(row['jobs'])} jobs, "
              f"{parses} library parses", flush=True)
        jobs += row["jobs"]
    cost = write_cost("sweep", jobs, seconds, time.process_time() - cpu, plan=plan)
    (SWEEP_DIR / "run.json").write_text(json.dumps({"plan": plan, "seconds": seconds,
                                                    "library_parses": cost["parses"]}))
    print(f"sweep took {seconds:.0f} s")


def extraction_misses(values, failures):
    """{DEFINITION/FLAVOUR: (points without a value, points where the definition applies)}."""
    found = {}
    for (flavour, definition), group in failures.groupby(["flavour", "definition"]):
        taken = ((values["flavour"] == flavour) & (values["definition"] == definition)).sum()
        found[f"{definition}/{flavour}"] = (len(group), int(taken) + len(group))
    return found


def run_extract(pending_path=pending.PENDING):
    from kavth.device import extract, sweep

    import pandas as pd

    run = json.loads((SWEEP_DIR / "run.json").read_text())
    plan = sweep.load_plan()
    found = [extract.extract_sweep(sweep.load_curves(SWEEP_DIR / f"{flavour}.npz"), flavour)
             for flavour in plan["flavour"]]
    frame = pd.concat([values for values, _ in found], ignore_index=True)
    failures = pd.concat([missed for _, missed in found], ignore_index=True)
    EXTRACT_DIR.mkdir(parents=True, exist_ok=True)
    extract.write_vth(frame, EXTRACT_DIR / "vth.csv")
    failures.to_csv(EXTRACT_DIR / "failures.csv", index=False)
    print(f"wrote {EXTRACT_DIR / 'vth.csv'}: {len(frame)} thresholds")
    misses = extraction_misses(frame, failures)
    for item, (count, total) in sorted(misses.items()):
        print(f"extract:{item}: {count} of {total} points without a value (build/extract/failures.csv)")

    # a point without a value stops the stage unless signoff/pending lists it for this plan
    try:
        pending.compare_misses(pending.read(pending_path), "extract", run["plan"], misses)
    except pending.PendingError as error:
        raise StageError(f"extract: the misses do not match {pending_path}:\n{error}") from error


def run_fit(full, pending_path=pending.PENDING):
    """CI: refit the least bins at the committed card's scopes and gate them. --full: fit every scope of the
    full plan, write the card, and hold its misses to the definition rows of signoff/pending."""
    from kavth.device import fit

    start, cpu = time.time(), time.process_time()
    run = json.loads((SWEEP_DIR / "run.json").read_text())
    vth = EXTRACT_DIR / "vth.csv"
    rows = pending.read(pending_path)
    try:
        expected = fit.expected_pairs(vth)
        if full:
            if run["plan"] != "full":
                raise StageError(f"fit --full needs the full sweep, and build/sweep holds plan {run['plan']}")
            result = fit.fit_all(vth, run["plan"])
            found = {f"{miss['definition']}/{miss['model']}": (miss["missed"], miss[f"{miss['missed']}_worst_mV"])
                     for miss in result["misses"]}
            pending.compare_errors(rows, "definition", run["plan"], found)
            fit.write_ci_case(vth)
            print(f"fit: {len(result['published'])} fits published in {fit.CARD}, {len(found)} on signoff/pending")
        else:
            report = fit.refit_check(vth, plan=run["plan"])
            print(f"fit: CI refit of {len(report['records'])} fits within the gate and the committed card, "
                  f"{len(report['checks'])} parameter checks passed")
        count = fit.gate(fit.CARD, expected, rows)
        print(f"fit: the committed card's {count} fits are within {1e3 * fit.LIMIT_V:g} mV, and every other model "
              "and definition stands on signoff/pending with its error")
    except (fit.FitError, fit.CardError) as error:
        raise StageError(f"fit: {error}") from error
    write_cost("fit", [], time.time() - start, time.process_time() - cpu, plan=run["plan"])


def run_shift():
    from kavth.device import shift

    start, cpu = time.time(), time.process_time()
    rows = shift.compare()
    for row in rows:
        print(f"{row['flavour']}: series gate source {row['change_source_mv']:+.2f} mV, "
              f"delvto {row['change_delvto_mv']:+.2f} mV")
    write_cost("shift", [row.pop("job") for row in rows], time.time() - start, time.process_time() - cpu)
    EXTRACT_DIR.mkdir(parents=True, exist_ok=True)
    (EXTRACT_DIR / "shift.json").write_text(json.dumps(rows, indent=1))


def run_binning(out=None, pending_path=pending.PENDING, full=False):
    from kavth.device import binning, cards

    start, cpu = time.time(), time.process_time()
    try:
        result = binning.run(name="full" if full else "ci")
        seconds = time.time() - start
        for item in result["summary"]:
            print(f"binning {item['model']}: {item['l_edges']} L edges, {item['w_edges']} W edges, "
                  f"{item['bins']} bins, {item['devices']} devices, {item['parses']} library parses", flush=True)
        write_cost("binning", result["stats"], seconds, time.process_time() - cpu)
        findings = binning.write_findings(result["findings"])
        binning.write_failures(result["failures"])
        binning.write_run(result["summary"], seconds, result["version"], "kavth " + " ".join(sys.argv[1:]),
                          measured=result["misses"], left_out=result["left_out"], plan=result["plan"])
        for item, (count, total) in sorted(result["misses"].items()):
            print(f"extract:{item}: {count} of {total} thresholds without a value (build/binning/failures.csv)")
        binning.check_misses(result["misses"], pending_path, result["plan"])
        report = binning.write_report(out=out or binning.OUT / "binning.md")
    except (binning.BinningError, cards.CardError) as error:
        raise StageError(f"binning: {error}") from error
    except pending.PendingError as error:
        raise StageError(f"binning: the thresholds without a value do not match {pending_path}:\n{error}") from error
    print(f"wrote {findings} ({len(result['findings'])} findings) and {report}; binning took {seconds:.0f} s")


def run_device_report(out):
    import pandas as pd

    from kavth.device import sweep

    run = json.loads((SWEEP_DIR / "run.json").read_text())
    vth = pd.read_csv(EXTRACT_DIR / "vth.csv")
    failures = pd.read_csv(EXTRACT_DIR / "failures.csv")
    shifts = json.loads((EXTRACT_DIR / "shift.json").read_text())
    path = report_module.vth_definitions(vth, shifts, sweep.load_plan(), ngspice_version(),
                                         run["plan"], run["seconds"], run["library_parses"],
                                         failures, out)
    print(f"wrote {path}")


# cell stages

def library_name(scenario):
    """kavth_sc_hd__tt_025C_1v80 for the nominal scenario, with the scenario's suffix otherwise."""
    definition = scenario_plan.definition(scenario)
    corner = char_module.load_plan()["corner"][definition["corner"]]
    name = LIBRARY_PREFIX + corner["kit_liberty"]
    if definition["form"] != "nominal":
        name += "_" + scenario.removeprefix(definition["corner"] + "_")
    return name


def write_netlists(cells, scenario=None):
    """Shifted netlists of the named scenario, or of every shifted scenario `kavth all` builds. A
    body-bias scenario takes each transistor's own dV from the fit card."""
    names = [scenario] if scenario else [name for name in SCENARIOS
                                         if scenario_plan.definition(name)["form"] != "nominal"]
    for name in names:
        if scenario_plan.definition(name)["form"] == "nominal":
            raise StageError(f"netlists: scenario {name} is nominal and characterises the extracted netlists")
        record = scenario_module.write_netlists(name, cells)
        print(f"wrote {len(cells)} netlists into {scenario_plan.NETLISTS / name} and {record}")


def characterise(cells, scenario, out_dir, carried=None):
    if not cells:
        raise StageError("characterise: no cells named")
    scenario_plan.definition(scenario)
    for record in char_module.characterise_cells(cells, scenario, out_dir=out_dir, carried=carried):
        cell = record["cell"]
        cost = record["cost"]
        print(f"characterised {cell} at {scenario} in {cost['wall_seconds']:.0f} s: {cost['jobs']} jobs on "
              f"{cost['workers']} workers, {cost['parses']} library parses, {cost['analyses']} analyses", flush=True)


def characterise_with_cost(cells, scenario, char_dir, carry=False):
    """The cells' records and their cost. With `carry`, the constraint tables come from the committed
    library of the scenario, searched afresh at the kit's index points only."""
    start, cpu = time.time(), time.process_time()
    carried = COMMITTED / f"{library_name(scenario)}.lib" if carry else None
    characterise(cells, scenario, char_dir, carried)
    jobs = []
    for cell in cells:
        record = json.loads((Path(char_dir) / scenario / f"{cell}.json").read_text())
        jobs += record["jobs"]
    cost = write_cost(f"characterise-{scenario}", jobs, time.time() - start, time.process_time() - cpu,
                      cells=len(cells))
    print(f"characterised {len(cells)} cells at {scenario} in {cost['wall_seconds']:.0f} s on "
          f"{cost['cores']} cores", flush=True)


def check_carried(cells, scenario, char_dir):
    """The carried constraint tables of CI's cells against their fresh searches at the kit's index points."""
    problems = []
    for cell in cells:
        record = char_module.load_record(Path(char_dir) / scenario / f"{cell}.json", cell, scenario)
        problems += char_module.check_carried(record)
    if problems:
        raise StageError(f"characterise: {len(problems)} points of the carried constraint tables at {scenario} miss "
                         f"{100 * char_module.CARRIED_SHARE:g}% and {char_module.CARRIED_FLOOR / 1e-12:g} ps:\n  "
                         + "\n  ".join(problems))
    print(f"characterise: the carried constraint tables of {len(cells)} cells at {scenario} hold at the kit's "
          "index points", flush=True)


def run_scenario(name, char_dir, out, card=scenario_module.CARD):
    """The fit card's dV of a body-bias scenario, its direct check, the per-instance netlists and the
    ring cells against the bridge, with its report and a failure naming every miss."""
    start, cpu = time.time(), time.process_time()
    try:
        result = scenario_module.run(name, ALL_CELLS, RING_CELLS, char_dir=char_dir, card_path=card, report=out,
                                     command="kavth " + " ".join(sys.argv[1:]), version=ngspice_version())
    except (StageError, scenario_module.ScenarioError) as error:
        raise StageError(f"scenario {name}: {error}") from error
    write_cost(f"scenario-{name}", result.pop("jobs"), time.time() - start, time.process_time() - cpu)
    for row in result["checks"]:
        card = "refused" if row["refused"] else f"{row['card_mv']:+.2f} mV"
        print(f"{name}: {row['model']} L = {row['l_um']:g} um, W = {row['w_um']:g} um: card {card}, direct "
              f"{row['direct_mv']:+.2f} mV")
    print(f"{name}: {len(result['checks'])} devices checked, {len(result['comparison'])} ring cell figures "
          f"compared in {result['cost']['wall_seconds']:.0f} s; wrote {result['report']}", flush=True)
    if result["problems"]:
        shown = "\n  ".join(result["problems"][:30])
        more = len(result["problems"]) - 30
        raise StageError(f"scenario {name}: {len(result['problems'])} failures (build/scenarios/{name}_run.json):"
                         f"\n  {shown}" + (f"\n  and {more} more" if more > 0 else ""))


def run_ring(char_dir, out, case=None, body_study=True):
    """Both rings predicted and run directly, the planted shift recovered, their report, and a failure
    naming every gate they missed."""
    from kavth.ring import stage as ring_stage
    from kavth.ring.netlist import RingError as NetlistRingError
    from kavth.ring.predict import RingError

    start, cpu = time.time(), time.process_time()
    try:
        result = ring_stage.run(char_dir=char_dir, command="kavth " + " ".join(sys.argv[1:]),
                                version=ngspice_version(), body_study=body_study)
        report = ring_stage.write_report(result, out or ring_stage.OUT / "rings.md")
        if case:
            print(f"ring: wrote {ring_stage.write_case(result, case, char_dir=char_dir)}")
    except (RingError, NetlistRingError) as error:
        raise StageError(f"ring: {error}") from error
    write_cost("ring", result.pop("jobs"), time.time() - start, time.process_time() - cpu)
    for name, figures in result["rings"].items():
        for row in figures["gates"]:
            print(f"ring {name}: {row['figure']}: predicted {row['predicted']:.6g}, direct {row['direct']:.6g}, "
                  f"{'passed' if row['passed'] else 'MISSED'}")
    print(f"ring: wrote {report} in {result['cost']['wall_seconds']:.0f} s", flush=True)
    if result["problems"]:
        raise StageError("ring: " + "\n  ".join([f"{len(result['problems'])} gates missed"] + result["problems"]))


def run_chains(out, samples=None):
    """Both chains timed by OpenSTA at both libraries, their SDF read back, the transients, the report,
    and a failure naming every check they missed."""
    from kavth.ring import chain_stage
    from kavth.ring.netlist import RingError
    from kavth.ring.opensta import StaError

    start, cpu = time.time(), time.process_time()
    try:
        result = chain_stage.run(samples=samples, command="kavth " + " ".join(sys.argv[1:]),
                                 version=ngspice_version())
        report = chain_stage.write_report(result, out or chain_stage.OUT / "chains.md")
    except (RingError, StaError) as error:
        raise StageError(f"chains: {error}") from error
    write_cost("chains", [run["stats"] for run in result["runs"]], time.time() - start, time.process_time() - cpu,
               opensta_seconds=result["cost"]["opensta_seconds"])
    for row in result["delays"]:
        print(f"chain {row['chain']} at {row['scenario']}, input {row['edge']}: OpenSTA "
              f"{row['opensta_s'] * 1e9:.4f} ns, transient {row['transient_s'] * 1e9:.4f} ns, {row['error']:+.2%}, "
              f"{'passed' if row['passed'] else 'MISSED'}")
    for path in result["samples"]:
        print(f"chains: wrote {path}")
    print(f"chains: wrote {report} in {result['cost']['wall_seconds']:.0f} s", flush=True)
    if result["problems"]:
        raise StageError("chains: " + "\n  ".join([f"{len(result['problems'])} checks missed"] + result["problems"]))
def run_mapping(out, liberty_dir=Path("build/liberty")):
    """The register bank of synth/ mapped onto both written libraries, checked, timed, and its report."""
    from kavth import mapping

    libraries = {scenario: Path(liberty_dir) / f"{library_name(scenario)}.lib" for scenario in SCENARIOS}
    try:
        result = mapping.run(libraries, command="kavth " + " ".join(sys.argv[1:]))
        report = mapping.write_report(result, out or mapping.OUT / "mapping.md")
    except mapping.MappingError as error:
        raise StageError(f"mapping: {error}") from error
    for entry in result["libraries"]:
        timing = entry["timing"]["worst_slack_ns"]
        cells = ", ".join(f"{count} {name.removeprefix('sky130_fd_sc_hd__')}"
                          for name, count in sorted(entry["cells"].items()))
        print(f"mapping {entry['scenario']}: {cells}; worst setup slack {timing['max']:.4f} ns, "
              f"worst hold slack {timing['min']:.4f} ns")
    print(f"mapping: wrote {report}", flush=True)


def run_bridge(cells, char_dir, out):
    """The bridge of the cells, its report, and a failure naming every gate it missed."""
    from kavth.cell import bridge

    start, cpu = time.time(), time.process_time()
    try:
        result = bridge.run(cells, char_dir=char_dir, command="kavth " + " ".join(sys.argv[1:]),
                            version=ngspice_version())
        report = bridge.write_report(out or bridge.OUT / "bridge.md")
    except bridge.BridgeError as error:
        raise StageError(f"bridge: {error}") from error
    jobs = [stats for entry in result["entries"].values() for stats in entry["jobs"]]
    cost = write_cost("bridge", jobs, time.time() - start, time.process_time() - cpu, cells=len(cells))
    print(f"bridged {len(cells)} cells in {cost['wall_seconds']:.0f} s: {cost['parses']} library parses, "
          f"{cost['analyses']} transients; wrote {report}", flush=True)
    if result["problems"]:
        shown = "\n  ".join(result["problems"][:20])
        more = len(result["problems"]) - 20
        raise StageError(f"bridge: {len(result['problems'])} failures (build/bridge/run.json):\n  {shown}"
                         + (f"\n  and {more} more" if more > 0 else ""))


def cell_names(names):
    """The cells a stage was given; the single name `all` stands for ALL_CELLS."""
    if names == ["all"]:
        return list(ALL_CELLS)
    if "all" in names:
        raise StageError("`all` stands alone, not among other cell names")
    planned = char_module.load_plan()["cell"]
    for name in names:
        if name not in planned:
            raise StageError(unknown_cell(name, planned))
    return names


def left_out_arcs(rows, scenario):
    """{cell: {(related_pin, pin, timing_type)}} of the arc rows CELL/SCENARIO/RELATED->PIN/TIMING_TYPE of
    signoff/pending for one scenario: arcs whose model missed a check and which the library leaves out."""
    found = {}
    for row in rows:
        klass, _, item = row.key.partition(":")
        parts = item.split("/")
        if klass != "arc" or parts[0] not in ALL_CELLS:
            continue
        if len(parts) != 4 or "->" not in parts[2]:
            raise StageError(f"line {row.line}: {row.key} is not arc:CELL/SCENARIO/RELATED->PIN/TIMING_TYPE")
        cell, where, pins, kind = parts
        if where == scenario:
            related, pin = pins.split("->", 1)
            found.setdefault(cell, set()).add((related, pin, kind))
    return found


def unknown_cell(name, planned):
    """Why a cell name is refused, with the nearest names of the kit's cell index (its LEF)."""
    if not name.strip():
        return f"an empty cell name ({name!r}) was given"
    path = kit.lef()
    try:
        kit_cells = lef.macro_names(path)
    except ValueError as error:
        raise StageError(f"cannot check cell {name}: {error}") from error
    plan_path = char_module.PLAN.relative_to(char_module.PLAN.parents[2])
    if name in kit_cells:
        return f"{name} is a kit cell that kavth does not characterise; {plan_path} holds {', '.join(planned)}"

    # compare the part after the library prefix, so that inv1 finds sky130_fd_sc_hd__inv_1, and on
    # a tie put the cells kavth characterises first
    wanted = name.rpartition("__")[2]
    scored = []
    for cell in kit_cells:
        matcher = difflib.SequenceMatcher(None, wanted, cell.rpartition("__")[2])
        if matcher.ratio() >= 0.6:
            scored.append((-round(matcher.ratio(), 6), cell not in planned, cell))
    nearest = [cell for _, _, cell in sorted(scored)[:4]]
    named = [cell + (" (characterised)" if cell in planned else "") for cell in nearest]
    return (f"no cell {name} in the kit's cell index ({path}); "
            + (f"nearest: {', '.join(named)}" if named else "no kit cell has a similar name"))


# folders under build/ each stage writes, checked before it starts
CACHE_DIR = Path("build/cache")
RUN_DIR = Path("build/run")
CHAINS_DIR = Path("build/chains")
SIMULATING = [CACHE_DIR, RUN_DIR, COST_DIR]


def stage_folders(args):
    from kavth import mapping
    from kavth.cell import bridge
    from kavth.device import binning, fit

    char_dir = Path(getattr(args, "char_dir", "build/char"))
    liberty_dir = Path("build/liberty")
    found = {
        "sweep": [SWEEP_DIR] + SIMULATING,
        "extract": [EXTRACT_DIR],
        "fit": [fit.OUT_DIR, COST_DIR],
        "shift": [EXTRACT_DIR] + SIMULATING,
        "binning": [binning.OUT] + SIMULATING,
        "netlists": [scenario_plan.NETLISTS, scenario_module.SHIFTS],
        "characterise": [char_dir / (getattr(args, "scenario", None) or "tt")] + SIMULATING,
        "liberty": [liberty_dir],
        "bridge": [bridge.OUT] + SIMULATING,
        "scenario": [scenario_module.SHIFTS, scenario_plan.NETLISTS] + SIMULATING,
        "ring": [Path("build/ring")] + SIMULATING,
        "chains": [CHAINS_DIR] + SIMULATING,
        "mapping": [mapping.OUT],
        "all": [SWEEP_DIR, EXTRACT_DIR, fit.OUT_DIR, binning.OUT, scenario_plan.NETLISTS, scenario_module.SHIFTS,
                liberty_dir, bridge.OUT, Path("build/ring"), CHAINS_DIR, mapping.OUT]
               + [char_dir / name for name in SCENARIOS] + SIMULATING,
    }
    folders = list(found.get(args.stage, []))
    if getattr(args, "out", None) and args.stage in found:
        folders.append(Path(args.out).parent)
    if getattr(args, "samples", None):
        folders.append(Path(args.samples))
    return folders


def check_folders(folders):
    """Every folder a stage will write, made now and written once, so a read-only build/ stops the
    stage before any simulation with the folder's name."""
    for folder in folders:
        try:
            files.writable(folder)
        except OSError as error:
            raise StageError(str(error)) from error


def write_liberty(cells, scenario, char_dir, out, carry=False, committed_dir=COMMITTED, pending_path=pending.PENDING):
    """The library of `cells` from their records. With `carry`, every other cell of ALL_CELLS is copied
    as it stands from the committed library of the scenario."""
    if not cells:
        raise StageError("liberty: no cells named, and a library without cells is no library")
    definition = scenario_plan.definition(scenario)
    plan = char_module.load_plan()
    corner = plan["corner"][definition["corner"]]
    unknown = [cell for cell in cells if cell not in ALL_CELLS]
    if carry and unknown:
        raise StageError(f"liberty: {unknown} are not library cells, so the carried library has no place for them")
    carried, order = None, None
    if carry:
        committed = Path(committed_dir) / f"{library_name(scenario)}.lib"
        others = [cell for cell in ALL_CELLS if cell not in cells]
        try:
            carried = liberty.carry(committed, others)
        except ValueError as error:
            raise StageError(f"liberty: {error}") from error
        order = [cell for cell in ALL_CELLS if cell in cells or cell in others]
    pairs = []
    sources = []
    for cell in cells:
        if cell not in plan["cell"]:
            raise StageError(f"liberty: {cell} is not in {char_module.PLAN}")
        path = Path(char_dir) / scenario / f"{cell}.json"
        record = char_module.load_record(path, cell, scenario)
        info = dict(plan["cell"][cell], name=cell, area=lef.cell_area(kit.lef(), cell))
        pairs.append((info, record))
        sources.append(path)
    thresholds = read_thresholds(kit.liberty(corner["kit_liberty"]))
    condition = {"name": corner["kit_liberty"] if definition["form"] == "nominal" else scenario,
                 "process": 1.0, "vdd": corner["vdd"], "temp": corner["temp"]}
    out = Path(out or f"build/liberty/{library_name(scenario)}.lib")
    if carried:
        sources += [f"{committed}: {cell} (carried)" for cell in carried[0]]
    try:
        left_out = {cell: arcs for cell, arcs in left_out_arcs(pending.read(pending_path), scenario).items()
                    if cell in cells}
        liberty.write_library(out, out.stem, condition, thresholds, pairs, sources=sources, left_out=left_out,
                              carried=carried, order=order)
    except ValueError as error:
        raise StageError(f"liberty: {error}") from error
    print(f"wrote {out}" + (f", carrying {len(carried[0])} cells from {committed}" if carried else ""))
    for cell, arcs in sorted(left_out.items()):
        for related, pin, kind in sorted(arcs):
            print(f"liberty: {cell} {related}->{pin} {kind} left out, as signoff/pending lists it")


def check_pending(path):
    rows = pending.read(path)
    pending.check_keys(rows, pending.configurations(Path(path).parent))
    print(f"{path}: {len(rows)} rows, every key of a known class")


def make_parser():
    parser = argparse.ArgumentParser(prog="kavth")
    sub = parser.add_subparsers(dest="stage", required=True)
    for name in ("sweep", "all"):
        stage = sub.add_parser(name)
        stage.add_argument("--full", action="store_true", help="the whole sweep plan, not CI's (the least L bins)")
        if name == "all":
            stage.add_argument("cells", nargs="*", default=RING_CELLS,
                               help="the cells to characterise (default: the ring cells; `all`: every cell); "
                                    "the libraries carry the others from liberty/")
            stage.add_argument("--char-dir", default="build/char")
    make = sub.add_parser("plan", help="write the sweep plan from the kit's bins and the cells' sizes")
    make.add_argument("--out", default="kavth/plans/sky130.toml")
    sub.add_parser("extract")
    fitting = sub.add_parser("fit", help="CI's refit and gate, or with --full the whole card")
    fitting.add_argument("--full", action="store_true")
    sub.add_parser("shift")
    binning_stage = sub.add_parser("binning", help="threshold steps at the kit's bin edges and the shape inside bins")
    binning_stage.add_argument("--out", help="the report; default build/binning/binning.md")
    binning_stage.add_argument("--full", action="store_true",
                               help="every edge and bin of the kit; default CI's sample, the least L bins and their edges")
    shifted = sub.add_parser("netlists", help="shifted cell netlists and the shift of every transistor")
    shifted.add_argument("cells", nargs="*", default=RING_CELLS)
    shifted.add_argument("--scenario", help="default: every shifted scenario that `kavth all` builds")
    studied = sub.add_parser("scenario", help="a body-bias scenario's dV from the fit card, its direct check, "
                                             "and the ring cells against the bridge")
    studied.add_argument("name", nargs="?", help="default: every body-bias scenario that `kavth all` checks")
    studied.add_argument("--char-dir", default="build/char")
    studied.add_argument("--out", help="the report; default build/scenarios/SCENARIO.md")
    studied.add_argument("--card", default=str(scenario_module.CARD), help="the fit card the dV comes from")
    ringed = sub.add_parser("ring", help="both rings predicted from the library and the bridge, run directly, and "
                                         "the planted shift recovered")
    ringed.add_argument("--char-dir", default="build/char")
    ringed.add_argument("--out", help="the report; default build/ring/rings.md")
    ringed.add_argument("--write-case", help="also write the tests' ring case (tests/cases/ring_case.json)")
    ringed.add_argument("--body-study", action="store_true",
                        help="also run both rings with VNB at -0.3 V (kavth all runs it with --full)")
    chained = sub.add_parser("chains", help="both rings cut open into chains, timed by OpenSTA at both libraries "
                                            "against a transient, and their SDF read back")
    chained.add_argument("--out", help="the report; default build/chains/chains.md")
    chained.add_argument("--samples", help="also copy each chain's SDF into this folder (sta/sdf for the committed "
                                           "samples)")
    mapped = sub.add_parser("mapping", help="the register bank of synth/ mapped by Yosys onto both written "
                                            "libraries, checked, and timed by OpenSTA")
    mapped.add_argument("--out", help="the report; default build/mapping/mapping.md")
    bridged = sub.add_parser("bridge", help="delay and slew over an NMOS and a PMOS shift axis, and its gates")
    bridged.add_argument("cells", nargs="*", default=RING_CELLS)
    bridged.add_argument("--char-dir", default="build/char")
    bridged.add_argument("--out", help="the report; default build/bridge/bridge.md")
    for name in ("characterise", "liberty"):
        stage = sub.add_parser(name)
        stage.add_argument("cells", nargs="*", default=RING_CELLS, help="default: the ring cells; `all`: every cell")
        stage.add_argument("--scenario", default="tt")
        stage.add_argument("--char-dir", default="build/char")
        if name == "liberty":
            stage.add_argument("--out", help="default: build/liberty/LIBRARY.lib, named by the scenario")
            stage.add_argument("--carry", action="store_true",
                               help="copy every other library cell from the committed liberty/LIBRARY.lib")
        else:
            stage.add_argument("--carry", action="store_true",
                               help="take the constraint tables from the committed liberty/LIBRARY.lib and search "
                                    "only the kit's index points afresh (kavth all holds the two together)")
    report = sub.add_parser("report")
    report.add_argument("which", choices=("cells", "devices", "performance", "fit", "plots"))
    report.add_argument("--out", help="the report, or for plots the folder of the figures (default reports/plots)")
    report.add_argument("--cost", action="append", help="cost folder of a run (performance; repeat for more runs)")
    report.add_argument("--cells", action="append", dest="cell_runs",
                        help="build folder of a cold characterisation, with char/ and cost/ (performance; repeatable)")
    check = sub.add_parser("pending", help="check the key classes of signoff/pending")
    check.add_argument("path", nargs="?", default=str(pending.PENDING))
    return parser


def main(argv=None):
    parser = make_parser()
    args = parser.parse_args(argv)

    try:
        pool.cores()
        if hasattr(args, "cells"):
            args.cells = cell_names(args.cells)
        check_folders(stage_folders(args))
        if args.stage == "pending":
            check_pending(args.path)
            return 0
        if args.stage == "plan":
            write_plan(args.out)
            return 0
        if args.stage == "report":
            if args.which == "cells":
                path = report_module.cells_report(ALL_CELLS, version=ngspice_version(),
                                                  out=args.out or "reports/cells.md")
            elif args.which == "fit":
                path = report_module.fit(out=args.out or "reports/fit.md")
            elif args.which == "plots":
                from kavth import plots

                try:
                    written = plots.draw_all(args.out or plots.PLOTS)
                except plots.PlotError as error:
                    raise StageError(f"report plots: {error}") from error
                for path in written[:-1]:
                    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
                path = written[-1]
            elif args.which == "performance":
                path = report_module.performance(args.cost or [str(COST_DIR)], out=args.out or "reports/performance.md",
                                                 cell_runs=args.cell_runs or ())
            else:
                run_device_report(args.out or "reports/vth_definitions.md")
                return 0
            print(f"wrote {path}")
            return 0

        if args.stage in ("sweep", "all"):
            run_sweep(args.full)
        if args.stage in ("extract", "all"):
            run_extract()
        if args.stage in ("fit", "all"):
            run_fit(args.full)
        if args.stage in ("shift", "all"):
            run_shift()
        if args.stage in ("binning", "all"):
            run_binning(args.out if args.stage == "binning" else None, full=args.full)
        if args.stage == "netlists":
            write_netlists(args.cells, args.scenario)
        if args.stage == "characterise":
            characterise_with_cost(args.cells, args.scenario, args.char_dir, args.carry)
        if args.stage == "liberty":
            write_liberty(args.cells, args.scenario, args.char_dir, args.out, args.carry)
        if args.stage == "all":
            # every cell's shifted netlist, because signoff simulates the carried cells on them too
            carry = sorted(args.cells) != sorted(ALL_CELLS)
            for scenario in SCENARIOS:
                if scenario_plan.definition(scenario)["form"] != "nominal":
                    write_netlists(ALL_CELLS, scenario)
                characterise_with_cost(args.cells, scenario, args.char_dir, carry)
                if carry:
                    check_carried(args.cells, scenario, args.char_dir)
                write_liberty(args.cells, scenario, args.char_dir, None, carry)
            run_bridge(args.cells, args.char_dir, None)
            for name in BODY_BIAS:
                run_scenario(name, args.char_dir, None)
            run_ring(args.char_dir, None, body_study=args.full)
            run_chains(None)
            run_mapping(None)
        if args.stage == "mapping":
            run_mapping(args.out)
        if args.stage == "bridge":
            run_bridge(args.cells, args.char_dir, args.out)
        if args.stage == "ring":
            run_ring(args.char_dir, args.out, args.write_case, args.body_study)
        if args.stage == "chains":
            run_chains(args.out, args.samples)
        if args.stage == "scenario":
            names = [args.name] if args.name else BODY_BIAS
            if args.out and len(names) > 1:
                raise StageError("scenario: --out takes one scenario")
            for name in names:
                run_scenario(name, args.char_dir, args.out, args.card)
    except (StageError, pending.PendingError, plan_module.PlanError, scenario_module.ScenarioError,
            char_module.CharacteriseError, pool.CoresError, kit.KitError) as error:
        print(f"kavth {args.stage}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        # a file or folder the stage needs, such as one that cannot be written, named in one line
        print(f"kavth {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
