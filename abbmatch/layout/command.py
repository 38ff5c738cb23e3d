# ----------------------------------------------------------------------
# command.py  Writing a generator's GDS from the command line
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .primitives import new_layout
from .tech import TechError, technology


def write_cell(draw, folder, kit, name):
    """One cell drawn by draw(layout, tech), which also checks its ports, written to folder/name.gds."""
    tech = technology(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout(tech)
    draw(layout, tech)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return [path]


def main(prog, write, argv=None, out="build/gds", cells=None):
    """Reads the sizes record and calls write(sizes, folder, kit[, cell]); cells are the names it may draw."""
    # abbmatch.sizes reads the kit through this package, so it is imported here and not at the top
    from ..sizes import SizesError, read

    parser = argparse.ArgumentParser(prog=f"python -m {prog}")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--out", default=out)
    parser.add_argument("--kit", default="ihp-sg13g2")
    if cells:
        parser.add_argument("--cell", default=cells[0], choices=cells)
    arguments = parser.parse_args(argv)
    extra = (arguments.cell,) if cells else ()
    try:
        paths = write(read(arguments.sizes, arguments.kit), arguments.out, arguments.kit, *extra)
    except (SizesError, TechError) as problem:
        print(f"{extra[0] if extra else prog.rsplit('.', 1)[-1]}: {problem}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0
