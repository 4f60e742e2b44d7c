"""The register bank of synth/ mapped by Yosys onto each written library, checked, and timed by OpenSTA."""

import datetime
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from kavth import files

DESIGN = Path("synth/register_bank.v")
YOSYS_SCRIPT = Path("synth/map.tcl")
STA_SCRIPT = Path("synth/sta_mapped.tcl")
TOP = "register_bank"
OUT = Path("build/mapping")
TIMEOUT_SECONDS = 300

# what the design must map to: every flop and the clock gate, and no other sequential cell
EXPECTED = {
    "sky130_fd_sc_hd__dfrtp_1": 8,
    "sky130_fd_sc_hd__edfxtp_1": 8,
    "sky130_fd_sc_hd__sdfxtp_4": 1,
    "sky130_fd_sc_hd__dlclkp_2": 1,
}

# every pin of the design's sequential cells by the RTL's net names, {bit} standing for the bank's bit
CONNECTIONS = {
    "sky130_fd_sc_hd__dfrtp_1": {"Q": "reset_bank[{bit}]", "D": "reset_data[{bit}]", "RESET_B": "reset_n",
                                 "CLK": "gated_clk"},
    "sky130_fd_sc_hd__edfxtp_1": {"Q": "enable_bank[{bit}]", "D": "enable_data[{bit}]", "DE": "write_enable",
                                  "CLK": "clk"},
    "sky130_fd_sc_hd__sdfxtp_4": {"Q": "status", "D": "status_next", "SCD": "scan_in", "SCE": "scan_enable",
                                  "CLK": "clk"},
    "sky130_fd_sc_hd__dlclkp_2": {"GCLK": "gated_clk", "CLK": "clk", "GATE": "bank_enable"},
}
BANKS = ("reset_bank", "enable_bank")
BANK_BITS = 8


def status_rule(banks):
    """The RTL's status_next: bank A all ones and bank B all zeros."""
    return banks["reset_bank"].all(axis=0) & ~banks["enable_bank"].any(axis=0)


# Yosys lines that match WARNING_OR_ERROR and are known to be harmless, each with its reason
ACCOUNTED = {
    "ABC: Warnings: genlib library reader cannot detect the buffer gate.":
        "the libraries hold no buffer, and ABC's map command needs none for this design. The netlist and "
        "function checks see every cell it placed",
}
WARNING_OR_ERROR = re.compile(r"warning|error", re.IGNORECASE)
SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}


class MappingError(RuntimeError):
    pass


# library

