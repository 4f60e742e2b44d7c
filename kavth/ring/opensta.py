"""OpenSTA runs of the sta/ scripts and a strict reading of what they print."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kavth import files

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"
TIME_SCRIPT = SCRIPTS / "time_chain.tcl"
READ_SCRIPT = SCRIPTS / "read_sdf.tcl"
TIMEOUT_S = 300

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
EDGES = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    pass


def version():
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    printed = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=60)
    found = printed.stdout.strip()
    if printed.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", found):
        raise StaError(f"sta -version printed {found!r}")
    return found


# reading the output

@dataclass
class Point:
    pin: str
    cell: str
    edge: str
    arrival_ns: float
    delay_ns: float
    slew_ns: float
    cap_pf: float = None


@dataclass
class Report:
    edge: str                   # the chain input's edge the report was asked for
    endpoint: str
    startpoint: str = None
    end: str = None
    kind: str = None
    points: list = field(default_factory=list)
    given_ns: float = None      # time given to a latch startpoint by borrowing
    input_delay_ns: float = None
    arrival_ns: float = None
    status: str = None          # met or unconstrained


@dataclass
class Output:
    paths: list = field(default_factory=list)
    annotation: dict = None     # {row: (total, annotated, not annotated)}
    unannotated: list = field(default_factory=list)
    sdf: str = None


POINT = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
REQUIRED_PIN = re.compile(rf"^\s*({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
INPUT_DELAY = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([v^])\s+input external delay$")
LABELLED = re.compile(rf"^\s*(?:{NUMBER}\s+){{0,2}}({NUMBER})\s+(clock \S+ \((?:rise|fall) edge\)|clock network delay "
                      r"\(ideal\)|clock reconvergence pessimism|time given to startpoint|time borrowed from endpoint|"
                      r"output external delay|data arrival time|data required time|slack \((?:MET|VIOLATED)\))$")
BORROW = re.compile(rf"^(gate pulse width|library setup time|max time borrow|actual time borrow)\s+({NUMBER})$")
COUNT = re.compile(r"^(.*?)\s+(\d+)\s+(\d+)\s+(\d+)$")
DASHES = re.compile(r"^-+$")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")


def _path_line(path, line, state):
    """Reads one line of a report_checks block into `path`; False when the line is not one it knows."""
    text = line.strip()
    if not text or DASHES.match(text) or HEADER.match(line):
        return True
    for prefix, name in (("Startpoint: ", "startpoint"), ("Endpoint: ", "end")):
        if text.startswith(prefix):
            setattr(path, name, text[len(prefix):].split(" ", 1)[0])
            return True
    if re.fullmatch(r"Path Group: \S+", text):
        return True
    if text.startswith("Path Type: "):
        path.kind = text[len("Path Type: "):]
        return True
    if text == "(Path is unconstrained)":
        path.status = "unconstrained"
        return True
    if text == "Time Borrowing Information":
        state["borrow"] = True
        return True
    if state.get("borrow"):
        return bool(BORROW.match(text))

    found = INPUT_DELAY.match(line)
    if found and not state.get("required"):
        path.input_delay_ns = float(found.group(2))
        return True
    found = POINT.match(line)
    if found:
        if not state.get("required"):
            cap, slew, delay, arrival, edge, pin, cell = found.groups()
            path.points.append(Point(pin, cell, EDGES[edge], float(arrival), float(delay), float(slew),
                                     float(cap) if cap is not None else None))
        return True
    if REQUIRED_PIN.match(line):
        return bool(state.get("required"))
    found = LABELLED.match(line)
    if found:
        value, label = float(found.group(1)), found.group(2)
        if label == "time given to startpoint":
            path.given_ns = value
        elif label == "data arrival time" and not state.get("required"):
            path.arrival_ns = value
            state["required"] = True
        elif label == "slack (MET)":
            path.status = "met"
        elif label == "slack (VIOLATED)":
            path.status = "violated"
        return True
    return False


def parse(text, source):
    """Every line of an OpenSTA run of the sta/ scripts, read or refused.

    A warning or an error anywhere, or a line that none of the expected forms matches, raises
    naming the line, so an unread line can never pass.
    """
    found = Output()
    block, path, state = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}, line {number}"
        if re.search(r"\b(warning|error)\b", line, re.IGNORECASE):
            raise StaError(f"{where}: OpenSTA reports: {line.strip()}")
        if line.strip() == "No paths found.":
            raise StaError(f"{where}: no path to {path.endpoint if path else 'an endpoint'}")
        if line.startswith("kavth "):
            words = line.split()
            if block is not None and words[1] != "end":
                raise StaError(f"{where}: {line.strip()} inside an open report")
            if words[1] == "path" and len(words) == 4 and words[2] in ("rise", "fall"):
                path, state, block = Report(words[2], words[3]), {}, "path"
            elif words[1] == "annotated" and len(words) == 2:
                found.annotation, state, block = {}, {}, "annotated"
            elif words[1] == "end" and len(words) == 2 and block is not None:
                if block == "path":
                    found.paths.append(path)
                block = None
            elif words[1] == "sdf" and len(words) == 3:
                found.sdf = words[2]
            else:
                raise StaError(f"{where}: unexpected marker {line.strip()}")
            continue
        if block == "path" and _path_line(path, line, state):
            continue
        if block == "annotated" and _annotation_line(found, line, state):
            continue
        if block is None and not line.strip():
            continue
        raise StaError(f"{where}: unparsed line: {line.rstrip()}")
    if block is not None:
        raise StaError(f"{source}: the output stops inside a report")
    return found


def _annotation_line(found, line, state):
    text = line.strip()
    if state.get("listing") and text == "Not":
        # the next table's first header line
        state["listing"] = False
    elif state.get("listing"):
        if text:
            found.unannotated.append(text)
        return True
    if not text or DASHES.match(text) or text == "Not" or re.fullmatch(r"(Delay|Check) type\s+Total\s+Annotated\s+"
                                                                          r"Annotated", text):
        return True
    if text == "Unannotated Arcs":
        state["listing"] = True
        return True
    counted = COUNT.match(line.rstrip())
    if counted:
        row = counted.group(1).strip() or "total"
        if row == "total":
            row = f"total {len([key for key in found.annotation if key.startswith('total')]) + 1}"
        found.annotation[row] = tuple(int(value) for value in counted.groups()[1:])
        return True
    return False


# runs

def _tcl_value(value):
    text = " ".join(str(item) for item in value) if isinstance(value, (list, tuple)) else str(value)
    if any(mark in text for mark in "{}\n\\"):
        raise StaError(f"setting {text!r} cannot be passed to Tcl in braces")
    return "{" + text + "}"


def run(script, settings, folder, name, timeout=TIMEOUT_S):
    """Runs one sta/ script from a settings file folder/NAME.tcl and returns the parsed Output.

    The whole output is kept in folder/NAME.log. A missing sta, a time-out or a nonzero exit
    raises, as does any line that parse() refuses.
    """
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder = Path(folder).resolve()
    lines = [f"set {key} {_tcl_value(value)}" for key, value in settings.items()]
    lines.append(f"source {_tcl_value(Path(script).resolve())}")
    settings_file = files.write_text(folder / f"{name}.tcl", "\n".join(lines) + "\n")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(settings_file)],
                              cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise StaError(f"{settings_file}: OpenSTA did not finish in {timeout} s") from error
    output = done.stdout + done.stderr
    log = files.write_text(folder / f"{name}.log", output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise StaError(f"{settings_file}: OpenSTA exited with {done.returncode} ({log}):\n{tail}")
    return parse(output, log)
