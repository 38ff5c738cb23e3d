# ----------------------------------------------------------------------
# tcam_load.py  Layout generator of one column of a load row
# ----------------------------------------------------------------------

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import netlist
from . import command, tcam_cell
from .ep_periphery import check_ports, drawn_size, parse
from .primitives import Drawer, Gate, Terminal, new_layout
from .tech import TechError

CELL     = "tcam_load"
TEMPLATE = "tcam_load.sp.j2"
GROUND   = "VSS"

# Metal2 lines of the cell that run through the load, of which only the search lines are ports
SEARCH_LINES = ("SLB", "SL")
BIT_LINES    = ("BL1", "BL1B", "BL0", "BL0B")

# Devices of the stack, left to right, and the node each pair shares
STACK = ("cd1", "cs1", "cs0", "cd0")
NODES = ("n1", "n0")


def schematic(sizes):
    return parse(netlist.render(TEMPLATE, sizes), CELL)


# ----------------------------------------------------------------------
# Geometry taken over from the cell
# ----------------------------------------------------------------------

@dataclass
class Reference:
    """Where the drawn tcam_cell put the shapes that the load repeats, in nm."""

    rows: tcam_cell.Rows
    width: int
    top: int
    lines: dict
    tap: db.Box
    rail: db.Box
    strip: db.Box
    terminals: list
    gates: list