def library_cells(path):
    """{cell: {"area", "sequential", "output", "function"}} of a Liberty file; function is None for a cell
    with no single output function."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no library at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path} does not parse: {error}") from error
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        outputs = [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"]
        sequential = (any(group.group_name in SEQUENTIAL_GROUPS for group in cell.groups)
                      or cell["clock_gating_integrated_cell"] is not None)
        function = None
        output = None
        if not sequential and len(outputs) == 1 and outputs[0]["function"] is not None:
            output = str(outputs[0].args[0]).strip('"')
            function = str(outputs[0]["function"]).strip('"')
        if cell["area"] is None:
            raise MappingError(f"{path}: cell {name} has no area")
        found[name] = {"area": float(cell["area"]), "sequential": sequential, "output": output,
                       "function": function}
    if not found:
        raise MappingError(f"{path} holds no cell")
    return found


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*|[01](?![A-Za-z0-9_]))|(?P<operator>[!&*|+()^']))")


def parse_function(function):
    """A Liberty function as a tree of ("not", x), ("and", x, y), ("or", x, y), pin names and the
    constants "0" and "1". AND may be written &, * or a space. XOR and the postfix NOT are refused,
    because genlib has no form for them."""
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found or found.end() == position:
            raise MappingError(f"function {function!r}: cannot read {text[position:]!r}")
        position = found.end()
        if found["operator"] in ("^", "'"):
            raise MappingError(f"function {function!r}: {found['operator']} has no genlib form")
        tokens.append(found["name"] or found["operator"])
    if not tokens:
        raise MappingError("an empty function")
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def factor():
        token = peek()
        if token is None or token in ")&*|+":
            raise MappingError(f"function {function!r}: an operand is missing")
        take()
        if token == "!":
            return ("not", factor())
        if token == "(":
            inner = expression()
            if take_if(")") is None:
                raise MappingError(f"function {function!r}: unbalanced parentheses")
            return inner
        return token

    def take_if(token):
        return take() if peek() == token else None

    def term():
        tree = factor()
        while peek() is not None and peek() not in ")|+":
            if peek() in "&*":
                take()
            tree = ("and", tree, factor())
        return tree

    def expression():
        tree = term()
        while peek() in ("|", "+"):
            take()
            tree = ("or", tree, term())
        return tree

    tree = expression()
    if at != len(tokens):
        raise MappingError(f"function {function!r}: {tokens[at]!r} is left over")
    return tree


def genlib_expression(function):
    """A Liberty function in genlib's operators (! for NOT, * for AND, + for OR)."""
    def render(tree):
        if isinstance(tree, str):
            return {"0": "CONST0", "1": "CONST1"}.get(tree, tree)
        if tree[0] == "not":
            return "!" + render(tree[1])
        return "(" + render(tree[1]) + ("*" if tree[0] == "and" else "+") + render(tree[2]) + ")"

    return render(parse_function(function))


def evaluate(tree, values, size):
    """A function tree over numpy boolean arrays of the pins in `values`."""
    import numpy as np

    if isinstance(tree, str):
        if tree in ("0", "1"):
            return np.full(size, tree == "1")
        if tree not in values:
            raise MappingError(f"pin {tree} has no value")
        return values[tree]
    if tree[0] == "not":
        return ~evaluate(tree[1], values, size)
    left, right = evaluate(tree[1], values, size), evaluate(tree[2], values, size)
    return left & right if tree[0] == "and" else left | right


def write_genlib(cells, path):
    """The combinational cells of a library as a genlib for ABC, with the Liberty's areas and unit pin
    delays. ABC then maps for area, which is all a register bank this small needs."""
    lines = []
    for name, cell in sorted(cells.items()):
        if cell["function"] is None:
            continue
        lines.append(f"GATE {name} {cell['area']:g} {cell['output']}={genlib_expression(cell['function'])}; "
                     "PIN * UNKNOWN 1 999 1 0 1 0")
    if not lines:
        raise MappingError("the library has no combinational cell, so ABC has nothing to map logic onto")
    files.write_text(path, "\n".join(lines) + "\n")
    return path


# tools

def tool_version(command, pattern):
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    printed = subprocess.run(command, capture_output=True, text=True, timeout=60)
    found = re.search(pattern, printed.stdout + printed.stderr)
    if printed.returncode != 0 or not found:
        raise MappingError(f"`{' '.join(command)}` gave no version (exit {printed.returncode})")
    return found.group(1)


def run_tool(command, environment, log, timeout=TIMEOUT_SECONDS):
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    # ABC hangs when TMPDIR is long, so every Yosys and OpenSTA run gets /tmp
    env = dict(os.environ, TMPDIR="/tmp", **environment)
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=env, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"`{' '.join(command)}` timed out after {timeout} s") from error
    files.write_text(log, done.stdout + done.stderr)
    return done


# checks

def check_yosys_log(text):
    """Problems in a Yosys log: a warning or error line not in ACCOUNTED, or no end of script."""
    problems = []
    for line in text.splitlines():
        line = line.strip()
        if WARNING_OR_ERROR.search(line) and line not in ACCOUNTED:
            problems.append(f"Yosys printed: {line}")
    if not re.search(r"^End of script\.", text, re.MULTILINE):
        problems.append("the Yosys log has no end of script, so the run stopped early")
    return problems


