"""The kavth command: one subcommand a stage."""

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from kavth.cell import characterise as char_module
from kavth.cell import lef, liberty
from kavth.cell.header import read_thresholds
from kavth import report as report_module
from kavth.spice import kit

RING_CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1"]
LIBRARY = "kavth_sc_hd__tt_025C_1v80"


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
    report = sub.add_parser("report")
    report.add_argument("cells", nargs="*", default=RING_CELLS)
    report.add_argument("--out", default="reports/ring_cells.md")
    for name in ("characterise", "liberty", "all"):
        stage = sub.add_parser(name)
        stage.add_argument("cells", nargs="*", default=RING_CELLS)
        stage.add_argument("--scenario", default="tt")
        stage.add_argument("--char-dir", default="build/char")
        stage.add_argument("--out", default=f"build/liberty/{LIBRARY}.lib")
    args = parser.parse_args(argv)

    if args.stage == "report":
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True).stdout
        found = re.search(r"ngspice-(\S+)", version)
        if not found:
            raise RuntimeError("ngspice --version printed no version")
        print(f"wrote {report_module.ring_cells(args.cells, version=found.group(1), out=args.out)}")
        return 0

    if args.stage in ("characterise", "all"):
        characterise(args.cells, args.scenario, args.char_dir)
    if args.stage in ("liberty", "all"):
        write_liberty(args.cells, args.scenario, args.char_dir, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
