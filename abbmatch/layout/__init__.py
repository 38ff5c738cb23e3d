# ----------------------------------------------------------------------
# __init__.py  Layouts drawn with klayout.db
# ----------------------------------------------------------------------

from pathlib import Path

from . import ep_periphery, search_bias, tcam_cell, tcam_column, tcam_load, tcam_slice4
from .primitives import new_layout
from .tech import technology


def write(sizes, folder, kit="ihp-sg13g2"):
    tech = technology(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = new_layout(tech)
    cell, *_ = tcam_cell.build(layout, tech, sizes)
    path = folder / "tcam_cell.gds"
    layout.write(str(path))
    paths = [path]
    if "word" in sizes:
        paths += ep_periphery.write(sizes, folder, kit)
        paths += ep_periphery.write(sizes, folder, kit, "ep_dummy")
        paths += tcam_load.write(sizes, folder, kit)
    if "bias" in sizes:
        paths += search_bias.write(sizes, folder, kit)
    if "column" in sizes:
        paths += tcam_column.write(sizes, folder, kit)
    if all(table in sizes for table in ("word", "bias", "column")):
        paths += tcam_slice4.write(sizes, folder, kit)
    return paths
