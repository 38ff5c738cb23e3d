# ----------------------------------------------------------------------
# __init__.py  Hand model of the search path
# ----------------------------------------------------------------------

import sys
from pathlib import Path

from . import characterise, corners, fit, store

RUNS = Path("build/model/runs")


def fit_model(table, runs=RUNS, jobs=2, wiring_from=store.EXTRACTED_CELL, progress=True):
    """Characterise both devices at every corner of the table and fit them."""
    chosen = corners.corners(table)
    wiring = store.cell_wiring(wiring_from)
    if progress:
        print(f"characterising 2 devices at {len(chosen)} corners, {len(characterise.GEOMETRIES)} geometries each",
              file=sys.stderr)
    data = characterise.characterise(chosen, runs, jobs=jobs, progress=progress)
    devices = {}
    for number, corner in enumerate(chosen, 1):
        for device in characterise.DEVICES:
            devices[(corner.name, device)] = fit.fit_device(data[(corner.name, device)], corner.temp, corner.vdd)
        if progress:
            print(f"  fitted {number}/{len(chosen)}: {corner.name}", file=sys.stderr, flush=True)
    return store.Model(devices, wiring, source="cornerMOSlv.lib"), data
