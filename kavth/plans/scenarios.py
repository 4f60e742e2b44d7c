"""Vth scenarios by name and form, and the netlists each one characterises."""

import math
from pathlib import Path

from kavth import plan

PLAN = Path(__file__).resolve().parent / "scenarios.toml"
NETLISTS = Path("build/netlists")

# keys of each form
FORMS = {
    "nominal": {"corner": "str", "form": "str"},
    "uniform": {"corner": "str", "form": "str", "dvn_mv": "number", "dvp_mv": "number"},
    "body_bias": {"corner": "str", "form": "str", "vnb_v": "number", "vpb_v": "number"},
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
    for key in ("dvn_mv", "dvp_mv", "vnb_v", "vpb_v"):
        if key in entry and not math.isfinite(entry[key]):
            raise ScenarioError(f"{path}: [{section}] {key} must be a finite number, not {entry[key]!r}")
    if entry["form"] == "body_bias":
        # the fit card is trained on reverse bias only
        if entry["vnb_v"] > 0 or entry["vpb_v"] < 0:
            raise ScenarioError(f"{path}: [{section}] forward-biases a body (vnb_v = {entry['vnb_v']:g} V, "
                                f"vpb_v = {entry['vpb_v']:g} V), and the fit card holds reverse bias only")
        if entry["vnb_v"] == 0 and entry["vpb_v"] == 0:
            raise ScenarioError(f"{path}: [{section}] moves neither body")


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


def body_offsets(entry):
    """{polarity: Vbs in the chapter's frame} of a body-bias scenario.

    The NMOS source sits at VGND, so its Vbs is the VNB offset. The PMOS frame is mirrored, so a
    VPB raised above VPWR (reverse bias) is a negative Vbs there too.
    """
    if entry["form"] != "body_bias":
        raise ScenarioError(f"a {entry['form']} scenario biases no body")
    return {"n": float(entry["vnb_v"]), "p": 0.0 - float(entry["vpb_v"])}
