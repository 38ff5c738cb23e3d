# ----------------------------------------------------------------------
# spice.py  ngspice runs of the model, one folder and thread each
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..layout.tech import kit_folder

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted|"
                    r"could not find a valid modelname|no such (vector|variable)", re.I | re.M)


class SpiceError(Exception):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    deck: str


def models_folder(kit="ihp-sg13g2"):
    return kit_folder(kit).parents[1] / "ngspice"


def library_path(kit="ihp-sg13g2"):
    return models_folder(kit) / "models" / "cornerMOSlv.lib"


def library_line(section, kit="ihp-sg13g2"):
    return f".lib {library_path(kit)} {section}"


def run_one(run, kit="ihp-sg13g2"):
    """Run one deck in its own folder with one thread; raise on any ngspice error."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in run.folder.glob("*.dat"):
        stale.unlink()
    shutil.copy(models_folder(kit) / ".spiceinit", run.folder / ".spiceinit")
    (run.folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    log = run.folder / "ngspice.log"
    notes = run.folder / "ngspice.err"
    # stderr goes apart because ngspice's unbuffered notes can land inside a buffered figure line
    with open(log, "w") as handle, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run.folder, env=environment,
                              stdout=handle, stderr=errors, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"{run.name}: ngspice exited with {done.returncode}, see {log}")
    found = ERRORS.search(text)
    if found:
        raise SpiceError(f"{run.name}: ngspice reported '{found.group(0).strip()}', see {log}")
    if "MODEL RUN FINISHED" not in text:
        raise SpiceError(f"{run.name}: ngspice stopped before the end of its control block, see {log}")
    return run


def run_all(runs, jobs=2, progress=True, kit="ihp-sg13g2"):
    """Run decks in parallel, one ngspice process and thread each."""
    total = len(runs)
    done = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for run in pool.map(lambda one: run_one(one, kit), runs):
            done += 1
            if progress:
                print(f"  [{done:>{len(str(total))}}/{total}] {run.name}", file=sys.stderr, flush=True)
    return runs


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames; every field must parse."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise SpiceError(f"{path}: cannot be read ({problem})") from problem
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path}: file is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise SpiceError(f"{path}: header names {len(header)} vectors, {columns} expected")
    values = []
    for number, fields in enumerate(rows, 2):
        if len(fields) != columns:
            raise SpiceError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            values.append([float(field) for field in fields])
        except ValueError as problem:
            raise SpiceError(f"{path}:{number}: a field does not parse ({problem})") from problem
    # ngspice ends every row with a newline, so a file without one was cut inside its last number
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: the last row has no line end, so the file was cut")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    return table
