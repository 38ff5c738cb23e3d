# ----------------------------------------------------------------------
# tcam_slice4.py  Layout of the trimmed four-word slice
# ----------------------------------------------------------------------

import bisect
import sys
from dataclasses import dataclass

import klayout.db as db

from .. import netlist
from . import command, ep_periphery, search_bias, supply_grid, tcam_cell, tcam_column, tcam_load
from .primitives import METAL2_ENDCAP, Drawer
from .tech import TechError

CELL = "tcam_slice4"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2")

# Array rows, bottom to top: each word is followed by three load rows. The
# periphery sits at the foot of its band, and its dummies stand beside it or
# are turned over onto its VDD rail, split between the two rows as the cells'
# sizes allow.
ROWS_PER_WORD = 4
DUMMIES_PER_WORD = 3

# Nets that run on Metal3 trunks over the periphery column
CONTROLS = ("RST", "RSTN", "MRST", "WIN", "STB")
BIASES   = ("VBN", "VBP", "VBT", "VREF")

# Track pitches a dummy's Metal4 jog may move off its track
JOG_STEPS = 12

# Diffusion of an antenna tie (um2); the kit's antenna deck counts a diode above 0.16 um2
ANTENNA_TIE_AREA = 0.36

# Supply stacks along the block rails: one in every stretch of this length (nm), with landings reaching
# this far above and below the rails
TIE_PITCH  = 5000
TIE_MARGIN = 2000


class SliceError(TechError):
    pass


@dataclass
class Pin:
    net: str
    metal: str
    box: db.Box


def up(value, step):
    return value + (-value % step)


# ----------------------------------------------------------------------
# Pins of a drawn subcell
# ----------------------------------------------------------------------

