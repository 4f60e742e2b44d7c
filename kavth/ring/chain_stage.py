"""The chains stage: both chains timed by OpenSTA at both libraries, their SDF read back, and the transients."""

import datetime
import json
import shutil
import time
from pathlib import Path

from kavth import files, scenario
from kavth.cell.header import HeaderError, read_thresholds
from kavth.ring import bench, opensta, timed
from kavth.ring.chain import (CHAINS, CLOCK_HIGH_NS, CLOCK_PERIOD_NS, INPUT_DELAY_NS, INPUT_SLEW_NS, constraints_text,
                              endpoints, verilog_text)
from kavth.ring.netlist import RingError
from kavth.spice import kit, pool

OUT = Path("build/chains")
# the stage delays telescope, so only rounding separates their sum from the chain's delay
SUM_TOLERANCE_S = 1e-15
LIBRARIES = {
    "tt": (Path("build/liberty/kavth_sc_hd__tt_025C_1v80.lib"), Path("build/extracted"), ".spice"),
    "tt_dvth_p30": (Path("build/liberty/kavth_sc_hd__tt_025C_1v80_dvth_p30.lib"),
                    Path("build/netlists/tt_dvth_p30"), ".sp"),
}


def sample_name(chain, scenario_name):
    return f"{chain}_{scenario_name}.sdf"


def time_chain(chain, scenario_name, library, folder):
    """OpenSTA's timing of one chain with one library, its SDF, and the chain timed again from it."""
    settings = {"liberty": library.resolve(), "library_name": library.stem, "verilog": (folder.parent / "chain.v").resolve(),
                "top": CHAINS[chain].top, "sdc": (folder.parent / "chain.sdc").resolve(),
                "endpoints": endpoints(chain), "sdf": (folder / "chain.sdf").resolve()}
    begin = time.time()
    first = opensta.run(opensta.TIME_SCRIPT, settings, folder, "time")
    if first.sdf is None or not Path(settings["sdf"]).is_file():
        raise RingError(f"chain {chain} at {scenario_name}: OpenSTA wrote no SDF")
    timing = timed.opensta_chain(first, chain)

    # a second process, so the read-back starts from a fresh session
    again = opensta.run(opensta.READ_SCRIPT, settings, folder, "read_sdf")
    annotated = timed.opensta_chain(again, chain)
    missing = timed.annotation_problems(again)
    rows = {edge: timed.compare_sdf(timing[edge]["delay_s"], annotated[edge]["delay_s"]) for edge in timed.EDGES}
    return {"timing": timing, "sdf": str(settings["sdf"]), "annotation": {row: list(counts) for row, counts in
                                                                          again.annotation.items()},
            "unannotated": missing, "readback": rows, "seconds": time.time() - begin}


