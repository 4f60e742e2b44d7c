"""The shift of every transistor under a scenario, and the shifted netlists it gives."""

import json
from pathlib import Path

from kavth import files
from kavth.cell import netlist as netlist_module
from kavth.device.shift import PolarityError, polarity
from kavth.plans.scenarios import NETLISTS, PLAN, ScenarioError, definition

SHIFTS = Path("build/scenarios")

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
        try:
            kind = polarity(transistor.model)
        except PolarityError as error:
            raise ScenarioError(f"{source}: {transistor.name}: {error}") from None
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
