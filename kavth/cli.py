"""The kavth command: one subcommand a stage."""

import argparse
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
from kavth.cell import lef, liberty
from kavth.cell.header import read_thresholds
from kavth.spice import kit, pool

RING_CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1"]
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
                  command="kavth " + " ".join(sys.argv[1:]), date=time.strftime("%Y-%m-%d %H:%M"), **extra)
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


def run_binning(out=None, pending_path=pending.PENDING):
    from kavth.device import binning, cards

    start, cpu = time.time(), time.process_time()
    try:
        result = binning.run()
        seconds = time.time() - start
        for item in result["summary"]:
            print(f"binning {item['model']}: {item['l_edges']} L edges, {item['w_edges']} W edges, "
                  f"{item['bins']} bins, {item['devices']} devices, {item['parses']} library parses", flush=True)
        write_cost("binning", result["stats"], seconds, time.process_time() - cpu)
        findings = binning.write_findings(result["findings"])
        binning.write_failures(result["failures"])
        binning.write_run(result["summary"], seconds, result["version"], "kavth " + " ".join(sys.argv[1:]),
                          measured=result["misses"], left_out=result["left_out"])
        for item, (count, total) in sorted(result["misses"].items()):
            print(f"extract:{item}: {count} of {total} thresholds without a value (build/binning/failures.csv)")
        binning.check_misses(result["misses"], pending_path)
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
    definition = scenario_module.definition(scenario)
    corner = char_module.load_plan()["corner"][definition["corner"]]
    name = LIBRARY_PREFIX + corner["kit_liberty"]
    if definition["form"] != "nominal":
        name += "_" + scenario.removeprefix(definition["corner"] + "_")
    return name


def characterise(cells, scenario, out_dir):
    if not cells:
        raise StageError("characterise: no cells named")
    scenario_module.definition(scenario)
    for record in char_module.characterise_cells(cells, scenario, out_dir=out_dir):
        cell = record["cell"]
        cost = record["cost"]
        print(f"characterised {cell} at {scenario} in {cost['wall_seconds']:.0f} s: {cost['jobs']} jobs on "
              f"{cost['workers']} workers, {cost['parses']} library parses, {cost['analyses']} analyses", flush=True)


def write_liberty(cells, scenario, char_dir, out):
    if not cells:
        raise StageError("liberty: no cells named, and a library without cells is no library")
    definition = scenario_module.definition(scenario)
    plan = char_module.load_plan()
    corner = plan["corner"][definition["corner"]]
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
    liberty.write_library(out, out.stem, condition, thresholds, pairs, sources=sources)
    print(f"wrote {out}")


def check_pending(path):
    rows = pending.read(path)
    pending.check_keys(rows, pending.configurations(Path(path).parent))
    print(f"{path}: {len(rows)} rows, every key of a known class")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kavth")
    sub = parser.add_subparsers(dest="stage", required=True)
    for name in ("sweep", "all"):
        stage = sub.add_parser(name)
        stage.add_argument("--full", action="store_true", help="the whole sweep plan, not CI's (the least L bins)")
        if name == "all":
            stage.add_argument("cells", nargs="*", default=RING_CELLS)
            stage.add_argument("--scenario", default="tt")
            stage.add_argument("--char-dir", default="build/char")
            stage.add_argument("--out", help="default: build/liberty/LIBRARY.lib, named by the scenario")
    make = sub.add_parser("plan", help="write the sweep plan from the kit's bins and the cells' sizes")
    make.add_argument("--out", default="kavth/plans/sky130.toml")
    sub.add_parser("extract")
    sub.add_parser("shift")
    binning_stage = sub.add_parser("binning", help="threshold steps at the kit's bin edges and the shape inside bins")
    binning_stage.add_argument("--out", help="the report; default build/binning/binning.md")
    for name in ("characterise", "liberty"):
        stage = sub.add_parser(name)
        stage.add_argument("cells", nargs="*", default=RING_CELLS)
        stage.add_argument("--scenario", default="tt")
        stage.add_argument("--char-dir", default="build/char")
        if name == "liberty":
            stage.add_argument("--out", help="default: build/liberty/LIBRARY.lib, named by the scenario")
    report = sub.add_parser("report")
    report.add_argument("which", choices=("cells", "devices", "performance"))
    report.add_argument("--out")
    report.add_argument("--cost", action="append", help="cost folder of a run (performance; repeat for more runs)")
    check = sub.add_parser("pending", help="check the key classes of signoff/pending")
    check.add_argument("path", nargs="?", default=str(pending.PENDING))
    args = parser.parse_args(argv)

    try:
        if args.stage == "pending":
            check_pending(args.path)
            return 0
        if args.stage == "plan":
            write_plan(args.out)
            return 0
        if args.stage == "report":
            if args.which == "cells":
                path = report_module.ring_cells(RING_CELLS, version=ngspice_version(),
                                                out=args.out or "reports/ring_cells.md")
            elif args.which == "performance":
                path = report_module.performance(args.cost or [str(COST_DIR)], out=args.out or "reports/performance.md")
            else:
                run_device_report(args.out or "reports/vth_definitions.md")
                return 0
            print(f"wrote {path}")
            return 0

        if args.stage in ("sweep", "all"):
            run_sweep(args.full)
        if args.stage in ("extract", "all"):
            run_extract()
        if args.stage in ("shift", "all"):
            run_shift()
        if args.stage in ("binning", "all"):
            run_binning(args.out if args.stage == "binning" else None)
        if args.stage in ("characterise", "all"):
            start, cpu = time.time(), time.process_time()
            characterise(args.cells, args.scenario, args.char_dir)
            jobs = []
            for cell in args.cells:
                record = json.loads((Path(args.char_dir) / args.scenario / f"{cell}.json").read_text())
                jobs += record["jobs"]
            write_cost(f"characterise-{args.scenario}", jobs, time.time() - start, time.process_time() - cpu,
                       cells=len(args.cells))
        if args.stage in ("liberty", "all"):
            write_liberty(args.cells, args.scenario, args.char_dir, args.out)
    except (StageError, pending.PendingError, plan_module.PlanError, scenario_module.ScenarioError,
            char_module.CharacteriseError) as error:
        print(f"kavth {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
