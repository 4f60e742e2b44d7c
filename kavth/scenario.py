"""Each transistor's shift under a scenario, and the body-bias scenario's card dV, its direct check and the ring cells against the bridge."""

import datetime
import json
import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import pandas as pd

from kavth import files, pending
from kavth.cell import bridge, characterise
from kavth.cell import netlist as netlist_module
from kavth.cell.recipes import NS, PF
from kavth.device import card as card_module
from kavth.device import cards, extract, fit, sweep
from kavth.device.shift import PolarityError, polarity
from kavth.plans import scenarios as plans
from kavth.plans.scenarios import NETLISTS, ScenarioError
from kavth.spice import kit, pool

SHIFTS = Path("build/scenarios")
CARD = Path("models/fitcard.json")
MODEL_PREFIX = "sky130_fd_pr__"
DEFINITION = "cc"
PS_PER_S = 1e12

REFUSED = "no dV from the fit card: "
# the ring cells' comparison is one plan whatever the sweep plan, since CI and the full build run it alike
COMPARISON_PLAN = "scenario"

# the card's dV against the direct one
CHECK_SHARE, CHECK_FLOOR_MV = 0.10, 2.0


# transistors of a cell

def _size(card, key, where):
    values = [value for name, value in card.parameters if name.lower() == key]
    if len(values) != 1:
        raise ScenarioError(f"{where}: {card.name} has no single {key}=")
    try:
        value = float(values[0])
    except ValueError:
        raise ScenarioError(f"{where}: {card.name} {key}={values[0]} is not a plain number in um") from None
    if not (math.isfinite(value) and value > 0):
        raise ScenarioError(f"{where}: {card.name} {key}={values[0]} is not a positive size")
    return value


def transistors(cell, extracted_dir="build/extracted"):
    """[{name, model, polarity, l_um, w_um}] of a cell's extracted netlist, whose sizes are in um."""
    source = Path(extracted_dir) / f"{cell}.spice"
    if not source.is_file():
        raise ScenarioError(f"no extracted netlist for {cell} at {source}; run signoff extract first")
    try:
        found = netlist_module.read_netlist(source)
    except netlist_module.NetlistError as error:
        raise ScenarioError(f"{cell}: {error}") from error
    rows = []
    for card in found.transistors:
        try:
            kind = polarity(card.model)
        except PolarityError as error:
            raise ScenarioError(f"{source}: {card.name}: {error}") from None
        rows.append({"name": card.name, "model": card.model, "polarity": kind,
                     "l_um": _size(card, "l", source), "w_um": _size(card, "w", source)})
    if not rows:
        raise ScenarioError(f"{source} holds no transistor")
    return rows


def corner_of(entry):
    corners = characterise.load_plan()["corner"]
    if entry["corner"] not in corners:
        raise ScenarioError(f"{characterise.PLAN} has no corner {entry['corner']}")
    return corners[entry["corner"]]


# the fit card's dV

