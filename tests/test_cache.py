import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kavth
from kavth.spice import cache, kit
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit, measure_tag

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


# measurement code in the key

KEY_SCRIPT = ("import sys\n"
              "import kavth\n"
              "from kavth.cell.bench import summarise\n"
              "from kavth.device.sweep import read_curves\n"
              "from kavth.spice.circuit import Circuit\n"
              "from kavth.spice.session import Session\n"
              "# only the class and the version of a session go into a key, so ngspice is not started\n"
              "session = Session.__new__(Session)\n"
              "session.version, session.loaded, session.state = '45', None, {}\n"
              "print(kavth.__file__)\n"
              "for measure in (summarise, read_curves):\n"
              "    print(Circuit(session, sys.argv[1:], 'probe', None).key('tran 1p 2n', measure, 1))\n")


def keys_in(root):
    """Cache keys of a bench run and of a sweep, in a fresh process that imports kavth from `root`."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    lines = subprocess.run([sys.executable, "-c", KEY_SCRIPT, *DECK], cwd=root, env=environment,
                           capture_output=True, text=True, check=True).stdout.splitlines()
    assert Path(lines[0]).resolve() == (Path(root) / "kavth" / "__init__.py").resolve()
    assert len(lines) == 3
    return {"bench": lines[1], "sweep": lines[2]}


def project_copy(folder):
    shutil.copytree(Path(kavth.__file__).parent, folder / "kavth",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def edit(path, pattern, addition):
    text = path.read_text()
    found = re.search(pattern, text, flags=re.MULTILINE)
    assert found, f"{pattern} not in {path}"
    path.write_text(text[:found.end()] + addition + text[found.end():])


def test_key_follows_every_reached_module(tmp_path):
    original = keys_in(Path(kavth.__file__).parents[1])
    untouched = project_copy(tmp_path / "untouched")
    helper = project_copy(tmp_path / "helper")
    edit(helper / "kavth" / "cell" / "measure.py", r"^def integrate\(.*\):\n",
         "    current = 10 * np.asarray(current)\n")
    unreached = project_copy(tmp_path / "unreached")
    edit(unreached / "kavth" / "cell" / "lef.py", r"\Z", "\n\nEXTRA = 1\n")

    assert keys_in(untouched) == original
    assert keys_in(helper)["bench"] != original["bench"]
    assert keys_in(unreached) == original


def test_key_follows_the_session(tmp_path):
    # the session runs every analysis and decides whether it failed, so an edit of its failure
    # pattern must miss the cache of every measurement, not only of those that import it
    original = keys_in(Path(kavth.__file__).parents[1])
    failure = project_copy(tmp_path / "failure")
    edit(failure / "kavth" / "spice" / "session.py", r"^_FAILURE = re.compile\(\n", '    r"nokit warning|"\n')
    found = keys_in(failure)
    assert found["bench"] != original["bench"]
    assert found["sweep"] != original["sweep"]


def last_value(session):
    return float(session.vector("y")[-1])


def test_key_follows_the_session_class(tmp_path, monkeypatch):
    # a stand-in session keys on its own source, so two of them never share an entry
    monkeypatch.syspath_prepend(str(tmp_path))
    keys = []
    for number, comment in enumerate(("", "# edited\n")):
        (tmp_path / f"standin_{number}.py").write_text(
            f"{comment}class Standin:\n    version = '45'\n    loaded = None\n    state = {{}}\n")
        standin = importlib.import_module(f"standin_{number}").Standin
        keys.append(Circuit(standin(), DECK, "probe", None).key("tran 1p 2n", last_value))
    assert keys[0] != keys[1]


def test_tag_needs_source():
    with pytest.raises(ValueError, match="no source file"):
        measure_tag(len, Circuit)


def test_tag_fails_on_missing_kavth_module(tmp_path):
    # a function-level import is followed as well
    source = tmp_path / "missing_import.py"
    source.write_text("def probe(session):\n    from kavth.cell import no_such_module\n"
                      "    import kavth.no_such_package.curves\n")
    namespace = {"__name__": "missing_import"}
    exec(compile(source.read_text(), str(source), "exec"), namespace)
    with pytest.raises(ValueError, match="no_such_package"):
        measure_tag(namespace["probe"], Circuit)


# the model library's hash

@pytest.fixture
def made_up_kit(tmp_path, monkeypatch):
    """A kit named sky130A under a made-up PDK_ROOT, with one library and one device file."""
    top = tmp_path / "sky130A"
    library = top / "libs.tech" / "combined" / "sky130.lib.spice"
    device = top / "libs.ref" / "sky130_fd_pr" / "spice" / "nokit_nfet.pm3.spice"
    for path, text in ((library, ".lib tt\n.include nokit_nfet.pm3.spice\n.endl tt\n"),
                       (device, ".model nokit_nfet nmos level=54 vth0=0.45\n")):
        path.parent.mkdir(parents=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.library_hash.cache_clear()
    yield device
    kit.library_hash.cache_clear()


def test_library_hash_follows_the_files(made_up_kit):
    first = kit.library_hash()
    made_up_kit.write_text(made_up_kit.read_text().replace("0.45", "0.46"))
    assert kit.library_hash() == first
    kit.library_hash.cache_clear()
    assert kit.library_hash() != first


def test_library_hash_takes_nothing_from_the_environment(made_up_kit, monkeypatch):
    first = kit.library_hash()
    kit.library_hash.cache_clear()
    monkeypatch.setenv("KAVTH_LIBRARY_HASH", "0" * 64)
    assert kit.library_hash() == first


def test_library_hash_needs_the_library(made_up_kit, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").unlink()
    with pytest.raises(FileNotFoundError, match="no combined model library"):
        kit.library_hash()


# damaged entries

CURVES = {"vgs": np.linspace(0.0, 1.8, 7), "id": np.arange(14.0).reshape(2, 7) * 1e-6}
SUMMARY = {"charge": {"vvpwr": 2.71e-15}, "final": {"y": 1.8}, "crossings": [1e-10, 3e-10]}


def garbage(path, name, store):
    path.write_text('{"result": {"charge": {"vvpwr": 2.7')


def scaled_json(path, name, store):
    text = path.read_text()
    assert "2.71e-15" in text
    path.write_text(text.replace("2.71e-15", "2.71e-14"))


def without_checksum(path, name, store):
    path.write_text('{"charge": {"vvpwr": 2.71e-15}, "final": {"y": 1.8}, "crossings": [1e-10, 3e-10]}')


def truncated(path, name, store):
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def flipped(path, name, store):
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 8] = bytes(byte ^ 0xFF for byte in data[middle:middle + 8])
    path.write_bytes(bytes(data))


def scaled_arrays(path, name, store):
    with np.load(path) as archive:
        arrays = {field: archive[field] for field in archive.files}
    arrays["id"] = arrays["id"] * 10
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **arrays)


def arrays_without_checksum(path, name, store):
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **CURVES)


def swapped(path, name, store):
    other = base_key(commands=COMMANDS + ["alter c1 = 300f"])
    store.put(other, CURVES if path.suffix == ".npz" else SUMMARY)
    shutil.copyfile(store._path(other, path.suffix), path)


DAMAGES = [(SUMMARY, garbage), (SUMMARY, scaled_json), (SUMMARY, without_checksum), (SUMMARY, swapped),
           (CURVES, truncated), (CURVES, flipped), (CURVES, scaled_arrays), (CURVES, arrays_without_checksum),
           (CURVES, swapped)]


def same(found, expected):
    if isinstance(expected, dict) and any(isinstance(value, np.ndarray) for value in expected.values()):
        return found.keys() == expected.keys() and all(np.array_equal(found[field], expected[field])
                                                       for field in expected)
    return found == expected


@pytest.mark.parametrize("result, damage", DAMAGES,
                         ids=[f"{damage.__name__}-{'npz' if result is CURVES else 'json'}"
                              for result, damage in DAMAGES])
def test_damaged_entry_is_set_aside(result, damage, tmp_path, capsys):
    store = Cache(tmp_path)
    name = base_key()
    store.put(name, result)
    path = store._path(name, ".npz" if result is CURVES else ".json")
    assert path.is_file()
    assert same(store.get(name), result)
    damage(path, name, store)
    damaged = path.read_bytes()

    assert store.get(name) is None
    assert not path.exists()
    aside = list((tmp_path / cache.ASIDE).iterdir())
    assert [item.read_bytes() for item in aside] == [damaged]
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and str(path) in message[0] and str(aside[0]) in message[0]

    store.put(name, result)
    assert same(store.get(name), result)
    assert capsys.readouterr().err == ""


def test_integer_keys_and_tuples_read_back(tmp_path, capsys):
    store = Cache(tmp_path)
    store.put(base_key(), {2: (1.0, 2.0), 10: [3.0]})
    assert store.get(base_key()) == {"2": [1.0, 2.0], "10": [3.0]}
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("result", [dict(CURVES, _sha256=np.zeros(2)),
                                    dict(CURVES, labels=np.array([{"a": 1}], dtype=object))],
                         ids=["reserved", "object"])
def test_put_refuses_what_cannot_be_checked(result, tmp_path):
    store = Cache(tmp_path)
    with pytest.raises(ValueError):
        store.put(base_key(), result)
    assert list(tmp_path.rglob("*.npz")) == []
