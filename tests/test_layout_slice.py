# ----------------------------------------------------------------------
# test_layout_slice.py  Layout of the trimmed four-word slice
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from abbmatch import netlist, sizes
from abbmatch.layout import supply_grid, tcam_column, tcam_slice4
from abbmatch.layout.primitives import Drawer, new_layout
from abbmatch.layout.supply_grid import StackError
from abbmatch.layout.tcam_slice4 import SliceError, Wiring, check_ports, drop_x, ports, trunk_xs
from abbmatch.layout.tech import TechError


@pytest.fixture(scope="module")
def table():
    return sizes.read("design/sizes.toml")


@pytest.fixture(scope="module")
def drawn(tech, table):
    layout = new_layout(tech)
    cell, plan = tcam_slice4.build(layout, tech, table)
    return layout, cell, plan


def texts(layout, cell, tech, metal):
    return cell.shapes(layout.layer(*tech.layer(f"{metal}.text")))


# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

def test_labels_are_the_schematic_ports(tech, table, drawn):
    layout, cell, _ = drawn
    check_ports(layout, cell, tech, ports(table))


def test_every_probed_net_is_a_port(table):
    found = set(ports(table))
    words, bits = netlist.SLICE_WORDS, table["array"]["bits"]
    probed = {f"{net}{c}" for c in range(bits) for net in ("SL", "SLB")}
    probed |= {f"{net}{w}" for w in range(words) for net in ("ML", "MLP")}
    probed |= {f"{net}_{w}_{c}" for w in range(words) for c in range(bits) for net in ("Q1", "Q1B", "Q0", "Q0B")}
    assert probed <= found


def test_subcells_carry_no_labels(tech, drawn):
    layout, cell, _ = drawn
    for child in cell.each_child_cell():
        sub = layout.cell(child)
        for metal in tcam_slice4.METALS:
            assert texts(layout, sub, tech, metal).is_empty(), sub.name


def relabelled(drawn, tech, change):
    layout, cell, _ = drawn
    copy_layout = db.Layout()
    copy_layout.assign(layout)
    top = copy_layout.cell(cell.name)
    change(copy_layout, top)
    return copy_layout, top


def test_a_missing_label_fails(tech, table, drawn):
    def drop(layout, top):
        shapes = texts(layout, top, tech, "Metal1")
        for shape in shapes.each():
            if shape.text.string == "MLP2":
                shapes.erase(shape)
                return
    layout, top = relabelled(drawn, tech, drop)
    with pytest.raises(SliceError, match="ports without a label: MLP2"):
        check_ports(layout, top, tech, ports(table))


def test_a_label_of_no_port_fails(tech, table, drawn):
    def add(layout, top):
        shapes = texts(layout, top, tech, "Metal1")
        first = next(iter(shapes.each()))
        shapes.insert(db.Text("Q1_9_0", first.text.x, first.text.y))
    layout, top = relabelled(drawn, tech, add)
    with pytest.raises(SliceError, match="labels of no port: Q1_9_0"):
        check_ports(layout, top, tech, ports(table))


def test_a_label_off_metal_fails(tech, table, drawn):
    def move(layout, top):
        shapes = texts(layout, top, tech, "Metal3")
        for shape in shapes.each():
            if shape.text.string == "WIN":
                shapes.replace(shape, db.Text("WIN", -5000, -5000))
                return
    layout, top = relabelled(drawn, tech, move)
    with pytest.raises(SliceError, match="labels off metal: WIN"):
        check_ports(layout, top, tech, ports(table))


# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

def test_rows_hold_four_words_and_twelve_load_rows(drawn):
    _, _, plan = drawn
    kinds = [kind for kind, _ in plan.rows]
    assert kinds.count("word") == netlist.SLICE_WORDS
    assert kinds.count("load") == netlist.SLICE_LOADS
    assert all(kind == "word" for kind in kinds[::tcam_slice4.ROWS_PER_WORD])


def test_instances(drawn, table):
    layout, cell, _ = drawn
    counts = {}
    for instance in cell.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    bits = table["array"]["bits"]
    assert counts == {"tcam_column": bits, "tcam_cell": netlist.SLICE_WORDS * bits,
                      "tcam_load": netlist.SLICE_LOADS * bits, "ep_periphery": netlist.SLICE_WORDS,
                      "ep_dummy": netlist.SLICE_LOADS, "search_bias": 1}


