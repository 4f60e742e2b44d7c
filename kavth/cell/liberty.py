"""Liberty libraries from kavth's characterisation records."""

import math
import re
from decimal import Decimal
from numbers import Real
from pathlib import Path

from liberty.parser import parse_liberty

from kavth import files

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")

DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
    "rising_edge", "falling_edge", "preset", "clear",
}
CONSTRAINT_TYPES = {
    f"{check}_{edge}"
    for check in ("setup", "hold", "recovery", "removal", "skew", "non_seq_setup", "non_seq_hold")
    for edge in ("rising", "falling")
}
PULSE_TYPES = {"min_pulse_width", "minimum_period"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}

MAX_TRANSITION = 1.5
POWER_DOWN = "(!VPWR + VGND)"

# name, pg_type, bias pin, on the device layer
PG_PINS = (
    ("VPWR", "primary_power", "VPB", False),
    ("VGND", "primary_ground", "VNB", False),
    ("VPB", "nwell", None, True),
    ("VNB", "pwell", None, True),
)

# variables of each template kind
TEMPLATES = {
    "delay_template": ("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
    "constraint_template": ("lu_table_template", "related_pin_transition", "constrained_pin_transition"),
    "pulse_template": ("lu_table_template", "related_pin_transition"),
    "energy_template": ("power_lut_template", "input_transition_time", "total_output_net_capacitance"),
}


def number(value):
    """About six significant digits, positional unless very large or small."""
    if value == 0:
        return "0"
    text = f"{value:.6g}"
    if "e" in text and 1e-9 <= abs(value) < 1e9:
        text = format(Decimal(text), "f")
    return text


def quoted(text):
    return f'"{text}"'


def joined(values):
    return quoted(", ".join(number(v) for v in values))


class _Record:
    """Field checks on one cell's record; every failure names cell, pin and field."""

    def __init__(self, cell):
        self.cell = cell

    def fail(self, pin, field, problem):
        where = f"pin {pin}" if pin else "cell"
        raise ValueError(f"{self.cell}: {where}: {field}: {problem}")

    def field(self, source, key, pin, label=None):
        if not isinstance(source, dict) or key not in source or source[key] is None:
            self.fail(pin, label or key, "missing")
        return source[key]

    def real(self, value, pin, field):
        if isinstance(value, bool) or not isinstance(value, Real):
            self.fail(pin, field, f"not a number: {value!r}")
        if not math.isfinite(value):
            self.fail(pin, field, f"not finite: {value!r}")
        return float(value)

    def index(self, source, key, pin, label):
        values = self.field(source, key, pin, f"{label} {key}")
        if not isinstance(values, list) or not values:
            self.fail(pin, f"{label} {key}", "not a non-empty list")
        values = [self.real(v, pin, f"{label} {key}") for v in values]
        if any(b <= a for a, b in zip(values, values[1:])):
            self.fail(pin, f"{label} {key}", f"not strictly increasing: {values}")
        return values

    def table(self, values, index_1, index_2, pin, field):
        if index_2 is None:
            if not isinstance(values, list) or len(values) != len(index_1):
                self.fail(pin, field, f"expected {len(index_1)} values for index_1")
            return [[self.real(v, pin, field) for v in values]]
        if not isinstance(values, list) or len(values) != len(index_1):
            self.fail(pin, field, f"expected {len(index_1)} rows for index_1")
        rows = []
        for row in values:
            if not isinstance(row, list) or len(row) != len(index_2):
                self.fail(pin, field, f"expected rows of {len(index_2)} values for index_2")
            rows.append([self.real(v, pin, field) for v in row])
        return rows


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0
        self.templates = {}

    def attribute(self, name, value):
        self.lines.append(f"{'  ' * self.depth}{name} : {value};")

    def complex(self, name, *values):
        self.lines.append(f"{'  ' * self.depth}{name} ({', '.join(values)});")

    def open(self, name, *args):
        self.lines.append(f"{'  ' * self.depth}{name} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append(f"{'  ' * self.depth}}}")

    def template(self, kind, index_1, index_2):
        size = f"{len(index_1)}x{len(index_2)}" if index_2 is not None else f"{len(index_1)}"
        name = f"{kind}_{size}"
        self.templates[name] = (kind, len(index_1), None if index_2 is None else len(index_2))
        return name

    def table(self, name, kind, index_1, index_2, rows):
        self.open(name, quoted(self.template(kind, index_1, index_2)))
        self.complex("index_1", joined(index_1))
        if index_2 is not None:
            self.complex("index_2", joined(index_2))
        if len(rows) == 1 and index_2 is None:
            self.complex("values", joined(rows[0]))
        else:
            pad = "  " * self.depth + " " * len("values (")
            text = f", \\\n{pad}".join(joined(row) for row in rows)
            self.lines.append(f"{'  ' * self.depth}values ({text});")
        self.close()


