# ----------------------------------------------------------------------
# test_layout.py  Technology table, primitives and the cell layout
# ----------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import tcam_cell
from abbmatch.layout.primitives import METAL2_ENDCAP, Drawer, Gate, Terminal, mos, new_layout
from abbmatch.layout.tech import DEVICES, TechError, read_devices, technology


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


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
    with pytest.raises(TechError, match=r"rule M2\.c1 is not in the ihp-sg13g2 rule table"):
        tech.rule("M2.c1")
    with pytest.raises(TechError, match=r"layer Nothing\.drawing"):
        tech.layer("Nothing.drawing")


def test_device_range_agrees_with_the_models(tech):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib")
    text = models.read_text()
    for device in DEVICES:
        found = re.search(rf"^\.subckt {device} .*\n\+.*\bwmin=([-+0-9.eE]+)", text, re.M)
        assert found, device
        assert tech.devices[device]["w"][0] == pytest.approx(float(found.group(1)) * 1e6)
    assert tech.size_range("w") == (0.15, 10.0)
    assert tech.size_range("l") == (0.13, 10.0)


@pytest.mark.parametrize("order", [1, -1], ids=["narrow_pmos", "narrow_nmos"])
def test_tighter_device_range_wins(tech, order):
    ranges = ({"w": (0.15, 10.0), "l": (0.13, 9.0)}, {"w": (0.2, 8.0), "l": (0.14, 10.0)})
    changed = dataclasses.replace(tech, devices=dict(zip(DEVICES, ranges[::order])))
    assert changed.size_range("w") == (0.2, 8.0)
    assert changed.size_range("l") == (0.14, 9.0)


@pytest.mark.parametrize("content", ["", '{"techParams": 3', '{"techParams": 3}',
                                     '{"techParams": {"nmos_minW": "0.15u"}}',
                                     '{"techParams": {"nmos_minW": "0.15", "nmos_maxW": "10u"}}'])
def test_garbled_device_parameters_fail(tmp_path, content):
    path = tmp_path / "tech.json"
    path.write_text(content)
    with pytest.raises(TechError, match="tech.json"):
        read_devices(path)


def test_missing_device_table_fails(tech):
    with pytest.raises(TechError, match="device table"):
        dataclasses.replace(tech, devices={}).size_range("w")


# ----------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------

def test_mos_fingers_share_diffusion(tech):
    layout = new_layout(tech)
    cell, strip = mos(layout, "n3", tech, "nmos", 900, 130, fingers=3)
    assert len(strip.gates) == 3 and len(strip.terminals) == 4
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    assert activ.count() == 1


def test_pmos_gets_implant_and_well(tech):
    layout = new_layout(tech)
    cell, _ = mos(layout, "p1", tech, "pmos", 150, 130)
    for layer in ((14, 0), (31, 0)):
        assert not db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty()


