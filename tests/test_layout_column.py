# ----------------------------------------------------------------------
# test_layout_column.py  Layout of the column search and write drivers
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from abbmatch.layout import tcam_cell, tcam_column
from abbmatch.layout.ep_periphery import check_ports, labelled_ports
from abbmatch.layout.primitives import Drawer, new_layout
from abbmatch.layout.tcam_column import schematic
from abbmatch.layout.tech import TechError
from abbmatch import sizes

PORTS = ("VDD", "VSS", "SRCH", "KEY", "KMASK", "WD", "WM", "SL", "SLB", "BL1", "BL1B", "BL0", "BL0B")

# Gap that the array's row pitch leaves between the column and the first cell
ROW_GAP = 160


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


@pytest.fixture(scope="module")
def drawn(tech, table):
    layout = new_layout(tech)
    cell, plan = tcam_column.build(layout, tech, table)
    return layout, cell, plan


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def changed(table, **devices):
    record = copy.deepcopy(table)
    for key, size in devices.items():
        record["column"][key] = dict(zip(("w", "l"), size))
    return record


def cell_lines(tech, table):
    """x centre and width of the tcam_cell's Metal2 line of each output net, read from its labels."""
    layout = new_layout(tech)
    cell, _, width, _ = tcam_cell.build(layout, tech, table)
    lines = region(layout, cell, tech, "Metal2.drawing")
    found = {}
    for shape in cell.shapes(layout.layer(*tech.layer("Metal2.text"))).each():
        point = db.Box(shape.text.x, shape.text.y, shape.text.x, shape.text.y).enlarged(1, 1)
        for polygon in lines.interacting(db.Region(point)).each():
            found[shape.text.string] = (polygon.bbox().center().x, polygon.bbox().width())
    return width, found


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table, drawn):
    layout, cell, _ = drawn
    ports = schematic(table).ports
    assert ports == PORTS
    check_ports(layout, cell, tech, ports)
    assert labelled_ports(layout, cell, tech) == {port: True for port in ports}


def test_labels_that_differ_from_the_ports_fail_the_port_check(tech, table):
    layout = new_layout(tech)
    cell, plan = tcam_column.build(layout, tech, table)
    layer = layout.layer(*tech.layer("Metal2.text"))
    for shape in list(cell.shapes(layer).each()):
        if shape.text.string == "WM":
            cell.shapes(layer).erase(shape)
    x, y = plan.pins["KEY"]
    cell.shapes(layer).insert(db.Text("SPARE", x, y))
    with pytest.raises(TechError, match="ports without a label: WM; labels of no port: SPARE"):
        check_ports(layout, cell, tech, schematic(table).ports)


# ----------------------------------------------------------------------
# Pitch, lines and pins
# ----------------------------------------------------------------------

def test_the_width_is_the_cell_pitch(tech, table, drawn):
    _, _, plan = drawn
    width, _ = cell_lines(tech, table)
    assert plan.width == width


