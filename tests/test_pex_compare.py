# ----------------------------------------------------------------------
# test_pex_compare.py  klayout-pex capacitance against Magic's
# ----------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from abbmatch.layout.primitives import Drawer, new_layout
from abbmatch.layout.tech import kit_folder
from abbmatch.measure import pex_compare
from abbmatch.measure.pex_compare import CompareError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pex_compare"
FF    = 1e-15


@pytest.fixture
def pair():
    schematic = pex_compare.read(CASES / "schematic.spice", "pair")
    kpex = pex_compare.read(CASES / "kpex.spice", "pair")
    magic = pex_compare.read(CASES / "magic.spice", "pair")
    return schematic, kpex, magic


def changed(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Reading and naming
# ----------------------------------------------------------------------

def test_inner_nets_take_the_schematic_names_through_swapped_terminals_and_fingers(pair):
    schematic, kpex, magic = pair
    named = pex_compare.named(kpex, schematic)
    assert named["A"] == pytest.approx(1.5 * FF)
    assert named["mid"] == pytest.approx(2.5 * FF)
    assert named["Y"] == pytest.approx(3.0 * FF)
    assert magic.capacitance["mid"] == pytest.approx(2.9 * FF)
    assert magic.capacitance["A"] == pytest.approx(1.7 * FF)


def test_a_net_with_two_schematic_names_fails(tmp_path, pair):
    schematic, _, _ = pair
    path = changed(tmp_path, "kpex.spice", "Xn2_1 Y \\$3 VSS VSS", "Xn2_1 Y A VSS VSS")
    with pytest.raises(CompareError, match="Xn2_1"):
        pex_compare.named(pex_compare.read(path, "pair"), schematic)


@pytest.mark.parametrize("old, new", [("Cext_3 Y VSS 3.0f", "Cext_3 Y VSS three"),
                                      ("Cext_3 Y VSS 3.0f", "Cext_3 Y 3.0f"),
                                      ("Cext_3 Y VSS 3.0f", "Kext_3 Y VSS 3.0f"),
                                      ("Cext_3 Y VSS 3.0f", "Cext_3 Y VSS -3.0f")])
def test_a_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(CompareError):
        pex_compare.read(changed(tmp_path, "kpex.spice", old, new), "pair")


def test_a_missing_or_cut_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        pex_compare.read(tmp_path / "none.spice", "pair")
    with pytest.raises(CompareError, match="no .ends"):
        pex_compare.read(changed(tmp_path, "kpex.spice", ".ENDS pair", ""), "pair")
    with pytest.raises(CompareError, match="no subcircuit"):
        pex_compare.read(CASES / "kpex.spice", "other")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_the_pair_compares_within_the_bound(pair):
    schematic, kpex, magic = pair
    result = pex_compare.compare("pair", pex_compare.named(kpex, schematic), magic.capacitance, schematic.ports)
    assert [net.name for net in result.worst()] == ["mid", "A", "Y"]
    assert not result.reported
    assert result.share == pytest.approx(7.0 / 7.6)


def test_a_difference_just_past_the_bound_is_reported():
    bound = pex_compare.BOUND
    within = pex_compare.compare("c", {"A": (1 + bound - 0.001) * FF}, {"A": FF}, ("A",))
    past = pex_compare.compare("c", {"A": (1 + bound + 0.001) * FF}, {"A": FF}, ("A",))
    under = pex_compare.compare("c", {"A": (1 - bound - 0.001) * FF}, {"A": FF}, ("A",))
    assert not within.reported
    assert [net.name for net in past.reported] == ["A"] and [net.name for net in under.reported] == ["A"]
    assert "past the bound" in pex_compare.report(past)[1]


@pytest.mark.parametrize("order", [(0.6, 1.2), (1.2, 0.6)])
def test_the_worst_net_is_picked_in_either_order(order):
    kpex = {"A": order[0] * FF, "B": order[1] * FF}
    result = pex_compare.compare("c", kpex, {"A": FF, "B": FF}, ("A", "B"))
    assert result.worst(1)[0].name == ("A" if order[0] == 0.6 else "B")


def test_a_port_without_capacitance_in_either_netlist_fails():
    with pytest.raises(CompareError, match="klayout-pex"):
        pex_compare.compare("c", {"A": FF}, {"A": FF, "B": FF}, ("A", "B"))
    with pytest.raises(CompareError, match="Magic"):
        pex_compare.compare("c", {"A": FF, "B": FF}, {"A": FF}, ("A", "B"))


def test_nets_named_in_one_netlist_are_counted_and_light_nets_left_out():
    result = pex_compare.compare("c", {"A": FF, "x1": FF, "tiny": 0.1 * FF}, {"A": FF, "tiny": 0.4 * FF}, ("A",))
    assert [net.name for net in result.nets] == ["A"] and result.unmatched == 1


def test_less_than_half_of_magics_capacitance_fails(tmp_path):
    for name in ("schematic", "magic"):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / f"{name}.spice", tmp_path / name / "pair.spice")
    (tmp_path / "out").mkdir()
    shutil.copy(CASES / "kpex.spice", tmp_path / "out" / "pair.spice")
    arguments = ["--cells", "pair", "--no-extract", "--out", str(tmp_path / "out"), "--magic", str(tmp_path / "magic"),
                 "--schematics", str(tmp_path / "schematic")]
    assert pex_compare.main(arguments) == 0
    text = (CASES / "kpex.spice").read_text()
    for old, new in (("1.0f", "0.4f"), ("2.0f", "0.9f"), ("3.0f", "1.2f"), ("0.5f", "0.1f")):
        text = text.replace(old, new)
    (tmp_path / "out" / "pair.spice").write_text(text)
    assert pex_compare.main(arguments) == 1


