# ----------------------------------------------------------------------
# __init__.py  SPICE netlists rendered through Jinja2
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

from ..layout.tcam_cell import PORTS

TEMPLATES = Path(__file__).with_name("templates")

# Words of the trimmed slice, and the load rows and dummy front ends that stand for the array's others
SLICE_WORDS = 4
SLICE_LOADS = 12

# Word net of each cell port, {} being the column
CELL_NETS = {
    "VDD":  "VDD",
    "VSS":  "VSS",
    "WL":   "WL",
    "BL1":  "BL1_{}",
    "BL1B": "BL1B_{}",
    "BL0":  "BL0_{}",
    "BL0B": "BL0B_{}",
    "SL":   "SL{}",
    "SLB":  "SLB{}",
    "ML":   "ML",
    "MLP":  "MLP",
    "Q1":   "q1_{}",
    "Q1B":  "q1b_{}",
    "Q0":   "q0_{}",
    "Q0B":  "q0b_{}",
}


def cell_nets(column):
    """The nets of one word cell, in the order of the cell's ports."""
    return [CELL_NETS[port].format(column) for port in PORTS]


def environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.globals["cell_nets"] = cell_nets
    return environment


def render_cell(sizes):
    return environment().get_template("tcam_cell.sp.j2").render(sizes=sizes, ports=PORTS)


def render(template, sizes, **values):
    return environment().get_template(template).render(sizes=sizes, **values)


def write(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {"tcam_cell.spice": render_cell(sizes)}
    if "word" in sizes:
        written["ep_periphery.spice"] = render("ep_periphery.sp.j2", sizes)
        written["search_bias.spice"] = render("search_bias.sp.j2", sizes)
        written["tcam_word.spice"] = render("tcam_word.sp.j2", sizes, bits=sizes["array"]["bits"])
        written["ep_dummy.spice"] = render("ep_dummy.sp.j2", sizes)
        written["tcam_load_row.spice"] = render("tcam_load_row.sp.j2", sizes, bits=sizes["array"]["bits"])
        written["tcam_slice4.spice"] = render("tcam_slice4.sp.j2", sizes, bits=sizes["array"]["bits"],
                                              words=SLICE_WORDS, loads=SLICE_LOADS)
    paths = []
    for name, text in written.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths
