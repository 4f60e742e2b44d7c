"""TOML plans read against a schema, so that a misspelt key or a wrong value names file, section and key."""

import tomllib
from numbers import Real
from pathlib import Path


class PlanError(ValueError):
    pass


def _kind_ok(value, kind):
    if kind == "str":
        return isinstance(value, str)
    if kind == "number":
        return isinstance(value, Real) and not isinstance(value, bool)
    if kind == "int":
        return isinstance(value, int) and not isinstance(value, bool)
    if kind == "bool":
        return isinstance(value, bool)
    if kind == "table":
        return isinstance(value, dict)
    if kind.startswith("list[") and kind.endswith("]"):
        inner = kind[5:-1]
        return isinstance(value, list) and bool(value) and all(_kind_ok(item, inner) for item in value)
    raise ValueError(f"schema kind {kind!r} is not known")


def check(data, schema, path, section=""):
    """Every key of `data` must be in `schema`, and every required key present with the right kind.

    A schema maps a key to a kind ("str", "number", "int", "bool", "table", "list[number]", ...)
    or to a nested schema. A key ending in "?" is optional, and the key "*" stands for any name
    (a table of named entries such as [flavour.nfet_01v8]).
    """
    where = section or "top level"
    if not isinstance(data, dict):
        raise PlanError(f"{path}: [{where}] must be a table")
    names = {key.rstrip("?"): key for key in schema if key != "*"}
    for key, value in data.items():
        if key in names:
            rule = schema[names[key]]
        elif "*" in schema:
            rule = schema["*"]
        else:
            raise PlanError(f"{path}: [{where}] has an unknown key {key!r} (known: {', '.join(sorted(names))})")
        inner = f"{section}.{key}" if section else key
        if isinstance(rule, dict):
            check(value, rule, path, inner)
        elif not _kind_ok(value, rule):
            raise PlanError(f"{path}: [{where}] {key} must be {rule}, not {value!r}")
    for key, original in names.items():
        if not original.endswith("?") and key not in data:
            raise PlanError(f"{path}: [{where}] has no {key}")
    return data


def load(path, schema):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: not TOML: {error}") from error
    return check(data, schema, path)
