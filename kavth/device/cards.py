"""The kit's binned model cards for a transistor flavour, read from the combined library."""

import re
from functools import lru_cache

from kavth.spice import kit

# instance sizes are in um (the kit sets scale = 1e-6), while lmin and friends are in metres
SCALE = 1e-6
# a bin edge is matched with this slack, as the cards write 0.15 um as 1.5e-07
EDGE = 1e-9


class CardError(ValueError):
    pass


def _models_file(name=kit.KIT):
    path = kit.model_library(name).parent / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise CardError(f"kit {name} has no continuous/models_fet.spice")
    return path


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
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", card)}


@lru_cache(maxsize=None)
def _subcircuits(name=kit.KIT):
    """Each transistor subcircuit: the model family its device line names, and every card of it."""
    found = {}
    current = None
    family = None
    models = {}
    for card in _joined(_models_file(name).read_text(errors="replace")):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current, family = words[1], None
        elif head == ".ends":
            if current:
                found[current] = family
            current = None
        elif current and head.startswith("m") and family is None and len(words) > 5:
            family = words[5]
        elif head == ".model" and len(words) >= 3:
            models[words[1]] = _parameters(card)
    result = {}
    for subckt, family in found.items():
        if not family:
            continue
        cards = {model: values for model, values in models.items()
                 if model == family or model.startswith(family + ".")}
        result[subckt] = (family, cards)
    return result


def model_cards(model, name=kit.KIT):
    """{card name: parameters} of a subcircuit such as sky130_fd_pr__nfet_01v8."""
    table = _subcircuits(name)
    if model not in table:
        raise CardError(f"kit {name} has no transistor subcircuit {model}")
    family, cards = table[model]
    if not cards:
        raise CardError(f"{model} names model family {family}, which has no cards")
    return cards


def bins(model, name=kit.KIT):
    """Every card's L and W range, in um."""
    found = []
    for card, values in model_cards(model, name).items():
        try:
            limits = {key: float(values[key]) / SCALE for key in ("lmin", "lmax", "wmin", "wmax")}
        except (KeyError, ValueError) as error:
            raise CardError(f"{model} card {card} has no usable size range: {error}") from error
        found.append(dict(limits, card=card))
    return sorted(found, key=lambda item: (item["lmin"], item["wmin"]))


def card_for(model, l_um, w_um, name=kit.KIT):
    """The card that serves a drawn size; raises when none does."""
    for item in bins(model, name):
        if (item["lmin"] - EDGE <= l_um <= item["lmax"] + EDGE
                and item["wmin"] - EDGE <= w_um <= item["wmax"] + EDGE):
            return item
    raise CardError(f"{model} has no model for L = {l_um} um, W = {w_um} um")


def length_edges(model, w_um, name=kit.KIT):
    """Bin edges along L at one width, in um."""
    edges = set()
    for item in bins(model, name):
        if item["wmin"] - EDGE <= w_um <= item["wmax"] + EDGE:
            edges.update((round(item["lmin"], 6), round(item["lmax"], 6)))
    if not edges:
        raise CardError(f"{model} has no bin at W = {w_um} um")
    return sorted(edges)
