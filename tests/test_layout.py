# ----------------------------------------------------------------------
# test_layout.py  Technology table, primitives and the cell layout
# ----------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import tcam_cell
from abbmatch.layout.primitives import Drawer, Gate, Terminal, mos
from abbmatch.layout.tech import TechError, technology


@pytest.fixture(scope="module")
def tech():
    return technology("ihp-sg13g2")


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


def fresh(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


# ----------------------------------------------------------------------
# Technology table
# ----------------------------------------------------------------------

def test_rules_are_read_by_name(tech):
    assert tech.rule("Cnt.a") == pytest.approx(0.16)
    assert tech.nm("Gat.b") == 180
    assert tech.layer("Metal1.drawing") == (8, 0)


def test_unknown_kit_fails():
    with pytest.raises(TechError, match="unknown kit nokit"):
        technology("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    technology.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        technology("ihp-sg13g2")
    technology.cache_clear()


def test_unknown_rule_and_layer_fail(tech):
    with pytest.raises(TechError):
        tech.rule("Xyz.q")
    with pytest.raises(TechError):
        tech.layer("Nothing.drawing")


# ----------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------

def test_mos_fingers_share_diffusion(tech):
    layout = fresh(tech)
    cell, strip = mos(layout, "n3", tech, "nmos", 900, 130, fingers=3)
    assert len(strip.gates) == 3 and len(strip.terminals) == 4
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    assert activ.count() == 1


def test_pmos_gets_implant_and_well(tech):
    layout = fresh(tech)
    cell, _ = mos(layout, "p1", tech, "pmos", 150, 130)
    for layer in ((14, 0), (31, 0)):
        assert not db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty()


def test_gate_too_close_to_contact_fails(tech):
    layout = fresh(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    items = [Terminal("D"), Gate("G", 300, 130), Terminal("S")]
    with pytest.raises(TechError, match="from its neighbour"):
        draw.strip("nmos", 0, items, [0, 200, 400])


def test_contactless_node_between_gates_of_unequal_width_fails(tech):
    layout = fresh(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    items = [Terminal("D"), Gate("A", 300, 130), Terminal("N", contact=False), Gate("B", 400, 130), Terminal("S")]
    with pytest.raises(TechError, match="one width"):
        draw.strip("nmos", 0, items, [0, 285, 440, 595, 880])


def test_off_grid_shape_fails(tech):
    layout = fresh(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    with pytest.raises(TechError, match="grid"):
        draw.box("Metal1.drawing", 0, 0, 163, 300)


def test_unknown_device_kind_fails(tech):
    layout = fresh(tech)
    with pytest.raises(TechError):
        mos(layout, "x", tech, "jfet", 300, 130)


# ----------------------------------------------------------------------
# The cell: ports labelled on metal, and one sizes record for both views
# ----------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table):
    layout = fresh(tech)
    cell, *_ = tcam_cell.build(layout, tech, table)
    found = set()
    for metal in ("Metal1", "Metal2"):
        layer = layout.layer(*tech.layer(f"{metal}.text"))
        for shape in cell.shapes(layer).each():
            found.add(shape.text.string)
    assert found == set(tcam_cell.PORTS)


def test_netlist_ports_follow_the_layout(table):
    text = netlist.render_cell(table)
    header = re.search(r"^\.subckt tcam_cell (.*)$", text, re.M).group(1).split()
    assert tuple(header) == tcam_cell.PORTS
    devices = re.findall(r"^X\w+ .* (sg13_lv_[np]mos) ", text, re.M)
    assert devices.count("sg13_lv_nmos") == 12 and devices.count("sg13_lv_pmos") == 4


def test_a_wider_compare_device_widens_the_drawn_strip(tech, table):
    wider = {"cell": {key: dict(value) for key, value in table["cell"].items()}}
    wider["cell"]["compare_data"]["w"] = 0.5
    wider["cell"]["compare_search"]["w"] = 0.5
    layout = fresh(tech)
    cell, rows, *_ = tcam_cell.build(layout, tech, wider)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    heights = {polygon.bbox().height() for polygon in activ.each() if polygon.bbox().center().y == rows.compare}
    assert 500 in heights


def test_unequal_poly_lengths_are_refused(tech, table):
    changed = {"cell": {key: dict(value) for key, value in table["cell"].items()}}
    changed["cell"]["pull_up"]["l"] = 0.2
    with pytest.raises(TechError, match="share one poly line"):
        tcam_cell.build(fresh(tech), tech, changed)
