# ----------------------------------------------------------------------
# held.py  Held-out errors of the committed fit
# ----------------------------------------------------------------------

import sys
from dataclasses import dataclass

import numpy as np

from . import characterise
from .fit import FitError, capacitance_errors, current_errors
from .spice import run_all

# Bounds of the spot check on held-out geometries, as fractions
MEDIAN_BOUND = 0.08
P95_BOUND = 0.25
CAPACITANCE_BOUND = 0.10


@dataclass
class Errors:
    corner: str
    device: str
    median: float
    p95: float
    worst: float
    capacitance: float

    @property
    def passed(self):
        return self.median <= MEDIAN_BOUND and self.p95 <= P95_BOUND and self.capacitance <= CAPACITANCE_BOUND


def errors_of(model, data, corner):
    found = []
    for device in characterise.DEVICES:
        fitted = model.device(corner.name, device)
        current = np.abs(current_errors(fitted, data[(corner.name, device)], characterise.HELD_GEOMETRIES, corner.vdd))
        if not current.size:
            raise FitError(f"{corner.name} {device}: no held-out point in strong inversion")
        caps = capacitance_errors(fitted, data[(corner.name, device)], characterise.HELD_GEOMETRIES, corner.vdd)
        found.append(Errors(corner.name, device, float(np.median(current)), float(np.percentile(current, 95)),
                            float(current.max()), float(max(np.abs(value).max() for value in caps.values()))))
    return found


def spot_check(model, corners, folder, jobs=2, progress=True):
    """Simulate the characterisation decks at the given corners and compare the held-out geometries with the fit."""
    run_all(characterise.runs_for(corners, characterise.DEVICES, folder), jobs=jobs, progress=progress)
    found = []
    for corner in corners:
        data = {(corner.name, device): characterise.collect(corner, device, folder) for device in characterise.DEVICES}
        found += errors_of(model, data, corner)
    return found


def table(found):
    lines = [f"{'corner':<8} {'device':<6} {'median':>7} {'p95':>7} {'worst':>7} {'caps':>7}  verdict"]
    for entry in found:
        lines.append(f"{entry.corner:<8} {entry.device:<6} {100 * entry.median:6.1f}% {100 * entry.p95:6.1f}% "
                     f"{100 * entry.worst:6.1f}% {100 * entry.capacitance:6.1f}%  {'pass' if entry.passed else 'FAIL'}")
    return "\n".join(lines)


def report(found, out=sys.stdout):
    print(table(found), file=out)
    return all(entry.passed for entry in found)
