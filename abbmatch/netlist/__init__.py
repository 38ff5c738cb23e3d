# ----------------------------------------------------------------------
# __init__.py  SPICE netlists rendered through Jinja2
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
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


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    """One device line of a rendered subcircuit: its nets in order, W and L in um, other parameters."""

    name: str
    model: str
    nets: tuple
    w: float
    l: float
    parameters: dict = field(default_factory=dict, compare=False)


MICRONS = re.compile(r"([0-9.]+(?:[eE][-+]?\d+)?)u")


def instances(text, cell):
    """Ports and device instances of one subcircuit of a rendered deck; a line that is no instance fails."""
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line.strip(), re.I)]
    if len(header) != 1:
        raise NetlistError(f"the deck holds {len(header)} subcircuits named {cell}, one expected")
    ports = tuple(lines[header[0]].split()[2:])
    found = []
    for line in lines[header[0] + 1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if re.match(r"\.ends\b", stripped, re.I):
            return ports, found
        fields = stripped.split()
        positional = [word for word in fields if "=" not in word]
        parameters = dict(word.split("=", 1) for word in fields if "=" in word)
        if fields[0][0] not in "Xx" or len(positional) < 4 or fields[:len(positional)] != positional:
            raise NetlistError(f"{cell}: this line is no device instance: {stripped}")
        sizes = {key: MICRONS.fullmatch(parameters.get(key, "")) for key in ("w", "l")}
        if not all(sizes.values()):
            raise NetlistError(f"{cell}: device {fields[0][1:]} has no w and l in um: {stripped}")
        found.append(Instance(fields[0][1:], positional[-1], tuple(positional[1:-1]), float(sizes["w"].group(1)),
                              float(sizes["l"].group(1)), parameters))
    raise NetlistError(f"the subcircuit {cell} has no .ends")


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
        written["tcam_load.spice"] = render("tcam_load.sp.j2", sizes)
        written["tcam_slice4.spice"] = render("tcam_slice4.sp.j2", sizes, bits=sizes["array"]["bits"],
                                              words=SLICE_WORDS, loads=SLICE_LOADS)
    if "column" in sizes:
        written["tcam_column.spice"] = render("tcam_column.sp.j2", sizes)
    paths = []
    for name, text in written.items():
        (folder / name).write_text(text)
        paths.append(folder / name)
    return paths