class CardShift:
    """dV of body bias from the fit card: its cc Vth at the transistor's model, L and W, at Vds = VDD
    and the scenario's Vbs, less the same at Vbs = 0. Only published records are read."""

    def __init__(self, path, vds_v):
        try:
            card = card_module.read_card(path)
        except card_module.CardError as error:
            raise ScenarioError(f"fit card: {error}") from error
        self.path = Path(path)
        self.run = card["run"]
        self.vds_v = vds_v
        self.records = {record["model"]: record for record in card["records"] if record["definition"] == DEFINITION}
        self.left_out = {item["model"]: item for item in card["left_out"] if item["definition"] == DEFINITION}
        self.found = {}

    def dv_mv(self, model, l_um, w_um, vbs_v):
        """The card's dV in mV; a ScenarioError gives the reason when the card has none."""
        key = (model, l_um, w_um, vbs_v)
        if key not in self.found:
            try:
                self.found[key] = ("value", self._dv_mv(*key))
            except ScenarioError as error:
                self.found[key] = ("refused", str(error))
        kind, value = self.found[key]
        if kind == "refused":
            raise ScenarioError(value)
        return value

    def _dv_mv(self, model, l_um, w_um, vbs_v):
        if not model.startswith(MODEL_PREFIX):
            raise ScenarioError(f"{model} is not a {MODEL_PREFIX} model, so the card holds no record of it")
        flavour = model[len(MODEL_PREFIX):]
        if flavour in self.left_out:
            item = self.left_out[flavour]
            raise ScenarioError(f"{self.path} leaves the {flavour} cc fit out (scope {item['scope']}, worst "
                                f"{item['missed']} error {item[item['missed'] + '_worst_mV']:.2f} mV), and a fit "
                                "left out is never used")
        if flavour not in self.records:
            raise ScenarioError(f"{self.path} holds no cc record of {flavour}")
        record = self.records[flavour]
        inside = [item for item in record["bins"]
                  if item["l_um"][0] - cards.EDGE <= l_um < item["l_um"][1] - cards.EDGE
                  and item["w_um"][0] - cards.EDGE <= w_um < item["w_um"][1] - cards.EDGE]
        if not inside:
            raise ScenarioError(f"L = {l_um:g} um, W = {w_um:g} um lies in none of the {len(record['bins'])} bins "
                                f"of the {flavour} cc record in {self.path}")
        frame = pd.DataFrame({"l_um": [l_um, l_um], "w_um": [w_um, w_um], "vds": [self.vds_v] * 2,
                              "vbs": [vbs_v, 0.0]})
        try:
            biased, zero = fit.predict(record, frame)
        except (fit.FitError, card_module.CardError) as error:
            raise ScenarioError(f"the {flavour} cc record in {self.path} gives no value: {error}") from error
        value = 1000 * (float(biased) - float(zero))
        if not math.isfinite(value):
            raise ScenarioError(f"the {flavour} cc record in {self.path} gives a dV of {value}")
        return value


def uniform_shifts(entry, rows):
    return {row["name"]: {"model": row["model"], "polarity": row["polarity"],
                          "dv_mv": entry["dvn_mv"] if row["polarity"] == "n" else entry["dvp_mv"]}
            for row in rows}


def card_shifts(entry, rows_by_cell, card):
    """({cell: {instance: shift or None}}, refusals) of a body-bias scenario. A transistor whose body
    does not move gets dV = 0 without a lookup, and one the card cannot serve gets None and a refusal."""
    offsets = plans.body_offsets(entry)
    found, refused = {}, []
    for cell, rows in rows_by_cell.items():
        found[cell] = {}
        for row in rows:
            vbs = offsets[row["polarity"]]
            item = {"model": row["model"], "polarity": row["polarity"], "l_um": row["l_um"], "w_um": row["w_um"],
                    "vbs_v": vbs}
            if vbs == 0:
                item.update(dv_mv=0.0, source="unchanged bias")
            else:
                try:
                    item.update(dv_mv=card.dv_mv(row["model"], row["l_um"], row["w_um"], vbs), source="card")
                except ScenarioError as error:
                    refused.append(f"{cell} {row['name']} ({row['model']}, L = {row['l_um']:g} um, "
                                   f"W = {row['w_um']:g} um): {error}")
                    item = None
            found[cell][row["name"]] = item
    return found, refused


def weighted_mean(pairs):
    """Mean of dV over (w_um, dv_mv) pairs, weighted by W."""
    pairs = list(pairs)
    if not pairs:
        raise ScenarioError("no transistor to take a mean over")
    for width, value in pairs:
        if not (math.isfinite(width) and width > 0 and math.isfinite(value)):
            raise ScenarioError(f"W = {width} um with dV = {value} mV cannot be weighted")
    return sum(width * value for width, value in pairs) / sum(width for width, _ in pairs)