def test_output_lines_meet_the_cell_lines_at_the_top_edge(tech, table, drawn):
    layout, cell, plan = drawn
    _, lines = cell_lines(tech, table)
    metal2 = region(layout, cell, tech, "Metal2.drawing")
    space = tech.nm("Mn.b")
    near_top = metal2 & db.Region(db.Box(-space, plan.height - 1000, plan.width + space, plan.height))
    outputs = db.Region()
    for net in tcam_column.OUTPUTS:
        x, line_width = lines[net]
        edge = db.Box(x - line_width // 2, plan.height - 1, x + line_width // 2, plan.height)
        found = near_top.interacting(db.Region(edge))
        assert found.count() == 1
        assert found.bbox().left == x - line_width // 2 and found.bbox().right == x + line_width // 2
        assert found.bbox().top == plan.height
        assert plan.pins[net][0] == x
        outputs += found
    others = near_top - outputs
    assert (others.sized(space - 1) & outputs).is_empty()
    assert metal2.bbox().top == plan.height


def test_inputs_reach_the_bottom_edge_on_metal2(tech, drawn):
    layout, cell, plan = drawn
    metal2 = region(layout, cell, tech, "Metal2.drawing")
    for net in tcam_column.INPUTS:
        x, _ = plan.pins[net]
        assert 0 < x < plan.width
        assert not metal2.interacting(db.Region(db.Box(x - 1, 0, x + 1, 1))).is_empty()


@pytest.mark.parametrize("metal, net", [("Metal3", "SRCH"), ("Metal1", "VDD"), ("Metal1", "VSS")])
def test_shared_lines_span_the_width(tech, drawn, metal, net):
    layout, cell, plan = drawn
    ys = {"SRCH": (plan.srch,), "VDD": plan.vdd, "VSS": plan.vss}[net]
    drawn_metal = region(layout, cell, tech, f"{metal}.drawing")
    for y in ys:
        line = drawn_metal.interacting(db.Region(db.Box(0, y, 1, y + 1)))
        assert line.bbox().left <= 0 and line.bbox().right >= plan.width
    assert region(layout, cell, tech, "Metal4.drawing").is_empty()


# ----------------------------------------------------------------------
# Devices follow the schematic
# ----------------------------------------------------------------------

def test_finger_widths_add_up_to_each_device(tech, table, drawn):
    layout, cell, plan = drawn
    devices = schematic(table).devices
    assert sorted(plan.fingers) == sorted(device.name for device in devices)
    for device in devices:
        assert sum(plan.fingers[device.name]) == round(device.w * 1000)
        assert all(width % (2 * tech.grid) == 0 for width in plan.fingers[device.name])

    channels = region(layout, cell, tech, "GatPoly.drawing") & region(layout, cell, tech, "Activ.drawing")
    assert channels.count() == sum(len(widths) for widths in plan.fingers.values())
    drawn_w = sum(polygon.bbox().height() for polygon in channels.each())
    assert drawn_w == sum(round(device.w * 1000) for device in devices)


def test_wide_drivers_are_folded():
    assert tcam_column.finger_widths(9650, 2, 10) == [4830, 4820]
    assert tcam_column.finger_widths(4850, 2, 10) == [2430, 2420]


@pytest.mark.parametrize("size", [(0.10, 0.13), (10.5, 0.13), (0.30, 0.12)], ids=["too_narrow", "too_wide", "too_short"])
def test_a_size_outside_the_kit_range_fails(tech, table, size):
    with pytest.raises(TechError, match=r"outside the ihp-sg13g2 range"):
        tcam_column.build(new_layout(tech), tech, changed(table, drive_p=size))


def test_a_rule_the_kit_lacks_fails(tech, table, monkeypatch):
    monkeypatch.delitem(tech.rules, "Vn_b")
    with pytest.raises(TechError, match=r"rule Vn\.b is not in the ihp-sg13g2 rule table"):
        tcam_column.build(new_layout(tech), tech, table)


# ----------------------------------------------------------------------
# GDS and the kit's deck
# ----------------------------------------------------------------------

def test_write_gives_the_cell(tmp_path, table):
    paths = tcam_column.write(table, tmp_path)
    assert [path.name for path in paths] == ["tcam_column.gds"]
    layout = db.Layout()
    layout.read(str(paths[0]))
    assert layout.top_cell().name == "tcam_column"


def test_the_kit_deck_passes_on_the_generated_gds(tmp_path, table, kit_drc):
    path = tcam_column.write(table, tmp_path)[0]

    assert kit_drc(path, "tcam_column", tmp_path) == []


def tile(tech, table, count, cells):
    """Columns abutted at the pitch, each with a cell column above that its output lines bridge to."""
    layout = new_layout(tech)
    column, plan = tcam_column.build(layout, tech, table)
    top = layout.create_cell("tile")
    draw = Drawer(layout, top, tech)
    _, lines = cell_lines(tech, table)
    if cells:
        cell, *_ = tcam_cell.build(layout, tech, table)
    for index in range(count):
        left = index * plan.width
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Vector(left, 0))))
        if not cells:
            continue
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(left, plan.height + ROW_GAP))))
        for x, line_width in lines.values():
            draw.box("Metal2.drawing", left + x - line_width // 2, plan.height, left + x + line_width // 2,
                     plan.height + ROW_GAP)
    return layout


@pytest.mark.parametrize("count, cells", [(2, True), (3, False)], ids=["two_with_cells", "three_abutted"])
def test_the_kit_deck_passes_on_abutted_columns(tmp_path, tech, table, kit_drc, count, cells):
    path = tmp_path / "tile.gds"
    tile(tech, table, count, cells).write(str(path))

    assert kit_drc(path, "tile", tmp_path) == []
