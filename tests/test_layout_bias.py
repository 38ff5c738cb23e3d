# ----------------------------------------------------------------------
# test_layout_bias.py  Resistor primitive and the bias block layout
# ----------------------------------------------------------------------

import copy
import dataclasses
import re

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import search_bias
from abbmatch.layout.primitives import Drawer, new_layout
from abbmatch.layout.resistor import body_size, rhigh
from abbmatch.layout.tech import TechError


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


def bodies(layout, cell, tech):
    region = db.Region(cell.shapes(layout.layer(*tech.layer("PolyRes.drawing"))))
    return sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each())


def schematic_ports(table):
    text = netlist.render("search_bias.sp.j2", table)
    return re.search(r"^\.subckt search_bias (.*)$", text, re.M).group(1).split()


def port_mismatch(layout, cell, tech, ports):
    """What differs between the ports and the labels on metal in the top cell, empty when they agree."""
    found = {}
    for metal in ("Metal1", "Metal2"):
        drawn = db.Region(cell.shapes(layout.layer(*tech.layer(f"{metal}.drawing"))))
        for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            point = shape.text.trans.disp
            on_metal = not drawn.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
            found.setdefault(shape.text.string, []).append(on_metal)
    problems = [f"{port} has no label" for port in ports if port not in found]
    problems += [f"{label} is no port" for label in found if label not in ports]
    problems += [f"{label} lies off its metal" for label, places in found.items() if not all(places)]
    return problems


def resized(table, group, device, **values):
    changed = copy.deepcopy(table)
    changed[group][device].update(values)
    return changed


# ----------------------------------------------------------------------
# Resistor primitive
# ----------------------------------------------------------------------

def test_resistor_body_follows_its_size(tech):
    layout = new_layout(tech)
    cell = layout.create_cell("r")
    drawn = rhigh(Drawer(layout, cell, tech), 0, 0, *body_size(tech, 0.5, 25.0))
    assert (drawn.body.width(), drawn.body.height()) == (500, 25000)
    assert bodies(layout, cell, tech) == [(500, 25000)]
    lower, upper = drawn.ends
    assert lower.top < drawn.body.bottom and upper.bottom > drawn.body.top


def test_block_resistors_follow_the_sizes_record(tech, table):
    layout = new_layout(tech)
    cell, _ = search_bias.build(layout, tech, table)
    expected = sorted((round(entry["w"] * 1000), round(entry["l"] * 1000)) for entry in table["resistor"].values())
    assert bodies(layout, cell, tech) == expected

    changed = resized(table, "resistor", "core", w=0.8, l=20.0)
    layout = new_layout(tech)
    cell, _ = search_bias.build(layout, tech, changed)
    assert bodies(layout, cell, tech) == sorted([(800, 20000), (500, 12000)])


def test_resistor_body_carries_the_layers_of_an_rhigh(tech):
    layout = new_layout(tech)
    cell = layout.create_cell("r")
    drawn = rhigh(Drawer(layout, cell, tech), 0, 0, *body_size(tech, 0.5, 12.0))

    def region(name):
        return db.Region(cell.shapes(layout.layer(*tech.layer(name))))

    body = region("PolyRes.drawing")
    for name in ("pSD.drawing", "nSD.drawing", "EXTBlock.drawing", "SalBlock.drawing"):
        assert (body - region(name)).is_empty(), name
    assert (region("GatPoly.drawing") & body).is_empty()
    contacts = region("Cont.drawing")
    assert contacts.count() == 2
    for contact in contacts.each():
        box = contact.bbox()
        gap = max(drawn.body.bottom - box.top, box.bottom - drawn.body.top)
        assert gap == tech.nm("Rhi.d")


@pytest.mark.parametrize("w, l", [(0.4, 25.0), (0.5, 0.5), (0.5, 2000.0)])
def test_resistor_outside_the_kit_range_fails(tech, w, l):
    with pytest.raises(TechError, match="outside the ihp-sg13g2 range"):
        body_size(tech, w, l)


def test_block_with_a_resistor_outside_the_range_fails(tech, table):
    with pytest.raises(TechError, match=r"rhigh w = 0\.3 um is outside"):
        search_bias.build(new_layout(tech), tech, resized(table, "resistor", "reference", w=0.3))


def test_block_with_a_transistor_outside_the_range_fails(tech, table):
    with pytest.raises(TechError, match=r"s2 l = 12 um is outside"):
        search_bias.build(new_layout(tech), tech, resized(table, "bias", "start_load", l=12.0))


def test_resistor_rule_the_kit_lacks_fails(tech):
    rules = {key: value for key, value in tech.rules.items() if key != "Rhi_d"}
    changed = dataclasses.replace(tech, rules=rules)
    layout = new_layout(changed)
    with pytest.raises(TechError, match=r"rule Rhi\.d is not in the ihp-sg13g2 rule table"):
        rhigh(Drawer(layout, layout.create_cell("r"), changed), 0, 0, 500, 25000)


# ----------------------------------------------------------------------
# The block: devices, ports labelled on metal, and the kit's deck
# ----------------------------------------------------------------------

def test_every_template_device_is_drawn(tech, table):
    layout = new_layout(tech)
    cell, _ = search_bias.build(layout, tech, table)
    text = netlist.render("search_bias.sp.j2", table)
    models = re.findall(r"^X\w+ .* (sg13_lv_[np]mos|rhigh) ", text, re.M)

    def region(name):
        return db.Region(cell.shapes(layout.layer(*tech.layer(name))))

    gates = region("GatPoly.drawing") & region("Activ.drawing")
    assert gates.count() == models.count("sg13_lv_nmos") + models.count("sg13_lv_pmos")
    assert (gates & region("NWell.drawing")).count() == models.count("sg13_lv_pmos")
    assert region("PolyRes.drawing").count() == models.count("rhigh")


def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table):
    layout = new_layout(tech)
    cell, ports = search_bias.build(layout, tech, table)
    assert tuple(ports) == tuple(schematic_ports(table))
    assert port_mismatch(layout, cell, tech, schematic_ports(table)) == []


def test_a_label_that_differs_from_the_netlist_is_caught(tech, table):
    layout = new_layout(tech)
    cell, _ = search_bias.build(layout, tech, table)
    ports = schematic_ports(table)
    assert port_mismatch(layout, cell, tech, ports + ["VCASC"]) == ["VCASC has no label"]
    assert port_mismatch(layout, cell, tech, [port for port in ports if port != "VBT"]) == ["VBT is no port"]

    texts = cell.shapes(layout.layer(*tech.layer("Metal2.text")))
    label = next(shape for shape in texts.each() if shape.text.string == "VREF")
    label.text = db.Text("VREF", db.Trans(-5000, -5000))
    assert port_mismatch(layout, cell, tech, ports) == ["VREF lies off its metal"]


def test_bias_block_passes_the_kit_deck(tech, table, tmp_path, kit_drc):
    layout = new_layout(tech)
    search_bias.build(layout, tech, table)
    path = tmp_path / "search_bias.gds"
    layout.write(str(path))

    assert kit_drc(path, "search_bias", tmp_path) == []
