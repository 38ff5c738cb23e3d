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


class TechError(Exception):
    pass


@dataclass
class Technology:
    kit: str
    dbu: float
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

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


@lru_cache(maxsize=None)
def technology(kit="ihp-sg13g2"):
    folder = kit_folder(kit)
    short = KITS[kit]
    layers = read_layers(folder / f"{short}.lyp")
    rules = read_rules(folder / "drc" / "rule_decks" / f"{short}_tech_default.json")
    return Technology(kit=kit, dbu=0.001, layers=layers, rules=rules)
