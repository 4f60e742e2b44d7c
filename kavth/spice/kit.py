"""Paths and settings of the sky130A kit as installed on this machine."""

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

# the kit's own ngspice init (libs.tech/ngspice/spinit)
SPINIT = ("set ngbehavior=hsa", "set ng_nomodcheck")


class KitError(FileNotFoundError):
    """The kit or one of its files is not where kavth looks for it."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(name=KIT):
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"no process kit named {name} under {pdk_root()}")
    return path


def model_library(name=KIT):
    path = kit_dir(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {name} has no combined model library at {path}")
    return path


def liberty(corner="tt_025C_1v80", name=KIT):
    path = kit_dir(name) / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit {name} has no Liberty for {corner}")
    return path


def lef(name=KIT):
    path = kit_dir(name) / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise KitError(f"kit {name} has no cell LEF")
    return path


def names_model_library(line):
    return bool(re.match(r"\s*\.lib\s+\S*sky130\.lib\.spice", line, re.IGNORECASE))


@lru_cache(maxsize=None)
def library_hash(name=KIT):
    """SHA-256 over the combined library and the device files it includes from libs.ref.

    Every process hashes the files itself, once, because a hash handed in from outside could belong
    to another library. That is far cheaper than the library parse each worker makes anyway.
    """
    top = model_library(name).parent
    devices = kit_dir(name) / "libs.ref" / "sky130_fd_pr" / "spice"
    digest = hashlib.sha256()
    for folder in (top, devices):
        for path in sorted(folder.rglob("*")):
            if path.is_file():
                digest.update(str(path.relative_to(folder)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()
