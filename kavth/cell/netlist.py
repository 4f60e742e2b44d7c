"""Extracted cell netlists, and copies of them with every transistor's threshold shifted."""

import math
import os
import re
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from kavth.device.shift import GATE_OFFSET, PolarityError, polarity

# The shift is a current source across a resistor (the Norton form of a series gate source), because
# ngspice holds a voltage source's branch current to abstol, which the leakage runs set to 1e-16 A.
# 10 ohm drops only mV of gate displacement current for a few ps, while at 1 ohm the operating
# point's gmin and source stepping fail under the leakage runs' gmin.
SHIFT_OHMS = 10.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: tuple   # (key, value) pairs as written
    line: int = field(default=0, compare=False)

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)

    def text(self):
        settings = [f"{key}={value}" for key, value in self.parameters]
        return " ".join([self.name, *self.nets, self.model, *settings])


class _TwoNets:
    """Nets and card text of an element between two nets with one value."""

    @property
    def nets(self):
        return (self.plus, self.minus)

    def text(self):
        return f"{self.name} {self.plus} {self.minus} {self._value()}"


@dataclass(frozen=True)
class _Valued(_TwoNets):
    """An element whose value is kept as the netlist writes it."""
    name: str
    plus: str
    minus: str
    value: str
    line: int = field(default=0, compare=False)

    def _value(self):
        return self.value


@dataclass(frozen=True)
class Capacitor(_Valued):
    pass


@dataclass(frozen=True)
class Source(_TwoNets):
    name: str
    plus: str
    minus: str
    volts: float
    line: int = field(default=0, compare=False)

    def _value(self):
        return f"{self.volts:.12g}"


@dataclass(frozen=True)
class Resistor(_Valued):
    pass


@dataclass(frozen=True)
class CurrentSource(_TwoNets):
    """A DC current source; `amps` flows from `plus` through the source into `minus`."""
    name: str
    plus: str
    minus: str
    amps: float
    line: int = field(default=0, compare=False)

    def _value(self):
        return f"{self.amps:.12g}"


@dataclass
class Netlist:
    path: str
    name: str
    ports: tuple
    cards: list

    def of_kind(self, kind):
        return [card for card in self.cards if isinstance(card, kind)]

    @property
    def transistors(self):
        return self.of_kind(Transistor)

    @property
    def capacitors(self):
        return self.of_kind(Capacitor)

    @property
    def sources(self):
        return self.of_kind(Source)

    @property
    def resistors(self):
        return self.of_kind(Resistor)

    @property
    def currents(self):
        return self.of_kind(CurrentSource)


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a number: {text}")
    scale = SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


# reading

def _logical_lines(path):
    """(first line number, text) of each card, with + continuations joined and comments dropped."""
    cards = []
    with open(path, encoding="utf-8") as handle:
        for line, raw in enumerate(handle, start=1):
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not cards:
                    raise NetlistError(f"{path}, line {line}: continuation with no card before it")
                cards[-1][1] += " " + text[1:].strip()
                continue
            cards.append([line, text])
    return cards


def _card(path, line, text):
    def fail(reason):
        return NetlistError(f"{path}, line {line}: {reason}: {text}")

    tokens = re.sub(r"\s*=\s*", "=", text).split()
    letter = tokens[0][0].upper()
    if letter == "X":
        if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
            raise fail("a transistor needs drain, gate, source, body and a model")
        parameters = []
        for token in tokens[6:]:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise fail(f"parameter {token} is not key=value")
            parameters.append((key, value))
        keys = [key.lower() for key, _ in parameters]
        if len(set(keys)) != len(keys):
            raise fail("a parameter given twice")
        return Transistor(*tokens[:6], tuple(parameters), line)
    if letter in "CRVI":
        values = tokens[3:]
        if letter in "VI" and len(values) == 2 and values[0].lower() == "dc":
            values = values[1:]
        if len(values) != 1 or any("=" in token for token in tokens[:3]):
            what = {"C": "a capacitor", "R": "a resistor"}.get(letter, "a source")
            raise fail(f"{what} needs two nets and a value")
        try:
            value = spice_number(values[0])
        except ValueError as error:
            raise fail(str(error)) from None
        if letter == "C":
            return Capacitor(*tokens[:3], values[0], line)
        if letter == "R":
            return Resistor(*tokens[:3], values[0], line)
        if letter == "I":
            return CurrentSource(*tokens[:3], value, line)
        return Source(*tokens[:3], value, line)
    raise fail("unknown card")


