# ----------------------------------------------------------------------
# test_layout_load.py  Layout of the load cell of a load row
# ----------------------------------------------------------------------

import copy
import dataclasses
import re

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import tcam_cell, tcam_load
from abbmatch.layout.ep_periphery import check_ports, labelled_ports
from abbmatch.layout.primitives import new_layout
from abbmatch.layout.tech import TechError

PORTS      = ("VSS", "SL", "SLB")
LINES      = ("BL1", "BL1B", "BL0", "BL0B", "SL", "SLB")
ROW_GAP    = 160     # nm between stacked rows, bridged on Metal2
TILE_ROWS  = ("tcam_cell", "tcam_load", "tcam_cell")
TILE_WIDTH = 2


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


@pytest.fixture(scope="module")
def views(tech, table):
    """The load and the cell, each in a layout of its own."""
    load_layout = new_layout(tech)
    load = tcam_load.build(load_layout, tech, table)
    cell_layout = new_layout(tech)
    cell = tcam_cell.build(cell_layout, tech, table)
    return (load_layout, *load), (cell_layout, *cell)


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def labels(layout, cell, tech, metal):
    layer = layout.layer(*tech.layer(f"{metal}.text"))
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in cell.shapes(layer).each()}


def changed(table, **devices):
    record = copy.deepcopy(table)
    for key, size in devices.items():
        record["cell"][key] = dict(zip(("w", "l"), size))
    return record


# ----------------------------------------------------------------------
# Footprint, lines and rail follow the cell
# ----------------------------------------------------------------------

def test_width_and_height_equal_the_cells(views):
    (_, load, rows, width, top), (_, cell, cell_rows, cell_width, cell_top) = views
    assert (rows, width, top) == (cell_rows, cell_width, cell_top)
    assert load.bbox() == cell.bbox()


def test_every_vertical_line_lies_where_the_cells_does(tech, views):
    (load_layout, load, _, width, top), (cell_layout, cell, *_) = views
    lines = region(load_layout, load, tech, "Metal2.drawing")
    assert (lines ^ region(cell_layout, cell, tech, "Metal2.drawing")).is_empty()
    assert lines.count() == len(LINES)
    for polygon in lines.each():
        box = polygon.bbox()
        assert (box.bottom, box.top, box.width()) == (0, top, tech.nm("Mn.a"))
        assert 0 < box.left and box.right < width

    # only the search lines are labelled, at the cell's places
    placed = labels(cell_layout, cell, tech, "Metal2")
    assert labels(load_layout, load, tech, "Metal2") == {net: placed[net] for net in ("SL", "SLB")}


def full_width(layout, cell, tech, name, width):
    layer = layout.layer(*tech.layer(name))
    return [shape.box for shape in cell.shapes(layer).each() if shape.is_box() and shape.box.width() == width]


