"""Delay and slew thresholds from the header of the kit's Liberty (the header only)."""

import re
from pathlib import Path

FIELDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class HeaderError(ValueError):
    pass


def header_text(path):
    """Library text up to the first cell group, closed so that it parses alone."""
    if not Path(path).is_file():
        raise HeaderError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    found = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not found:
        raise HeaderError(f"{path}: no cell group, so no header boundary")
    return text[:found.start()] + "\n}\n"


def read_thresholds(path):
    # imported here: liberty-parser brings sympy, which worker processes never need
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(header_text(path))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{path}: header does not parse: {error}") from error

    thresholds = {}
    for field in FIELDS:
        value = library[field]
        if value is None:
            raise HeaderError(f"{path}: header has no {field}")
        try:
            thresholds[field] = float(value)
        except (TypeError, ValueError) as error:
            raise HeaderError(f"{path}: {field} is not a number: {value!r}") from error
    for edge in ("rise", "fall"):
        if not (0 < thresholds[f"slew_lower_threshold_pct_{edge}"]
                < thresholds[f"slew_upper_threshold_pct_{edge}"] < 100):
            raise HeaderError(f"{path}: slew thresholds for {edge} are out of order")
    if thresholds["slew_derate_from_library"] <= 0:
        raise HeaderError(f"{path}: slew_derate_from_library must be positive")
    return thresholds