def spread(values):
    """(least, greatest) of the values."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ScenarioError(f"no spread of {values}")
    return min(values), max(values)


def cell_summary(shifts):
    """W-weighted mean and spread of dV over each polarity of one cell."""
    found = {}
    for kind in ("n", "p"):
        chosen = [item for item in shifts.values() if item["polarity"] == kind]
        if not chosen:
            continue
        least, greatest = spread(item["dv_mv"] for item in chosen)
        found.update({f"{kind}mos": len(chosen),
                      f"dv{kind}_mean_mv": weighted_mean((item["w_um"], item["dv_mv"]) for item in chosen),
                      f"dv{kind}_least_mv": least, f"dv{kind}_greatest_mv": greatest})
    return found


# netlists

def scenario_shifts(name, cells, extracted_dir="build/extracted", path=plans.PLAN, card_path=CARD):
    """(the scenario's record for build/scenarios, {cell: {instance: shift}}); a transistor the card
    cannot serve stops it by name."""
    entry = plans.definition(name, path)
    if entry["form"] == "nominal":
        raise ScenarioError(f"scenario {name} is nominal, so it shifts no transistor")
    rows = {cell: transistors(cell, extracted_dir) for cell in cells}
    if entry["form"] == "uniform":
        found = {cell: uniform_shifts(entry, cell_rows) for cell, cell_rows in rows.items()}
        return {"scenario": name, "form": entry["form"], "cells": found}, found
    corner = corner_of(entry)
    card = CardShift(card_path, float(corner["vdd"]))
    found, refused = card_shifts(entry, rows, card)
    if refused:
        raise ScenarioError(f"{name}: the fit card gives no dV to {len(refused)} transistors, and no other value "
                            "stands in:\n  " + "\n  ".join(refused))
    record = {"scenario": name, "form": entry["form"], "corner": entry["corner"], "card": str(card_path),
              "card_run": card.run, "definition": DEFINITION, "vds_v": card.vds_v,
              "vbs_v": plans.body_offsets(entry), "cells": found,
              "summary": {cell: cell_summary(shifts) for cell, shifts in found.items()}}
    return record, found


def write_netlists(name, cells, extracted_dir="build/extracted", out_dir=NETLISTS, shifts_dir=SHIFTS, path=plans.PLAN,
                   card_path=CARD):
    """build/netlists/SCENARIO/CELL.sp for every cell, and build/scenarios/SCENARIO.json.

    The JSON goes last and only when every netlist was written, and a cell whose netlist could
    not be written loses its old one, so nothing stale is left for characterisation to read.
    """
    if not cells:
        raise ScenarioError("netlists: no cells named")
    record_path = Path(shifts_dir) / f"{name}.json"
    record_path.unlink(missing_ok=True)
    targets = {cell: Path(out_dir) / name / f"{cell}.sp" for cell in cells}
    try:
        record, found = scenario_shifts(name, cells, extracted_dir, path, card_path)
    except ScenarioError:
        for target in targets.values():
            target.unlink(missing_ok=True)
        raise
    for cell, target in targets.items():
        source = Path(extracted_dir) / f"{cell}.spice"
        try:
            if record["form"] == "uniform":
                entry = plans.definition(name, path)
                netlist_module.write_shifted(source, target, entry["dvn_mv"], entry["dvp_mv"])
            else:
                netlist_module.write_shifted(source, target,
                                             by_instance={instance: item["dv_mv"]
                                                          for instance, item in found[cell].items()})
        except netlist_module.NetlistError as error:
            target.unlink(missing_ok=True)
            raise ScenarioError(f"netlists {name}: {cell}: {error}") from error
    files.write_text(record_path, json.dumps(record, indent=1))
    return record_path


def direct_netlists(name, rows_by_cell, direct, entry, extracted_dir="build/extracted", out_dir=NETLISTS,
                    shifts_dir=SHIFTS):
    """build/netlists/SCENARIO_direct/CELL.sp, each transistor at its directly extracted dV, for the
    rings' direct runs, which must not start from the card; and build/scenarios/SCENARIO_direct.json."""
    offsets = plans.body_offsets(entry)
    folder = f"{name}_direct"
    found = {}
    for cell, rows in rows_by_cell.items():
        found[cell] = {}
        for row in rows:
            key = (row["model"], row["l_um"], row["w_um"])
            if offsets[row["polarity"]] == 0:
                value = 0.0
            elif key in direct:
                value = direct[key]
            else:
                raise ScenarioError(f"{cell} {row['name']}: no direct dV was extracted for {key}")
            found[cell][row["name"]] = {"model": row["model"], "polarity": row["polarity"], "l_um": row["l_um"],
                                        "w_um": row["w_um"], "dv_mv": value, "source": "direct extraction"}
        target = Path(out_dir) / folder / f"{cell}.sp"
        try:
            netlist_module.write_shifted(Path(extracted_dir) / f"{cell}.spice", target,
                                         by_instance={instance: item["dv_mv"] for instance, item in found[cell].items()})
        except netlist_module.NetlistError as error:
            target.unlink(missing_ok=True)
            raise ScenarioError(f"netlists {folder}: {cell}: {error}") from error
    record = {"scenario": name, "form": entry["form"], "source": "direct extraction", "cells": found,
              "summary": {cell: cell_summary(shifts) for cell, shifts in found.items()}}
    return files.write_text(Path(shifts_dir) / f"{folder}.json", json.dumps(record, indent=1))


# the direct dV

def biased_devices(entry, rows_by_cell):
    """[((model, l_um, w_um), Vbs, instances)] of every distinct transistor whose body moves, sorted."""
    offsets = plans.body_offsets(entry)
    found = {}
    for rows in rows_by_cell.values():
        for row in rows:
            vbs = offsets[row["polarity"]]
            if vbs != 0:
                key = (row["model"], row["l_um"], row["w_um"])
                found.setdefault(key, [vbs, 0])[1] += 1
    return [(key, vbs, count) for key, (vbs, count) in sorted(found.items())]


def direct_dv(devices, vds_v, corner, cache_dir="build/cache", executor=None):
    """({(model, l_um, w_um): direct cc dV in mV}, job stats): one DC sweep of a shared gate a polarity,
    every device at its Vbs and at 0, as the device sweeps take them."""
    plan = sweep.load_plan()
    settings = plan["sweep"]
    if (settings["process"], float(settings["temp"])) != (corner["process"], float(corner["temp"])):
        raise ScenarioError(f"the sweep plan runs {settings['process']} at {settings['temp']} C, and the scenario's "
                            f"corner is {corner['process']} at {corner['temp']} C")
    groups = {}
    for (model, l_um, w_um), vbs, _ in devices:
        groups.setdefault(polarity(model), []).append((model, l_um, w_um, vbs))
    jobs, order = [], []
    for kind in sorted(groups):
        chosen = groups[kind]
        points = []
        for model, l_um, w_um, vbs in chosen:
            points += [{"model": model, "l_um": l_um, "w_um": w_um, "vds": vds_v, "vbs": bias} for bias in (vbs, 0.0)]
        jobs.append((sweep.sweep_job, (chosen[0][0], points, plan, str(Path(cache_dir).resolve()), str(Path.cwd()))))
        order.append(chosen)
    found, stats = {}, []
    for chosen, (curves, job) in zip(order, pool.run_jobs(jobs, executor=executor)):
        stats.append(job)
        for index, (model, l_um, w_um, _) in enumerate(chosen):
            try:
                biased, zero = (extract.vth_cc(curves["vgs"], curves["id"][2 * index + offset], w_um, l_um)
                                for offset in (0, 1))
            except extract.ExtractError as error:
                raise ScenarioError(f"direct cc of {model} at L = {l_um:g} um, W = {w_um:g} um: {error}") from error
            found[(model, l_um, w_um)] = 1000 * (biased - zero)
    return found, stats


def check_dv(card_mv, direct_mv):
    """The card's dV within 10% of the direct dV or 2 mV, whichever is larger."""
    for value in (card_mv, direct_mv):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ScenarioError(f"a dV to check is not a finite number: card {card_mv!r}, direct {direct_mv!r}")
    error = card_mv - direct_mv
    bound = max(CHECK_SHARE * abs(direct_mv), CHECK_FLOOR_MV)
    return {"card_mv": card_mv, "direct_mv": direct_mv, "error_mv": error, "bound_mv": bound,
            "margin_mv": bound - abs(error), "passed": bool(abs(error) <= bound)}


# ring cells against the bridge

def change_row(predicted_ps, direct_ps):
    """The bridge's change gate: the predicted change within 5% of the direct change or 0.5 ps."""
    for value in (predicted_ps, direct_ps):
        if not math.isfinite(value):
            raise ScenarioError(f"a change to compare is not finite: predicted {predicted_ps}, direct {direct_ps}")
    error = predicted_ps - direct_ps
    bound = max(bridge.CHANGE_SHARE * abs(direct_ps), bridge.CHANGE_FLOOR_PS)
    return {"predicted_ps": predicted_ps, "direct_ps": direct_ps, "error_ps": error, "bound_ps": bound,
            "margin_ps": bound - abs(error), "passed": bool(abs(error) <= bound)}


def compare_cell(cell, shifts, summary, extracted_dir="build/extracted", char_dir="build/char",
                 bridge_dir=bridge.OUT, cache_dir="build/cache", workers=None, executor=None):
    """Rows of one ring cell: the bridge at the cell's W-weighted mean dVn (dVp = 0) against a run of
    the bridge's own circuit with every gate source at its instance's dV, at the report point and
    the two gate points of every arc."""
    try:
        entry = bridge.load_entry(cell, bridge_dir)
        [record] = bridge.records([cell], char_dir, bridge.NOMINAL).values()
    except bridge.BridgeError as error:
        raise ScenarioError(f"{cell}: {error}; run kavth characterise and kavth bridge first") from error
    source, written = Path(entry["source_netlist"]), Path(entry["netlist"])
    extracted = Path(extracted_dir) / f"{cell}.spice"
    if source.resolve() != extracted.resolve() or entry["nominal_record_sha256"] != record["netlist_sha256"]:
        raise ScenarioError(f"{cell}: the bridge was made from {source}, not from the nominal record of {extracted}")
    try:
        shifted = bridge.shifted_arcs(entry, record)
    except bridge.BridgeError as error:
        raise ScenarioError(f"{cell}: {error}") from error
    by_instance = {instance: item["dv_mv"] for instance, item in shifts.items()}
    try:
        commands = {"zero": bridge.source_commands(source, written, 0.0, 0.0),
                    "own": bridge.source_commands(source, written, by_instance=by_instance)}
    except (bridge.BridgeError, netlist_module.NetlistError) as error:
        raise ScenarioError(f"{cell}: {error}") from error
    setup = characterise.setup_for(cell, "bridge", written, cache_dir, plans.definition(bridge.NOMINAL)["corner"])
    arcs = {(arc.related_pin, arc.pin, arc.timing_type): arc for arc in characterise.ARCS[cell]}

    plan = []
    for bridged in entry["arcs"]:
        key = (bridged["related_pin"], bridged["pin"], bridged["timing_type"])
        gates = list(dict.fromkeys((item["slew"], item["load"]) for item in bridged["direct"]))
        if key not in arcs or len(gates) != len(bridge.GATE_POINTS):
            raise ScenarioError(f"{cell} {key[0]}->{key[1]}: the bridge entry holds no arc of "
                                f"kavth.cell.characterise with {len(bridge.GATE_POINTS)} gate points")
        points = [("report", *bridged["report_point"])]
        points += [(f"gate {number}", slew, load) for number, (slew, load) in enumerate(gates, start=1)]
        plan.append((key, bridged, points))
    jobs = [(bridge.knot_job, (setup, commands[state], asdict(arcs[key]),
                               [(slew * NS, load * PF) for _, slew, load in points], tuple(bridged["tables"])))
            for key, bridged, points in plan for state in ("zero", "own")]
    with pool.Workers(workers=workers, executor=executor) as running:
        results = running.run(jobs)

    mean = summary["dvn_mean_mv"]
    rows = []
    for number, (key, bridged, points) in enumerate(plan):
        (zero, _), (own, _) = results[2 * number], results[2 * number + 1]
        for (label, slew, load), base, moved in zip(points, zero, own):
            for name in bridge.delays_of(tuple(bridged["tables"])):
                try:
                    predicted = shifted[key].change(name, slew, load, mean, 0.0) * bridge.PS_PER_NS
                except bridge.BridgeError as error:
                    raise ScenarioError(f"{cell}: {error}") from error
                rows.append({"cell": cell, "arc": f"{key[0]}->{key[1]}", "table": name, "point": label,
                             "slew_ns": slew, "load_pf": load, "dvn_mean_mv": mean,
                             "dvn_least_mv": summary["dvn_least_mv"], "dvn_greatest_mv": summary["dvn_greatest_mv"],
                             **change_row(predicted, (moved[name] - base[name]) * PS_PER_S)})
    return rows, [stats for _, stats in results]


def compare_cells(cells, found, summary, extracted_dir="build/extracted", char_dir="build/char",
                  bridge_dir=bridge.OUT, cache_dir="build/cache"):
    """compare_cell of every ring cell side by side, each on its own share of the workers."""
    cores = pool.cores()
    shares = characterise.worker_shares(cells, cores)
    with ThreadPoolExecutor(max_workers=min(len(cells), cores)) as threads:
        futures = [threads.submit(compare_cell, cell, found[cell], summary[cell], extracted_dir, char_dir,
                                  bridge_dir, cache_dir, shares[cell]) for cell in cells]
        results = [future.result() for future in futures]
    return [row for rows, _ in results for row in rows], [stats for _, jobs in results for stats in jobs]


def comparison_misses(name, comparison):
    """{SCENARIO/CELL/ARC/TABLE: (points that miss, points compared)} of the tables with a miss."""
    found = {}
    for row in comparison:
        item = f"{name}/{row['cell']}/{row['arc']}/{row['table']}"
        missed, total = found.get(item, (0, 0))
        found[item] = (missed + (not row["passed"]), total + 1)
    return {item: pair for item, pair in found.items() if pair[0]}


def compare_listed(name, comparison, pending_path=pending.PENDING):
    """The tables whose W-weighted mean dVn misses the change gate must be exactly the arc rows of
    signoff/pending for this scenario, measured on COMPARISON_PLAN, with the same counts."""
    rows = [row for row in pending.read(pending_path) if row.key.startswith(f"arc:{name}/")]
    pending.compare_misses(rows, "arc", COMPARISON_PLAN, comparison_misses(name, comparison))


# the stage

def commit():
    """The checked-out commit, marked when the tree has changes; None outside a git tree."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def run(name, cells, ring_cells, extracted_dir="build/extracted", char_dir="build/char", bridge_dir=bridge.OUT,
        out_dir=NETLISTS, shifts_dir=SHIFTS, path=plans.PLAN, card_path=CARD, cache_dir="build/cache",
        report=None, command="", version="", pending_path=pending.PENDING):
    """The body-bias scenario: the card's dV of every transistor, its direct check, the per-instance
    netlists and the ring cells against the bridge. Misses come back in `problems` once the report
    is written, so the report can show them."""
    started, parent_cpu = time.time(), time.process_time()
    entry = plans.definition(name, path)
    if entry["form"] != "body_bias":
        raise ScenarioError(f"scenario {name} is {entry['form']}, and the scenario stage takes a body-bias "
                            "scenario, whose dV comes from the fit card")
    if not set(ring_cells) <= set(cells):
        raise ScenarioError(f"ring cells {sorted(set(ring_cells) - set(cells))} are not among the scenario's cells")
    corner = corner_of(entry)
    card = CardShift(card_path, float(corner["vdd"]))
    rows = {cell: transistors(cell, extracted_dir) for cell in cells}
    devices = biased_devices(entry, rows)
    if not devices:
        raise ScenarioError(f"{name}: no transistor of {', '.join(cells)} has its body moved")

    direct, jobs = direct_dv(devices, float(corner["vdd"]), corner, cache_dir)
    direct_netlists(name, rows, direct, entry, extracted_dir, out_dir, shifts_dir)
    found, refused = card_shifts(entry, rows, card)
    checks, problems, not_run = [], [], []
    for (model, l_um, w_um), vbs, count in devices:
        row = {"model": model, "l_um": l_um, "w_um": w_um, "vbs_v": vbs, "instances": count}
        try:
            row.update(check_dv(card.dv_mv(model, l_um, w_um, vbs), direct[(model, l_um, w_um)]), refused=None)
        except ScenarioError as error:
            row.update(card_mv=None, direct_mv=direct[(model, l_um, w_um)], refused=str(error), passed=False)
        checks.append(row)
    problems += [f"{REFUSED}{reason}" for reason in refused]
    problems += [f"direct dV check missed: {row['model']} at L = {row['l_um']:g} um, W = {row['w_um']:g} um: card "
                 f"{row['card_mv']:+.2f} mV against direct {row['direct_mv']:+.2f} mV (bound {row['bound_mv']:.2f} mV)"
                 for row in checks if row["refused"] is None and not row["passed"]]

    comparison = []
    summary = {}
    if refused:
        for cell in cells:
            (Path(out_dir) / name / f"{cell}.sp").unlink(missing_ok=True)
        (Path(shifts_dir) / f"{name}.json").unlink(missing_ok=True)
        not_run.append(f"The fit card gives no dV to {len(refused)} transistors, so no per-instance netlist or "
                       "shift record was written and the ring cells were not compared with the bridge.")
    else:
        write_netlists(name, cells, extracted_dir, out_dir, shifts_dir, path, card_path)
        summary = {cell: cell_summary(found[cell]) for cell in cells}
        comparison, more = compare_cells(ring_cells, found, summary, extracted_dir, char_dir, bridge_dir, cache_dir)
        jobs += more
        missed = [f"ring cell comparison missed: {row['cell']} {row['arc']} {row['table']} at the {row['point']} "
                  f"point ({row['slew_ns']:.4g} ns, {row['load_pf']:.4g} pF): predicted {row['predicted_ps']:+.3f} ps "
                  f"against direct {row['direct_ps']:+.3f} ps (bound {row['bound_ps']:.3f} ps)"
                  for row in comparison if not row["passed"]]
        try:
            compare_listed(name, comparison, pending_path)
        except pending.PendingError as error:
            problems += missed + [f"the ring cells' misses do not match {pending_path}: {line}"
                                  for line in str(error).splitlines()]

    cost = dict(pool.totals(jobs), wall_seconds=time.time() - started,
                parent_cpu_seconds=time.process_time() - parent_cpu, cores=pool.cores())
    result = {"scenario": name, "command": command, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
              "ngspice": version, "commit": commit(), "kit": kit.KIT, "corner": entry["corner"],
              "vds_v": float(corner["vdd"]), "vbs_v": plans.body_offsets(entry), "temp": corner["temp"],
              "card": str(card_path), "card_run": card.run, "cells": list(cells), "ring_cells": list(ring_cells),
              "checks": checks, "refused": refused, "summary": summary, "comparison": comparison,
              "not_run": not_run, "problems": problems, "cost": cost}
    files.write_text(Path(shifts_dir) / f"{name}_run.json", json.dumps(result, indent=1))
    result["report"] = write_report(result, report or Path(shifts_dir) / f"{name}.md")
    result["jobs"] = jobs
    return result


# the report

def _short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def write_report(result, out):
    name = result["scenario"]
    vbs, vds = result["vbs_v"], result["vds_v"]
    cost = result["cost"]
    card_run = result["card_run"]
    commit_text = f"commit {result['commit']}" if result["commit"] else "commit not known"
    lines = [
        f"# Body-bias scenario {name}",
        "",
        f"Under {name} the NMOS body (VNB) sits {-vbs['n']:g} V below VGND and the PMOS body (VPB) "
        + (f"{-vbs['p']:g} V above VPWR" if vbs["p"] else "stays at VPWR") + ". We give every transistor whose "
        f"body moves the dV of the fit card, which is the card's cc threshold at the transistor's own model, L and W "
        f"at Vds = {vds:g} V and the scenario's Vbs less the same at Vbs = 0 (Vbs is body minus source, in the "
        "chapter's frame), and every transistor whose body stays put gets dV = 0 without a lookup. The card's dV is "
        "held to a direct ngspice extraction, and the bridge read at each ring cell's W-weighted mean dVn is held to "
        "a direct run of the cell with every instance at its own dV.",
        "",
        f"Made by `{result['command']}` on {result['date']}, ngspice {result['ngspice']}, {commit_text}, kit "
        f"{result['kit']}, {result['corner']}, {result['temp']:g} C, {cost['cores']} cores, from the fit card "
        f"{result['card']} (plan {card_run.get('plan')}, {card_run.get('date')}): {cost['parses']} library parses, "
        f"{cost['analyses']} analyses (a cached one counts none), {cost['wall_seconds']:.0f} s. Generated by "
        "kavth.scenario from build/scenarios.",
        "",
        "## Direct dV check",
        "",
        f"Every distinct transistor (model, L and W) of the {len(result['cells'])} cells whose body moves is swept "
        f"in one circuit at Vds = {vds:g} V, with the body at the scenario's Vbs and at 0 V, and its cc threshold "
        "(0.1 uA x W/L) is taken as in the device sweeps. The card's dV must lie within "
        f"{CHECK_SHARE * 100:g}% of the direct dV or {CHECK_FLOOR_MV:g} mV, whichever is larger. A margin is the "
        "bound less the miss, so a negative margin is a miss.",
        "",
        "| device | L (um) | W (um) | instances | card dV (mV) | direct dV (mV) | bound (mV) | margin (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in result["checks"]:
        model = row["model"].removeprefix(MODEL_PREFIX)
        if row["refused"] is None:
            figures = (f"{row['card_mv']:+.2f} | {row['direct_mv']:+.2f} | {row['bound_mv']:.2f} | "
                       f"{row['margin_mv']:+.2f}")
        else:
            figures = f"none (refused) | {row['direct_mv']:+.2f} | | "
        lines.append(f"| {model} | {row['l_um']:g} | {row['w_um']:g} | {row['instances']} | {figures} |")
    refused_devices = [row for row in result["checks"] if row["refused"] is not None]
    if refused_devices:
        lines += ["", "The card refused these devices, and no other value stands in:", ""]
        lines += [f"- {row['model'].removeprefix(MODEL_PREFIX)} at L = {row['l_um']:g} um, W = {row['w_um']:g} um: "
                  f"{row['refused']}" for row in refused_devices]

    if result["summary"]:
        lines += [
            "",
            "## Shift of each cell",
            "",
            "| cell | NMOS | mean dVn (mV) | least dVn (mV) | greatest dVn (mV) | PMOS | mean dVp (mV) |",
            "|---|---|---|---|---|---|---|",
        ]
        for cell, item in result["summary"].items():
            lines.append(f"| {_short(cell)} | {item.get('nmos', 0)} | {item['dvn_mean_mv']:+.2f} | "
                         f"{item['dvn_least_mv']:+.2f} | {item['dvn_greatest_mv']:+.2f} | {item.get('pmos', 0)} | "
                         f"{item['dvp_mean_mv']:+.2f} |")
        lines += ["", "Means are weighted by W. The dV of every transistor by instance name is in "
                  f"build/scenarios/{name}.json, and its per-instance netlists are in build/netlists/{name}."]

    if result["comparison"]:
        rows = result["comparison"]
        least = min(rows, key=lambda row: row["margin_ps"])
        lines += [
            "",
            "## Ring cells against the bridge",
            "",
            "The bridge is read along its NMOS axis at the cell's W-weighted mean dVn with dVp = 0. The direct run "
            "is the bridge's own circuit with every gate source set to its instance's own dV from the card (every "
            "PMOS at 0 mV), at the bridge's report point and its two gate points off the grid. The change from the "
            f"same circuit at 0 mV must agree within {bridge.CHANGE_SHARE * 100:g}% of the direct change or "
            f"{bridge.CHANGE_FLOOR_PS:g} ps, whichever is larger, which is the bridge's own change gate. The spread "
            "is the least and greatest dV over the cell's NMOS, which the mean stands for. "
            f"{sum(not row['passed'] for row in rows)} of {len(rows)} figures miss, and the least margin is "
            f"{least['margin_ps']:+.3f} ps ({_short(least['cell'])} {least['arc']} {least['table']}, "
            f"{least['point']} point). Each table with a miss stands on signoff/pending as an arc row with its "
            "count, and the stage fails when the rows and the misses differ. One mean cannot stand for NMOS that "
            "carry different dV, because each edge is set by its own transistors.",
            "",
            "| cell | arc | edge | point | slew (ns) | load (pF) | predicted (ps) | direct (ps) | bound (ps) | "
            "margin (ps) | mean dVn (mV) | dVn spread (mV) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            lines.append(f"| {_short(row['cell'])} | {row['arc']} | {row['table']} | {row['point']} | "
                         f"{row['slew_ns']:.4g} | {row['load_pf']:.4g} | {row['predicted_ps']:+.3f} | "
                         f"{row['direct_ps']:+.3f} | {row['bound_ps']:.3f} | {row['margin_ps']:+.3f} | "
                         f"{row['dvn_mean_mv']:+.2f} | {row['dvn_least_mv']:+.2f} to {row['dvn_greatest_mv']:+.2f} |")

    lines += ["", "## What was run and what was not", "",
              f"The direct extraction ran for {len(result['checks'])} devices."]
    if result["comparison"]:
        lines[-1] += (f" The ring cells {', '.join(_short(cell) for cell in result['ring_cells'])} were compared "
                      "with the bridge on their delay tables, and their slew tables were not compared.")
    lines.append("")
    lines += [f"- {line}" for line in result["not_run"]]
    lines += ["- The cells were not run with the body really biased (VNB moved, no gate sources), which would also "
              "move junction capacitance. The rings are, in the body-bias study of reports/rings.md."]

    others = [problem for problem in result["problems"] if not problem.startswith(REFUSED)]
    if result["refused"] or others:
        lines += ["", "## Failures of this run", ""]
    if result["refused"]:
        by_cell = {}
        for line in result["refused"]:
            cell, instance = line.split(" ")[:2]
            by_cell.setdefault(cell, []).append(instance)
        lines += [f"The card gives no dV to {len(result['refused'])} transistors, for the reasons above:", ""]
        lines += [f"- {_short(cell)}: {', '.join(instances)}" for cell, instances in by_cell.items()]
        if others:
            lines.append("")
    lines += [f"- {problem}" for problem in others[:40]]
    if len(others) > 40:
        lines.append(f"- and {len(others) - 40} more, in build/scenarios/{name}_run.json")
    return files.write_text(out, "\n".join(lines) + "\n")