def test_gate_too_close_to_contact_fails(tech):
    layout = new_layout(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    items = [Terminal("D"), Gate("G", 300, 130), Terminal("S")]
    with pytest.raises(TechError, match="from its neighbour"):
        draw.strip("nmos", 0, items, [0, 200, 400])


def test_contactless_node_between_gates_of_unequal_width_fails(tech):
    layout = new_layout(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    items = [Terminal("D"), Gate("A", 300, 130), Terminal("N", contact=False), Gate("B", 400, 130), Terminal("S")]
    with pytest.raises(TechError, match="one width"):
        draw.strip("nmos", 0, items, [0, 285, 440, 595, 880])


def shapes(layout, cell, tech, name):
    region = db.Region(cell.shapes(layout.layer(*tech.layer(name))))
    assert region.count() == 1, name
    return region.bbox()


def test_metal2_stack_pad_encloses_via1_by_the_kit_rules(tech):
    layout = new_layout(tech)
    cell = layout.create_cell("pad")
    Drawer(layout, cell, tech).stack_pad(1000, 2000, metal2=True)
    via = shapes(layout, cell, tech, "Via1.drawing")
    assert via.width() == via.height() == tech.nm("V1.a")
    endcap = round(METAL2_ENDCAP / tech.dbu)
    for metal, enclosure, cap, area in (("Metal1", "V1.c", tech.nm("V1.c1"), "M1.d"),
                                        ("Metal2", "Mn.c", endcap, "Mn.d")):
        box = shapes(layout, cell, tech, f"{metal}.drawing")
        sides = (via.left - box.left, box.right - via.right, via.bottom - box.bottom, box.top - via.top)
        assert min(sides) >= tech.nm(enclosure), metal
        assert min(sides[:2]) >= cap or min(sides[2:]) >= cap, metal
        assert box.area() >= tech.rule(area) / tech.dbu ** 2, metal


def test_metal2_stack_pad_passes_the_kit_deck(tech, tmp_path, kit_drc):
    layout = new_layout(tech)
    cell = layout.create_cell("pads")
    draw = Drawer(layout, cell, tech)
    draw.poly_pad(0, 0)
    draw.stack_pad(0, 0, metal2=True)

    # control: Metal2 of Via1 and two endcaps alone is short of the area rule
    draw.poly_pad(5000, 0)
    draw.metal1_pad(5000, 0)
    draw.via1(5000, 0)
    side = tech.nm("V1.a") + 2 * round(METAL2_ENDCAP / tech.dbu)
    draw.centred("Metal2.drawing", 5000, 0, side, side)
    layout.write(str(tmp_path / "pads.gds"))

    found = kit_drc(tmp_path / "pads.gds", "pads", tmp_path)
    assert len(found) == 1
    rule, place = found[0]
    assert rule == "M2.d"
    assert all(4.8 <= float(x) <= 5.2 for x in re.findall(r"([-0-9.]+),[-0-9.]+", place))


def test_smallest_square_of_an_area_rule(tech):
    draw = Drawer(new_layout(tech), None, tech)
    area = tech.rule("Mn.d") / tech.dbu ** 2
    side = draw.area_square("Mn.d")
    assert side * side >= area > (side - 2 * tech.grid) ** 2
    assert side % (2 * tech.grid) == 0


def test_stack_pad_without_its_rule_fails(tech):
    rules = {key: value for key, value in tech.rules.items() if key != "Mn_c"}
    changed = dataclasses.replace(tech, rules=rules)
    layout = new_layout(changed)
    draw = Drawer(layout, layout.create_cell("pad"), changed)
    draw.stack_pad(0, 0, metal2=False)
    with pytest.raises(TechError, match=r"rule Mn\.c is not in"):
        draw.stack_pad(0, 0, metal2=True)


def test_off_grid_shape_fails(tech):
    layout = new_layout(tech)
    draw = Drawer(layout, layout.create_cell("bad"), tech)
    with pytest.raises(TechError, match="grid"):
        draw.box("Metal1.drawing", 0, 0, 163, 300)


def test_unknown_device_kind_fails(tech):
    layout = new_layout(tech)
    with pytest.raises(TechError):
        mos(layout, "x", tech, "jfet", 300, 130)


# ----------------------------------------------------------------------
# The cell: ports labelled on metal, and one sizes record for both views
# ----------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table):
    layout = new_layout(tech)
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
    layout = new_layout(tech)
    cell, rows, *_ = tcam_cell.build(layout, tech, wider)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    heights = {polygon.bbox().height() for polygon in activ.each() if polygon.bbox().center().y == rows.compare}
    assert 500 in heights


def test_unequal_poly_lengths_are_refused(tech, table):
    changed = {"cell": {key: dict(value) for key, value in table["cell"].items()}}
    changed["cell"]["pull_up"]["l"] = 0.2
    with pytest.raises(TechError, match="share one poly line"):
        tcam_cell.build(new_layout(tech), tech, changed)


# ----------------------------------------------------------------------
# The cell: stack order
# ----------------------------------------------------------------------

def test_each_stack_has_its_data_device_next_to_mlp_in_the_netlist(table):
    _, devices = netlist.instances(netlist.render_cell(table), "tcam_cell")
    by_gate = {device.nets[1]: device for device in devices}
    for data, search in (("Q1", "SLB"), ("Q0", "SL")):
        inner = set(by_gate[data].nets[::2]) & set(by_gate[search].nets[::2])
        assert len(inner) == 1 and inner.isdisjoint({"ML", "MLP", "VSS"})
        assert set(by_gate[data].nets[::2]) == inner | {"MLP"}
        assert set(by_gate[search].nets[::2]) == inner | {"ML"}


def strip_order(layout, cell, rows, tech):
    """The compare strip left to right: the net of each contacted terminal, 'data' for a gate whose poly
    comes up from the storage cells below and 'search' for one that rises to its search-line pad."""
    def merged(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()

    strip = [polygon for polygon in merged("Activ.drawing").each()
             if polygon.bbox().bottom < rows.compare < polygon.bbox().top]
    assert len(strip) == 1
    strip = db.Region(strip[0])
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y)
              for shape in cell.shapes(layout.layer(*tech.layer("Metal1.text"))).each()}
    metal = list(merged("Metal1.drawing").each())
    found = []
    for contact in (merged("Cont.drawing") & strip).each():
        centre = contact.bbox().center()
        piece = next(polygon for polygon in metal if polygon.inside(centre))
        nets = [net for net in ("ML", "MLP") if piece.inside(labels[net])]
        assert len(nets) == 1
        found.append((centre.x, nets[0]))
    poly = list(merged("GatPoly.drawing").each())
    for gate in (merged("GatPoly.drawing") & strip).each():
        centre = gate.bbox().center()
        line = next(polygon for polygon in poly if polygon.inside(centre))
        found.append((centre.x, "data" if line.bbox().bottom < rows.pmos else "search"))
    return [kind for _, kind in sorted(found)]


def test_each_stack_has_its_data_device_next_to_mlp_in_the_layout(tech, table):
    layout = new_layout(tech)
    cell, rows, *_ = tcam_cell.build(layout, tech, table)
    assert strip_order(layout, cell, rows, tech) == ["MLP", "data", "search", "ML", "search", "data", "MLP"]
