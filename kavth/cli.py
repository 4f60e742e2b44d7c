"""The kavth command: one subcommand a stage."""

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from kavth import report as report_module
from kavth.cell import characterise as char_module
from kavth.cell import lef, liberty
from kavth.cell.header import read_thresholds
from kavth.spice import kit

RING_CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1"]
LIBRARY = "kavth_sc_hd__tt_025C_1v80"
SWEEP_DIR = Path("build/sweep")
EXTRACT_DIR = Path("build/extract")


def ngspice_version():
    printed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
    found = re.search(r"ngspice-(\S+)", printed)
    if not found:
        raise RuntimeError("ngspice --version printed no version")
    return found.group(1)


# device stages

def run_sweep(full):
    from kavth.device import sweep

    start = time.time()
    summary = sweep.sweep(reduced=not full, out_dir=SWEEP_DIR)
    seconds = time.time() - start
    for row in summary:
        print(f"swept {row['flavour']}: {row['devices']} devices, {row['library_parses']} library parse",
              flush=True)
    record = {"plan": "full" if full else "reduced", "seconds": seconds,
              "library_parses": [row["library_parses"] for row in summary]}
    (SWEEP_DIR / "run.json").write_text(json.dumps(record))
    print(f"sweep took {seconds:.0f} s")


def run_extract():
    from kavth.device import extract, sweep

    import pandas as pd

    plan = sweep.load_plan()
    found = [extract.extract_sweep(sweep.load_curves(SWEEP_DIR / f"{flavour}.npz"), flavour)
             for flavour in plan["flavour"]]
    frame = pd.concat([values for values, _ in found], ignore_index=True)
    failures = pd.concat([missed for _, missed in found], ignore_index=True)
    EXTRACT_DIR.mkdir(parents=True, exist_ok=True)
    extract.write_vth(frame, EXTRACT_DIR / "vth.csv")
    failures.to_csv(EXTRACT_DIR / "failures.csv", index=False)
    print(f"wrote {EXTRACT_DIR / 'vth.csv'}: {len(frame)} thresholds")
    for (flavour, definition), group in failures.groupby(["flavour", "definition"]):
        print(f"no {definition} on {len(group)} {flavour} points (build/extract/failures.csv): "
              f"{group['reason'].iloc[0]}")


def run_shift():
    from kavth.device import shift

    rows = shift.compare()
    for row in rows:
        print(f"{row['flavour']}: series gate source {row['change_source_mv']:+.2f} mV, "
              f"delvto {row['change_delvto_mv']:+.2f} mV")
    EXTRACT_DIR.mkdir(parents=True, exist_ok=True)
    (EXTRACT_DIR / "shift.json").write_text(json.dumps(rows, indent=1))


def run_device_report(out):
    import pandas as pd

    from kavth.device import sweep

    run = json.loads((SWEEP_DIR / "run.json").read_text())
    vth = pd.read_csv(EXTRACT_DIR / "vth.csv")
    failures = pd.read_csv(EXTRACT_DIR / "failures.csv")
    shifts = json.loads((EXTRACT_DIR / "shift.json").read_text())
    path = report_module.vth_definitions(vth, shifts, sweep.load_plan(), ngspice_version(),
                                         run["plan"] == "reduced", run["seconds"], run["library_parses"],
                                         failures, out)
    print(f"wrote {path}")


# cell stages

def characterise(cells, scenario, out_dir):
    for cell in cells:
        start = time.time()
        record = char_module.characterise(cell, scenario, out_dir=out_dir)
        parses = record["library_parses"]
        print(f"characterised {cell} at {scenario} in {time.time() - start:.0f} s, "
              f"{len(parses)} jobs, library parses per job {sorted(set(parses))}", flush=True)


def write_liberty(cells, scenario, char_dir, out):
    plan = char_module.load_plan()
    corner = plan["corner"]["tt"]
    pairs = []
    sources = []
    for cell in cells:
        path = Path(char_dir) / scenario / f"{cell}.json"
        if not path.is_file():
            raise FileNotFoundError(f"no characterisation of {cell} at {scenario} ({path})")
        info = dict(plan["cell"][cell], name=cell, area=lef.cell_area(kit.lef(), cell))
        pairs.append((info, json.loads(path.read_text())))
        sources.append(path)
    thresholds = read_thresholds(kit.liberty(corner["kit_liberty"]))
    condition = {"name": corner["kit_liberty"], "process": 1.0, "vdd": corner["vdd"], "temp": corner["temp"]}
    liberty.write_library(out, Path(out).stem, condition, thresholds, pairs, sources=sources)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kavth")
    sub = parser.add_subparsers(dest="stage", required=True)
    for name in ("sweep", "all"):
        stage = sub.add_parser(name)
        stage.add_argument("--full", action="store_true", help="the whole sweep plan, not CI's sample")
        if name == "all":
            stage.add_argument("cells", nargs="*", default=RING_CELLS)
            stage.add_argument("--scenario", default="tt")
            stage.add_argument("--char-dir", default="build/char")
            stage.add_argument("--out", default=f"build/liberty/{LIBRARY}.lib")
    sub.add_parser("extract")
    sub.add_parser("shift")
    for name in ("characterise", "liberty"):
        stage = sub.add_parser(name)
        stage.add_argument("cells", nargs="*", default=RING_CELLS)
        stage.add_argument("--scenario", default="tt")
        stage.add_argument("--char-dir", default="build/char")
        stage.add_argument("--out", default=f"build/liberty/{LIBRARY}.lib")
    report = sub.add_parser("report")
    report.add_argument("which", choices=("cells", "devices"))
    report.add_argument("--out")
    args = parser.parse_args(argv)

    if args.stage == "report":
        if args.which == "cells":
            path = report_module.ring_cells(RING_CELLS, version=ngspice_version(),
                                            out=args.out or "reports/ring_cells.md")
            print(f"wrote {path}")
        else:
            run_device_report(args.out or "reports/vth_definitions.md")
        return 0

    if args.stage in ("sweep", "all"):
        run_sweep(args.full)
    if args.stage in ("extract", "all"):
        run_extract()
    if args.stage in ("shift", "all"):
        run_shift()
    if args.stage in ("characterise", "all"):
        characterise(args.cells, args.scenario, args.char_dir)
    if args.stage in ("liberty", "all"):
        write_liberty(args.cells, args.scenario, args.char_dir, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