def test_the_ground_rail_and_its_tie_are_the_cells(tech, views):
    (load_layout, load, rows, width, _), (cell_layout, cell, *_) = views
    rail = [box for box in full_width(cell_layout, cell, tech, "Metal1.drawing", width) if box.bottom < rows.tap]
    assert full_width(load_layout, load, tech, "Metal1.drawing", width) == rail
    tie = full_width(cell_layout, cell, tech, "Activ.drawing", width)
    assert full_width(load_layout, load, tech, "Activ.drawing", width) == tie
    band = db.Region(db.Box(-width, -width, 2 * width, tie[0].top))
    for name in ("Activ.drawing", "pSD.drawing", "Cont.drawing"):
        ours = region(load_layout, load, tech, name) & band
        assert (ours ^ (region(cell_layout, cell, tech, name) & band)).is_empty(), name
    assert labels(load_layout, load, tech, "Metal1") == {"VSS": (width // 2, rows.tap)}


def search_stack(layout, cell, tech, rows, top, width, places):
    """Gate poly, contacts, Metal1 and Via1 of the search gates above the compare row."""
    sites = db.Region()
    for x, _ in places:
        sites.insert(db.Box(x - 1, rows.compare - 1, x + 1, rows.compare + 1))
    band = db.Region(db.Box(0, rows.compare, width, top))
    poly = (region(layout, cell, tech, "GatPoly.drawing") & band).interacting(sites)
    contacts = region(layout, cell, tech, "Cont.drawing").interacting(poly)
    metal1 = region(layout, cell, tech, "Metal1.drawing").interacting(contacts)
    via1 = region(layout, cell, tech, "Via1.drawing").interacting(metal1)
    return poly, contacts, metal1, via1


def test_the_search_gates_and_pads_are_the_cells(tech, views):
    (load_layout, load, rows, width, top), (cell_layout, cell, *_) = views
    placed = labels(cell_layout, cell, tech, "Metal2")
    places = [placed[net] for net in ("SL", "SLB")]
    ours = search_stack(load_layout, load, tech, rows, top, width, places)
    theirs = search_stack(cell_layout, cell, tech, rows, top, width, places)
    for name, mine, cells in zip(("GatPoly", "Cont", "Metal1", "Via1"), ours, theirs):
        assert mine.count() == 2, name
        assert (mine ^ cells).is_empty(), name


def test_the_compare_channels_are_the_cells(tech, views):
    (load_layout, load, rows, *_), (cell_layout, cell, *_) = views

    def channels(layout, drawn):
        found = region(layout, drawn, tech, "GatPoly.drawing") & region(layout, drawn, tech, "Activ.drawing")
        return sorted(polygon.bbox() for polygon in found.each() if polygon.bbox().center().y == rows.compare)

    assert len(channels(load_layout, load)) == 4
    assert channels(load_layout, load) == channels(cell_layout, cell)


def test_other_metal1_keeps_its_space_at_abutment(tech, views):
    (load_layout, load, _, width, top), (cell_layout, cell, *_) = views
    layer = load_layout.layer(*tech.layer("Metal1.drawing"))
    inner = db.Region([shape.box for shape in load.shapes(layer).each() if shape.box.width() < width]).bbox()
    assert inner.left + width - inner.right >= tech.nm("M1.b")
    lowest = region(cell_layout, cell, tech, "Metal1.drawing").bbox().bottom
    assert top - inner.top + ROW_GAP + lowest >= tech.nm("M1.b")


def test_the_row_gap_is_the_least_that_metal1_allows(tech, views):
    """The cell's match-line rail faces the load's ground rail across the gap."""
    (load_layout, load, *_), (cell_layout, cell, _, _, top) = views
    below = region(cell_layout, cell, tech, "Metal1.drawing").bbox().top
    above = region(load_layout, load, tech, "Metal1.drawing").bbox().bottom
    assert below == top
    assert top + ROW_GAP - below + above >= tech.nm("M1.b")
    assert top + ROW_GAP - tech.grid * 2 - below + above < tech.nm("M1.b")


# ----------------------------------------------------------------------
# Ports and devices follow the schematic
# ----------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table, views):
    (layout, load, *_), _ = views
    ports = tcam_load.schematic(table).ports
    assert ports == PORTS
    check_ports(layout, load, tech, ports)
    assert labelled_ports(layout, load, tech) == {port: True for port in ports}


def test_a_bit_line_label_fails_the_port_check(tech, table):
    layout = new_layout(tech)
    load, rows, *_ = tcam_load.build(layout, tech, table)
    line = next(polygon.bbox() for polygon in region(layout, load, tech, "Metal2.drawing").each()
                if polygon.bbox().left < 1000)
    load.shapes(layout.layer(*tech.layer("Metal2.text"))).insert(db.Text("BL1", line.center().x, rows.bitline))
    with pytest.raises(TechError, match="labels of no port: BL1"):
        check_ports(layout, load, tech, tcam_load.schematic(table).ports)


def test_every_device_is_drawn_at_its_size(tech, table, views):
    (layout, load, *_), _ = views
    channels = region(layout, load, tech, "GatPoly.drawing") & region(layout, load, tech, "Activ.drawing")
    drawn = sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in channels.each())
    text = netlist.render("tcam_load.sp.j2", table)
    assert len(re.findall(r"^X", text, re.M)) == 4
    assert drawn == sorted((round(device.w * 1000), round(device.l * 1000))
                           for device in tcam_load.schematic(table).devices)


def test_a_wider_compare_strip_is_still_drawn_as_the_cells(tech, table):
    wider = changed(table, compare_data=(0.5, 0.13), compare_search=(0.5, 0.13))
    layout = new_layout(tech)
    load, rows, *_ = tcam_load.build(layout, tech, wider)
    channels = region(layout, load, tech, "GatPoly.drawing") & region(layout, load, tech, "Activ.drawing")
    assert sorted(polygon.bbox().height() for polygon in channels.each()) == [500] * 4


@pytest.mark.parametrize("size", [(12.0, 0.13), (0.10, 0.13), (0.30, 0.12), (0.30, 11.0)],
                         ids=["too_wide", "too_narrow", "too_short", "too_long"])
def test_a_size_outside_the_kit_range_fails(tech, table, size):
    with pytest.raises(TechError, match=r"outside the ihp-sg13g2 range"):
        tcam_load.build(new_layout(tech), tech, changed(table, compare_search=size))


def test_a_rule_the_kit_lacks_fails(tech, table):
    rules = {key: value for key, value in tech.rules.items() if key != "Cnt_e"}
    lacking = dataclasses.replace(tech, rules=rules)
    with pytest.raises(TechError, match=r"rule Cnt\.e is not in the ihp-sg13g2 rule table"):
        tcam_load.build(new_layout(lacking), lacking, table)


# ----------------------------------------------------------------------
# GDS and the kit's deck
# ----------------------------------------------------------------------

def test_write_gives_the_cell(tmp_path, table):
    paths = tcam_load.write(table, tmp_path)
    assert [path.name for path in paths] == ["tcam_load.gds"]
    layout = db.Layout()
    layout.read(str(paths[0]))
    assert layout.top_cell().name == "tcam_load"


def test_the_kit_deck_passes_on_the_generated_gds(tmp_path, table, kit_drc):
    path = tcam_load.write(table, tmp_path)[0]

    assert kit_drc(path, "tcam_load", tmp_path) == []


def markers_in(found, low, high):
    """Markers with a corner between low and high in y (um)."""
    inside = []
    for rule, place in found:
        ys = [float(y) for y in re.findall(r"[-0-9.]+,([-0-9.]+)", place)]
        if any(low <= y <= high for y in ys):
            inside.append((rule, place))
    return inside


@pytest.fixture(scope="module")
def tile(tech, table, kit_drc, tmp_path_factory):
    """Kit DRC markers of cell, load and cell rows, two columns wide, with Metal2 across the gaps."""
    layout = new_layout(tech)
    cells = {"tcam_cell": tcam_cell.build(layout, tech, table)[0]}
    load, rows, width, top = tcam_load.build(layout, tech, table)
    cells["tcam_load"] = load
    top_cell = layout.create_cell("tile")
    pitch = top + ROW_GAP
    metal2 = layout.layer(*tech.layer("Metal2.drawing"))
    lines = [polygon.bbox() for polygon in db.Region(load.shapes(metal2)).merged().each()]
    for row, name in enumerate(TILE_ROWS):
        for column in range(TILE_WIDTH):
            top_cell.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(column * width, row * pitch)))
            if row == len(TILE_ROWS) - 1:
                continue
            for line in lines:
                top_cell.shapes(metal2).insert(db.Box(line.left + column * width, row * pitch + top,
                                                      line.right + column * width, (row + 1) * pitch))
    folder = tmp_path_factory.mktemp("tile")
    layout.write(str(folder / "tile.gds"))
    return kit_drc(folder / "tile.gds", "tile", folder), pitch * tech.dbu, top * tech.dbu


def test_the_load_row_and_its_gaps_are_clean_in_a_tile(tile):
    found, pitch, top = tile
    assert markers_in(found, top, 2 * pitch) == []


def test_the_tile_is_clean(tile):
    found, *_ = tile
    assert found == []
