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


def render(template, sizes, **values):
    return environment().get_template(template).render(sizes=sizes, **values)


WORD_BITS = 16


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {"tcam_cell.spice": render_cell(sizes)}
    if "word" in sizes:
        written["ep_periphery.spice"] = render("ep_periphery.sp.j2", sizes)
        written["search_bias.spice"] = render("search_bias.sp.j2", sizes)
        written["tcam_word.spice"] = render("tcam_word.sp.j2", sizes, bits=WORD_BITS)
    paths = []
    for name, text in written.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths
