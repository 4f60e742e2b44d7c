import pytest

from kavth.spice import cache
from kavth.spice.cache import Cache

DECK = ["* kavth test rc", ".temp 25", "vin a 0 pulse(0 1.8 100p 50p 50p 1n 2n)", "r1 a y 1k", "c1 y 0 100f"]
COMMANDS = ["alter c1 = 200f", "tran 1p 2n"]
VERSION = "45"
LIBRARY = "0" * 64
MEASURE = "tests.fall_delay:0123456789abcdef()"


def base_key(**changes):
    inputs = dict(deck_lines=DECK, commands=COMMANDS, version=VERSION, library_hash=LIBRARY,
                  measure=MEASURE)
    inputs.update(changes)
    return cache.key(**inputs)


def test_same_inputs_same_key():
    assert base_key() == base_key(deck_lines=list(DECK), commands=list(COMMANDS))


@pytest.mark.parametrize("changes", [
    {"deck_lines": DECK[:-1] + ["c1 y 0 101f"]},
    {"deck_lines": [line.replace(".temp 25", ".temp 27") for line in DECK]},
    {"commands": COMMANDS[:1] + ["alter r1 = 2k"] + COMMANDS[1:]},
    {"library_hash": "1" + LIBRARY[1:]},
    {"measure": MEASURE.replace("0123", "3210")},
], ids=["deck", "temp", "alter", "library", "measure"])
def test_key_follows_every_input(changes):
    assert base_key(**changes) != base_key()


def test_round_trip(tmp_path):
    store = Cache(tmp_path)
    name = base_key()
    assert store.get(name) is None
    store.put(name, {"delay": 2.5e-11, "slews": [1e-11, 2e-11]})
    assert store.get(name) == {"delay": 2.5e-11, "slews": [1e-11, 2e-11]}


@pytest.mark.parametrize("interrupt", [OSError, KeyboardInterrupt])
def test_interrupted_write_leaves_no_entry(interrupt, tmp_path, monkeypatch):
    def half_dump(result, handle, **options):
        handle.write('{"delay": 2.5')
        handle.flush()
        raise interrupt("write stopped")

    monkeypatch.setattr(cache.json, "dump", half_dump)
    store = Cache(tmp_path)
    name = base_key()
    with pytest.raises(interrupt):
        store.put(name, {"delay": 2.5e-11})
    assert list(tmp_path.rglob("*.json")) == []
    assert list(tmp_path.rglob("*.part")) == []
    assert store.get(name) is None
