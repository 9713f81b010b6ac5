"""Where the process kit's files lie."""

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}


class KitError(Exception):
    pass


def kit_root(kit: str = "sky130") -> Path:
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': this tool supports {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / KITS[kit]
    if not root.is_dir():
        raise KitError(f"kit '{kit}' not found at {root}")
    return root


def layer_properties(kit: str = "sky130") -> Path:
    path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / f"{KITS[kit]}.lyp"
    if not path.is_file():
        raise KitError(f"layer properties file missing: {path}")
    return path


def model_library(kit: str = "sky130") -> Path:
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path
