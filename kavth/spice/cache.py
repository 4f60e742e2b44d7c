"""Results keyed by the whole circuit state; only successful runs are stored."""

import hashlib
import json
import os
import tempfile
from pathlib import Path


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

    def _path(self, name):
        return self.folder / name[:2] / f"{name}.json"

    def get(self, name):
        path = self._path(name)
        if not path.is_file():
            return None
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)

    def put(self, name, result):
        path = self._path(name)
        path.parent.mkdir(parents=True, exist_ok=True)

        # write then rename, so an interrupted run leaves no half entry
        handle = tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".part", delete=False,
                                             encoding="utf-8")
        try:
            with handle:
                json.dump(result, handle, sort_keys=True)
            os.replace(handle.name, path)
        except BaseException:
            os.unlink(handle.name)
            raise
