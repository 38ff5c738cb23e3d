# ----------------------------------------------------------------------
# corners.py  Corners and rows of the specification table
# ----------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path("signoff/tcam.limits.toml")
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
KITS = {"ihp-sg13g2"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def read_table(path=TABLE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise TableError(f"the specification table {path} cannot be read: {problem}") from problem
    kit = table.get("kit")
    if kit not in KITS:
        raise TableError(f"{path}: kit {kit!r} is not one this tool can model ({', '.join(sorted(KITS))})")
    return table


def corners(table):
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as problem:
            raise TableError(f"a corner of the table is incomplete: {entry!r}") from problem
        if corner.process not in PROCESSES:
            raise TableError(f"corner {corner.name}: unknown process {corner.process}")
        if not 0.5 <= corner.vdd <= 2.0:
            raise TableError(f"corner {corner.name}: vdd {corner.vdd} V is not a supply of the 1.2 V devices")
        found.append(corner)
    if not found:
        raise TableError("the table holds no corner")
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise TableError("the table names a corner twice")
    return found


def corner(table, name):
    for entry in corners(table):
        if entry.name == name:
            return entry
    raise TableError(f"corner {name} is not in the table")


def row(table, name):
    for entry in table.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise TableError(f"row {name} is not in the table")
