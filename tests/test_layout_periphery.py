# ----------------------------------------------------------------------
# test_layout_periphery.py  Layout of the early-predict word periphery
# ----------------------------------------------------------------------

import copy
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import ep_periphery
from abbmatch.layout.ep_periphery import check_ports, labelled_ports, schematic
from abbmatch.layout.primitives import new_layout
from abbmatch.layout.tech import TechError

PORTS = ("VDD", "VSS", "ML", "MLP", "RST", "RSTN", "MRST", "WIN", "STB", "VBN", "VBP", "VBT", "VREF", "MATCH")


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


def drawn(tech, table):
    layout = new_layout(tech)
    cell, plan = ep_periphery.build(layout, tech, table)
    return layout, cell, plan


def changed(table, **devices):
    record = copy.deepcopy(table)
    for key, size in devices.items():
        record["word"][key] = dict(zip(("w", "l"), size))
    return record


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def gates(layout, cell, tech):
    """W and L in nm of every drawn channel; strips run along x, so W is the height."""
    channels = region(layout, cell, tech, "GatPoly.drawing") & region(layout, cell, tech, "Activ.drawing")
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in channels.each())


def schematic_gates(table):
    return sorted((round(device.w * 1000), round(device.l * 1000)) for device in schematic(table).devices)


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def test_every_port_is_labelled_on_metal_in_the_top_cell(tech, table):
    layout, cell, _ = drawn(tech, table)
    ports = schematic(table).ports
    assert ports == PORTS
    check_ports(layout, cell, tech, ports)
    assert labelled_ports(layout, cell, tech) == {port: True for port in ports}


def label_layers(layout, tech):
    return [layout.layer(*tech.layer(f"{metal}.text")) for metal in ("Metal1", "Metal2")]


def test_a_missing_label_fails_the_port_check(tech, table):
    layout, cell, _ = drawn(tech, table)
    for layer in label_layers(layout, tech):
        for shape in list(cell.shapes(layer).each()):
            if shape.text.string == "STB":
                cell.shapes(layer).erase(shape)
    with pytest.raises(TechError, match="ports without a label: STB"):
        check_ports(layout, cell, tech, schematic(table).ports)


def test_a_label_of_no_port_fails_the_port_check(tech, table):
    layout, cell, plan = drawn(tech, table)
    x = plan.width // 2
    cell.shapes(layout.layer(*tech.layer("Metal1.text"))).insert(db.Text("SPARE", x, plan.rows["ptap"]))
    with pytest.raises(TechError, match="labels of no port: SPARE"):
        check_ports(layout, cell, tech, schematic(table).ports)


def test_a_label_off_its_metal_fails_the_port_check(tech, table):
    layout, cell, plan = drawn(tech, table)
    layer = layout.layer(*tech.layer("Metal2.text"))
    for shape in list(cell.shapes(layer).each()):
        if shape.text.string == "VREF":
            cell.shapes(layer).erase(shape)
    cell.shapes(layer).insert(db.Text("VREF", plan.width + 5000, 0))
    with pytest.raises(TechError, match="labels off metal: VREF"):
        check_ports(layout, cell, tech, schematic(table).ports)


# ----------------------------------------------------------------------
# Devices follow the sizes record
# ----------------------------------------------------------------------

def test_every_device_is_drawn_at_its_size(tech, table):
    layout, cell, _ = drawn(tech, table)
    text = netlist.render("ep_periphery.sp.j2", table)
    assert len(gates(layout, cell, tech)) == len(re.findall(r"^X", text, re.M))
    assert gates(layout, cell, tech) == schematic_gates(table)


def test_a_wider_precharge_widens_its_drawn_gates(tech, table):
    wider = changed(table, precharge=(2.0, 0.13))
    layout, cell, _ = drawn(tech, wider)
    found = gates(layout, cell, tech)
    assert found.count((2000, 130)) == 2
    assert (950, 130) not in found
    assert found == schematic_gates(wider)


def test_long_and_wide_devices_are_drawn(tech, table):
    stretched = changed(table, cmp_tail=(2.5, 3.0), mlp_sink=(0.15, 3.0), sense_p=(2.5, 1.0))
    layout, cell, _ = drawn(tech, stretched)
    found = gates(layout, cell, tech)
    assert {(2500, 3000), (150, 3000), (2500, 1000)} <= set(found)
    assert found == schematic_gates(stretched)


@pytest.mark.parametrize("size", [(12.0, 0.13), (0.10, 0.13), (0.30, 0.12), (0.30, 11.0)],
                         ids=["too_wide", "too_narrow", "too_short", "too_long"])
