# ----------------------------------------------------------------------
# __init__.py  SPICE netlists rendered through Jinja2
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

from ..layout.tcam_cell import PORTS

TEMPLATES = Path(__file__).with_name("templates")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render_cell(sizes):
    return environment().get_template("tcam_cell.sp.j2").render(sizes=sizes, ports=PORTS)


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tcam_cell.spice"
    path.write_text(render_cell(sizes))
    return [path]
