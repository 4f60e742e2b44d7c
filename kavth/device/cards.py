"""The kit's binned model cards for a transistor flavour, read from the files its combined library includes."""

import ast
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache

from kavth.spice import kit

# instance sizes are in um (the kit sets scale = 1e-6), while lmin and friends are in metres
SCALE = 1e-6
# a bin edge is matched with this slack, as the cards write 0.15 um as 1.5e-07
EDGE = 1e-9
CORNER = "tt"
SIZE_FIELDS = ("lmin", "lmax", "wmin", "wmax")

INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)""", re.MULTILINE | re.IGNORECASE)
# a card's name = value, where the value is a braced or quoted expression or a single word
CARD_VALUE = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=()]+)")
# a .param name = value, where the value runs on to the next name = or the end of the card
ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)\s*")


class CardError(ValueError):
    pass


class ExpressionError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    family: str
    path: str
    cards: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)


# files

def _corner_files(name=kit.KIT, corner=CORNER):
    """Every file that the combined library's corner section includes, in order, and the section's own text.

    special_nfet_01v8, for example, is not in continuous/models_fet.spice: corners/tt.spice includes its
    tt model file from libs.ref/sky130_fd_pr/spice.
    """
    library = kit.model_library(name)
    text = library.read_text(errors="replace")
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", text,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise CardError(f"{library} has no section .lib {corner}")
    found = []

    def walk(folder, body):
        for match in INCLUDE.finditer(body):
            path = (folder / match.group(1)).resolve()
            if path in found:
                continue
            if not path.is_file():
                raise CardError(f"corner {corner} of {library} includes {path}, which does not exist")
            found.append(path)
            walk(path.parent, path.read_text(errors="replace"))

    walk(library.parent, section.group(1))
    return found, section.group(1)


def _joined(text):
    """Continuation lines folded into their cards, comments dropped."""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def _parameters(card):
    return {key.lower(): value for key, value in CARD_VALUE.findall(card)}


def _assignments(text):
    """The name = value pairs of a .param card, each value up to the next name =."""
    matches = list(ASSIGNMENT.finditer(text))
    found = {}
    for match, following in zip(matches, matches[1:] + [None]):
        end = following.start() if following else len(text)
        found[match.group(1).lower()] = text[match.end():end].strip()
    return found


def read_subcircuits(text, path=""):
    """Each transistor subcircuit of one SPICE file, and the file's global .param texts.

    A subcircuit's model family is the model its device line names, and its cards are the .model
    cards of that family anywhere in the file.
    """
    subcircuits = {}
    models = {}
    parameters = {}
    current = None
    for card in _joined(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = Subcircuit(words[1], "", str(path))
            current.parameters.update(_assignments(card.split(None, 1)[1]))
        elif head == ".ends":
            if current and current.family:
                subcircuits[current.name] = current
            current = None
        elif head == ".param":
            target = current.parameters if current else parameters
            target.update(_assignments(card[len(words[0]):]))
        elif current and head.startswith("m") and not current.family and len(words) > 5:
            current.family = words[5]
        elif head == ".model" and len(words) >= 3:
            models[words[1]] = _parameters(card)
    for subcircuit in subcircuits.values():
        family = subcircuit.family
        subcircuit.cards = {model: values for model, values in models.items()
                            if model == family or model.startswith(family + ".")}
    return subcircuits, parameters


@lru_cache(maxsize=None)
def _kit(name=kit.KIT, corner=CORNER):
    """({subcircuit: [Subcircuit for each file that defines it]}, {global parameter: text}) of a corner."""
    files, section = _corner_files(name, corner)
    parameters = {}
    for card in _joined(section):
        if card.split()[0].lower() == ".param":
            parameters.update(_assignments(card[len(".param"):]))
    found = {}
    for path in files:
        subcircuits, globals_ = read_subcircuits(path.read_text(errors="replace"), path)
        parameters.update(globals_)
        for subckt, item in subcircuits.items():
            found.setdefault(subckt, []).append(item)
    return found, parameters


def subcircuit(model, name=kit.KIT, corner=CORNER):
    table, _ = _kit(name, corner)
    if model not in table:
        raise CardError(f"kit {name} has no transistor subcircuit {model} at corner {corner}")
    if len(table[model]) > 1:
        raise CardError(f"{model} is defined in more than one file of corner {corner}: "
                        + ", ".join(item.path for item in table[model]))
    return table[model][0]


# expressions

def _nominal(value, *rest):
    return value


# Monte Carlo draws stand at their nominal value, as they do with the kit's switches at 0
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "abs": abs, "min": min,
             "max": max, "pow": math.pow, "agauss": _nominal, "gauss": _nominal, "aunif": _nominal,
             "unif": _nominal}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _node(node, lookup):
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name):
        return lookup(node.id.lower())
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node(node.operand, lookup)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_node(node.left, lookup), _node(node.right, lookup))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords
            and node.func.id.lower() in FUNCTIONS):
        return FUNCTIONS[node.func.id.lower()](*(_node(argument, lookup) for argument in node.args))
    raise ExpressionError(f"{ast.unparse(node)!r} is not a number, a parameter or a known function")


def evaluate(text, lookup):
    """A number or a SPICE expression (in braces, quotes or bare); lookup(name) gives a parameter's value."""
    source = str(text).strip()
    try:
        value = float(source)
    except ValueError:
        if len(source) >= 2 and (source[0], source[-1]) in (("{", "}"), ("'", "'")):
            source = source[1:-1]
        python = source.replace("{", "(").replace("}", ")").replace("^", "**")
        try:
            tree = ast.parse(python, mode="eval")
        except SyntaxError:
            raise ExpressionError(f"{text!r} is neither a number nor an expression") from None
        try:
            value = _node(tree.body, lookup)
        except (ArithmeticError, TypeError, ValueError) as error:
            if isinstance(error, ExpressionError):
                raise
            raise ExpressionError(f"{text!r} does not evaluate: {error}") from error
    if not math.isfinite(value):
        raise ExpressionError(f"{text!r} is {value}")
    return value


