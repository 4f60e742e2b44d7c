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


class FolderError(OSError):
    pass


def writable(folder):
    """Make the folder if need be and write a file in it, or raise a FolderError that names it."""
    folder = Path(folder)
    existing = next((path for path in (folder, *folder.parents) if path.exists()), Path("."))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        where = "cannot be written" if existing == folder else f"cannot be made in {existing}"
        raise FolderError(f"folder {folder} {where} ({error.strerror or error})") from error
    return folder
