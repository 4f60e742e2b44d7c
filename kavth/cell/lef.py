"""Cell figures read from the kit's LEF."""

import math
import re
from pathlib import Path

_SIZE = re.compile(r"^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")


def _macro_lines(text, cell):
    lines = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        words = line.split()
        if lines is None:
            if words[:2] == ["MACRO", cell]:
                lines = []
            continue
        if words[:2] == ["END", cell]:
            return lines
        if words[:1] == ["MACRO"]:
            break
        lines.append(line)
    if lines is None:
        raise ValueError(f"{cell}: no MACRO {cell} in the LEF")
    raise ValueError(f"{cell}: MACRO {cell} has no END {cell}")


def cell_area(lef_path, cell):
    text = Path(lef_path).read_text()
    sizes = [line for line in _macro_lines(text, cell) if line.split()[:1] == ["SIZE"]]
    if not sizes:
        raise ValueError(f"{cell}: MACRO {cell} has no SIZE line")
    if len(sizes) > 1:
        raise ValueError(f"{cell}: MACRO {cell} has {len(sizes)} SIZE lines")

    match = _SIZE.match(sizes[0])
    if not match:
        raise ValueError(f"{cell}: SIZE line not of the form 'SIZE w BY h ;': {sizes[0]!r}")
    try:
        width, height = float(match[1]), float(match[2])
    except ValueError:
        raise ValueError(f"{cell}: SIZE line has a garbled number: {sizes[0]!r}") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise ValueError(f"{cell}: SIZE {width} BY {height} is not a positive size")
    return width * height


def macro_names(lef_path):
    """Every MACRO of a LEF, in file order: the kit's index of its cells."""
    names = []
    for raw in Path(lef_path).read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if words[:1] == ["MACRO"]:
            if len(words) != 2:
                raise ValueError(f"{lef_path}: MACRO line without exactly one name: {raw.strip()!r}")
            names.append(words[1])
    if not names:
        raise ValueError(f"{lef_path}: no MACRO, so it indexes no cells")
    return names
