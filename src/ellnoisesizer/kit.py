"""Kit paths and the device catalogue."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from .errors import ToolError

KITS = {"sky130": "sky130A"}


class KitError(ToolError):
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


@dataclass(frozen=True)
class Device:
    """A transistor of the kit and the W and L box inside which its models run at every corner."""

    name: str
    polarity: str
    length_min_um: float = 0.35
    length_max_um: float = 20.0
    width_min_um: float = 0.42
    width_max_um: float = 100.0
    # at ss, "Pclm is not positive" stops ngspice for pfet_01v8 at W 0.42 to 0.45 um and L 20 um,
    # and for nfet_01v8 at W 0.42 um from L 18.9 um
    narrow_width_um: float = 0.5
    narrow_length_max_um: float = 18.5

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    def check_size(self, width_um: float, length_um: float) -> None:
        for label, value in (("W", width_um), ("L", length_um)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise KitError(f"{self.name}: {label} = {value!r} is not a number")
        if not self.width_min_um <= width_um <= self.width_max_um:
            raise KitError(f"{self.name}: W = {width_um} um is outside {self.width_min_um} to {self.width_max_um} um")
        if not self.length_min_um <= length_um <= self.length_max_um:
            raise KitError(f"{self.name}: L = {length_um} um is outside {self.length_min_um} to {self.length_max_um} um")
        if width_um < self.narrow_width_um and length_um > self.narrow_length_max_um:
            raise KitError(
                f"{self.name}: L = {length_um} um is above {self.narrow_length_max_um} um for W below "
                f"{self.narrow_width_um} um, where the models fail at ss")


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n"),
    "pfet_01v8": Device("pfet_01v8", "p"),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p"),
}


def device(name: str, kit: str = "sky130") -> Device:
    kit_root(kit)
    if name not in DEVICES:
        raise KitError(f"device '{name}' is not in the catalogue of kit {kit}: {', '.join(DEVICES)}")
    return DEVICES[name]


@dataclass(frozen=True)
class Resistor:
    """A poly resistor of the kit, drawn as straight segments of one width with a contact head at each end."""

    name: str
    width_um: float
    length_min_um: float
    length_max_um: float

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    def check_length(self, length_um: float) -> None:
        if not isinstance(length_um, (int, float)) or isinstance(length_um, bool) or not math.isfinite(length_um):
            raise KitError(f"{self.name}: L = {length_um!r} is not a number")
        if not self.length_min_um <= length_um <= self.length_max_um:
            raise KitError(f"{self.name}: L = {length_um} um is outside {self.length_min_um} to "
                           f"{self.length_max_um} um")


# a body shorter than its 2 um contact heads would be mostly head
RESISTORS = {"res_xhigh_po_0p35": Resistor("res_xhigh_po_0p35", 0.35, 2.0, 100.0)}


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor of the kit, whose w and l are the sides of its capm."""

    name: str
    side_min_um: float
    side_max_um: float

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    def check_size(self, width_um: float, length_um: float) -> None:
        for label, value in (("W", width_um), ("L", length_um)):
            if not self.side_min_um <= value <= self.side_max_um:
                raise KitError(f"{self.name}: {label} = {value} um is outside {self.side_min_um} to "
                               f"{self.side_max_um} um")


# the kit's own generator draws sides of 2 um to 30 um
CAPACITORS = {"cap_mim_m3_1": Capacitor("cap_mim_m3_1", 2.0, 30.0)}
