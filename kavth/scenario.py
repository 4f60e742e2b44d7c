"""Vth scenarios by name, and the netlist each one characterises."""

from pathlib import Path

from kavth import plan

PLAN = Path(__file__).resolve().parent / "plans" / "scenarios.toml"
FORMS = ("nominal",)
SCHEMA = {"scenario": {"*": {"corner": "str", "form": "str"}}}


class ScenarioError(plan.PlanError):
    pass


def load_plan(path=PLAN):
    found = plan.load(path, SCHEMA)
    for name, entry in found["scenario"].items():
        if entry["form"] not in FORMS:
            raise ScenarioError(f"{path}: [scenario.{name}] form must be one of {FORMS}, not {entry['form']!r}")
    return found


def definition(name, path=PLAN):
    scenarios = load_plan(path)["scenario"]
    if name not in scenarios:
        raise ScenarioError(f"no scenario named {name!r} in {path} (defined: {', '.join(sorted(scenarios))})")
    return scenarios[name]


def netlist(name, cell, extracted_dir="build/extracted", path=PLAN):
    """The netlist a scenario characterises: the extracted cell when nominal."""
    entry = definition(name, path)
    if entry["form"] == "nominal":
        return Path(extracted_dir) / f"{cell}.spice"
    return Path("build/netlists") / name / f"{cell}.sp"
