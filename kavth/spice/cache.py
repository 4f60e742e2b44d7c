"""Results keyed by the whole circuit state; only successful runs are stored."""

import ast
import functools
import hashlib
import inspect
import io
import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

PACKAGE = Path(__file__).resolve().parents[1]
CHECKSUM = "_sha256"
ASIDE = "quarantine"


class DamagedEntry(ValueError):
    pass


def key(deck_lines, commands, version, library_hash, measure=""):
    """SHA-256 over the rendered deck, every command sent since load, the ngspice version,
    the model library's hash and the measurement applied to the result."""
    digest = hashlib.sha256()
    for part in ("deck", *deck_lines, "commands", *commands, "version", version,
                 "library", library_hash, "measure", measure):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# measurement code

def _module_file(name):
    parts = name.split(".")[1:]
    candidates = [PACKAGE.joinpath(*parts, "__init__.py")]
    if parts:
        candidates.append(PACKAGE.joinpath(*parts[:-1], parts[-1] + ".py"))
    return next((path for path in candidates if path.is_file()), None)


def _kavth_imports(name, path, text):
    """{module: required} for every kavth import in a file, function-level ones included.

    The names after `from x import` are modules only sometimes, so those are looked up but not required.
    """
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = {}
    for node in ast.walk(ast.parse(text, filename=str(path))):
        if isinstance(node, ast.Import):
            found.update((alias.name, True) for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([node.module] if node.module else []))
            found[base] = True
            for alias in node.names:
                found.setdefault(f"{base}.{alias.name}", False)

    # importing a module runs every package above it
    for module in list(found):
        parts = module.split(".")
        found.update((".".join(parts[:end]), True) for end in range(1, len(parts)))
    return {module: required for module, required in found.items()
            if module == "kavth" or module.startswith("kavth.")}


@functools.lru_cache(maxsize=None)
def _reach(name, path):
    # once per process, so a persistent worker keys on the code it loaded, not on later edits
    sources = {}
    queue = [(name, Path(path))]
    while queue:
        module, file = queue.pop()
        if module in sources:
            continue
        sources[module] = file.read_bytes()
        for target, required in _kavth_imports(module, file, sources[module]).items():
            found = _module_file(target)
            if found is not None:
                queue.append((target, found))
            elif required:
                raise ValueError(f"{file} imports {target}, which has no source file in {PACKAGE}")
    return sources


@functools.lru_cache(maxsize=None)
def code_digest(*items):
    """SHA-256 over the source of each function's or class's own module and of every kavth module
    those reach through imports. Only file contents and module names go in, so every copy of the
    project gives the same digest."""
    sources = {}
    for item in items:
        try:
            path = inspect.getsourcefile(item)
        except TypeError:
            path = None
        if path is None:
            raise ValueError(f"{item!r} has no source file, so no cache key can cover its code")
        sources.update(_reach(item.__module__, path))

    digest = hashlib.sha256()
    for module in sorted(sources):
        digest.update(f"{module} {len(sources[module])}\n".encode())
        digest.update(sources[module])
    return digest.hexdigest()


# entry checksums

def _json_digest(name, content):
    text = json.dumps(content, sort_keys=True)
    return hashlib.sha256(f"{name}\0{text}".encode()).hexdigest()


def _array_digest(name, arrays):
    digest = hashlib.sha256(f"{name}\0".encode())
    for field in sorted(arrays):
        array = np.asarray(arrays[field])
        digest.update(f"{field}\0{array.dtype.str}\0{array.shape}\0".encode())
        digest.update(array.tobytes(order="C"))
    return digest.hexdigest()


def _read_json(name, data):
    entry = json.loads(data)
    if not isinstance(entry, dict) or set(entry) != {"result", CHECKSUM}:
        raise DamagedEntry("not a checksummed entry")
    if entry[CHECKSUM] != _json_digest(name, entry["result"]):
        raise DamagedEntry("checksum does not match the content")
    return entry["result"]


def _read_arrays(name, data):
    if not data.startswith(b"PK\x03\x04"):
        raise DamagedEntry("not an npz archive")
    with np.load(io.BytesIO(data)) as archive:
        arrays = {field: archive[field] for field in archive.files}
    stored = arrays.pop(CHECKSUM, None)
    if stored is None:
        raise DamagedEntry("no checksum")
    if stored.shape != () or str(stored) != _array_digest(name, arrays):
        raise DamagedEntry("checksum does not match the content")
    return arrays


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, name, suffix=".json"):
        return self.folder / name[:2] / f"{name}{suffix}"

    def get(self, name):
        """The stored result, or None when there is none or it was damaged and has been set aside."""
        for suffix, read in ((".json", _read_json), (".npz", _read_arrays)):
            path = self._path(name, suffix)
            try:
                data = path.read_bytes()
            except FileNotFoundError:
                continue
            # the bytes are already in memory, so any failure here is in the entry itself
            try:
                return read(name, data)
            except Exception as error:
                reason = str(error) if isinstance(error, DamagedEntry) else f"{type(error).__name__}: {error}"
                self._set_aside(path, data, reason)
                return None
        return None

    def _set_aside(self, path, data, reason):
        aside = self.folder / ASIDE / f"{path.stem}.{hashlib.sha256(data).hexdigest()[:12]}{path.suffix}"
        aside.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.replace(path, aside)
        except FileNotFoundError:
            # another worker met the same entry and moved it first
            pass
        print(f"cache entry {path} is damaged ({reason}), moved to {aside}, simulating again",
              file=sys.stderr)

    def put(self, name, result):
        """A dict of arrays goes into an .npz, anything else into JSON."""
        binary = isinstance(result, dict) and any(isinstance(v, np.ndarray) for v in result.values())
        path = self._path(name, ".npz" if binary else ".json")
        if binary:
            arrays = {field: np.asarray(value) for field, value in result.items()}
            if CHECKSUM in arrays:
                raise ValueError(f"a result field may not be called {CHECKSUM}")
            if any(array.dtype.hasobject for array in arrays.values()):
                raise ValueError("object arrays would need pickle, which the cache does not load")
            arrays[CHECKSUM] = np.array(_array_digest(name, arrays))
        else:
            # checksum what a reader will see, so that tuples and integer keys still match
            content = json.loads(json.dumps(result, sort_keys=True))
            entry = {"result": content, CHECKSUM: _json_digest(name, content)}
        path.parent.mkdir(parents=True, exist_ok=True)

        # write then rename, so an interrupted run leaves no half entry
        handle = tempfile.NamedTemporaryFile("wb" if binary else "w", dir=path.parent, suffix=".part",
                                             delete=False, **({} if binary else {"encoding": "utf-8"}))
        try:
            with handle:
                if binary:
                    np.savez_compressed(handle, **arrays)
                else:
                    json.dump(entry, handle, sort_keys=True)
            os.replace(handle.name, path)
        except BaseException:
            os.unlink(handle.name)
            raise