def test_search_lines_run_unbroken_from_driver_to_top(tech, drawn, table):
    layout, cell, plan = drawn
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal2.drawing"))))
    metal2.merge()
    labels = {shape.text.string: shape.text for shape in texts(layout, cell, tech, "Metal2").each()}
    top = plan.rows[-1][1]
    for c in range(table["array"]["bits"]):
        for net in ("SL", "SLB"):
            label = labels[f"{net}{c}"]
            piece = metal2.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
            assert piece.count() == 1
            box = piece.bbox()
            assert box.bottom < plan.rows[0][1] and box.top >= top, f"{net}{c}"


@pytest.mark.parametrize("tail", [3.60, 4.15])
def test_metal2_keeps_its_space_over_the_slice(tech, table, tail):
    """A wider comparator tail moves the periphery's supply rails next to a row's, and their two landings
    on the strap stood 0.13 um apart at a 4.15 um tail."""
    record = copy.deepcopy(table)
    record["word"]["cmp_tail"]["w"] = tail
    layout = new_layout(tech)
    cell, _ = tcam_slice4.build(layout, tech, record)
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal2.drawing")))).merged()
    space = tech.nm("Mn.b")
    assert metal2.space_check(space).is_empty()
    assert metal2.notch_check(space).is_empty()


# ----------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------

def own_cuts(layout, cell, tech, layer, box):
    """Cuts of the top cell itself that lie inside the box."""
    shapes = cell.shapes(layout.layer(*tech.layer(f"{layer}.drawing")))
    return sum(1 for shape in shapes.each_overlapping(box) if box.contains(shape.bbox().center()))


def test_every_column_rail_carries_a_stack_to_its_strap(tech, drawn):
    layout, cell, plan = drawn
    bank = plan.grid["bank"]
    straps = dict((box.center().y, (net, box)) for net, box in bank.straps)
    assert len(bank.straps) == len(plan.grid["rails"])
    for (net, rail), (strap_net, strap) in zip(plan.grid["rails"], (item for _, item in sorted(straps.items()))):
        assert strap_net == net and strap.bottom <= rail.bottom and rail.top <= strap.top
        stacks = [stack for stack in bank.stacks if stack.net == net and rail.bottom <= stack.rail <= rail.top]
        assert stacks, f"{net} rail at {rail.center().y}"
        for stack in stacks:
            assert own_cuts(layout, cell, tech, "Via3", stack.metal3 & strap) == stack.cuts["Via3"] > 0


def test_stack_cut_counts_are_the_ones_claimed(tech, drawn):
    layout, cell, plan = drawn
    rails = plan.grid["rails"]
    for stack in plan.grid["bank"].stacks:
        rail = next(box for net, box in rails if box.bottom <= stack.rail <= box.top)
        assert own_cuts(layout, cell, tech, "Via1", stack.metal2[0] & rail) == stack.cuts["Via1"]
        assert own_cuts(layout, cell, tech, "Via2", stack.metal3) == stack.cuts["Via2"]


def test_final_driver_rails_take_a_stack_at_every_boundary(tech, table, drawn):
    _, _, plan = drawn
    column_plan = tcam_column.build(new_layout(tech), tech, table)[1]
    widest = []
    for spec in tcam_column.BANDS:
        names = [name.partition("*")[0] for unit in spec["units"] for name in (unit[1] + " " + unit[3]).split()]
        widest.append(max(max(column_plan.fingers[name]) for name in names))
    band = widest.index(max(widest))
    pitch = column_plan.width
    for net, rail in plan.grid["rails"][band:band + 2]:
        sites = {stack.site for stack in plan.grid["bank"].stacks if rail.bottom <= stack.rail <= rail.top}
        assert {c * pitch for c in range(1, table["array"]["bits"])} <= sites, f"{net} rail at {rail.center().y}"


def test_every_bus_tie_has_several_cuts(drawn):
    _, _, plan = drawn
    for net, ties in plan.grid["ties"].items():
        assert ties
        for rail, via1, via2 in ties:
            assert via1 >= 2 and via2 >= 2, f"{net} tie at {rail}"


def test_supply_ports_sit_on_their_own_top_metal_over_the_bank(tech, drawn):
    layout, cell, plan = drawn
    metal = db.Region(cell.shapes(layout.layer(*tech.layer("TopMetal2.drawing")))).merged()
    labels = {shape.text.string: shape.text for shape in texts(layout, cell, tech, "TopMetal2").each()}
    assert set(labels) == {"VDD", "VSS"}
    column_top = max(box.top for _, box in plan.grid["bank"].straps)
    pieces = []
    for net in ("VDD", "VSS"):
        point = db.Region(db.Box(labels[net].x - 1, labels[net].y - 1, labels[net].x + 1, labels[net].y + 1))
        piece = metal.interacting(point)
        assert piece.count() == 1 and labels[net].y < column_top
        pieces.append(piece)
    assert (pieces[0] & pieces[1]).is_empty()
    assert metal.count() == 2


