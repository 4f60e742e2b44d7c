"""Index points of the kit's own tables for a cell (indices only, never values)."""

import math
import re
from functools import lru_cache

from kavth.spice import kit


@lru_cache(maxsize=None)
def _cell_group(cell, corner):
    # imported here: liberty-parser brings sympy, which worker processes never need
    from liberty.parser import parse_liberty

    text = kit.liberty(corner).read_text(errors="replace")
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE)
    if not start:
        raise KeyError(f"kit Liberty {corner} has no cell {cell}")
    depth = 0
    for position in range(text.index("{", start.end()), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return parse_liberty("library (x) {\n" + text[start.start():position + 1] + "\n}\n")
    raise KeyError(f"cell {cell} is not closed in the kit Liberty")


def _floats(table, name):
    if not table.get_attributes(name):
        return None
    values = [float(value) for value in table.get_array(name).ravel()]
    if not values or not all(math.isfinite(value) for value in values) or any(
            b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"kit {name} is not a list of finite, rising values: {values}")
    return values


def index(cell, pin, related_pin, timing_type, table, corner="tt_025C_1v80"):
    """index_1 and index_2 (or None) of one kit table."""
    library = _cell_group(cell, corner)
    for group in library.get_groups("cell")[0].get_groups("pin"):
        if str(group.args[0]).strip('"') != pin:
            continue
        for timing in group.get_groups("timing"):
            if (str(timing["related_pin"]).strip('"') == related_pin
                    and str(timing["timing_type"]).strip('"') == timing_type):
                found = timing.get_groups(table)
                if found:
                    return _floats(found[0], "index_1"), _floats(found[0], "index_2")
    raise KeyError(f"kit has no {table} for {cell} {related_pin}->{pin} {timing_type}")