class Scope:
    """Parameter values by name: given numbers, then this scope's own texts, then the outer scope."""

    def __init__(self, texts, outer=None, given=None):
        self.texts = {key.lower(): value for key, value in texts.items()}
        self.outer = outer
        self.values = {key.lower(): float(value) for key, value in (given or {}).items()}
        self.busy = set()

    def get(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.texts:
            if name in self.busy:
                raise ExpressionError(f"parameter {name} depends on itself")
            self.busy.add(name)
            try:
                value = evaluate(self.texts[name], self.get)
            except ExpressionError as error:
                raise ExpressionError(f"parameter {name}: {error}") from None
            finally:
                self.busy.discard(name)
            self.values[name] = value
            return value
        if self.outer is not None:
            return self.outer.get(name)
        raise ExpressionError(f"no parameter {name}")


def scope(model, l_um=None, w_um=None, name=kit.KIT, corner=CORNER):
    """Where a card's expressions are evaluated: the subcircuit's own parameters, at a drawn size when one is
    given, inside the corner's global parameters."""
    _, parameters = _kit(name, corner)
    given = {key: value for key, value in (("l", l_um), ("w", w_um)) if value is not None}
    return Scope(subcircuit(model, name, corner).parameters, Scope(parameters), given)


def card_values(model, card, values, fields, where, defaults=None):
    """Named fields of one card as numbers; a field that is missing (without a default) or does not
    evaluate fails with the card and the field named."""
    defaults = defaults or {}
    found = {}
    for key in fields:
        if key not in values:
            if key in defaults:
                found[key] = defaults[key]
                continue
            raise CardError(f"{model} card {card} has no {key}")
        try:
            found[key] = evaluate(values[key], where.get)
        except ExpressionError as error:
            raise CardError(f"{model} card {card}: {key} = {values[key]} is not usable: {error}") from None
    return found


def size_ranges(model, cards):
    """Every card's L and W range, in um, from {card: {field: text}}."""
    found = []
    empty = Scope({})
    for card, values in cards.items():
        limits = card_values(model, card, values, SIZE_FIELDS, empty)
        limits = {key: value / SCALE for key, value in limits.items()}
        if not (0 < limits["lmin"] < limits["lmax"] and 0 < limits["wmin"] < limits["wmax"]):
            raise CardError(f"{model} card {card}: L from {limits['lmin']:g} to {limits['lmax']:g} um and "
                            f"W from {limits['wmin']:g} to {limits['wmax']:g} um is no size range")
        found.append(dict(limits, card=card))
    return sorted(found, key=lambda item: (item["lmin"], item["wmin"]))


def model_cards(model, name=kit.KIT, corner=CORNER):
    """{card name: parameters} of a subcircuit such as sky130_fd_pr__nfet_01v8."""
    item = subcircuit(model, name, corner)
    if not item.cards:
        raise CardError(f"{model} names model family {item.family}, which has no cards")
    return item.cards


def bins(model, name=kit.KIT, corner=CORNER):
    """Every card's L and W range, in um."""
    return size_ranges(model, model_cards(model, name, corner))


def _inside(value, low, high, top):
    """low <= value < high, with the top edge of the whole range closed."""
    if low - EDGE <= value < high - EDGE:
        return True
    return abs(high - top) <= EDGE and abs(value - high) <= EDGE


def serving(items, l_um, w_um):
    """The bin ngspice picks for a drawn size, or None: lmin <= L < lmax and wmin <= W < wmax, so a size
    on an edge belongs to the bin above it, and the top edges are closed."""
    top_l = max(item["lmax"] for item in items)
    top_w = max(item["wmax"] for item in items)
    for item in items:
        if _inside(l_um, item["lmin"], item["lmax"], top_l) and _inside(w_um, item["wmin"], item["wmax"], top_w):
            return item
    return None


def card_for(model, l_um, w_um, name=kit.KIT):
    """The card that serves a drawn size; raises when none does."""
    found = serving(bins(model, name), l_um, w_um)
    if found is None:
        raise CardError(f"{model} has no model for L = {l_um} um, W = {w_um} um")
    return found