def test_block_rails_take_stacks_to_their_top_metal(drawn):
    _, _, plan = drawn
    stacks = plan.grid["rail_stacks"]
    for net, pieces, window in plan.grid["block_rails"]:
        last = "TopVia1" if net == "VSS" else "TopVia2"
        for rail in pieces:
            found = [stack for stack in stacks if stack.net == net and stack.landings[0].overlaps(rail)]
            assert found, f"{net} rail {rail}"
            assert all(stack.cuts[last] > 0 and min(stack.cuts.values()) > 0 for stack in found)


def test_a_rail_with_no_free_room_fails_by_name(tech):
    layout = new_layout(tech)
    blocked = layout.create_cell("blocked")
    inside = Drawer(layout, blocked, tech)
    inside.box("Metal1.drawing", 0, 0, 4690, 300)
    inside.box("Metal3.drawing", 0, 0, 4690, 2000)
    top = layout.create_cell("top")
    for c in range(2):
        top.insert(db.CellInstArray(blocked.cell_index(), db.Trans(c * 4690, 0)))
    power = supply_grid.Grid(Drawer(layout, top, tech))
    sites = [0, 4690, 9380]
    windows = [(max(x - 2345, 0), min(x + 2345, 9380)) for x in sites]
    with pytest.raises(StackError, match="VSS rail at 150 nm"):
        supply_grid.bank(power, [("VSS", db.Box(0, 0, 9380, 300))], sites, windows, 9380, 2000, [])


# ----------------------------------------------------------------------
# Routing helpers
# ----------------------------------------------------------------------

@pytest.fixture()
def wiring(tech):
    layout = new_layout(tech)
    return Wiring(Drawer(layout, layout.create_cell("scratch"), tech))


def test_two_nets_at_the_spacing_pass_and_just_inside_fail(wiring):
    space = wiring.space
    wiring.vertical("Metal3", "A", 0, 0, 5000, cap=0)
    wiring.vertical("Metal3", "B", wiring.line + space, 0, 5000, cap=0)
    with pytest.raises(SliceError, match="too near"):
        wiring.vertical("Metal3", "C", -(wiring.line + space - 5), 0, 5000, cap=0)


def test_a_net_may_touch_itself(wiring):
    wiring.vertical("Metal4", "A", 0, 0, 5000)
    wiring.horizontal("Metal4", "A", 2500, 0, 3000)


def test_wide_metal_keeps_the_wide_space(wiring):
    wide = wiring.wide + 2 * wiring.tech.grid
    wiring.box("Metal3", "A", db.Box(0, 0, wide, 5000))
    with pytest.raises(SliceError):
        wiring.box("Metal3", "B", db.Box(wide + wiring.space, 0, wide + wiring.space + wiring.line, 5000))


def test_trunks_sit_inside_their_tracks_apart(wiring, tech):
    tracks = {"A": db.Box(0, 0, 720, 200), "B": db.Box(300, 400, 5000, 600), "C": db.Box(0, 800, 20000, 1000)}
    chosen = trunk_xs(tracks, wiring, tech.grid)
    for net, x in chosen.items():
        assert tracks[net].left + wiring.endcap <= x <= tracks[net].right - wiring.endcap
    values = sorted(chosen.values())
    assert all(b - a >= wiring.line + wiring.space for a, b in zip(values, values[1:]))


def test_a_track_too_short_for_a_via_fails(wiring, tech):
    with pytest.raises(SliceError, match="no trunk place"):
        trunk_xs({"A": db.Box(0, 0, 2 * wiring.endcap - 20, 200)}, wiring, tech.grid)


def test_a_drop_with_no_room_fails(wiring, tech):
    track = db.Box(0, 0, 720, 200)
    with pytest.raises(SliceError, match="no drop place"):
        drop_x(track, [360], wiring, tech.grid)


# ----------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------

def test_a_rule_the_kit_lacks_fails(tech, table):
    broken = copy.deepcopy(tech)
    del broken.rules["Mn_e"]
    with pytest.raises(TechError, match="Mn.e"):
        tcam_slice4.build(new_layout(broken), broken, table)


def test_a_size_outside_the_kit_fails(tech, table):
    record = copy.deepcopy(table)
    record["column"]["drive_p"] = {"w": 1000.0, "l": 0.13}
    with pytest.raises(TechError):
        tcam_slice4.build(new_layout(tech), tech, record)
