# ----------------------------------------------------------------------
# snm.py  Largest-square hold SNM of a butterfly
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------
# Limits and file names
# ----------------------------------------------------------------------

MIN_POINTS       = 21
START_TOLERANCE  = 1e-3    # V, first sweep value
SUPPLY_TOLERANCE = 1e-3    # V, sweep ends of one cell
RAIL_TOLERANCE   = 10e-3   # V, response beyond 0 V or the supply
ZERO_BAND        = 1e-6    # V, curve separation taken as a touch
GRID_STEP        = 2e-3    # V, check method

CELLS = {
    "cell1": ("snm_q1.dat", "snm_q1b.dat"),
    "cell0": ("snm_q0.dat", "snm_q0b.dat"),
}

NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}
ROOT2      = math.sqrt(2.0)


class SnmError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    name: str
    forced: np.ndarray
    response: np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "forced", np.asarray(self.forced, dtype=float))
        object.__setattr__(self, "response", np.asarray(self.response, dtype=float))

    @property
    def supply(self) -> float:
        return float(self.forced[-1])


# ----------------------------------------------------------------------
# Reading and checking the sweeps
# ----------------------------------------------------------------------

def parse_value(token: str, where: str) -> float:
    if NUMBER.fullmatch(token):
        return float(token)
    if token.lower().lstrip("+-") in NOT_FINITE:
        raise SnmError(f"{where}: value {token} is not finite")
    raise SnmError(f"{where}: cannot parse {token!r} as a number")


def read_sweep(path) -> Sweep:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise SnmError(f"{path}: file is missing") from None
    except UnicodeDecodeError:
        raise SnmError(f"{path}: holds bytes that are not ASCII text") from None
    except OSError as error:
        raise SnmError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise SnmError(f"{path}: file is empty")

    # header of vector names
    number, header = lines[0]
    if len(header) != 2:
        raise SnmError(f"{path}:{number}: header names {len(header)} vectors, expected 2")
    if all(NUMBER.fullmatch(name) for name in header):
        raise SnmError(f"{path}:{number}: header line of vector names is missing")

    # data rows
    forced, response = [], []
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise SnmError(f"{where}: {len(fields)} columns, expected 2")
        forced.append(parse_value(fields[0], where))
        response.append(parse_value(fields[1], where))

    sweep = Sweep(str(path), forced, response)
    check_sweep(sweep)
    return sweep


