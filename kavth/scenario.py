"""Vth scenarios by name, the netlists each one characterises, and the shift of every transistor."""

import json
import math
from pathlib import Path

from kavth import files, plan
from kavth.cell import netlist as netlist_module

PLAN = Path(__file__).resolve().parent / "plans" / "scenarios.toml"
NETLISTS = Path("build/netlists")
SHIFTS = Path("build/scenarios")

# keys of each form
FORMS = {
    "nominal": {"corner": "str", "form": "str"},
    "uniform": {"corner": "str", "form": "str", "dvn_mv": "number", "dvp_mv": "number"},
}
SCHEMA = {"scenario": {"*": "table"}}


class ScenarioError(plan.PlanError):
    pass


def _check_entry(path, name, entry):
    section = f"scenario.{name}"

    # every key any form knows, so a misspelt key is named before a missing form
    known = {key.rstrip("?") + "?": kind for form in FORMS.values() for key, kind in form.items()}
    plan.check(entry, known, path, section)
    if "form" not in entry:
        raise ScenarioError(f"{path}: [{section}] has no form")
    if entry["form"] not in FORMS:
        raise ScenarioError(f"{path}: [{section}] form must be one of {tuple(FORMS)}, not {entry['form']!r}")
    plan.check(entry, FORMS[entry["form"]], path, section)
    for key in ("dvn_mv", "dvp_mv"):
        if key in entry and not math.isfinite(entry[key]):
            raise ScenarioError(f"{path}: [{section}] {key} must be a finite number, not {entry[key]!r}")


def load_plan(path=PLAN):
    found = plan.load(path, SCHEMA)
    for name, entry in found["scenario"].items():
        _check_entry(path, name, entry)
    return found


def definition(name, path=PLAN):
    scenarios = load_plan(path)["scenario"]
    if name not in scenarios:
        raise ScenarioError(f"no scenario named {name!r} in {path} (defined: {', '.join(sorted(scenarios))})")
    return scenarios[name]


def nominal_of(name, path=PLAN):
    """The nominal scenario at the same corner, whose results a shifted search starts from."""
    scenarios = load_plan(path)["scenario"]
    corner = definition(name, path)["corner"]
    found = [other for other, entry in scenarios.items() if entry["form"] == "nominal" and entry["corner"] == corner]
    if len(found) != 1:
        raise ScenarioError(f"{path}: corner {corner} needs exactly one nominal scenario, not {found}")
    return found[0]


def netlist(name, cell, extracted_dir="build/extracted", path=PLAN):
    """The netlist a scenario characterises: the extracted cell when nominal."""
    entry = definition(name, path)
    if entry["form"] == "nominal":
        return Path(extracted_dir) / f"{cell}.spice"
    return NETLISTS / name / f"{cell}.sp"


def shifts(name, cell, extracted_dir="build/extracted", path=PLAN):
    """{instance: {"model", "polarity", "dv_mv"}} of one cell, from its extracted netlist."""
    entry = definition(name, path)
    if entry["form"] != "uniform":
        raise ScenarioError(f"scenario {name} is {entry['form']}, so it shifts no transistor")
    source = Path(extracted_dir) / f"{cell}.spice"
    if not source.is_file():
        raise ScenarioError(f"no extracted netlist for {cell} at {source}; run signoff extract first")
    found = {}
    for transistor in netlist_module.read_netlist(source).transistors:
        kind = netlist_module.polarity(transistor.model)
        found[transistor.name] = {"model": transistor.model, "polarity": kind,
                                  "dv_mv": entry["dvn_mv"] if kind == "n" else entry["dvp_mv"]}
    if not found:
        raise ScenarioError(f"{source} holds no transistor")
    return found


def write_netlists(name, cells, extracted_dir="build/extracted", out_dir=NETLISTS, shifts_dir=SHIFTS, path=PLAN):
    """build/netlists/SCENARIO/CELL.sp for every cell, and build/scenarios/SCENARIO.json.

    The JSON goes last and only when every netlist was written, and a cell whose netlist could
    not be written loses its old one, so nothing stale is left for characterisation to read.
    """
    if not cells:
        raise ScenarioError("netlists: no cells named")
    entry = definition(name, path)
    record = Path(shifts_dir) / f"{name}.json"
    record.unlink(missing_ok=True)
    found = {}
    for cell in cells:
        target = Path(out_dir) / name / f"{cell}.sp"
        try:
            found[cell] = shifts(name, cell, extracted_dir, path)
            netlist_module.write_shifted(Path(extracted_dir) / f"{cell}.spice", target,
                                         entry["dvn_mv"], entry["dvp_mv"])
        except (ScenarioError, netlist_module.NetlistError) as error:
            target.unlink(missing_ok=True)
            raise ScenarioError(f"netlists {name}: {cell}: {error}") from error
    files.write_text(record, json.dumps({"scenario": name, "form": entry["form"], "cells": found}, indent=1))
    return record
