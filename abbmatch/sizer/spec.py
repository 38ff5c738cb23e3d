# ----------------------------------------------------------------------
# spec.py  Sizing targets read from the specification table
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

from ..model import corners as table_corners
from ..model.corners import TableError

DELAY_ROW = re.compile(r"search_delay_c(\d+)")
MARGIN_ROWS = ("sense_margin", "sense_margin_corners", "sense_margin_ss_cold")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Targets:
    """The bounds the sizer works to, each the strictest of its rows."""

    delay_ps: float
    energy_fj: float
    energy_corners: tuple
    margin_mv: float
    corners: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SizingError(f"corner {name} is not in the specification table")


def bound(row, key, unit):
    if row.get("unit") != unit:
        raise SizingError(f"row {row.get('name')} is in {row.get('unit')!r}, not in the unit {unit}")
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"row {row.get('name')} has no number as its {key}")
    return float(value)


def required(table, name):
    try:
        return table_corners.row(table, name)
    except TableError as problem:
        raise SizingError(f"the specification table has no row {name}, which the sizer needs") from problem


def word_width(table):
    """The word width: one delay row a column."""
    rows = [row for row in table.get("spec", []) if DELAY_ROW.fullmatch(str(row.get("name", "")))]
    if not rows:
        raise SizingError("the specification table has no search_delay_cNN row, so the word width is unknown")
    return len(rows)


def targets(table, bits=None):
    """The delay, energy and margin bounds and the corners of a specification table."""
    bits = word_width(table) if bits is None else bits
    corners = tuple(table_corners.corners(table))
    names = {corner.name for corner in corners}

    delays = {}
    for row in table.get("spec", []):
        found = DELAY_ROW.fullmatch(str(row.get("name", "")))
        if found:
            delays[int(found.group(1))] = 1e3 * bound(row, "max", "ns")
    missing = [f"search_delay_c{column:02d}" for column in range(bits) if column not in delays]
    if missing:
        raise SizingError(f"the specification table has no row {missing[0]}, which the sizer needs")

    energy = required(table, "search_energy")
    energy_corners = tuple(energy.get("corners", sorted(names)))
    unknown = [name for name in energy_corners if name not in names]
    if unknown:
        raise SizingError(f"row search_energy names corner {unknown[0]}, which the table does not hold")

    margins = [bound(required(table, name), "min", "mV") for name in MARGIN_ROWS]
    return Targets(delay_ps=min(delays.values()), energy_fj=bound(energy, "max", "fJ/bit/search"),
                   energy_corners=energy_corners, margin_mv=max(margins), corners=corners)