def _header(out, name, corner, thresholds, sources):
    for source in sources:
        if "*/" in str(source):
            raise ValueError(f"source name {source!r} would end the header comment")
    out.lines.append("/* Generated by kavth.cell.liberty from kavth's own ngspice characterisation.")
    if sources:
        out.lines.append("   Characterisation files:")
        out.lines.extend(f"     {source}" for source in sources)
    out.lines.append("*/")

    for key in ("name", "process", "vdd", "temp"):
        if key not in corner or corner[key] is None:
            raise ValueError(f"{name}: corner: {key}: missing")
    process, vdd, temp = (float(corner[key]) for key in ("process", "vdd", "temp"))
    if not all(math.isfinite(v) for v in (process, vdd, temp)):
        raise ValueError(f"{name}: corner {corner['name']}: not finite: {corner}")
    for key in THRESHOLDS:
        value = thresholds.get(key)
        if value is None or isinstance(value, bool) or not math.isfinite(float(value)):
            raise ValueError(f"{name}: thresholds: {key}: missing or not finite: {value!r}")

    out.open("library", quoted(name))
    out.attribute("technology", quoted("cmos"))
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", quoted("1ns"))
    out.attribute("voltage_unit", quoted("1V"))
    out.attribute("current_unit", quoted("1mA"))
    out.attribute("leakage_power_unit", quoted("1nW"))
    out.attribute("pulling_resistance_unit", quoted("1kohm"))
    out.complex("capacitive_load_unit", "1", "pf")

    out.lines.append("")
    out.attribute("nom_process", number(process))
    out.attribute("nom_voltage", number(vdd))
    out.attribute("nom_temperature", number(temp))
    out.open("operating_conditions", quoted(corner["name"]))
    out.attribute("process", number(process))
    out.attribute("voltage", number(vdd))
    out.attribute("temperature", number(temp))
    out.close()
    out.attribute("default_operating_conditions", quoted(corner["name"]))

    out.lines.append("")
    for pin, volts in (("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)):
        out.complex("voltage_map", quoted(pin), number(volts))

    out.lines.append("")
    for key in THRESHOLDS:
        out.attribute(key, number(float(thresholds[key])))


def _templates(out):
    """{name: text} of every template the written cells use."""
    found = {}
    for name in sorted(out.templates):
        kind, rows, columns = out.templates[name]
        group, *variables = TEMPLATES[kind]
        if columns is None:
            variables = variables[:1]
        lines = [f"  {group} ({quoted(name)}) {{"]
        for i, variable in enumerate(variables, 1):
            lines.append(f"    variable_{i} : {variable};")
        for i, size in enumerate((rows, columns)[:len(variables)], 1):
            lines.append(f"    index_{i} ({joined(range(1, size + 1))});")
        lines.append("  }")
        found[name] = "\n".join(lines)
    return found


# cells carried from a committed library

GROUP = re.compile(r'^  (cell|lu_table_template|power_lut_template) \("([^"]+)"\) \{$', re.MULTILINE)
NAMED_TEMPLATE = re.compile(r'^\s*\w+ \("([^"]+)"\) \{$', re.MULTILINE)


def library_groups(path):
    """Cell groups and templates of a library this writer made, as text: ({cell: text}, {template: text}).

    The groups are found by the writer's own layout (two spaces, one group a line), so a library
    written by anything else fails here rather than being misread.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no committed library to carry cells from")
    text = path.read_text()
    cells, templates = {}, {}
    for found in GROUP.finditer(text):
        end = text.find("\n  }\n", found.end())
        if end < 0:
            raise ValueError(f"{path}: {found.group(1)} {found.group(2)} is not closed")
        body = text[found.start():end + len("\n  }")]
        if body.count("{") != body.count("}"):
            raise ValueError(f"{path}: {found.group(1)} {found.group(2)} has unbalanced braces")
        (cells if found.group(1) == "cell" else templates)[found.group(2)] = body
    return cells, templates


def carry(path, names):
    """The named cells' groups from a committed library, and the templates they name."""
    cells, templates = library_groups(path)
    missing = [name for name in names if name not in cells]
    if missing:
        raise ValueError(f"{path}: no cell {', '.join(missing)} to carry")
    chosen = {name: cells[name] for name in names}
    needed = {}
    for name, text in chosen.items():
        for template in NAMED_TEMPLATE.findall(text):
            if template in templates:
                needed[template] = templates[template]
            elif "_template_" in template:
                raise ValueError(f"{path}: cell {name} names template {template}, which the library lacks")
    return chosen, needed


def _timing(out, check, arc, pins, outputs):
    pin = arc["pin"]
    related = check.field(arc, "related_pin", pin, "timing related_pin")
    kind = check.field(arc, "timing_type", pin, "timing timing_type")
    label = f"timing {kind} from {related}"
    if related not in pins:
        check.fail(pin, label, f"related_pin {related} is not a pin of the cell")

    if kind in DELAY_TYPES:
        names, template = DELAY_TABLES, "delay_template"
        index_2 = check.index(arc, "index_2", pin, label)
    elif kind in CONSTRAINT_TYPES:
        names, template = CONSTRAINT_TABLES, "constraint_template"
        index_2 = check.index(arc, "index_2", pin, label)
    elif kind in PULSE_TYPES:
        names, template = CONSTRAINT_TABLES, "pulse_template"
        if "index_2" in arc:
            check.fail(pin, f"{label} index_2", "a pulse width table has one index")
        index_2 = None
    else:
        check.fail(pin, label, f"unknown timing_type {kind!r}")
    index_1 = check.index(arc, "index_1", pin, label)

    unexpected = [key for key in DELAY_TABLES + CONSTRAINT_TABLES if key in arc and key not in names]
    if unexpected:
        check.fail(pin, label, f"tables {unexpected} do not belong to a {kind} arc")
    tables = [(key, check.table(arc[key], index_1, index_2, pin, f"{label} {key}"))
              for key in names if key in arc]
    if not tables:
        check.fail(pin, label, f"none of the tables {', '.join(names)}")

    sense = arc.get("timing_sense")
    if kind in DELAY_TYPES and sense is None:
        check.fail(pin, f"{label} timing_sense", "missing")
    if sense is not None and sense not in SENSES:
        check.fail(pin, f"{label} timing_sense", f"unknown sense {sense!r}")
    output = arc.get("related_output_pin")
    if kind == "min_pulse_width" and output is None:
        check.fail(pin, f"{label} related_output_pin", "missing")
    if output is not None and output not in outputs:
        check.fail(pin, f"{label} related_output_pin", f"{output} is not an output of the cell")

    out.open("timing")
    out.attribute("related_pin", quoted(related))
    if output is not None:
        out.attribute("related_output_pin", quoted(output))
    out.attribute("timing_type", kind)
    if sense is not None:
        out.attribute("timing_sense", sense)
    for key, rows in tables:
        out.table(key, template, index_1, index_2, rows)
    out.close()


def _internal_power(out, check, record, pins):
    pin = record["pin"]
    related = record.get("related_pin")
    label = "internal_power" + (f" from {related}" if related else "")
    if related is not None and related not in pins:
        check.fail(pin, label, f"related_pin {related} is not a pin of the cell")

    index_1 = check.index(record, "index_1", pin, label)
    if related is None:
        if "index_2" in record:
            check.fail(pin, f"{label} index_2", "input pin power has one index")
        index_2 = None
    else:
        index_2 = check.index(record, "index_2", pin, label)
    tables = [(key, check.table(record[key], index_1, index_2, pin, f"{label} {key}"))
              for key in POWER_TABLES if key in record]
    if not tables:
        check.fail(pin, label, "neither rise_power nor fall_power")

    out.open("internal_power")
    if related is not None:
        out.attribute("related_pin", quoted(related))
    if record.get("when") is not None:
        out.attribute("when", quoted(record["when"]))
    for key, rows in tables:
        out.table(key, "energy_template", index_1, index_2, rows)
    out.close()


def _cell(out, info, char, left_out=frozenset()):
    """One cell group. left_out: (related_pin, pin, timing_type) arcs that stay out of the group."""
    name = info["name"]
    check = _Record(name)
    if char.get("cell") != name:
        check.fail(None, "cell", f"record is for {char.get('cell')!r}")
    area = check.real(check.field(info, "area", None), None, "area")

    inputs = list(info.get("inputs", []))
    outputs = list(check.field(info, "outputs", None))
    clocks = set(info.get("clocks", []))
    gate_pins = info.get("clock_gate_pins", {})
    ordered = [p for p in info.get("ports", inputs + outputs) if p in inputs or p in outputs]
    ordered += [p for p in inputs + outputs if p not in ordered]

    # pin records
    measured = check.field(char, "pins", None)
    for pin in measured:
        if pin not in ordered:
            check.fail(pin, "pins", "not an input or output of the cell in cells.toml")
    for pin in ordered:
        record = check.field(measured, pin, pin, "pins")
        direction = "input" if pin in inputs else "output"
        if record.get("direction") != direction:
            check.fail(pin, "direction", f"record says {record.get('direction')!r}, cells.toml {direction}")

    timing = {pin: [] for pin in ordered}
    found = set()
    for arc in check.field(char, "timing", None):
        pin = check.field(arc, "pin", None, "timing pin")
        if pin not in timing:
            check.fail(pin, "timing", "not a pin of the cell")
        key = (arc.get("related_pin"), pin, arc.get("timing_type"))
        found.add(key)
        if key not in left_out:
            timing[pin].append(arc)
    for related, pin, kind in sorted(set(left_out) - found):
        check.fail(pin, f"timing {kind} from {related}", "is to be left out but the record has no such arc")
    power = {pin: [] for pin in ordered}
    for record in char.get("internal_power", []):
        pin = check.field(record, "pin", None, "internal_power pin")
        if pin not in power:
            check.fail(pin, "internal_power", "not a pin of the cell")
        power[pin].append(record)

    # leakage states
    states = check.field(char, "leakage", None)
    if not states:
        check.fail(None, "leakage", "no states")
    leakage = []
    for i, state in enumerate(states):
        when = check.field(state, "when", None, f"leakage[{i}] when")
        leakage.append((when, check.real(check.field(state, "value", None, f"leakage[{i}] value"),
                                         None, f"leakage {when}")))

    out.lines.append("")
    out.open("cell", quoted(name))
    out.attribute("area", number(area))
    if "clock_gating_integrated_cell" in info:
        out.attribute("clock_gating_integrated_cell", quoted(info["clock_gating_integrated_cell"]))
    out.attribute("cell_leakage_power", number(sum(v for _, v in leakage) / len(leakage)))
    for when, value in leakage:
        out.open("leakage_power")
        out.attribute("when", quoted(when))
        out.attribute("value", number(value))
        out.close()

    for pg_name, pg_type, bias, device_layer in PG_PINS:
        out.open("pg_pin", quoted(pg_name))
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", quoted(pg_name))
        if bias:
            out.attribute("related_bias_pin", quoted(bias))
        if device_layer:
            out.attribute("physical_connection", "device_layer")
        out.close()

    # storage
    for group in ("ff", "latch"):
        if group in info:
            storage = dict(info[group])
            state = check.field(storage, "state", None, f"{group} state")
            out.open(group, *(quoted(s) for s in state))
            for key, value in storage.items():
                if key != "state":
                    out.attribute(key, quoted(value))
            out.close()
    if "statetable" in info:
        table = info["statetable"]
        inputs_text = " ".join(check.field(table, "inputs", None, "statetable inputs"))
        internal = check.field(table, "internal", None, "statetable internal")
        out.open("statetable", quoted(inputs_text), quoted(internal))
        out.attribute("table", quoted(check.field(table, "table", None, "statetable table")))
        out.close()

    for pin in ordered:
        record = measured[pin]
        out.open("pin", quoted(pin))
        if pin in inputs:
            rise = check.real(check.field(record, "rise_capacitance", pin), pin, "rise_capacitance")
            fall = check.real(check.field(record, "fall_capacitance", pin), pin, "fall_capacitance")
            out.attribute("direction", "input")
            out.attribute("capacitance", number((rise + fall) / 2))
            out.attribute("rise_capacitance", number(rise))
            out.attribute("fall_capacitance", number(fall))
            out.attribute("max_transition", number(MAX_TRANSITION))
            if pin in clocks:
                out.attribute("clock", "true")
        else:
            logic = info["outputs"][pin]
            load = check.real(check.field(record, "max_capacitance", pin), pin, "max_capacitance")
            out.attribute("direction", "output")
            out.attribute("max_capacitance", number(load))
            if "state_function" in logic:
                out.attribute("state_function", quoted(logic["state_function"]))
            else:
                out.attribute("function", quoted(check.field(logic, "function", pin)))
            out.attribute("power_down_function", quoted(POWER_DOWN))
        out.attribute("related_power_pin", quoted("VPWR"))
        out.attribute("related_ground_pin", quoted("VGND"))
        if pin in gate_pins:
            out.attribute(gate_pins[pin], "true")
        for record in power[pin]:
            _internal_power(out, check, record, ordered)
        for arc in timing[pin]:
            _timing(out, check, arc, ordered, outputs)
        out.close()

    if "statetable" in info:
        internal = info["statetable"]["internal"]
        out.open("pin", quoted(internal))
        out.attribute("direction", "internal")
        out.attribute("internal_node", quoted(internal))
        out.close()
    if "test_cell" in info:
        _test_cell(out, check, info, ordered, inputs)
    out.close()


def _test_cell(out, check, info, ordered, inputs):
    """The cell as a scan tester sees it: its own ff group, and the scan pins by signal_type."""
    test = info["test_cell"]
    types = dict(test.get("signal_types", {}))
    for pin in types:
        if pin not in ordered:
            check.fail(pin, "test_cell signal_type", "not a pin of the cell")
    storage = dict(check.field(test, "ff", None, "test_cell ff"))
    out.open("test_cell")
    out.open("ff", *(quoted(s) for s in check.field(storage, "state", None, "test_cell ff state")))
    for key, value in storage.items():
        if key != "state":
            out.attribute(key, quoted(value))
    out.close()
    for pin in ordered:
        out.open("pin", quoted(pin))
        if pin in inputs:
            out.attribute("direction", "input")
        else:
            out.attribute("direction", "output")
            out.attribute("function", quoted(check.field(info["outputs"][pin], "function", pin)))
        if pin in types:
            out.attribute("signal_type", types[pin])
        out.close()
    out.close()


def write_library(path, name, corner, thresholds, cells, sources=(), carried=None, order=None, left_out=None):
    """The library of `cells` ((info, record) pairs) and of `carried` cells, ({cell: text},
    {template: text}) from carry(), in `order` of cell names where given. left_out maps a cell to the
    (related_pin, pin, timing_type) arcs whose model misses, which the library leaves out."""
    left_out = left_out or {}
    cells = list(cells)
    carried_cells, carried_templates = carried or ({}, {})
    if not cells and not carried_cells:
        raise ValueError(f"{name}: no cells to write")
    sources = [str(s) for s in sources]
    head = _Writer()
    _header(head, name, corner, thresholds, sources)

    # cells before templates, which are named by the table sizes the cells use
    written = {}
    templates = {}
    for info, char in cells:
        body = _Writer()
        body.depth = 1
        _cell(body, info, char, frozenset(left_out.get(info["name"], ())))
        written[info["name"]] = "\n".join(body.lines)
        templates.update(_templates(body))
    unknown = sorted(set(left_out) - set(written))
    if unknown:
        raise ValueError(f"{name}: arcs of {unknown} are to be left out, but the cells are not characterised here")
    for cell, text in carried_cells.items():
        if cell in written:
            raise ValueError(f"{name}: {cell} is both characterised and carried")
        written[cell] = "\n" + text
    for template, text in carried_templates.items():
        if templates.setdefault(template, text) != text:
            raise ValueError(f"{name}: carried template {template} differs from the one written")

    order = list(order or written)
    if sorted(order) != sorted(written):
        raise ValueError(f"{name}: cell order {order} does not match the cells {sorted(written)}")
    lines = head.lines + [""] + [templates[template] for template in sorted(templates)]
    lines += [written[cell] for cell in order] + ["}", ""]
    return files.write_text(path, "\n".join(lines))


def read_library(path):
    return parse_liberty(Path(path).read_text())