def run(libraries=None, out_dir=OUT, cache_dir="build/cache", samples=None, command="", version=""):
    started, parent_cpu = time.time(), time.process_time()
    # before the samples are copied, which would mark the tree as changed
    commit = scenario.commit()
    libraries = libraries or LIBRARIES
    sta_version = opensta.version()
    for name, (library, netlists, _) in libraries.items():
        if not Path(library).is_file():
            raise RingError(f"{name}: no library at {library}")
        if not Path(netlists).is_dir():
            raise RingError(f"{name}: no netlists at {netlists}")
    out_dir = Path(out_dir)

    # OpenSTA first; it takes seconds
    sta = {}
    for chain in CHAINS:
        files.write_text(out_dir / chain / "chain.v", verilog_text(chain))
        files.write_text(out_dir / chain / "chain.sdc", constraints_text(chain))
        for name, (library, _, _) in libraries.items():
            sta[(chain, name)] = time_chain(chain, name, Path(library), out_dir / chain / name)

    # one transient a chain and netlist set, carrying both edges
    jobs, keys = [], []
    for chain in CHAINS:
        for name, (library, folder, suffix) in libraries.items():
            try:
                thresholds = read_thresholds(library)
            except HeaderError as error:
                raise RingError(f"{name}: {error}") from error
            netlists = {cell: Path(folder) / f"{cell}{suffix}" for cell in CHAINS[chain].cells}
            jobs.append(timed.transient_setup(chain, netlists, name, thresholds, out_dir / "netlists", cache_dir))
            keys.append((chain, name))
    begin = time.time()
    results = bench.run_cases(jobs)
    transient_wall = time.time() - begin

    rows, stages, readback, runs, problems = [], [], [], [], []
    for (chain, name), job, (result, stats) in zip(keys, jobs, results):
        crossings = timed.transient_edges(result["summary"], chain, job["edges"], job["ramp_s"])
        figures = sta[(chain, name)]
        runs.append({"chain": chain, "scenario": name, "stop_s": job["stop_s"], "edges": job["edges"],
                     "stats": dict(stats, wall_seconds=result["wall_seconds"], cached=result["cached"]),
                     "opensta_seconds": figures["seconds"]})
        for edge in timed.EDGES:
            timing = figures["timing"][edge]
            transient = crossings[edge][CHAINS[chain].output_net] - crossings[edge]["in"]
            row = dict(timed.compare_delay(timing["delay_s"], transient), chain=chain, scenario=name, edge=edge)
            rows.append(row)
            per_stage, totals = timed.stage_rows(CHAINS[chain].instances, timing["arrivals_s"], crossings[edge])
            for source, whole in (("opensta_s", timing["delay_s"]), ("transient_s", transient)):
                if abs(totals[source] - whole) > SUM_TOLERANCE_S:
                    raise RingError(f"chain {chain} at {name}, input {edge}: the stages of {source[:-2]} add up to "
                                    f"{totals[source]:.9g} s, not the chain's {whole:.9g} s")
            stages.append({"chain": chain, "scenario": name, "edge": edge, "rows": per_stage, "totals": totals,
                           "slews_s": timing["slews_s"]})
            if not row["passed"]:
                problems.append(f"chain {chain} at {name}, input {edge}: OpenSTA {row['opensta_s'] * 1e9:.4f} ns "
                                f"against the transient's {transient * 1e9:.4f} ns, {row['error']:+.2%}, bound "
                                f"{row['bound']:.0%}")
            sdf_row = dict(figures["readback"][edge], chain=chain, scenario=name, edge=edge,
                           unannotated=figures["unannotated"])
            readback.append(sdf_row)
            if not sdf_row["passed"] or figures["unannotated"]:
                problems.append(f"chain {chain} at {name}, input {edge}: SDF read back gives "
                                f"{sdf_row['annotated_s'] * 1e9:.6f} ns against {sdf_row['first_s'] * 1e9:.6f} ns"
                                + (f"; {'; '.join(figures['unannotated'])}" if figures["unannotated"] else ""))

    copied = []
    if samples:
        for (chain, name), figures in sta.items():
            target = Path(samples) / sample_name(chain, name)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(figures["sdf"], target)
            copied.append(str(target))

    stats = [run_["stats"] for run_ in runs]
    cost = dict(pool.totals(stats), wall_seconds=time.time() - started, transient_wall_seconds=transient_wall,
                opensta_seconds=sum(item["seconds"] for item in sta.values()),
                parent_cpu_seconds=time.process_time() - parent_cpu, cores=pool.cores())
    result = {"command": command, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"), "ngspice": version,
              "opensta": sta_version, "commit": commit, "kit": kit.KIT,
              "libraries": {name: str(library) for name, (library, _, _) in libraries.items()},
              "netlists": {name: str(folder) for name, (_, folder, _) in libraries.items()},
              "input_slew_s": INPUT_SLEW_NS * 1e-9, "input_delay_s": INPUT_DELAY_NS * 1e-9,
              "delays": rows, "stages": stages, "readback": readback, "runs": runs,
              "annotation": {f"{chain}/{name}": figures["annotation"] for (chain, name), figures in sta.items()},
              "samples": copied, "problems": problems, "cost": cost}
    files.write_text(out_dir / "chains.json", json.dumps(result, indent=1, default=float))
    return result


# the report

def _ns(value):
    return f"{value * 1e9:.4f}"