def read_netlist(path):
    """One .subckt with X transistors, C capacitors, R resistors and V and I sources; anything else is an error."""
    path = str(path)
    header = None
    ended = False
    cards = []
    names = set()
    for line, text in _logical_lines(path):
        tokens = text.split()
        keyword = tokens[0].lower()
        if ended:
            raise NetlistError(f"{path}, line {line}: card after .ends: {text}")
        if keyword == ".subckt":
            if header is not None:
                raise NetlistError(f"{path}, line {line}: a second .subckt: {text}")
            if len(tokens) < 2 or any("=" in token for token in tokens[1:]):
                raise NetlistError(f"{path}, line {line}: .subckt needs a name and ports only: {text}")
            header = (tokens[1], tuple(tokens[2:]))
        elif keyword == ".ends":
            if header is None or len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != header[0].lower()):
                raise NetlistError(f"{path}, line {line}: .ends does not close the .subckt: {text}")
            ended = True
        elif header is None:
            raise NetlistError(f"{path}, line {line}: card before .subckt: {text}")
        else:
            card = _card(path, line, text)
            if card.name.lower() in names:
                raise NetlistError(f"{path}, line {line}: {card.name} given twice")
            names.add(card.name.lower())
            cards.append(card)
    if header is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}, line {line}: no .ends after {header[0]}")
    return Netlist(path, header[0], header[1], cards)


# shifting

def _shift(kind, dvn_mv, dvp_mv):
    return dvn_mv if kind == "n" else dvp_mv


def _kind(transistor):
    try:
        return polarity(transistor.model)
    except PolarityError as error:
        raise NetlistError(str(error)) from None


class Shift:
    """What every transistor of a netlist is shifted by: its polarity's dVn or dVp, or a dV of its own.

    A dV is always a change of abs(Vth) in mV, so a positive one is slower on either polarity.
    """

    def __init__(self, dvn_mv=None, dvp_mv=None, by_instance=None):
        if by_instance is None:
            if dvn_mv is None or dvp_mv is None:
                raise NetlistError("a shift needs both dVn and dVp, or a dV for each instance")
            values = [dvn_mv, dvp_mv]
        else:
            if dvn_mv is not None or dvp_mv is not None:
                raise NetlistError("a shift is either (dVn, dVp) or a dV for each instance, not both")
            values = list(by_instance.values())
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise NetlistError(f"shift of {value!r} mV")
        self.dvn_mv, self.dvp_mv = dvn_mv, dvp_mv
        self.by_instance = None if by_instance is None else dict(by_instance)

    def __str__(self):
        if self.by_instance is None:
            return f"dVn = {self.dvn_mv:+g} mV, dVp = {self.dvp_mv:+g} mV"
        return "each instance's own dV"

    def check_names(self, netlist, where):
        """Every transistor of `netlist` needs its own dV, and no dV may name anything else."""
        if self.by_instance is None:
            return
        names = [card.name for card in netlist.transistors]
        missing = [name for name in names if name not in self.by_instance]
        extra = sorted(set(self.by_instance) - set(names))
        if missing:
            raise NetlistError(f"{where}: no dV for {', '.join(missing)}")
        if extra:
            raise NetlistError(f"{where}: a dV for {', '.join(extra)}, which is no transistor there")

    def of(self, transistor):
        """(polarity, dV in mV, its label in a message) of one transistor."""
        kind = _kind(transistor)
        if self.by_instance is None:
            value = _shift(kind, self.dvn_mv, self.dvp_mv)
            return kind, value, f"dV{kind} = {value:+g} mV"
        value = self.by_instance[transistor.name]
        return kind, value, f"its own dV = {value:+g} mV"


def internal_net(transistor):
    return f"{transistor.gate}__dvth_{transistor.name}"


def instance_elements(transistor, dv_mv):
    """The resistor and current source between the external and internal gate of `transistor`
    that move its abs(Vth) by `dv_mv`.

    The source drives its current into the internal gate, which returns through the resistor, so
    the internal gate sits the current times SHIFT_OHMS above the external one.
    """
    kind = _kind(transistor)
    nets = (transistor.gate, internal_net(transistor))
    amps = GATE_OFFSET[kind] * dv_mv / 1000 / SHIFT_OHMS
    if amps == 0:
        # no -0 in the deck
        amps = 0.0
    return (Resistor(f"Rdvth_{transistor.name}", *nets, f"{SHIFT_OHMS:g}"),
            CurrentSource(f"Idvth_{transistor.name}", *nets, amps))


