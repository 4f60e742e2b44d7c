"""Files written whole or not at all."""

import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Write then rename, so a stopped run never leaves half a file where the old one stood."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, suffix=".part", delete=False, encoding="utf-8")
    try:
        with handle:
            handle.write(text)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise
    return path