def test_a_size_outside_the_kit_range_fails(tech, table, size):
    with pytest.raises(TechError, match=r"outside the ihp-sg13g2 range"):
        drawn(tech, changed(table, logic_p=size))


def test_a_size_off_the_grid_fails(tech, table):
    with pytest.raises(TechError, match="no multiple of 10 nm"):
        drawn(tech, changed(table, logic_p=(0.305, 0.13)))


def test_a_line_that_is_no_device_fails(table):
    text = netlist.render("ep_periphery.sp.j2", table, offset_probe=True)
    with pytest.raises(TechError, match="Voffset MLP cin 0"):
        ep_periphery.parse(text)


# ----------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------

def own_well(layout, cell, tech, plan):
    assert [island.device for island in plan.islands] == ["sa1"]
    wells = region(layout, cell, tech, "NWell.drawing")
    island = wells.interacting(db.Region(plan.islands[0].ring))
    assert island.count() == 1
    return wells, island


def test_the_sense_amplifier_has_a_well_of_its_own(tech, table):
    layout, cell, plan = drawn(tech, table)
    wells, island = own_well(layout, cell, tech, plan)
    others = wells - island
    assert not others.is_empty()
    assert (island.sized(tech.nm("NW.b1") - 1) & others).is_empty()

    pmos = region(layout, cell, tech, "GatPoly.drawing") & region(layout, cell, tech, "Activ.drawing") & wells
    inside = pmos & island
    assert inside.count() == 1
    assert inside.bbox().height() == round(table["word"]["sense_p"]["w"] * 1000)


def n_taps(layout, cell, tech, within):
    activ = region(layout, cell, tech, "Activ.drawing") - region(layout, cell, tech, "pSD.drawing")
    contacted = activ.interacting(region(layout, cell, tech, "Cont.drawing"))
    return contacted & within


def test_only_the_tap_ring_ties_the_sense_amplifier_well(tech, table, monkeypatch):
    layout, cell, plan = drawn(tech, table)
    _, island = own_well(layout, cell, tech, plan)
    assert not n_taps(layout, cell, tech, island).is_empty()

    monkeypatch.setattr(ep_periphery, "tap_ring", lambda draw, ring: None)
    layout, cell, plan = drawn(tech, table)
    wells, island = own_well(layout, cell, tech, plan)
    assert n_taps(layout, cell, tech, island).is_empty()
    assert not n_taps(layout, cell, tech, wells - island).is_empty()


def test_the_substrate_tie_runs_under_the_ground_rail(tech, table):
    layout, cell, plan = drawn(tech, table)
    ties = ((region(layout, cell, tech, "Activ.drawing") & region(layout, cell, tech, "pSD.drawing"))
            - region(layout, cell, tech, "NWell.drawing"))
    assert ties.count() == 1
    assert ties.bbox().width() == plan.width


# ----------------------------------------------------------------------
# GDS and the kit's deck
# ----------------------------------------------------------------------

def test_write_gives_the_cell(tmp_path, table):
    paths = ep_periphery.write(table, tmp_path)
    assert [path.name for path in paths] == ["ep_periphery.gds"]
    layout = db.Layout()
    layout.read(str(paths[0]))
    assert layout.top_cell().name == "ep_periphery"


def test_the_kit_deck_passes_on_the_generated_gds(tmp_path, table, kit_drc):
    path = ep_periphery.write(table, tmp_path)[0]

    assert kit_drc(path, "ep_periphery", tmp_path) == []


def test_the_planted_fault_patch_removes_the_ring(tech, table, tmp_path):
    shutil.copytree(Path(ep_periphery.__file__).parents[1], tmp_path / "abbmatch")
    patch = Path("tests/faults/missing_tap_ring.patch").resolve()
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("faulted", tmp_path / "abbmatch" / "__init__.py",
                                                  submodule_search_locations=[str(tmp_path / "abbmatch")])
    package = importlib.util.module_from_spec(spec)
    sys.modules["faulted"] = package
    try:
        spec.loader.exec_module(package)
        faulted = importlib.import_module("faulted.layout.ep_periphery")
        layout = db.Layout()
        layout.dbu = tech.dbu
        cell, plan = faulted.build(layout, tech, table)
    finally:
        for name in [name for name in sys.modules if name == "faulted" or name.startswith("faulted.")]:
            del sys.modules[name]
    wells, island = own_well(layout, cell, tech, plan)
    assert n_taps(layout, cell, tech, island).is_empty()
    assert not n_taps(layout, cell, tech, wells - island).is_empty()