def write_report(result, out):
    cost = result["cost"]
    commit = f"commit {result['commit']}" if result["commit"] else "commit not known"
    chains = list(CHAINS.values())
    stages = len(chains[0].stages)
    lines = [
        "# Timed chains",
        "",
        f"Each ring is cut open at its inverter's input, which gives a chain of the same instances: inv_1, and2_1 "
        f"with B held high, and {stages} dlxtp_1 stages (D to Q) or {stages} dlclkp_2 stages (CLK to GCLK). The "
        "last stage drives one more inv_1, whose input is the chain's only load beyond the stages' own pins. "
        "OpenSTA times each chain from a structural Verilog netlist with the nominal and the shifted library, and "
        "the same chain runs as one ngspice transient on the matching netlists (the extracted cells for the nominal "
        "library, the tt_dvth_p30 netlists for the shifted one). Delays run from the input's 50% point to the "
        "output's.",
        "",
        f"The input is a straight ramp of {result['input_slew_s'] * 1e12:g} ps between 20% and 80% in both tools, "
        f"launched {result['input_delay_s'] * 1e9:g} ns after the clock's rising edge in OpenSTA. The latch chain "
        f"drives every GATE from one clock port (period {CLOCK_PERIOD_NS:g} ns, high for {CLOCK_HIGH_NS:g} ns), "
        "because with GATE tied to a constant OpenSTA leaves the latches' D to Q arcs out of its graph. OpenSTA "
        "then reports the path in pieces that end at each latch's D, and each piece must start where the one "
        "before ended, with that time given to the latch by borrowing. The clock-gate chain needs no clock, since "
        "CLK to GCLK is a combinational arc. In the transient every GATE sits on VPWR, as in the rings. The "
        "transient carries both edges, input falling first and rising after one ring period, with a 1 ps maximum "
        "step at 25 C and 1.8 V.",
        "",
        f"Made by `{result['command']}` on {result['date']}, ngspice {result['ngspice']}, OpenSTA "
        f"{result['opensta']}, {commit}, kit {result['kit']}. Four transients ({cost['parses']} library parses, "
        f"{cost['analyses']} analyses, a cached one counting none) took {cost['cpu_seconds']:.0f} s of CPU and "
        f"{cost['transient_wall_seconds']:.0f} s of wall time on {cost['cores']} workers, and the eight OpenSTA "
        f"runs {cost['opensta_seconds']:.1f} s. Generated by kavth.ring.chain_stage from build/chains/chains.json.",
        "",
        "## Chain delays",
        "",
        "The edge is the chain input's, so input rise means the output falls. OpenSTA's delay must be within the "
        "bound of the transient's, as a share of it.",
        "",
        "| chain | library | edge | OpenSTA (ns) | transient (ns) | error | bound | passed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in result["delays"]:
        lines.append(f"| {row['chain']} | {row['scenario']} | input {row['edge']} | {_ns(row['opensta_s'])} | "
                     f"{_ns(row['transient_s'])} | {row['error']:+.2%} | {row['bound']:.0%} | "
                     f"{'yes' if row['passed'] else 'no'} |")

    lines += ["", "## Per stage", "",
              "Each instance's delay from OpenSTA's arrivals at its input and output pins, against the difference "
              "of the transient's 50% crossings at the same nets. The per-stage errors are reported, not gated. "
              "Their sums equal the chain delays above.", ""]
    for chain in chains:
        items = [item for item in result["stages"] if item["chain"] == chain.name]
        heads = [f"{item['scenario']}, input {item['edge']}" for item in items]
        lines += [f"### {chain.name}", "",
                  "| instance | cell | " + " | ".join(heads) + " |",
                  "|---|---|" + "---|" * len(heads)]
        for index, instance in enumerate(chain.instances):
            cells = []
            for item in items:
                row = item["rows"][index]
                cells.append(f"{row['opensta_s'] * 1e12:.1f} / {row['transient_s'] * 1e12:.1f} ps, "
                             f"{row['error']:+.1%}")
            lines.append(f"| {instance.name} | {instance.cell.removeprefix('sky130_fd_sc_hd__')} | "
                         + " | ".join(cells) + " |")
        lines.append("")
    lines.append("Each entry is OpenSTA / transient, then the error.")

    lines += ["", "## SDF read back", "",
              "OpenSTA writes SDF for each timed chain (sta/time_chain.tcl). A second OpenSTA process reads it back "
              "into a fresh session (sta/read_sdf.tcl), which must print no warning or error and annotate every "
              "cell arc, net arc and timing check, and then times the chain again from the annotated delays. The "
              f"two delays must agree within {timed.SDF_TOLERANCE_S * 1e12:g} ps.",
              "",
              "| chain | library | edge | first (ns) | from SDF (ns) | difference (ps) | not annotated | passed |",
              "|---|---|---|---|---|---|---|---|"]
    for row in result["readback"]:
        passed = row["passed"] and not row["unannotated"]
        lines.append(f"| {row['chain']} | {row['scenario']} | input {row['edge']} | {row['first_s'] * 1e9:.6f} | "
                     f"{row['annotated_s'] * 1e9:.6f} | {row['difference_s'] * 1e12:+.4f} | "
                     f"{len(row['unannotated'])} | {'yes' if passed else 'no'} |")

    lines += ["", "## What was run and what was not", "",
              "Both chains were timed by OpenSTA at both libraries for both input edges, their SDF was written and "
              "read back, and the four transients ran as described above. OpenSTA's maximum path is used "
              "throughout. The minimum is not, because at a transparent latch the earliest arrival at Q comes "
              "from GATE opening and not from the chain's edge. OpenSTA's slews are kept in build/chains/chains.json "
              "but are not compared with the transient's. Wires carry no capacitance in either tool, as in the "
              f"rings. Only one input slew ({result['input_slew_s'] * 1e12:g} ps) and the tt corner at 25 C were "
              "run."]
    if result["samples"]:
        lines += ["", "The SDF files of this run were copied to " + ", ".join(result["samples"]) + "."]
    if result["problems"]:
        lines += ["", "## Failures of this run", ""] + [f"- {problem}" for problem in result["problems"]]
    return files.write_text(out, "\n".join(lines) + "\n")