def shift_elements(transistor, dvn_mv, dvp_mv):
    """instance_elements() at the shift of the transistor's polarity."""
    return instance_elements(transistor, _shift(_kind(transistor), dvn_mv, dvp_mv))


def write_shifted(source, target, dvn_mv=None, dvp_mv=None, by_instance=None):
    """Write `target`: `source` with a shifted gate on every transistor, checked by compare().

    The shift is dVn on every NMOS and dVp on every PMOS, or with `by_instance` ({instance: dV})
    each transistor's own.
    """
    shift = Shift(dvn_mv, dvp_mv, by_instance)
    netlist = read_netlist(source)
    shift.check_names(netlist, source)
    taken = {net.lower() for net in netlist.ports + tuple(net for card in netlist.cards for net in card.nets)}
    if shift.by_instance is None:
        title = f"with dVn = {dvn_mv:+g} mV, dVp = {dvp_mv:+g} mV"
    else:
        title = "with each transistor's own dV"
    lines = [f"* generated by kavth.cell.netlist from {Path(source).name} {title}",
             " ".join([".subckt", netlist.name, *netlist.ports])]
    for card in netlist.cards:
        if isinstance(card, (Source, CurrentSource)):
            raise NetlistError(f"{source}, line {card.line}: {card.name}: a source in the netlist to shift")
        if not isinstance(card, Transistor):
            lines.append(card.text())
            continue
        multiplier = [key for key, _ in card.parameters if key.lower() in ("m", "mult")]
        if multiplier:
            raise NetlistError(f"{source}, line {card.line}: {card.name} has {multiplier[0]}=; "
                               "repeat the instance instead")
        internal = internal_net(card)
        if internal.lower() in taken:
            raise NetlistError(f"{source}, line {card.line}: {card.name}: net {internal} already exists")
        try:
            elements = instance_elements(card, shift.of(card)[1])
        except NetlistError as error:
            raise NetlistError(f"{source}, line {card.line}: {card.name}: {error}") from None
        lines.append(replace(card, gate=internal).text())
        lines += [element.text() for element in elements]
    lines.append(f".ends {netlist.name}")

    # write then rename, so that a netlist compare() refuses is never left at `target`
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=target.parent, prefix=f"{target.name}.", suffix=".part",
                                         delete=False, encoding="utf-8")
    try:
        with handle:
            handle.write("\n".join(lines) + "\n")
        compare(source, handle.name, dvn_mv, dvp_mv, by_instance=by_instance)
        os.replace(handle.name, target)
    except BaseException:
        os.unlink(handle.name)
        raise
    return target


# checking

def _put_back(card, resistors, currents, uses, shift, problems):
    """`card` with its external gate back, once its two shift elements are checked and taken out."""
    names = (f"Rdvth_{card.name}", f"Idvth_{card.name}")
    resistor, current = resistors.pop(names[0], None), currents.pop(names[1], None)
    missing = [name for name, found in zip(names, (resistor, current)) if found is None]
    if missing:
        problems.append(f"{card.name}: no {' and no '.join(missing)} on its gate")
        return card
    if card.gate not in current.nets or current.plus == current.minus:
        problems.append(f"{card.name}: gate net {card.gate} is not one end of {current.name}")
        return card

    external = current.plus if current.minus == card.gate else current.minus
    if current.plus == card.gate:
        problems.append(f"{card.name}: {current.name} is turned the other way round; it must drive its current "
                        f"from {external} into the internal gate {card.gate}")
    elif resistor.nets != current.nets:
        problems.append(f"{card.name}: {resistor.name} is on {' '.join(resistor.nets)}, not on {external} "
                        f"{card.gate} beside {current.name}")
    else:
        try:
            kind, value, label = shift.of(card)
        except NetlistError as error:
            problems.append(f"{card.name}: {error}")
        else:
            offset = current.amps * SHIFT_OHMS * 1000
            needed = GATE_OFFSET[kind] * value
            if not math.isclose(offset, needed, rel_tol=1e-9, abs_tol=1e-9):
                problems.append(f"{card.name} ({kind.upper()}MOS): {current.name} puts the gate at external "
                                f"{offset:+.6g} mV, {label} needs external {needed:+.6g} mV")
    try:
        ohms = spice_number(resistor.value)
    except ValueError:
        ohms = math.nan
    if not math.isclose(ohms, SHIFT_OHMS, rel_tol=1e-9):
        problems.append(f"{card.name}: {resistor.name} is {resistor.value} ohm, the shift needs {SHIFT_OHMS:g} ohm")
    if uses.get(card.gate) != 3:
        problems.append(f"{card.name}: internal gate net {card.gate} is used elsewhere too")
    return replace(card, gate=external)