# ----------------------------------------------------------------------
# Dummy comparator front end
# ----------------------------------------------------------------------

DUMMY = "ep_dummy"
DUMMY_PORTS = ("VDD", "VSS", "RST", "RSTN", "MRST", "WIN", "VBN", "VBP", "VBT", "VREF")


def drawn_dummy(tech, table):
    template, own_well = ep_periphery.CELLS[DUMMY]
    layout = new_layout(tech)
    cell, plan = ep_periphery.build(layout, tech, table, DUMMY, template, own_well)
    return layout, cell, plan


def dummy_schematic(table):
    return schematic(table, DUMMY, ep_periphery.CELLS[DUMMY][0])


def test_every_dummy_port_is_labelled_on_metal_in_the_top_cell(tech, table):
    layout, cell, _ = drawn_dummy(tech, table)
    ports = dummy_schematic(table).ports
    assert ports == DUMMY_PORTS
    check_ports(layout, cell, tech, ports)
    assert labelled_ports(layout, cell, tech) == {port: True for port in ports}


def test_a_changed_dummy_label_fails_the_port_check(tech, table):
    layout, cell, _ = drawn_dummy(tech, table)
    layer = layout.layer(*tech.layer("Metal2.text"))
    for shape in list(cell.shapes(layer).each()):
        if shape.text.string == "VBT":
            shape.text = db.Text("VBX", shape.text.trans)
    with pytest.raises(TechError, match="ports without a label: VBT; labels of no port: VBX"):
        check_ports(layout, cell, tech, dummy_schematic(table).ports)


def test_every_dummy_device_is_drawn_at_its_size(tech, table):
    layout, cell, _ = drawn_dummy(tech, table)
    text = netlist.render("ep_dummy.sp.j2", table)
    expected = sorted((round(device.w * 1000), round(device.l * 1000)) for device in dummy_schematic(table).devices)
    assert len(expected) == len(re.findall(r"^X", text, re.M))
    assert gates(layout, cell, tech) == expected


def test_the_dummy_has_no_own_well_and_is_no_taller_than_the_periphery(tech, table):
    _, _, plan = drawn_dummy(tech, table)
    _, _, periphery = drawn(tech, table)
    assert plan.islands == []
    assert plan.height <= periphery.height
    assert plan.width < periphery.width


def test_write_gives_the_dummy(tmp_path, table):
    paths = ep_periphery.write(table, tmp_path, name=DUMMY)
    assert [path.name for path in paths] == ["ep_dummy.gds"]
    layout = db.Layout()
    layout.read(str(paths[0]))
    assert layout.top_cell().name == DUMMY


def test_a_cell_the_generator_does_not_draw_fails(tmp_path, table):
    with pytest.raises(TechError, match="not ep_nothing"):
        ep_periphery.write(table, tmp_path, name="ep_nothing")


def test_the_kit_deck_passes_on_the_dummy(tmp_path, table, kit_drc):
    path = ep_periphery.write(table, tmp_path, name=DUMMY)[0]

    assert kit_drc(path, DUMMY, tmp_path) == []


# ----------------------------------------------------------------------
# Track packing
# ----------------------------------------------------------------------

def test_a_shielded_net_takes_the_top_track_above_an_empty_one():
    spans = {"ML": (0, 100), "trip": (5, 95), "RST": (0, 40)}
    track_of, count = ep_periphery.pack(spans, 10, ("ML",))
    assert track_of["ML"] == count - 1
    assert count - 2 not in track_of.values()


@pytest.mark.parametrize("spans", [{"WIN": (0, 50), "cen": (10, 60)}, {"cen": (0, 50), "WIN": (10, 60)}])
def test_apart_nets_never_run_on_neighbouring_tracks(spans):
    track_of, _ = ep_periphery.pack(spans, 10, (), (("WIN", "cen"),))
    assert abs(track_of["WIN"] - track_of["cen"]) > 1


def test_apart_nets_that_never_overlap_may_be_neighbours():
    track_of, count = ep_periphery.pack({"WIN": (0, 20), "cen": (40, 60), "x": (0, 100)}, 10, (), (("WIN", "cen"),))
    assert count == 2 and track_of["WIN"] == track_of["cen"]


def test_match_line_keeps_off_the_tracks_next_to_trip(tech, table):
    _, _, plan = drawn(tech, table)
    y = plan.tracks
    pitch = min(abs(a - b) for a in y.values() for b in y.values() if a != b)
    assert all(abs(y["ML"] - other) > pitch for net, other in y.items() if net != "ML")
