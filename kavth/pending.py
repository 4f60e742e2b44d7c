"""signoff/pending: the project's rows, their key classes, and the rows that record measured misses."""

import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")

CLASSES = ("stage", "cell", "arc", "ring", "scenario", "output", "fault", "corner", "kit", "review", "model",
           "definition", "extract")

# a measured-miss row's reason starts with the plan it was measured on and its count, or its error
MISS = re.compile(r"^plan (?P<plan>[\w-]+): (?P<count>\d+) of (?P<total>\d+)\b")
ERROR = re.compile(r"^plan (?P<plan>[\w-]+): worst (?P<set>gate|selection) error (?P<mv>\d+\.\d) mV\b")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} gives no reason")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def configurations(folder="signoff"):
    """Names of the signoff configurations: signoff's own rows start with one of these."""
    return {path.stem for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml")}


def check_keys(rows, names):
    """Every project row's key is CLASS:ITEM with a known class; signoff's rows name a configuration."""
    bad = []
    for row in rows:
        head, _, item = row.key.partition(":")
        if head in names:
            continue
        if head not in CLASSES or not item:
            bad.append(f"line {row.line}: {row.key}")
    if bad:
        raise PendingError("rows whose key has no known class (classes: " + ", ".join(CLASSES) + "):\n  "
                           + "\n  ".join(bad))


def misses(rows, klass, plan):
    """{item: (count, total)} of the rows of one class that were measured on `plan`."""
    found = {}
    for row in rows:
        head, _, item = row.key.partition(":")
        if head != klass:
            continue
        match = MISS.match(row.reason)
        if not match:
            raise PendingError(f"line {row.line}: {row.key} must start its reason with 'plan NAME: N of M'")
        if match["plan"] == plan:
            found[item] = (int(match["count"]), int(match["total"]))
    return found


def compare_misses(rows, klass, plan, measured):
    """The misses a run of `plan` found must be exactly the rows listed for that plan."""
    listed = misses(rows, klass, plan)
    problems = []
    for item in sorted(set(listed) | set(measured)):
        if item not in listed:
            count, total = measured[item]
            problems.append(f"{klass}:{item} misses {count} of {total} on plan {plan} and has no pending row")
        elif item not in measured:
            problems.append(f"{klass}:{item} is listed for plan {plan} but the run found no miss")
        elif listed[item] != measured[item]:
            problems.append(f"{klass}:{item} is listed as {listed[item][0]} of {listed[item][1]} on plan {plan}, "
                            f"the run found {measured[item][0]} of {measured[item][1]}")
    if problems:
        raise PendingError("\n".join(problems))


def errors(rows, klass, plan):
    """{item: (set, mV)} of the rows of one class that give a worst error measured on `plan`."""
    found = {}
    for row in rows:
        head, _, item = row.key.partition(":")
        if head != klass:
            continue
        match = ERROR.match(row.reason)
        if not match:
            raise PendingError(f"line {row.line}: {row.key} must start its reason with "
                               "'plan NAME: worst gate error N.N mV' (or selection)")
        if match["plan"] == plan:
            found[item] = (match["set"], float(match["mv"]))
    return found


def compare_errors(rows, klass, plan, measured):
    """The misses a run of `plan` found (item: (set, mV)) must be exactly the rows listed for it, to 0.1 mV."""
    listed = errors(rows, klass, plan)
    problems = []
    for item in sorted(set(listed) | set(measured)):
        if item not in listed:
            problems.append(f"{klass}:{item} misses with worst {measured[item][0]} error {measured[item][1]:.1f} mV "
                            f"on plan {plan} and has no pending row")
        elif item not in measured:
            problems.append(f"{klass}:{item} is listed for plan {plan} but the run found no miss")
        elif listed[item][0] != measured[item][0] or abs(listed[item][1] - round(measured[item][1], 1)) > 1e-9:
            problems.append(f"{klass}:{item} is listed as worst {listed[item][0]} error {listed[item][1]:.1f} mV on "
                            f"plan {plan}, the run found {measured[item][0]} error {measured[item][1]:.1f} mV")
    if problems:
        raise PendingError("\n".join(problems))