def reference(tech, sizes):
    """Draws a tcam_cell in a layout of its own and reads its lines, ground rail and compare strip."""
    layout = new_layout(tech)
    cell, rows, width, top = tcam_cell.build(layout, tech, sizes)

    def region(name):
        return db.Region(cell.shapes(layout.layer(*tech.layer(name))))

    def boxes(name):
        return [shape.box for shape in cell.shapes(layout.layer(*tech.layer(name))).each() if shape.is_box()]

    def at(point):
        return db.Region(db.Box(point, point).enlarged(1, 1))

    # labelled lines and the ground rail
    labels = {}
    for metal in ("Metal1", "Metal2"):
        for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    missing = [net for net in (*SEARCH_LINES, *BIT_LINES, GROUND) if net not in labels]
    if missing:
        raise TechError(f"the tcam_cell has no label {', '.join(missing)}")
    metal2 = region("Metal2.drawing").merged()
    lines = {net: metal2.interacting(at(labels[net])).bbox() for net in (*SEARCH_LINES, *BIT_LINES)}
    ground = labels[GROUND]
    rails = [box for box in boxes("Metal1.drawing") if box.contains(ground) and box.width() == width]
    taps = [box for box in boxes("Activ.drawing") if box.contains(ground) and box.width() == width]
    if len(rails) != 1 or len(taps) != 1:
        raise TechError("the tcam_cell's ground rail is no single full-width Metal1 over its substrate tie")

    # compare strip, its contacted terminals and its gates
    strips = [polygon.bbox() for polygon in region("Activ.drawing").merged().each()
              if polygon.bbox().bottom < rows.compare < polygon.bbox().top]
    if len(strips) != 1:
        raise TechError(f"the tcam_cell has {len(strips)} diffusion strips on its compare row, one expected")
    strip = db.Region(strips[0])
    terminals = sorted({polygon.bbox().center().x for polygon in (region("Cont.drawing") & strip).each()})
    gates = sorted(polygon.bbox().center().x for polygon in (region("GatPoly.drawing").merged() & strip).each())
    if len(terminals) != 3 or len(gates) != 4:
        raise TechError(f"the tcam_cell's compare strip has {len(terminals)} contacted terminals and "
                        f"{len(gates)} gates, 3 and 4 expected")
    return Reference(rows, width, top, lines, taps[0], rails[0], strips[0], terminals, gates)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def build(layout, tech, sizes, name=CELL):
    circuit = schematic(sizes)
    devices = {device.name: device for device in circuit.devices}
    missing = [device for device in STACK if device not in devices]
    if missing:
        raise TechError(f"{CELL}: the schematic has no device {', '.join(missing)}")
    drawn = {device: drawn_size(devices[device], tech) for device in STACK}
    cell_of = reference(tech, sizes)

    cell = layout.create_cell(name)
    draw = Drawer(layout, cell, tech)
    rule = tech.nm
    grid = tech.grid
    rows, width, top = cell_of.rows, cell_of.width, cell_of.top
    cont = rule("Cnt.a")
    m1_half = cont // 2

    # ------------------------------------------------------------------
    # Comparison stacks on the cell's columns
    # ------------------------------------------------------------------
    left, middle, right = cell_of.terminals
    data1, slb_x, sl_x, data0 = cell_of.gates
    poly_pad = cont + 2 * rule("Cnt.d")
    pad_gap = max(rule("Cnt.e") + cont // 2, rule("Gat.d") + poly_pad // 2)
    pad_y = cell_of.strip.bottom - pad_gap
    pad_y -= pad_y % grid

    def gate(device, net):
        w, l = drawn[device]
        below = rows.compare - w // 2 - pad_y if net == GROUND else 0
        return Gate(net, w, l, below=below)

    items = [
        Terminal(GROUND), gate("cd1", GROUND), Terminal(NODES[0], contact=False),
        gate("cs1", "SLB"), Terminal(GROUND), gate("cs0", "SL"),
        Terminal(NODES[1], contact=False), gate("cd0", GROUND), Terminal(GROUND),
    ]
    xs = [left, data1, (data1 + slb_x) // 2, slb_x, middle, sl_x, (sl_x + data0) // 2, data0, right]
    xs[2] -= xs[2] % grid
    xs[6] -= xs[6] % grid
    strip = draw.strip("nmos", rows.compare, items, xs)
    compare_top = strip.box.top

    # search gates, pads and lines as in the cell
    for x, net, device in ((slb_x, "SLB", "cs1"), (sl_x, "SL", "cs0")):
        length = drawn[device][1]
        draw.box("GatPoly.drawing", x - length // 2, compare_top, x + length // 2, rows.search)
        draw.poly_pad(x, rows.search)
        draw.stack_pad(x, rows.search, metal2=False)
        line = cell_of.lines[net]
        box = draw.box("Metal2.drawing", line.left, 0, line.right, top)
        draw.label("Metal2", net, x, (rows.bitline + top) // 2, box)

    # bit lines pass through
    for net in BIT_LINES:
        line = cell_of.lines[net]
        draw.box("Metal2.drawing", line.left, 0, line.right, top)

    # ------------------------------------------------------------------
    # Ground: data gates, stack ends and the rail
    # ------------------------------------------------------------------
    for x in (data1, data0):
        draw.poly_pad(x, pad_y)
    strap = draw.min_square("M1.d")
    draw.box("Metal1.drawing", left - m1_half, pad_y - strap // 2, right + m1_half, pad_y + strap // 2)
    for x in (left, middle, right):
        draw.box("Metal1.drawing", x - m1_half, rows.tap, x + m1_half, rows.compare)

    tap, rail = cell_of.tap, cell_of.rail
    draw.tap("ptap", tap.left, tap.bottom, tap.right, tap.top)
    box = draw.box("Metal1.drawing", rail.left, rail.bottom, rail.right, rail.top)
    draw.label("Metal1", GROUND, width // 2, rows.tap, box)

    return cell, rows, width, top


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

def write(sizes, folder, kit="ihp-sg13g2"):
    def draw(layout, tech):
        cell, *_ = build(layout, tech, sizes)
        check_ports(layout, cell, tech, schematic(sizes).ports)
    return command.write_cell(draw, folder, kit, CELL)


def main(argv=None):
    return command.main("abbmatch.layout.tcam_load", write, argv)


if __name__ == "__main__":
    sys.exit(main())