ASSIGN = re.compile(r"^\s*assign\s+(?P<left>[^=]+?)\s*=\s*(?P<right>[^;]+?)\s*;", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(?P<type>\\?[A-Za-z_$][\w$]*)\s+(?P<name>\\?\S+)\s*\(", re.MULTILINE)
PLAIN_NET = re.compile(r"^\\?[A-Za-z_][\w$]*(?:\s*\[\d+(?::\d+)?\])?$")
VERILOG_WORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def check_netlist(netlist_json, verilog, cells, expected=EXPECTED, top=TOP):
    """Cells per type of the mapped top module. Raises a MappingError that lists every cell left unmapped
    or from outside the library, every sequential count that differs from `expected`, and every line of
    the Verilog netlist that holds logic outside a cell."""
    netlist_json, verilog = Path(netlist_json), Path(verilog)
    for path in (netlist_json, verilog):
        if not path.is_file():
            raise MappingError(f"no mapped netlist at {path}")
    try:
        modules = json.loads(netlist_json.read_text())["modules"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{netlist_json} is not a Yosys JSON netlist: {error}") from error
    if top not in modules:
        raise MappingError(f"{netlist_json} has no module {top}")

    problems = []
    for name, module in modules.items():
        if name == top:
            continue
        if name not in cells:
            problems.append(f"module {name} is neither the top nor a library cell")
        elif "blackbox" not in module.get("attributes", {}):
            problems.append(f"module {name} has a body, so the library cell was redefined")
    counts = {}
    for instance, cell in modules[top].get("cells", {}).items():
        kind = cell.get("type", "")
        counts[kind] = counts.get(kind, 0) + 1
    for kind, count in sorted(counts.items()):
        if kind.startswith("$"):
            problems.append(f"{count} {kind} left unmapped")
        elif kind not in cells:
            problems.append(f"{count} {kind}, a cell from outside the library")
    for name, cell in sorted(cells.items()):
        wanted = expected.get(name, 0)
        if cell["sequential"] and counts.get(name, 0) != wanted:
            problems.append(f"{counts.get(name, 0)} {name} where the design holds {wanted}")
    for name in sorted(set(expected) - set(cells)):
        problems.append(f"{name} is not in the library")

    # the Verilog netlist is what OpenSTA reads, so it must hold the same cells and no logic of its own
    text = verilog.read_text()
    body = re.search(rf"^module\s+{re.escape(top)}\b.*?^endmodule", text, re.MULTILINE | re.DOTALL)
    if not body:
        problems.append(f"{verilog} has no module {top}")
    else:
        written = {}
        for found in INSTANCE.finditer(body.group(0)):
            if found["type"] not in VERILOG_WORDS:
                written[found["type"]] = written.get(found["type"], 0) + 1
        if written != counts:
            problems.append(f"{verilog} instantiates {written}, the JSON netlist {counts}")
        for found in ASSIGN.finditer(body.group(0)):
            if not PLAIN_NET.match(found["right"]):
                problems.append(f"{verilog}: logic outside a cell: assign {found['left']} = {found['right']}")
    if problems:
        raise MappingError("the mapped netlist fails its check:\n  " + "\n  ".join(problems))
    return counts


def check_function(netlist_json, cells, connections=CONNECTIONS, rule=status_rule, top=TOP):
    """The mapped netlist against the RTL: every sequential cell's pins on the RTL's nets, and the logic
    that drives status_next evaluated through the Liberty functions of its cells at every one of the
    2^16 values of the two banks. Raises a MappingError naming each difference."""
    import numpy as np

    try:
        module = json.loads(Path(netlist_json).read_text())["modules"][top]
        names = {name: net["bits"] for name, net in module["netnames"].items()}
        instances = module["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{netlist_json} is not a Yosys JSON netlist of {top}: {error}") from error

    def bit(net):
        found = re.fullmatch(r"(?P<name>[^\[]+)(?:\[(?P<index>\d+)\])?", net)
        bits = names.get(found["name"], [])
        index = int(found["index"] or 0)
        if index >= len(bits) or (found["index"] is None and len(bits) != 1):
            raise MappingError(f"the mapped netlist has no net {net}")
        return bits[index]

    problems = []
    seen = {}
    for instance, cell in instances.items():
        pins = connections.get(cell["type"])
        if pins is None:
            continue
        connected = {pin: bits[0] if len(bits) == 1 else bits for pin, bits in cell["connections"].items()}
        place = None
        if "{bit}" in pins.get("Q", ""):
            place = next((index for index in range(BANK_BITS)
                          if connected.get("Q") == bit(pins["Q"].format(bit=index))), None)
            if place is None:
                problems.append(f"{cell['type']} {instance}: Q drives no bit of {pins['Q'].split('[')[0]}")
                continue
        key = (cell["type"], place)
        if key in seen:
            problems.append(f"{cell['type']} {instance} and {seen[key]} drive the same bit")
        seen[key] = instance
        for pin, net in pins.items():
            net = net.format(bit=place)
            if connected.get(pin) != bit(net):
                problems.append(f"{cell['type']} {instance}: {pin} is not on {net}")
    for kind, pins in connections.items():
        wanted = BANK_BITS if any("{bit}" in net for net in pins.values()) else 1
        found = sum(1 for key in seen if key[0] == kind)
        if found != wanted:
            problems.append(f"{found} {kind} on the RTL's nets where the design holds {wanted}")

    # status logic, bit-parallel over every value of the 16 bank bits
    size = 1 << (len(BANKS) * BANK_BITS)
    patterns = (np.arange(size)[None, :] >> np.arange(len(BANKS) * BANK_BITS)[:, None]) & 1 == 1
    known = {}
    banks = {}
    for number, bank in enumerate(BANKS):
        banks[bank] = patterns[number * BANK_BITS:(number + 1) * BANK_BITS]
        for index in range(BANK_BITS):
            known[bit(f"{bank}[{index}]")] = banks[bank][index]
    drivers = {}
    for instance, cell in instances.items():
        library = cells.get(cell["type"])
        if library and library["function"] is not None:
            drivers[cell["connections"][library["output"]][0]] = (instance, cell, library)

    def value(net_bit, depth=0):
        if net_bit in known:
            return known[net_bit]
        if net_bit in ("0", "1"):
            return np.full(size, net_bit == "1")
        if net_bit not in drivers or depth > len(instances):
            raise MappingError(f"bit {net_bit} of the status logic is driven by no library logic cell or by a loop")
        instance, cell, library = drivers[net_bit]
        inputs = {pin: value(bits[0], depth + 1) for pin, bits in cell["connections"].items()
                  if pin != library["output"]}
        known[net_bit] = evaluate(parse_function(library["function"]), inputs, size)
        return known[net_bit]

    try:
        mapped = value(bit("status_next"))
        wrong = int(np.count_nonzero(mapped != rule(banks)))
        if wrong:
            problems.append(f"status_next differs from the RTL at {wrong} of {size} values of the banks")
    except MappingError as error:
        problems.append(str(error))
    if problems:
        raise MappingError("the mapped netlist does not do what the RTL does:\n  " + "\n  ".join(problems))
    return size


STA_FIGURE = re.compile(r"^kavth (?:path (?P<kind>max|min) (?P<start>\S+) (?P<end>\S+) (?P<slack>\S+)"
                        r"|arrival (?P<pin>\S+) (?P<arrival>\S+)|(?P<done>done))$")
WORST = re.compile(r"^worst slack (?P<kind>max|min) (?P<value>\S+)$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MappingError(f"OpenSTA's {what} is not a number: {text!r}") from error
    if value != value or abs(value) == float("inf"):
        raise MappingError(f"OpenSTA's {what} is {text}")
    return value


def check_sta(text):
    """The figures of synth/sta_mapped.tcl's output: worst slack each way, each path group's worst path,
    and the arrival at every pin it names. Raises a MappingError on a warning or error line, a kavth
    line that does not parse, or a missing figure."""
    problems = [f"OpenSTA printed: {line.strip()}" for line in text.splitlines() if WARNING_OR_ERROR.search(line)]
    figures = {"paths": [], "arrival_ns": {}, "worst_slack_ns": {}}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("kavth"):
            found = STA_FIGURE.match(line)
            if not found:
                problems.append(f"unparsed line: {line}")
            elif found["done"]:
                done = True
            elif found["kind"]:
                figures["paths"].append({"check": found["kind"], "start": found["start"], "end": found["end"],
                                         "slack_ns": _number(found["slack"], "path slack")})
            else:
                figures["arrival_ns"][found["pin"]] = _number(found["arrival"], f"arrival at {found['pin']}")
        worst = WORST.match(line)
        if worst:
            figures["worst_slack_ns"][worst["kind"]] = _number(worst["value"], f"worst {worst['kind']} slack")
    if not done:
        problems.append("the script did not reach its end")
    for kind in ("max", "min"):
        if kind not in figures["worst_slack_ns"]:
            problems.append(f"no worst {kind} slack")
        if not any(path["check"] == kind for path in figures["paths"]):
            problems.append(f"no {kind} path")
    if not figures["arrival_ns"]:
        problems.append("no arrival")
    if problems:
        raise MappingError("OpenSTA's report fails its check:\n  " + "\n  ".join(problems))
    return figures


# runs

def map_library(scenario, liberty, out=OUT):
    """Yosys and OpenSTA on one library, with every check. Returns its record; raises a MappingError."""
    folder = Path(out) / scenario
    folder.mkdir(parents=True, exist_ok=True)
    cells = library_cells(liberty)
    genlib = write_genlib(cells, folder / "cells.genlib")
    for path in (DESIGN, YOSYS_SCRIPT, STA_SCRIPT):
        if not path.is_file():
            raise MappingError(f"no {path}")

    log = folder / "yosys.txt"
    done = run_tool(["yosys", "-q", "-l", str(log), "-c", str(YOSYS_SCRIPT)],
                    {"KAVTH_LIBERTY": str(liberty), "KAVTH_GENLIB": str(genlib), "KAVTH_MAPPING_DIR": str(folder),
                     "KAVTH_DESIGN": str(DESIGN)}, folder / "yosys_console.txt")
    text = log.read_text() if log.is_file() else ""
    problems = list(dict.fromkeys(check_yosys_log(text + "\n" + done.stdout + done.stderr)))
    if done.returncode != 0:
        problems.insert(0, f"Yosys ended with exit {done.returncode}")
    if problems:
        raise MappingError(f"{scenario}: Yosys on {liberty} ({log}):\n  " + "\n  ".join(problems))
    accounted = sorted({line.strip() for line in text.splitlines() if line.strip() in ACCOUNTED})
    counts = check_netlist(folder / "mapped.json", folder / "mapped.v", cells)
    values = check_function(folder / "mapped.json", cells)
    instances = {found["name"]: found["type"] for found in INSTANCE.finditer((folder / "mapped.v").read_text())
                 if found["type"] not in VERILOG_WORDS}
    area = json.loads((folder / "stat.json").read_text())["modules"][f"\\{TOP}"]["area"]

    report = folder / "sta.txt"
    done = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                    {"KAVTH_LIBERTY": str(liberty), "KAVTH_NETLIST": str(folder / "mapped.v")}, report)
    try:
        if done.returncode != 0:
            raise MappingError(f"OpenSTA ended with exit {done.returncode}")
        timing = check_sta(done.stdout + done.stderr)
    except MappingError as error:
        raise MappingError(f"{scenario}: OpenSTA on {folder / 'mapped.v'} ({report}): {error}") from error
    return {"scenario": scenario, "liberty": str(liberty),
            "sha256": hashlib.sha256(Path(liberty).read_bytes()).hexdigest(),
            "cells": counts, "area_um2": area,
            "accounted": accounted, "function_values": values, "instances": instances, "timing": timing, "folder": str(folder)}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "no commit (git did not answer)"
    if head.returncode != 0:
        return "no commit (not a git checkout)"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def run(libraries, command, out=OUT):
    """Every library of `libraries` ({scenario: path}) mapped, checked and timed. Stops at the first
    library that fails, naming it."""
    if not libraries:
        raise MappingError("no library to map onto")
    result = {"command": command, "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
              "yosys": tool_version(["yosys", "-V"], r"Yosys (\S+)"),
              "opensta": tool_version(["sta", "-version"], r"^(\d\S*)"), "commit": commit(),
              "libraries": [map_library(scenario, path, out) for scenario, path in libraries.items()]}
    files.write_text(Path(out) / "mapping.json", json.dumps(result, indent=1))
    return result


def library_source(entry, committed=Path("liberty")):
    """The library a record was mapped onto, and whether it equals the committed one of that name."""
    path = Path(entry["liberty"])
    twin = Path(committed) / path.name
    if twin.resolve() == path.resolve():
        return f"{path} ({entry['scenario']})"
    if twin.is_file():
        same = hashlib.sha256(twin.read_bytes()).hexdigest() == entry["sha256"]
        return f"{path} ({entry['scenario']}, {'equal to' if same else 'not equal to'} the committed {twin})"
    return f"{path} ({entry['scenario']}, with no committed library of that name)"


def write_report(result, out):
    libraries = result["libraries"]
    names = [entry["scenario"] for entry in libraries]
    lines = [
        "# Register bank mapped onto the written libraries",
        "",
        f"The design (synth/register_bank.v) is a small register bank. Bank A is eight flops with an "
        "asynchronous active-low reset on a clock gated by bank_enable through sky130_fd_sc_hd__dlclkp_2, "
        "bank B is eight flops that load while write_enable is high, and a scan flop "
        "(sky130_fd_sc_hd__sdfxtp_4) holds a status bit that is set when bank A is all ones and bank B all "
        "zeros. The clock gate and the scan flop are instantiated by name. Yosys infers the other sixteen "
        "flops and maps them with dfflibmap, which matches dfrtp_1 to the reset flops and edfxtp_1 to the "
        "enable flops, and ABC builds the status logic from inv_1 and and2_1, the only combinational cells "
        "of the libraries.",
        "",
        "| register | bits | clock | cell |",
        "|---|---|---|---|",
        "| reset_bank (bank A) | 8 | gated_clk (clk gated by bank_enable) | sky130_fd_sc_hd__dfrtp_1 |",
        "| enable_bank (bank B) | 8 | clk | sky130_fd_sc_hd__edfxtp_1 |",
        "| status | 1 | clk | sky130_fd_sc_hd__sdfxtp_4 |",
        "",
        "ABC is not given the Liberty directly. abc -liberty refuses a library of fewer than three cell "
        "classes (\"Library with only 2 cell classes cannot be used\"), so the stage writes a genlib of the "
        "library's combinational cells, with their functions and areas read from the same Liberty, and runs "
        "ABC's map command on it, because its default &nf mapper aborts on a library without a buffer. "
        "The Yosys script is synth/map.tcl.",
        "",
        f"Made by `{result['command']}` on {result['date']} with Yosys {result['yosys']} and OpenSTA "
        f"{result['opensta']}, at commit {result['commit']}, from "
        + " and ".join(library_source(entry) for entry in libraries)
        + ". Generated by kavth.mapping from build/mapping.",
        "",
        "## Cells",
        "",
        "| cell | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    kinds = sorted({kind for entry in libraries for kind in entry["cells"]})
    for kind in kinds:
        lines.append(f"| {kind} | " + " | ".join(str(entry["cells"].get(kind, 0)) for entry in libraries) + " |")
    lines.append("| area (um2) | " + " | ".join(f"{entry['area_um2']:.2f}" for entry in libraries) + " |")
    lines += [
        "",
        "## Check",
        "",
        "kavth.mapping reads Yosys's JSON netlist and fails on any cell left unmapped (a type beginning "
        "with $, such as $_DFF_PN0_), on any cell that the Liberty does not hold, and on any sequential "
        "cell whose count differs from the design's (8 dfrtp_1, 8 edfxtp_1, 1 sdfxtp_4, 1 dlclkp_2 and no "
        "other). The Verilog netlist that OpenSTA reads must instantiate the same cells and hold no logic "
        "outside them. Every Yosys line that mentions a warning or an error fails the check unless it is "
        "accounted for below, and so does every such line from OpenSTA.",
        "",
        "The netlist is then held to the RTL. Every flop and the clock gate must sit on the RTL's nets (for "
        "example, the dfrtp_1 that drives reset_bank[3] takes reset_data[3] on D, reset_n on RESET_B and "
        "gated_clk on CLK), and the logic that drives status_next is evaluated through its cells' Liberty "
        "functions at " + " and ".join(sorted({f"all {entry['function_values']}" for entry in libraries}))
        + " values of the two banks, where it must equal the RTL's expression at every one.",
        "",
        f"Verdict: every library passed ({', '.join(names)}).",
        "",
        "| Yosys line accounted for | reason |",
        "|---|---|",
    ]
    for line in sorted({line for entry in libraries for line in entry["accounted"]}):
        lines.append(f"| {line} | {ACCOUNTED[line]} |")
    lines += [
        "",
        "## Timing",
        "",
        "OpenSTA (synth/sta_mapped.tcl) reads each mapped netlist with its own library and times it with a "
        "10 ns clock on clk, propagated through the clock gate, 1 ns of input and output delay, 0.1 ns input "
        "transitions and 5 fF on every output. There are no wires, so every net's load is its pins. Slacks "
        "and arrivals are in ns.",
        "",
        "| figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
        "| worst setup slack | " + " | ".join(f"{entry['timing']['worst_slack_ns']['max']:.4f}"
                                           for entry in libraries) + " |",
        "| worst hold slack | " + " | ".join(f"{entry['timing']['worst_slack_ns']['min']:.4f}"
                                          for entry in libraries) + " |",
    ]
    pins = sorted({pin for entry in libraries for pin in entry["timing"]["arrival_ns"]})
    for pin in pins:
        lines.append(f"| latest arrival at {pin} | " + " | ".join(
            f"{entry['timing']['arrival_ns'][pin]:.4f}" if pin in entry["timing"]["arrival_ns"] else "none"
            for entry in libraries) + " |")
    lines += ["", "The worst path of each path group follows. Yosys names the flops it infers by number, so "
              "each pin is given with its cell.", "",
              "| library | check | from | to | slack |", "|---|---|---|---|---|"]

    def named(pin, instances):
        kind = instances.get(pin.split("/")[0]) if "/" in pin else None
        return f"{pin} ({kind.removeprefix('sky130_fd_sc_hd__')})" if kind else pin

    for entry in libraries:
        for path in entry["timing"]["paths"]:
            check = "setup" if path["check"] == "max" else "hold"
            lines.append(f"| {entry['scenario']} | {check} | {named(path['start'], entry['instances'])} | "
                         f"{named(path['end'], entry['instances'])} | {path['slack_ns']:.4f} |")
    lines += [
        "",
        "## Not checked",
        "",
        "The function check covers the status logic and the sequential cells' nets, which is all the logic "
        "the design has, but it is an exhaustive evaluation of this design and not a general equivalence "
        "proof. Both libraries leave out sdfxtp_4's SCE setup arc while it stands on signoff/pending, so "
        "scan_enable's setup is timed with neither, and its hold with both. Each library is mapped on its own, and the two netlists are compared only through "
        "the cell counts above.",
        "",
    ]
    return files.write_text(out, "\n".join(lines))
