"""SPICE deck templates under decks/, rendered by named fields."""

import string
from pathlib import Path

FOLDER = Path(__file__).parent / "decks"


def render(template, **fields):
    text = (FOLDER / f"{template}.sp").read_text()
    names = {name for _, name, _, _ in string.Formatter().parse(text) if name}
    missing = names - fields.keys()
    if missing:
        raise KeyError(f"deck {template} needs {sorted(missing)}")
    lines = text.format(**fields).splitlines()
    if not lines[0].startswith("*"):
        raise ValueError(f"deck {template} has no title line")
    return lines