def check_sweep(sweep: Sweep) -> None:
    forced, response = sweep.forced, sweep.response
    if forced.ndim != 1 or forced.shape != response.shape:
        raise SnmError(f"{sweep.name}: sweep and response differ in shape")
    if len(forced) < MIN_POINTS:
        raise SnmError(f"{sweep.name}: {len(forced)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise SnmError(f"{sweep.name}: sweep holds a value that is not finite")
    if abs(forced[0]) > START_TOLERANCE:
        raise SnmError(f"{sweep.name}: sweep starts at {forced[0]:.6g} V, not at 0 V")

    stalls = np.flatnonzero(np.diff(forced) <= 0)
    if stalls.size:
        raise SnmError(f"{sweep.name}: sweep does not rise monotonically after {forced[stalls[0]]:.6g} V")

    supply = sweep.supply
    if response.min() < -RAIL_TOLERANCE or response.max() > supply + RAIL_TOLERANCE:
        raise SnmError(
            f"{sweep.name}: response spans {response.min():.6g} V to {response.max():.6g} V, "
            f"outside the rails of the {supply:.6g} V sweep"
        )


def check_pair(node: Sweep, complement: Sweep) -> None:
    check_sweep(node)
    check_sweep(complement)
    if abs(node.supply - complement.supply) > SUPPLY_TOLERANCE:
        raise SnmError(
            f"{node.name} ends at {node.supply:.6g} V and {complement.name} at "
            f"{complement.supply:.6g} V, more than {SUPPLY_TOLERANCE * 1e3:g} mV apart"
        )


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def sign_runs(values: np.ndarray) -> list[tuple[int, int, int]]:
    """Runs of one sign as (sign, first index, last index), touches dropped."""
    sign = np.where(values > ZERO_BAND, 1, np.where(values < -ZERO_BAND, -1, 0))
    kept = np.flatnonzero(sign)
    if not kept.size:
        return []
    breaks = np.flatnonzero(np.diff(sign[kept])) + 1
    return [
        (int(sign[kept[first]]), int(kept[first]), int(kept[last - 1]))
        for first, last in zip(np.r_[0, breaks], np.r_[breaks, kept.size])
    ]


def single_flip(runs, before: int, node: Sweep, complement: Sweep) -> int:
    flips = [index for index in range(len(runs) - 1) if runs[index][0] == before == -runs[index + 1][0]]
    if len(flips) != 1:
        raise SnmError(
            f"{node.name} and {complement.name} do not enclose two lobes "
            f"({max(len(runs) - 1, 0)} crossings away from the rails), so the cell is not bistable"
        )
    return flips[0]


# ----------------------------------------------------------------------
# Rotated-axis method
# ----------------------------------------------------------------------

def rotate(x, y):
    return (x - y) / ROOT2, (x + y) / ROOT2


def lobes(node: Sweep, complement: Sweep) -> tuple[float, float]:
    """Sides in volts of the largest squares in the upper-left and lower-right lobes.

    The node sweep gives curve A, y = f(x), and the complement sweep gives
    curve B, x = g(y). A square fits a lobe when its lower-left and
    upper-right corners lie on the two curves, so its diagonal runs along
    (1, 1). On axes turned by 45 degrees both curves are single-valued in u,
    and the side is the separation along v divided by sqrt(2).
    """
    check_pair(node, complement)

    u_a, v_a = rotate(node.forced, node.response)
    u_b, v_b = rotate(complement.response, complement.forced)
    u_b, v_b = u_b[::-1], v_b[::-1]
    for sweep, u in ((node, u_a), (complement, u_b)):
        if np.any(np.diff(u) <= 0):
            raise SnmError(f"{sweep.name}: response rises as fast as the sweep, not an inverter curve")

    start = max(u_a[0], u_b[0])
    stop = min(u_a[-1], u_b[-1])
    u = np.union1d(u_a, u_b)
    u = u[(u >= start) & (u <= stop)]
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # A bistable cell runs (-) + - (+) along u: the stable points bound the
    # two lobes, and the end slivers past them vanish when a curve meets the
    # rail. The metastable point is the only change from + to -.
    runs = sign_runs(gap)
    flip = single_flip(runs, 1, node, complement)
    upper = runs[flip]
    lower = runs[flip + 1]
    upper_left = gap[upper[1]:upper[2] + 1].max() / ROOT2
    lower_right = -gap[lower[1]:lower[2] + 1].min() / ROOT2
    return float(upper_left), float(lower_right)


def cell_snm(node: Sweep, complement: Sweep) -> float:
    return min(lobes(node, complement))


# ----------------------------------------------------------------------
# Check method, brute force on a grid
# ----------------------------------------------------------------------

def largest_square(mask: np.ndarray) -> int:
    """Side in grid steps of the largest all-true square in a boolean mask."""
    columns = mask.shape[1]
    index = np.arange(columns)
    up = np.zeros(columns, dtype=np.int64)
    side = np.zeros(columns, dtype=np.int64)
    best = 0

    # side = min(run above, run to the left, diagonal neighbour + 1)
    for row in mask:
        up = np.where(row, up + 1, 0)
        left = index - np.maximum.accumulate(np.where(row, -1, index))
        diagonal = np.ones(columns, dtype=np.int64)
        diagonal[1:] = side[:-1] + 1
        side = np.where(row, np.minimum(np.minimum(up, left), diagonal), 0)
        best = max(best, int(side.max()))

    return max(best - 1, 0)


def lobes_by_grid(node: Sweep, complement: Sweep, step: float = GRID_STEP) -> tuple[float, float]:
    """Check method for lobes(), by membership masks on a square grid.

    The metastable point is found apart from the rotation, as the root where
    g(f(x)) - x turns from negative to positive, and each mask is kept to
    its own side of it so that the slivers past the stable points are left
    out. The result is low by up to two grid steps.
    """
    check_pair(node, complement)

    supply = max(node.supply, complement.supply)
    axis = np.arange(0.0, supply + step / 2, step)
    f = np.interp(axis, node.forced, node.response)
    g = np.interp(axis, complement.forced, complement.response)

    # metastable point
    excess = np.interp(node.response, complement.forced, complement.response) - node.forced
    runs = sign_runs(excess)
    flip = single_flip(runs, -1, node, complement)
    low, high = runs[flip][2], runs[flip + 1][1]
    share = excess[low] / (excess[low] - excess[high])
    x_meta = node.forced[low] + share * (node.forced[high] - node.forced[low])
    y_meta = np.interp(x_meta, node.forced, node.response)

    # lobe masks
    x = axis[np.newaxis, :]
    y = axis[:, np.newaxis]
    f = f[np.newaxis, :]
    g = g[:, np.newaxis]
    upper_left = (g < x) & (y < f) & (x - y < x_meta - y_meta)
    lower_right = (x < g) & (f < y) & (x - y > x_meta - y_meta)
    return largest_square(upper_left) * step, largest_square(lower_right) * step


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------

def measure(folder) -> dict[str, float]:
    folder = Path(folder)
    if not folder.is_dir():
        raise SnmError(f"{folder}: run folder is missing")

    figures = {}
    for cell, (node_file, complement_file) in CELLS.items():
        node = read_sweep(folder / node_file)
        complement = read_sweep(folder / complement_file)
        figures[f"{cell}_snm_mv"] = 1e3 * cell_snm(node, complement)
    figures["hold_snm_mv"] = min(figures.values())
    return figures


def figure_text(value: float) -> str:
    # Round down, so a printed figure never clears a minimum that the
    # computed one misses.
    return f"{math.floor(value * 100) / 100:.2f}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m abbmatch.measure.snm",
        description="Hold SNM of the 16T cell from the four DC sweeps of benches/snm.sp.",
    )
    parser.add_argument(
        "folder",
        nargs="?",
        default=os.environ.get("SIGNOFF_DIR"),
        help="run folder holding snm_q1.dat, snm_q1b.dat, snm_q0.dat and snm_q0b.dat (default $SIGNOFF_DIR)",
    )
    args = parser.parse_args(argv)
    if not args.folder:
        print("snm: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = measure(args.folder)
    except SnmError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {figure_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