def cell_pins(layout, cell, tech, metals=METALS):
    """Every label of the cell with the box of its own metal under it, by net; a label off metal fails."""
    found = {}
    for metal in metals:
        drawn = layout.layer(*tech.layer(f"{metal}.drawing"))
        text_layer = layout.layer(*tech.layer(f"{metal}.text"))
        boxes = [shape.bbox() for shape in cell.shapes(drawn).each()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [box for box in boxes if box.contains(point)]
            if not under:
                raise SliceError(f"{cell.name}: label {shape.text.string} lies off {metal}")
            box = max(under, key=lambda candidate: candidate.area())
            found.setdefault(shape.text.string, []).append(Pin(shape.text.string, metal, box))
    return found


def strip_labels(layout, cell, tech):
    """Drops the labels and pin shapes of a subcell, so that only the slice's own labels name nets."""
    for name in tech.layers:
        if name.endswith((".text", ".pin", ".label")):
            layer, datatype = tech.layer(name)
            index = layout.find_layer(layer, datatype)
            if index is not None:
                cell.shapes(index).clear()


# ----------------------------------------------------------------------
# Routing shapes
# ----------------------------------------------------------------------

class Wiring:
    """Draws the slice's own wires and vias. It keeps the Metal3 and Metal4 shapes of every net, because
    the slice alone routes on those layers, and fails when two nets come closer than the spacing rule."""

    def __init__(self, draw):
        self.draw = draw
        self.tech = draw.tech
        rule = self.tech.nm
        grid = self.tech.grid
        self.via = rule("Vn.a")
        self.line = rule("Mn.a")
        self.endcap = self.via // 2 + max(rule("Vn.c1"), round(METAL2_ENDCAP / self.tech.dbu))
        self.pad = up(max(self.draw.area_square("Mn.d"), 2 * self.endcap), 2 * grid)
        # a line landing that meets the area rule, one line wide
        self.landing = up(-(-round(self.tech.rule("Mn.d") / self.tech.dbu ** 2) // self.line), 2 * grid)
        self.space, self.wide_space, self.wide = rule("Mn.b"), rule("Mn.e"), rule("Mn.e_w")
        self.shapes = {"Metal3": [], "Metal4": []}

    def spacing(self, first, second):
        wide = min(first.width(), first.height()) > self.wide or min(second.width(), second.height()) > self.wide
        return self.wide_space if wide else self.space

    def box(self, metal, net, box):
        if metal in self.shapes:
            for other_net, other in self.shapes[metal]:
                if other_net == net:
                    continue
                space = self.spacing(box, other)
                if box.enlarged(space - 1, space - 1).overlaps(other):
                    raise SliceError(f"{net} on {metal} at {box} comes too near {other_net} at {other}")
            self.shapes[metal].append((net, box))
        return self.draw.box(f"{metal}.drawing", box.left, box.bottom, box.right, box.top)

    def reserve(self, metal, net, box):
        """Keeps room for a wire that is drawn later."""
        self.shapes[metal].append((net, box))

    def free(self, metal, net, box):
        """Whether a box of `net` on `metal` keeps its spacing to every other net's shape."""
        for other_net, other in self.shapes[metal]:
            if other_net != net and box.enlarged(self.spacing(box, other) - 1, self.spacing(box, other) - 1).overlaps(other):
                return False
        return True

    def vertical(self, metal, net, x, bottom, top, cap=None):
        half, cap = self.line // 2, self.endcap if cap is None else cap
        return self.box(metal, net, db.Box(x - half, min(bottom, top) - cap, x + half, max(bottom, top) + cap))

    def horizontal(self, metal, net, y, left, right, cap=None):
        half, cap = self.line // 2, self.endcap if cap is None else cap
        return self.box(metal, net, db.Box(min(left, right) - cap, y - half, max(left, right) + cap, y + half))

    def cut(self, level, x, y):
        size = self.tech.nm("V1.a") if level == 1 else self.via
        self.draw.centred(f"Via{level}.drawing", x, y, size, size)

    def stack(self, net, x, y, low, high):
        """Vias and square landing pads from metal `low` up to metal `high` (1 to 4) at (x, y)."""
        half = self.pad // 2
        for level in range(low, high + 1):
            if level == 1:
                self.draw.metal1_pad(x, y, self.pad, self.pad)
            else:
                self.box(f"Metal{level}", net, db.Box(x - half, y - half, x + half, y + half))
            if level < high:
                self.cut(level, x, y)

    def flat_landing(self, metal, net, x, y):
        """A landing one line tall and long enough for the area rule, centred on (x, y)."""
        half = self.landing // 2
        return self.box(metal, net, db.Box(x - half, y - self.line // 2, x + half, y + self.line // 2))


# ----------------------------------------------------------------------
# Trunks over the periphery column
# ----------------------------------------------------------------------

def via_range(track, wiring):
    """The x range on a Metal2 track where a Via2 keeps its end enclosure."""
    return track.left + wiring.endcap, track.right - wiring.endcap


def trunk_xs(tracks, wiring, grid):
    """One x for each trunk net inside its own track's via range, nets at least a landing and a space
    apart, narrow tracks chosen first."""
    pitch = wiring.landing // 2 + wiring.line // 2 + wiring.wide_space
    chosen = {}
    for net in sorted(tracks, key=lambda name: tracks[name].width()):
        low, high = via_range(tracks[net], wiring)
        middle = (low + high) // 2
        candidates = sorted(range(low - low % grid + grid, high - high % grid + 1, grid), key=lambda x: abs(x - middle))
        for x in candidates:
            if all(abs(x - other) >= pitch for other in chosen.values()):
                chosen[net] = x
                break
        else:
            raise SliceError(f"no trunk place on the {net} track from {low} to {high} nm")
    return chosen


def drop_xs(track, avoid, wiring, grid, reach=None):
    """The x positions in a track's via range, nearest its centre first, that keep `reach` from every x
    in `avoid` (by default a line and a space)."""
    low, high = via_range(track, wiring)
    reach = wiring.line + wiring.space if reach is None else reach
    middle = (low + high) // 2
    for x in sorted(range(low - low % grid + grid, high + 1, grid), key=lambda x: abs(x - middle)):
        if all(abs(x - other) >= reach for other in avoid):
            yield x


def drop_x(track, avoid, wiring, grid):
    """A drop for a via stack with square landings, a landing and a wide space from every x in `avoid`."""
    for x in drop_xs(track, avoid, wiring, grid, wiring.pad // 2 + wiring.landing // 2 + wiring.wide_space):
        return x
    low, high = via_range(track, wiring)
    raise SliceError(f"no drop place on the track from {low} to {high} nm")


# ----------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------

@dataclass
class Plan:
    width: int
    height: int
    row_pitch: int
    rows: list
    labels: list
    grid: dict = None


def build(layout, tech, sizes, name=CELL):
    rule = tech.nm
    grid = tech.grid
    bits = sizes["array"]["bits"]
    words = netlist.SLICE_WORDS
    loads = netlist.SLICE_LOADS
    if loads != (ROWS_PER_WORD - 1) * words or loads != DUMMIES_PER_WORD * words:
        raise SliceError(f"{loads} load rows do not fill {words} words of {ROWS_PER_WORD} rows")

    # ------------------------------------------------------------------
    # Subcells and their pins
    # ------------------------------------------------------------------
    cell, _, pitch, top = tcam_cell.build(layout, tech, sizes)
    load, *_ = tcam_load.build(layout, tech, sizes)
    column, column_plan = tcam_column.build(layout, tech, sizes)
    periphery, periphery_plan = ep_periphery.build(layout, tech, sizes)
    dummy, _ = ep_periphery.build(layout, tech, sizes, name="ep_dummy", template="ep_dummy.sp.j2", own_well=())
    bias, _ = search_bias.build(layout, tech, sizes)
    pins = {sub.name: cell_pins(layout, sub, tech) for sub in (cell, column, periphery, dummy, bias)}
    outlines = {sub.name: sub.bbox() for sub in (cell, load, column, periphery, dummy, bias)}
    for sub in (cell, load, column, periphery, dummy, bias):
        strip_labels(layout, sub, tech)

    def one(cell_name, net):
        found = pins[cell_name].get(net)
        if not found:
            raise SliceError(f"{cell_name} has no labelled {net}")
        return found[0].box

    top_cell = layout.create_cell(name)
    draw = Drawer(layout, top_cell, tech)
    wiring = Wiring(draw)
    labels = []

    def label(metal, net, x, y):
        draw.label(metal, net, x, y)
        labels.append((net, metal, x, y))

    def place(sub, x, y, mirror=False):
        draw.on_grid(x, y)
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, x, y)
        top_cell.insert(db.CellInstArray(sub.cell_index(), trans))
        return trans

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------
    # The cell's upper match-line rail ends at its top edge and its VSS rail
    # starts just above its bottom, so rows keep a Metal1 space between them.
    upper = max(one("tcam_cell", net).top for net in ("ML", "MLP"))
    gap = up(max(rule("M1.b") - one("tcam_cell", "VSS").bottom - (top - upper), grid), 2 * grid)
    row_pitch = top + gap
    column_height = up(column_plan.height, 2 * grid)
    # the first word's periphery rail starts at the row's bottom, a Metal1 space over the drivers
    array_bottom = column_height + up(max(gap, rule("M1.b")), 2 * grid)
    array_right = bits * pitch
    row_y = [array_bottom + row * row_pitch for row in range(ROWS_PER_WORD * words)]
    array_top = row_y[-1] + top

    # The last column boundary's stacks may reach half a pitch into the
    # channel. The supply buses follow, VSS first, apart by the TopMetal1
    # space and by the TopMetal2 space between their main straps.
    clear = up(2 * wiring.wide_space + wiring.pad, 2 * grid)
    bank_reach = pitch // 2
    bus_width, bus_top_width = supply_grid.bus_widths(tech)
    column_top_width = (pitch - rule("TM1.b")) // (2 * grid) * (2 * grid)
    overhang = rule("V1.c1")
    vss_x = up(max(array_right + bank_reach + wiring.wide_space + bus_width // 2,
                   array_right - pitch // 2 + column_top_width // 2 + rule("TM1.b") + bus_top_width // 2), 2 * grid)
    top_via_reach = rule("TV2.a") // 2 + rule("TV2.d")
    vdd_x = up(vss_x + max(bus_width + wiring.wide_space, bus_top_width + rule("TM1.b"),
                           2 * top_via_reach + rule("TM2.b")), 2 * grid)
    bus_x = {"VSS": vss_x, "VDD": vdd_x}
    from_left = {net: x + bus_width // 2 + overhang for net, x in bus_x.items()}
    from_right = {net: x - bus_width // 2 - overhang for net, x in bus_x.items()}
    riser_x = up(vdd_x + bus_width // 2 + clear + wiring.pad // 2, 2 * grid)
    periphery_x = up(riser_x + wiring.pad // 2 + clear - outlines["ep_periphery"].left, 2 * grid)
    well_clear = max(rule("NW.d"), rule("NW.c"), rule("pSD.j"), rule("Act.b"), rule("M1.b"))

    # ------------------------------------------------------------------
    # Column drivers, array rows and the lines between them
    # ------------------------------------------------------------------
    for c in range(bits):
        place(column, c * pitch, 0)
    line_nets = ("SL", "SLB", "BL1", "BL1B", "BL0", "BL0B")
    line_xs = {net: one("tcam_cell", net).center().x for net in line_nets}
    rows = []
    for row, y in enumerate(row_y):
        kind = "word" if row % ROWS_PER_WORD == 0 else "load"
        rows.append((kind, y))
        for c in range(bits):
            place(cell if kind == "word" else load, c * pitch, y)
    for bottom, upper in zip([column_plan.height] + [y + top for y in row_y[:-1]], row_y):
        for c in range(bits):
            for x in line_xs.values():
                draw.box("Metal2.drawing", c * pitch + x - rule("Mn.a") // 2, bottom,
                         c * pitch + x + rule("Mn.a") // 2, upper)

    # ------------------------------------------------------------------
    # Supply grid over the column drivers
    # ------------------------------------------------------------------
    # Every rail of the drivers runs out to its bus in the channel, and
    # takes a via stack to its Metal4 and Metal5 strap at each column
    # boundary where the placed shapes leave room.
    power = supply_grid.Grid(draw)
    column_rails = [(net, db.Box(0, box.bottom, from_left[net], box.top))
                    for net, box in supply_grid.rail_boxes(layout, column, tech, column_plan)]
    for net, box in column_rails:
        draw.box("Metal1.drawing", array_right, box.bottom, box.right, box.top)
    sites = [c * pitch for c in range(bits + 1)]
    windows = [(max(x - pitch // 2, 0), min(x + pitch // 2, array_right + bank_reach)) for x in sites]
    columns = [(c * pitch + pitch // 2, column_top_width) for c in range(bits)]
    bank = supply_grid.bank(power, column_rails, sites, windows, array_right + bank_reach, column_height, columns)
    for net, strap in bank.straps:
        wiring.reserve("Metal4", net, strap)
    for stack in bank.stacks:
        wiring.reserve("Metal3", stack.net, stack.metal3)

    # ------------------------------------------------------------------
    # Trunks
    # ------------------------------------------------------------------
    tracks = {net: one("ep_periphery", net) for net in CONTROLS + BIASES}
    trunk_x = {net: periphery_x + x for net, x in trunk_xs(tracks, wiring, grid).items()}
    reach = {net: [] for net in trunk_x}
    for net, x in trunk_x.items():
        wiring.reserve("Metal3", net, db.Box(x - wiring.line // 2, 0, x + wiring.line // 2, 10 ** 9))

    def land(net, track):
        """Joins the trunk of `net` to a Metal2 track, given in the slice's coordinates: straight down where
        the trunk crosses the track, else by a Metal4 jog to a drop clear of every trunk."""
        y = track.center().y
        x = trunk_x[net]
        low, high = via_range(track, wiring)
        if low <= x <= high:
            wiring.cut(2, x, y)
            reach[net].append(y)
            return
        step = wiring.line + wiring.space
        for target in drop_xs(track, [t for other, t in trunk_x.items() if other != net], wiring, grid):
            for offset in sorted(range(-JOG_STEPS * step, (JOG_STEPS + 1) * step, step), key=abs):
                jog = y + offset
                length = max(abs(offset), wiring.landing - 2 * wiring.endcap) // 2
                middle = (y + jog) // 2
                drop = db.Box(target - wiring.line // 2, min(middle - length, y, jog) - wiring.endcap,
                              target + wiring.line // 2, max(middle + length, y, jog) + wiring.endcap)
                if offset == 0:
                    drop = db.Box(target - wiring.landing // 2, y - wiring.line // 2, target + wiring.landing // 2,
                                  y + wiring.line // 2)
                across = db.Box(min(x, target) - wiring.endcap, jog - wiring.line // 2,
                                max(x, target) + wiring.endcap, jog + wiring.line // 2)
                if wiring.free("Metal4", net, across) and wiring.free("Metal3", net, drop):
                    wiring.box("Metal4", net, across)
                    wiring.box("Metal3", net, drop)
                    wiring.cut(3, x, jog)
                    wiring.cut(3, target, jog)
                    wiring.cut(2, target, y)
                    reach[net].append(jog)
                    return
        raise SliceError(f"no jog from the {net} trunk reaches its track at {track}")

    # ------------------------------------------------------------------
    # Word peripheries, match lines and dummies
    # ------------------------------------------------------------------
    ties = {"VSS": [], "VDD": []}
    block_rails = []
    ml_rail, mlp_rail = one("tcam_cell", "ML"), one("tcam_cell", "MLP")
    drops = set(trunk_x.values())
    dummy_box, periphery_box = outlines["ep_dummy"], outlines["ep_periphery"]
    dummy_nets = ("RST", "RSTN", "MRST", "WIN", "VBN", "VBP", "VBT", "VREF")
    rails = {(sub, net): one(sub, net) for sub in ("ep_periphery", "ep_dummy") for net in ("VSS", "VDD")}
    if rails["ep_dummy", "VDD"].height() != rails["ep_periphery", "VDD"].height():
        raise SliceError("the dummy's VDD rail is not as tall as the periphery's, so the two cannot share it")
    nwell = layout.layer(*tech.layer("NWell.drawing"))
    dummy_wells = [polygon.bbox() for polygon in db.Region(dummy.begin_shapes_rec(nwell)).merged().each()]
    islands = [island.well.moved(periphery_x, 0) for island in periphery_plan.islands]
    contact = layout.layer(*tech.layer("Cont.drawing"))
    contact_pitch = rule("Cnt.a") + rule("Cnt.b")

    def rail_contacts(sub, cell_name):
        rail = rails[cell_name, "VDD"]
        return sorted(polygon.bbox().center().x for polygon in db.Region(sub.begin_shapes_rec(contact)).each()
                      if rail.contains(polygon.bbox().center()))

    dummy_contacts = rail_contacts(dummy, "ep_dummy")
    shared_contacts = [periphery_x + x for x in rail_contacts(periphery, "ep_periphery")]

    def reachable(x):
        """Whether every track of a dummy placed at x lies under its trunk or has a drop clear of the others."""
        for net in dummy_nets:
            track = one("ep_dummy", net).moved(x, 0)
            low, high = via_range(track, wiring)
            others = [t for other, t in trunk_x.items() if other != net]
            if not low <= trunk_x[net] <= high and next(drop_xs(track, others, wiring, grid), None) is None:
                return False
        return True

    def apart_from_islands(x):
        """Whether the wells of a dummy placed at x keep the space of wells on different nets from the
        periphery's own wells, which a turned-over dummy would otherwise join."""
        space = rule("NW.b1")
        return all(well.right + x + space <= island.left or well.left + x - space >= island.right
                   for well in dummy_wells for island in islands)

    def meshes(x, contacts):
        """Whether the tap contacts of a dummy placed at x on the shared VDD rail either fall on the contacts
        already there or keep the contact space from them."""
        for own in dummy_contacts:
            at = bisect.bisect_left(contacts, x + own)
            near = contacts[max(at - 1, 0):at + 1]
            if any(0 < abs(x + own - other) < contact_pitch for other in near):
                return False
        return True

    def places(x, count, contacts):
        found = []
        for k in range(count):
            while not (reachable(x) and apart_from_islands(x) and meshes(x, contacts)):
                x += 2 * grid
            found.append(x)
            for own in dummy_contacts:
                bisect.insort(contacts, x + own)
            x = up(x + dummy_box.width() + 2 * well_clear, 2 * grid)
        return found

    # Dummy rows, relative to the foot of a band
    band_pitch = ROWS_PER_WORD * row_pitch
    vdd_foot = rails["ep_periphery", "VDD"].bottom
    over_top = vdd_foot + rails["ep_dummy", "VDD"].top - dummy_box.bottom
    beside_bottom = vdd_foot - rails["ep_dummy", "VDD"].bottom + dummy_box.bottom

    def split(beside):
        """Places of the turned-over and the beside dummies with `beside` of them beside the periphery, or
        None when the turned-over row would reach the next band."""
        over = DUMMIES_PER_WORD - beside
        next_foot = band_pitch + min([periphery_box.bottom] + ([beside_bottom] if beside else []))
        if over and over_top + well_clear > next_foot:
            return None
        contacts = list(shared_contacts)
        over_xs = places(periphery_x - dummy_box.left, over, contacts)
        beside_xs = places(up(periphery_x + periphery_box.right + 2 * well_clear - dummy_box.left, 2 * grid),
                           beside, contacts)
        return over_xs, beside_xs

    def extent(xs):
        return max([x + dummy_box.right for x in xs[0] + xs[1]] + [periphery_x + outlines["search_bias"].right])

    # The dummies of every band share one set of places, each past the last and clear of the trunks, and
    # the split between the rows is the one that leaves the slice narrowest. Two rails that overlap must
    # have their contacts coincide, because offset ones would merge into bars.
    splits = [found for found in map(split, range(DUMMIES_PER_WORD, -1, -1)) if found is not None]
    if not splits:
        raise SliceError("no split of the dummies between the two rows fits a band")
    over_xs, beside_xs = min(splits, key=extent)
    bands = []
    for w in range(words):
        y = row_y[ROWS_PER_WORD * w]
        place(periphery, periphery_x, y)
        for net in CONTROLS + BIASES:
            land(net, one("ep_periphery", net).moved(periphery_x, y))

        # match lines rise on the riser column and drop onto the periphery's tracks
        for net, line in (("ML", ml_rail), ("MLP", mlp_rail)):
            centre = y + (line.bottom + line.top) // 2
            centre -= centre % grid
            draw.box("Metal1.drawing", array_right, y + line.bottom, riser_x, y + line.top)
            wiring.stack(f"{net}{w}", riser_x, centre, 1, 4)
            track = one("ep_periphery", net).moved(periphery_x, y)
            target = drop_x(track, drops, wiring, grid)
            drops.add(target)
            wiring.horizontal("Metal4", f"{net}{w}", centre, riser_x, target)
            wiring.stack(f"{net}{w}", target, centre, 3, 4)
            wiring.vertical("Metal3", f"{net}{w}", target, track.center().y, centre)
            wiring.cut(2, target, track.center().y)
            wiring.flat_landing("Metal3", f"{net}{w}", target, track.center().y)

        # dummies turned over onto the periphery's VDD rail, and beside the periphery on the same rail
        vdd_bottom = y + rails["ep_periphery", "VDD"].bottom
        over = [place(dummy, x, vdd_bottom + rails["ep_dummy", "VDD"].top, mirror=True) for x in over_xs]
        beside = [place(dummy, x, vdd_bottom - rails["ep_dummy", "VDD"].bottom) for x in beside_xs]
        for trans in over + beside:
            for net in dummy_nets:
                land(net, one("ep_dummy", net).transformed(trans))
        placed_outlines = [dummy_box.transformed(trans) for trans in over + beside]
        bands.append((min(box.bottom for box in placed_outlines), max(box.top for box in placed_outlines)))

        # supply rails out to the straps
        periphery_vss = rails["ep_periphery", "VSS"].moved(periphery_x, y)
        periphery_vdd = rails["ep_periphery", "VDD"].moved(periphery_x, y)
        right = max([rails["ep_dummy", "VDD"].transformed(trans).right for trans in over + beside]
                    + [periphery_vdd.right])
        draw.box("Metal1.drawing", from_right["VSS"], periphery_vss.bottom, periphery_vss.left, periphery_vss.top)
        draw.box("Metal1.drawing", from_right["VDD"], periphery_vdd.bottom, right, periphery_vdd.top)
        ties["VSS"].append((periphery_vss.bottom, periphery_vss.top))
        ties["VDD"].append((periphery_vdd.bottom, periphery_vdd.top))
        block_rails.append(("VDD", [db.Box(periphery_vdd.left, periphery_vdd.bottom, right, periphery_vdd.top)]))
        if over:
            over_vss = [rails["ep_dummy", "VSS"].transformed(trans) for trans in over]
            draw.box("Metal1.drawing", from_right["VSS"], over_vss[0].bottom, max(box.right for box in over_vss),
                     over_vss[0].top)
            ties["VSS"].append((over_vss[0].bottom, over_vss[0].top))
            block_rails.append(("VSS", over_vss))

        # The dummies beside the periphery sit higher than it when they are shorter, because they share its
        # VDD rail. The first one's VSS rail is joined to the periphery's by a Metal1 bridge under its left
        # end, and the others' rails are joined across the gaps between them.
        beside_vss = [rails["ep_dummy", "VSS"].transformed(trans) for trans in beside]
        block_rails.append(("VSS", [periphery_vss] + beside_vss))
        if beside:
            first = beside_vss[0]
            draw.box("Metal1.drawing", periphery_vss.right, periphery_vss.bottom, first.left + first.height(),
                     periphery_vss.top)
            draw.box("Metal1.drawing", first.left, min(periphery_vss.bottom, first.bottom),
                     first.left + first.height(), max(periphery_vss.top, first.top))
            for left_rail, right_rail in zip(beside_vss, beside_vss[1:]):
                draw.box("Metal1.drawing", left_rail.right, left_rail.bottom, right_rail.left, left_rail.top)

    for (_, high), (low, _) in zip(bands, bands[1:]):
        if high + well_clear > low:
            raise SliceError("the dummies do not fit between two word peripheries")
    periphery_bottoms = [row_y[ROWS_PER_WORD * w] + periphery_box.bottom for w in range(1, words)]
    for (_, high), bottom in zip(bands, periphery_bottoms):
        if high + well_clear > bottom:
            raise SliceError(f"the dummies end at {high} nm, too near the next periphery at {bottom} nm")

    # ------------------------------------------------------------------
    # Bias block on top
    # ------------------------------------------------------------------
    bias_y = up(max(array_top, bands[-1][1]) + well_clear - outlines["search_bias"].bottom, 2 * grid)
    place(bias, periphery_x, bias_y)
    for net in BIASES:
        land(net, one("search_bias", net).moved(periphery_x, bias_y))
    for net in ("VSS", "VDD"):
        box = one("search_bias", net)
        draw.box("Metal1.drawing", from_right[net], bias_y + box.bottom,
                 periphery_x + box.left, bias_y + box.top)
        ties[net].append((bias_y + box.bottom, bias_y + box.top))
        block_rails.append((net, [box.moved(periphery_x, bias_y)]))

    # ------------------------------------------------------------------
    # Antenna ties
    # ------------------------------------------------------------------
    # The control inputs reach only gates, and their trunks and jogs hold
    # more than the kit's antenna ratio of metal. Each gets a small n+
    # diffusion under the first periphery, reverse biased at every level
    # of the net, which the antenna rules count as a protection diode.
    tie_side = up(max(rule("Cnt.a") + 2 * rule("Cnt.c"), round(ANTENNA_TIE_AREA ** 0.5 / tech.dbu)), 2 * grid)
    tie_y = row_y[0] + outlines["ep_periphery"].bottom - well_clear - tie_side // 2 - wiring.pad
    tie_y -= tie_y % grid

    # A tie whose trunk stands too near the last one's for the Activ space goes one row lower.
    rows_x = []
    for net in sorted(CONTROLS, key=lambda name: trunk_x[name]):
        x = trunk_x[net]
        level = next((index for index, last in enumerate(rows_x) if x - last >= tie_side + rule("Act.b")),
                     len(rows_x))
        if level == len(rows_x):
            rows_x.append(x)
        rows_x[level] = x
        y = tie_y - level * (tie_side + rule("Act.b"))
        if y - tie_side // 2 < 0:
            raise SliceError("no room for the antenna ties under the first periphery")
        draw.centred("Activ.drawing", x, y, tie_side, tie_side)
        draw.contact(x, y)
        wiring.stack(net, x, y, 1, 3)
        reach[net].append(y)

    # ------------------------------------------------------------------
    # Trunk lines and their labels
    # ------------------------------------------------------------------
    for net, x in trunk_x.items():
        low, high = min(reach[net]), max(reach[net])
        draw.box("Metal3.drawing", x - wiring.line // 2, low - wiring.endcap, x + wiring.line // 2, high + wiring.endcap)
        label("Metal3", net, x, high)

    # ------------------------------------------------------------------
    # Supply rails, buses and main straps
    # ------------------------------------------------------------------
    vss_rail, vdd_rail = one("tcam_cell", "VSS"), one("tcam_cell", "VDD")
    for kind, y in rows:
        draw.box("Metal1.drawing", array_right, y + vss_rail.bottom, from_left["VSS"], y + vss_rail.top)
        ties["VSS"].append((y + vss_rail.bottom, y + vss_rail.top))
        if kind == "word":
            draw.box("Metal1.drawing", array_right, y + vdd_rail.bottom, from_left["VDD"], y + vdd_rail.top)
            ties["VDD"].append((y + vdd_rail.bottom, y + vdd_rail.top))
    for net, box in column_rails:
        ties[net].append((box.bottom, box.top))
    height = bias_y + outlines["search_bias"].top

    # The periphery, dummy and bias rails take stacks along their length
    # to a TopMetal1 strap on VSS and a TopMetal2 strap on VDD. The VSS
    # straps pass the VDD bus through gaps in its TopMetal1.
    block_straps = []
    for net, pieces in block_rails:
        window = db.Box(min(box.left for box in pieces), min(box.bottom for box in pieces) - TIE_MARGIN,
                        max(box.right for box in pieces), min(max(box.top for box in pieces) + TIE_MARGIN, height))
        block_straps.append((net, pieces, window))
    gaps = [(window.bottom - rule("TM1.b"), window.top + rule("TM1.b")) for net, _, window in block_straps
            if net == "VSS"]

    buses, covers, counts = {}, {}, {}
    for net, x in bus_x.items():
        bus = supply_grid.Bus(power, net, x, bus_width, bus_top_width)
        for bottom, top_ in ties[net]:
            supply_grid.tie(bus, bottom, top_, overhang)
        low = min(bottom for bottom, _ in ties[net])
        high = max(top_ for _, top_ in ties[net])
        covers[net], counts[net] = supply_grid.draw_bus(bus, low, high, wiring, gaps if net == "VDD" else ())
        buses[net] = bus

    # The bank's upper TopMetal2 strap carries VSS and ends at the VSS main
    # strap, and the lower one carries VDD on under it to the VDD main strap,
    # so that neither crosses the other's net.
    vss_right = vss_x + top_via_reach
    vdd_left = vdd_x - top_via_reach
    upper, lower = supply_grid.draw_top(power, bank, (vss_right, vdd_left + rule("TM2.bR_w")))
    mains = {"VSS": db.Box(vss_right - rule("TM2.bR_w"), upper.bottom, vss_right, covers["VSS"][-1].top),
             "VDD": db.Box(vdd_left, lower.bottom, vdd_left + rule("TM2.bR_w"), covers["VDD"][-1].top)}
    for net, box in mains.items():
        draw.box("TopMetal2.drawing", box.left, box.bottom, box.right, box.top)
        for cover in covers[net]:
            power.place("TopVia2", cover, box)

    rail_stacks = []
    for net, pieces, window in block_straps:
        if net == "VSS":
            strap = db.Box(vss_x - bus_top_width // 2, window.bottom, window.right, window.top)
            draw.box("TopMetal1.drawing", strap.left, strap.bottom, strap.right, strap.top)
            rail_stacks += supply_grid.rail_ties(power, net, pieces, window, TIE_PITCH, "TopMetal1", strap)
        else:
            strap = db.Box(vdd_left, window.bottom, window.right, window.top)
            draw.box("TopMetal2.drawing", strap.left, strap.bottom, strap.right, strap.top)
            rail_stacks += supply_grid.rail_ties(power, net, pieces, window, TIE_PITCH, "TopMetal2", strap)

    # ports where the chip's grid would feed the block, on the top metal at the height of the bank's straps
    label("TopMetal2", "VSS", vss_x, upper.center().y - upper.center().y % grid)
    label("TopMetal2", "VDD", vdd_x, lower.center().y - lower.center().y % grid)

    # ------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------
    words_y = [y for kind, y in rows if kind == "word"]
    for c in range(bits):
        x0 = c * pitch
        for net in ("KEY", "KMASK", "WD", "WM"):
            box = one("tcam_column", net)
            label("Metal2", f"{net}{c}", x0 + box.center().x, box.center().y)
        for net in ("SL", "SLB"):
            label("Metal2", f"{net}{c}", x0 + line_xs[net], array_top - top // 2)
    srch = one("tcam_column", "SRCH")
    label(pins["tcam_column"]["SRCH"][0].metal, "SRCH", srch.center().x, srch.center().y)
    for w, y in enumerate(words_y):
        wl = one("tcam_cell", "WL")
        label("Metal1", f"WL{w}", wl.center().x, y + wl.center().y)
        label("Metal1", f"ML{w}", pitch // 2, y + ml_rail.center().y)
        label("Metal1", f"MLP{w}", pitch // 2, y + mlp_rail.center().y)
        match = one("ep_periphery", "MATCH")
        label("Metal2", f"MATCH{w}", periphery_x + match.center().x, y + match.center().y)
        for c in range(bits):
            for net in ("Q1", "Q1B", "Q0", "Q0B"):
                box = one("tcam_cell", net)
                label("Metal1", f"{net}_{w}_{c}", c * pitch + box.center().x, y + box.center().y)

    width = max(top_cell.bbox().right, periphery_x + outlines["search_bias"].right)
    grid_plan = dict(bank=bank, buses=buses, ties=counts, mains=mains, straps=(upper, lower), rails=column_rails,
                     block_rails=block_straps, rail_stacks=rail_stacks)
    return top_cell, Plan(width, height, row_pitch, rows, labels, grid_plan)


# ----------------------------------------------------------------------
# Port check
# ----------------------------------------------------------------------

def check_ports(layout, cell, tech, ports):
    """Fails unless the top cell's labels are exactly the schematic's ports, each on metal of any level."""
    problems = []
    labelled = {}
    for metal in METALS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(f"{metal}.drawing"))))
        for shape in cell.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            if not shape.is_text():
                continue
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            on = not drawn.interacting(db.Region(point)).is_empty()
            labelled[shape.text.string] = labelled.get(shape.text.string, False) or on
    for what, names in (("ports without a label", set(ports) - set(labelled)),
                        ("labels off metal", {text for text, on in labelled.items() if not on}),
                        ("labels of no port", set(labelled) - set(ports))):
        if names:
            problems.append(f"{what}: {', '.join(sorted(names)[:8])}" + (" ..." if len(names) > 8 else ""))
    if problems:
        raise SliceError(f"{cell.name}: " + "; ".join(problems))


def ports(sizes):
    text = netlist.render("tcam_slice4.sp.j2", sizes, bits=sizes["array"]["bits"], words=netlist.SLICE_WORDS,
                          loads=netlist.SLICE_LOADS)
    for line in text.splitlines():
        if line.startswith(".subckt tcam_slice4"):
            return tuple(line.split()[2:])
    raise SliceError("the slice template holds no tcam_slice4 subcircuit")


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

def write(sizes, folder, kit="ihp-sg13g2"):
    def draw(layout, tech):
        cell, _ = build(layout, tech, sizes)
        check_ports(layout, cell, tech, ports(sizes))
    return command.write_cell(draw, folder, kit, CELL)


def main(argv=None):
    return command.main("abbmatch.layout.tcam_slice4", write, argv)


if __name__ == "__main__":
    sys.exit(main())
