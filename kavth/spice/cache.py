"""Results keyed by the whole circuit state; only successful runs are stored."""

import hashlib
import json
import os
import tempfile
from pathlib import Path

import numpy as np


def key(deck_lines, commands, version, library_hash, measure=""):
    """SHA-256 over the rendered deck, every command sent since load, the ngspice version,
    the model library's hash and the measurement applied to the result."""
    digest = hashlib.sha256()
    for part in ("deck", *deck_lines, "commands", *commands, "version", version,
                 "library", library_hash, "measure", measure):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, name, suffix=".json"):
        return self.folder / name[:2] / f"{name}{suffix}"

    def get(self, name):
        path = self._path(name)
        if path.is_file():
            with open(path, encoding="utf-8") as handle:
                return json.load(handle)
        arrays = self._path(name, ".npz")
        if arrays.is_file():
            with np.load(arrays) as data:
                return {key: data[key] for key in data.files}
        return None

    def put(self, name, result):
        """A dict of arrays goes into an .npz, anything else into JSON."""
        binary = isinstance(result, dict) and any(isinstance(v, np.ndarray) for v in result.values())
        path = self._path(name, ".npz" if binary else ".json")
        path.parent.mkdir(parents=True, exist_ok=True)

        # write then rename, so an interrupted run leaves no half entry
        handle = tempfile.NamedTemporaryFile("wb" if binary else "w", dir=path.parent, suffix=".part",
                                             delete=False, **({} if binary else {"encoding": "utf-8"}))
        try:
            with handle:
                if binary:
                    np.savez_compressed(handle, **result)
                else:
                    json.dump(result, handle, sort_keys=True)
            os.replace(handle.name, path)
        except BaseException:
            os.unlink(handle.name)
            raise