# ----------------------------------------------------------------------
# Hand calculation, with klayout-pex itself
# ----------------------------------------------------------------------

def kit_value(pattern):
    tech = kit_folder("ihp-sg13g2").parents[1] / "magic" / "ihp-sg13g2-extract.tech"
    found = re.search(pattern, tech.read_text(), re.M)
    assert found, pattern
    return float(found.group(1)) * 1e-18


@pytest.mark.kpex
def test_a_metal2_line_matches_its_hand_capacitance(tmp_path, tech):
    """A Metal2 line 0.2 by 100 um over the substrate: its plate capacitance by the kit's area value and
    its two long edges by the kit's fringe value to the substrate."""
    width, length = 0.2, 100.0
    layout = new_layout(tech)
    cell = layout.create_cell("line")
    draw = Drawer(layout, cell, tech)
    box = draw.box("Metal2.drawing", 0, 0, round(length / tech.dbu), round(width / tech.dbu))
    draw.label("Metal2", "A", round(length / 2 / tech.dbu), round(width / 2 / tech.dbu), box)
    (tmp_path / "gds").mkdir()
    (tmp_path / "spice").mkdir()
    layout.write(str(tmp_path / "gds" / "line.gds"))
    (tmp_path / "spice" / "line.spice").write_text(".subckt line A\n.ends line\n")
    path = pex_compare.extract("line", out=tmp_path / "out", gds=tmp_path / "gds", schematics=tmp_path / "spice")
    extracted = pex_compare.read(path, "line").capacitance["A"]
    area = kit_value(r"^\s*defaultareacap\s+allm2\s+metal2\s+([\d.]+)")
    fringe = kit_value(r"^\s*defaultsideoverlap\s+allm2\s+metal2\s+pwell\s+well\s+([\d.]+)")
    hand = area * width * length + fringe * 2 * (length + width)
    print(f"Metal2 line: klayout-pex {extracted * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")
    assert extracted == pytest.approx(hand, rel=0.05)