def _unshifted(shifted, shift, problems):
    """The shifted netlist's cards with every transistor's shift elements taken out and its gate put back."""
    resistors = {card.name: card for card in shifted.resistors if card.name.startswith("Rdvth_")}
    currents = {card.name: card for card in shifted.currents}
    elements = set(resistors) | set(currents)
    uses = {}
    for net in [*shifted.ports, *(net for card in shifted.cards for net in card.nets)]:
        uses[net] = uses.get(net, 0) + 1
    cards = []
    for card in shifted.cards:
        if isinstance(card, Source):
            problems.append(f"{card.name}: a source on no transistor's gate")
        elif isinstance(card, Transistor):
            cards.append(_put_back(card, resistors, currents, uses, shift, problems))
        elif card.name not in elements:
            cards.append(card)
    problems += [f"{name}: a source on no transistor's gate" for name in currents]
    problems += [f"{name}: a shift resistor on no transistor's gate" for name in resistors]
    return cards


def _differences(name, original, shifted):
    if type(original) is not type(shifted):
        return [f"{name}: a {type(original).__name__.lower()} in the source, a "
                f"{type(shifted).__name__.lower()} in the target"]
    found = []
    if original.nets != shifted.nets:
        found.append(f"{name}: nets {' '.join(shifted.nets)} in the target, "
                     f"{' '.join(original.nets)} in the source")
    if isinstance(original, (Capacitor, Resistor)) and original.value != shifted.value:
        found.append(f"{name}: {shifted.value} in the target, {original.value} in the source")
    if isinstance(original, Transistor):
        if original.model != shifted.model:
            found.append(f"{name}: model {shifted.model} in the target, {original.model} in the source")
        keys = [key for key, _ in original.parameters]
        if [key for key, _ in shifted.parameters] != keys:
            found.append(f"{name}: parameters {' '.join(key for key, _ in shifted.parameters)} in the target, "
                         f"{' '.join(keys)} in the source")
        else:
            for (key, old), (_, new) in zip(original.parameters, shifted.parameters):
                if old != new:
                    found.append(f"{name}: {key}={new} in the target, {key}={old} in the source")
    return found


def compare(source, target, dvn_mv=None, dvp_mv=None, by_instance=None):
    """Check that `target` is `source` with exactly the shift elements added, at (dVn, dVp) or at
    each instance's own dV (`by_instance`).

    The orientation checked is GATE_OFFSET's, the one write_shifted writes; that the convention
    itself moves Vth the right way is tests/test_shift.py's job, in ngspice.
    """
    shift = Shift(dvn_mv, dvp_mv, by_instance)
    original = read_netlist(source)
    shift.check_names(original, source)
    shifted = read_netlist(target)
    problems = []
    if shifted.name != original.name:
        problems.append(f"subcircuit {shifted.name} in the target, {original.name} in the source")
    if shifted.ports != original.ports:
        problems.append(f"ports {' '.join(shifted.ports)} in the target, "
                        f"{' '.join(original.ports)} in the source")
    cards = _unshifted(shifted, shift, problems)

    by_name = {card.name: card for card in cards}
    for card in original.cards:
        if card.name not in by_name:
            problems.append(f"{card.name}: missing from the target")
        else:
            problems += _differences(card.name, card, by_name[card.name])
    known = {card.name for card in original.cards}
    problems += [f"{card.name}: not in the source" for card in cards if card.name not in known]
    order = [card.name for card in cards if card.name in known]
    if not problems and order != [card.name for card in original.cards]:
        problems.append("cards in another order than the source's")
    if problems:
        raise NetlistError(f"{target} is not {source} shifted by {shift}:\n  " + "\n  ".join(problems))
