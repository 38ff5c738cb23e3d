# ----------------------------------------------------------------------
# tech.py  Layers and design rules read from the kit
# ----------------------------------------------------------------------

import json
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

KITS = {"ihp-sg13g2": "sg13g2"}

# PCell names of the 1.2 V devices and of the high-ohmic poly resistor
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rhigh": "rhigh"}

# A size in the PCell parameters (0.15u, 1m)
SIZE = re.compile(r"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([um])\s*")
SCALE = {"u": 1.0, "m": 1e3}


class TechError(Exception):
    pass


@dataclass
class Technology:
    kit: str
    dbu: float
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    def layer(self, name):
        if name not in self.layers:
            raise TechError(f"layer {name} is not in the {self.kit} layer table")
        return self.layers[name]

    def rule(self, name):
        key = name.replace(".", "_")
        if key not in self.rules:
            raise TechError(f"rule {name} is not in the {self.kit} rule table")
        return self.rules[key]

    def nm(self, name):
        """A rule in database units."""
        return round(self.rule(name) / self.dbu)

    @property
    def grid(self):
        return round(self.rule("grid") / self.dbu)

    def size_range(self, key, devices=tuple(DEVICES)):
        """Lowest and highest W or L (um) that every one of the devices accepts."""
        if not all(device in self.devices for device in devices):
            raise TechError(f"the {self.kit} device table lacks {' or '.join(devices)}")
        limits = [self.devices[device][key] for device in devices]
        return max(low for low, _ in limits), min(high for _, high in limits)


def kit_folder(kit):
    if kit not in KITS:
        raise TechError(f"unknown kit {kit}; this tool knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    folder = Path(root, kit, "libs.tech", "klayout", "tech")
    if not folder.is_dir():
        raise TechError(f"{kit} is not installed under PDK_ROOT ({folder} is missing)")
    return folder


def read_layers(path):
    text = path.read_text()
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        found = re.match(r"\s*(\d+)/(\d+)", source)
        if found:
            layers[name.strip()] = (int(found.group(1)), int(found.group(2)))
    if not layers:
        raise TechError(f"no layers could be read from {path}")
    return layers


def read_rules(path):
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as problem:
        raise TechError(f"the rule table {path} cannot be read: {problem}") from problem
    return {key: float(value) for key, value in table.items() if isinstance(value, (int, float))}


def read_devices(path):
    """W and L ranges (um) of the 1.2 V devices and the resistor, as the kit's PCells state them."""
    try:
        parameters = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as problem:
        raise TechError(f"the device parameters {path} cannot be read: {problem}") from problem
    if not isinstance(parameters, dict):
        raise TechError(f"the device parameters {path} hold no table of techParams")
    devices = {}
    for device, pcell in {**DEVICES, **RESISTORS}.items():
        devices[device] = {}
        for key in ("W", "L"):
            bounds = []
            for name in (f"{pcell}_min{key}", f"{pcell}_max{key}"):
                found = SIZE.fullmatch(str(parameters.get(name, "")))
                if not found:
                    raise TechError(f"{path} has no size in um for {name}")
                bounds.append(float(found.group(1)) * SCALE[found.group(2)])
            devices[device][key.lower()] = tuple(bounds)
    return devices


@lru_cache(maxsize=None)
def technology(kit="ihp-sg13g2"):
    folder = kit_folder(kit)
    short = KITS[kit]
    layers = read_layers(folder / f"{short}.lyp")
    rules = read_rules(folder / "drc" / "rule_decks" / f"{short}_tech_default.json")
    devices = read_devices(folder.parent / "python" / f"{short}_pycell_lib" / f"{short}_tech.json")
    return Technology(kit=kit, dbu=0.001, layers=layers, rules=rules, devices=devices)
