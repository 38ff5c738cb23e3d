# ----------------------------------------------------------------------
# supply_grid.py  Supply straps, buses and via stacks of the slice
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .primitives import METAL2_ENDCAP
from .tech import TechError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Arrays of more than this many rows and columns keep the array space in one direction
ARRAY_LIMIT = 3


class GridError(TechError):
    pass


class StackError(GridError):
    """A rail of the column driver takes no via stack at any column boundary."""


@dataclass
class Cut:
    layer: str
    size: int
    space: int
    array_space: int
    below: tuple
    above: tuple


@dataclass
class Stack:
    net: str
    rail: int
    site: int
    metal2: list
    metal3: db.Box
    cuts: dict = field(default_factory=dict)


def up(value, step):
    return value + (-value % step)


def inside(box, bounds):
    return bounds.left <= box.left and box.right <= bounds.right and bounds.bottom <= box.bottom and box.top <= bounds.top


def meets(first, second):
    """Whether two boxes share area, not only an edge."""
    return first.left < second.right and second.left < first.right and first.bottom < second.top and second.bottom < first.top


def shrunk(box, x, y):
    if box.width() < 2 * x or box.height() < 2 * y:
        return None
    return db.Box(box.left + x, box.bottom + y, box.right - x, box.top - y)


def common(first, second):
    if first is None or second is None or not meets(first, second):
        return None
    return first & second


def grow(seed, zones, bounds, order):
    """The seed stretched side by side in `order` until it meets a zone or the bounds; None if the seed itself
    meets a zone or leaves the bounds."""
    if not inside(seed, bounds) or any(meets(seed, zone) for zone in zones):
        return None
    box = seed
    for side in order:
        across = [zone for zone in zones if (zone.bottom < box.top and zone.top > box.bottom if side in ("left", "right")
                                             else zone.left < box.right and zone.right > box.left)]
        if side == "left":
            edge = max([zone.right for zone in across if zone.right <= box.left] + [bounds.left])
            box = db.Box(edge, box.bottom, box.right, box.top)
        elif side == "right":
            edge = min([zone.left for zone in across if zone.left >= box.right] + [bounds.right])
            box = db.Box(box.left, box.bottom, edge, box.top)
        elif side == "bottom":
            edge = max([zone.top for zone in across if zone.top <= box.bottom] + [bounds.bottom])
            box = db.Box(box.left, edge, box.right, box.top)
        else:
            edge = min([zone.bottom for zone in across if zone.bottom >= box.top] + [bounds.top])
            box = db.Box(box.left, box.bottom, box.right, edge)
    return box


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

class Grid:
    """Cut arrays and landings on the slice's top cell, with the kit's rules read by name."""

    def __init__(self, draw):
        self.draw = draw
        self.tech = tech = draw.tech
        self.layout = draw.layout
        self.cell = draw.cell
        rule = tech.nm
        self.grid = tech.grid

        # the deck checks the upper metal's endcap of Via1 to Via4 with a literal 0.05 um, as for Metal2
        endcap = round(METAL2_ENDCAP / tech.dbu)
        self.cuts = {"Via1": Cut("Via1", rule("V1.a"), rule("V1.b"), rule("V1.b1"), (rule("V1.c"), rule("V1.c1")),
                                 (rule("Mn.c"), endcap))}
        for level in (2, 3, 4):
            self.cuts[f"Via{level}"] = Cut(f"Via{level}", rule("Vn.a"), rule("Vn.b"), rule("Vn.b1"),
                                           (rule("Vn.c"), rule("Vn.c1")), (rule("Mn.c"), endcap))
        for level in (1, 2):
            name = f"TopVia{level}"
            below, above = rule(f"TV{level}.c"), rule(f"TV{level}.d")
            self.cuts[name] = Cut(name, rule(f"TV{level}.a"), rule(f"TV{level}.b"), rule(f"TV{level}.b"),
                                  (below, below), (above, above))
        self.width = {"Metal1": rule("M1.a"), "TopMetal1": rule("TM1.a"), "TopMetal2": rule("TM2.a")}
        self.space = {"Metal1": rule("M1.e"), "TopMetal1": rule("TM1.b"), "TopMetal2": rule("TM2.b")}
        self.area = {"Metal1": round(tech.rule("M1.d") / tech.dbu ** 2)}
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.width[metal] = rule("Mn.a")
            self.space[metal] = rule("Mn.e")
            self.area[metal] = round(tech.rule("Mn.d") / tech.dbu ** 2)

    def index(self, name):
        return self.layout.layer(*self.tech.layer(name))

    # ------------------------------------------------------------------
    # Cut arrays
    # ------------------------------------------------------------------

    def fill(self, region, cut, x_space, y_space, most_x=None, most_y=None):
        pitch_x, pitch_y = cut.size + x_space, cut.size + y_space
        count_x = (region.width() + x_space) // pitch_x
        count_y = (region.height() + y_space) // pitch_y
        count_x, count_y = min(count_x, most_x or count_x), min(count_y, most_y or count_y)
        if count_x < 1 or count_y < 1:
            return []
        span_x = count_x * pitch_x - x_space
        span_y = count_y * pitch_y - y_space
        left = region.left + (region.width() - span_x) // 2
        bottom = region.bottom + (region.height() - span_y) // 2
        left -= left % self.grid
        bottom -= bottom % self.grid
        half = cut.size // 2
        return [(left + half + i * pitch_x, bottom + half + j * pitch_y) for i in range(count_x) for j in range(count_y)]

    def array(self, layer, lower, upper):
        """Centres of the largest array of cuts that both metal boxes enclose. Each metal takes its endcap
        enclosure on whichever pair of sides gives more cuts."""
        cut = self.cuts[layer]
        best = []
        for below in (cut.below, cut.below[::-1]):
            for above in (cut.above, cut.above[::-1]):
                region = common(shrunk(lower, *below), shrunk(upper, *above))
                if region is None:
                    continue
                plain, wide = cut.space, cut.array_space
                options = [(plain, plain, ARRAY_LIMIT, None), (plain, plain, None, ARRAY_LIMIT),
                           (wide, plain, None, None), (plain, wide, None, None)]
                for x_space, y_space, most_x, most_y in options:
                    centres = self.fill(region, cut, x_space, y_space, most_x, most_y)
                    if len(centres) > len(best):
                        best = centres
        return best

    def place(self, layer, lower, upper):
        """Draws the array and returns its number of cuts."""
        size = self.cuts[layer].size
        centres = self.array(layer, lower, upper)
        for x, y in centres:
            self.draw.centred(f"{layer}.drawing", x, y, size, size)
        return len(centres)

    # ------------------------------------------------------------------
    # Free room
    # ------------------------------------------------------------------

    def zones(self, metal, window):
        """Every shape of the top cell and its subcells on `metal` near the window, grown by the wide space."""
        space = self.space[metal]
        found = []
        shapes = self.cell.begin_shapes_rec_touching(self.index(f"{metal}.drawing"), window.enlarged(space, space))
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            found.append(box.enlarged(space, space))
            shapes.next()
        return found


# ----------------------------------------------------------------------
# Stacks on the column drivers' rails
# ----------------------------------------------------------------------

def rail_boxes(layout, column, tech, plan):
    """Metal1 rail of every supply rail of the column, found as the shape across the whole cell at each rail
    height of the plan, bottom up, as (net, box)."""
    metal1 = layout.layer(*tech.layer("Metal1.drawing"))
    width = plan.width
    rails = []
    for net, heights in (("VSS", plan.vss), ("VDD", plan.vdd)):
        for y in heights:
            across = [shape.bbox() for shape in column.shapes(metal1).each()
                      if shape.bbox().left <= 0 and shape.bbox().right >= width
                      and shape.bbox().bottom <= y <= shape.bbox().top]
            if not across:
                raise GridError(f"{column.name} has no Metal1 rail across the cell at {y} nm")
            rails.append((net, db.Box(0, max(box.bottom for box in across), width,
                                      min(box.top for box in across))))
    return sorted(rails, key=lambda rail: rail[1].center().y)


def territories(rails, bottom, top):
    """The height range that the straps and landings of each rail may take, halfway to its neighbours."""
    middles = [box.center().y for _, box in rails]
    edges = [bottom] + [(low + high) // 2 for low, high in zip(middles, middles[1:])] + [top]
    return list(zip(edges, edges[1:]))


def seeds(low, high, half, site, zones, step):
    """Centres for a seed of half-width `half` between low and high: the site and the places just clear of
    each zone edge, nearest the site first."""
    places = {site, low + half, high - half}
    for zone in zones:
        places |= {zone.right + half, zone.left - half}
    places = {x + (-x % step) for x in places if low + half <= x <= high - half}
    return sorted(places, key=lambda x: (abs(x - site), x))


def resistance(cuts):
    return sum(1 / count for count in cuts.values())


def rail_stack(grid, net, rail, site, window, strap):
    """The best stack of one rail at one column boundary, from the rail's Metal1 to its Metal4 strap, or None
    where no Via1, Via2 or Via3 finds room. Every free stretch of Metal2 along the rail inside the window
    is tried with every free place for the Metal3 landing over it, and the stack with the least cut
    resistance is kept. Nothing is drawn."""
    step = grid.grid
    via1, via2 = grid.cuts["Via1"], grid.cuts["Via2"]
    y = rail.center().y
    y -= y % step
    bounds = db.Box(window.left, strap.bottom, window.right, strap.top)
    zones2, zones3 = grid.zones("Metal2", bounds), grid.zones("Metal3", bounds)
    half_w = up(via1.size // 2 + via1.above[0], step)
    half_h = via1.size // 2 + via1.above[1]
    half_w3 = up(via2.size // 2 + via2.above[0], step)
    half_h3 = via2.size // 2 + via2.above[1]

    bars = []
    for x in seeds(bounds.left, bounds.right, half_w, site, zones2, step):
        found = grow(db.Box(x - half_w, y - half_h, x + half_w, y + half_h), zones2, bounds,
                     ("left", "right", "bottom", "top"))
        if found is not None and found not in bars and found.area() >= grid.area["Metal2"]:
            bars.append(found)

    best = None
    for bar in bars:
        via1_cuts = len(grid.array("Via1", rail, bar))
        if not via1_cuts:
            continue
        landings = []
        for x in seeds(bar.left, bar.right, half_w3, site, zones3, step):
            found = grow(db.Box(x - half_w3, y - half_h3, x + half_w3, y + half_h3), zones3, bounds,
                         ("bottom", "top", "left", "right"))
            if found is not None and found not in landings and found.area() >= grid.area["Metal3"]:
                landings.append(found)
        for landing in landings:
            # Metal2 under the landing, for more Via2 rows
            column = common(bar, landing)
            under = grow(column, zones2, landing, ("bottom", "top")) if column is not None else None
            metal2 = [bar] + ([under] if under is not None and under != column else [])
            lower = max(metal2, key=lambda box: len(grid.array("Via2", box, landing)))
            cuts = {"Via1": via1_cuts, "Via2": len(grid.array("Via2", lower, landing)),
                    "Via3": len(grid.array("Via3", landing, strap))}
            if not all(cuts.values()):
                continue
            stack = Stack(net, y, site, metal2, landing, cuts)
            if best is None or resistance(cuts) < resistance(best.cuts):
                best = stack
    return best


def draw_stack(grid, stack, rail, strap):
    """Draws a stack found by rail_stack and fails unless its cut counts are the ones it claimed."""
    draw = grid.draw
    for box in stack.metal2:
        draw.box("Metal2.drawing", box.left, box.bottom, box.right, box.top)
    box = stack.metal3
    draw.box("Metal3.drawing", box.left, box.bottom, box.right, box.top)
    lower = max(stack.metal2, key=lambda piece: len(grid.array("Via2", piece, stack.metal3)))
    drawn = {"Via1": grid.place("Via1", rail, stack.metal2[0]),
             "Via2": grid.place("Via2", lower, stack.metal3),
             "Via3": grid.place("Via3", stack.metal3, strap)}
    if drawn != stack.cuts:
        raise GridError(f"the stack of {stack.net} at ({stack.site}, {stack.rail}) drew {drawn}, not {stack.cuts}")
    return stack


@dataclass
class Bank:
    """The column drivers' share of the grid, in nm. The TopMetal2 straps are given as height ranges."""

    stacks: list
    straps: list
    columns: list
    upper: tuple
    lower: tuple
    nets: tuple


def bank(grid, rails, sites, windows, right, top, columns, nets=("VSS", "VDD")):
    """Stacks on every rail at every column boundary where they fit, a Metal4 and Metal5 strap over each rail
    from x = 0 to `right`, and TopMetal1 columns at `columns` (x centre, width) on nets[0] and nets[1] in
    turn. The upper TopMetal2 strap will carry nets[0] and the lower nets[1]. A rail with no stack fails."""
    rule = grid.tech.nm
    step = grid.grid
    space = grid.space["Metal4"]
    bottom = 0
    stacks, straps = [], []
    for (net, rail), (low, high) in zip(rails, territories(rails, bottom, top)):
        strap_low = low if low == bottom else up(low + space // 2, step)
        strap_high = high if high == top else high - space // 2
        strap_high -= strap_high % step
        strap = db.Box(0, strap_low, right, strap_high)
        found = []
        for site, (left, window_right) in zip(sites, windows):
            stack = rail_stack(grid, net, rail, site, db.Box(left, strap_low, window_right, strap_high), strap)
            if stack is not None:
                found.append(draw_stack(grid, stack, rail, strap))
        if not found:
            raise StackError(f"the {net} rail at {rail.center().y} nm of the column drivers takes no via stack "
                             f"at any column boundary")
        stacks += found
        straps.append((net, strap))

    # straps, and the TopMetal1 columns tied to the straps of their net
    for net, strap in straps:
        for metal in ("Metal4", "Metal5"):
            grid.draw.box(f"{metal}.drawing", strap.left, strap.bottom, strap.right, strap.top)
    middle = top // 2
    gap = rule("TM2.bR")
    upper = (up(middle + gap // 2, step), top)
    lower = (bottom, upper[0] - gap)
    tied = []
    for index, (x, width) in enumerate(columns):
        net = nets[index % 2]
        column = db.Box(x - width // 2, bottom, x + width // 2, top)
        grid.draw.box("TopMetal1.drawing", column.left, column.bottom, column.right, column.top)
        for strap_net, strap in straps:
            if strap_net == net:
                crossing = common(strap, column)
                grid.place("Via4", crossing, crossing)
                grid.place("TopVia1", strap, column)
        tied.append((net, column))
    return Bank(stacks, straps, tied, upper, lower, nets)


def draw_top(grid, bank, reach):
    """The TopMetal2 straps over the bank, the upper one out to reach[0] and the lower to reach[1], with
    TopVia2 arrays to the TopMetal1 columns of their net. Returns the two straps."""
    upper = db.Box(0, bank.upper[0], reach[0], bank.upper[1])
    lower = db.Box(0, bank.lower[0], reach[1], bank.lower[1])
    for box in (upper, lower):
        grid.draw.box("TopMetal2.drawing", box.left, box.bottom, box.right, box.top)
    for net, column in bank.columns:
        grid.place("TopVia2", column, upper if net == bank.nets[0] else lower)
    return upper, lower


# ----------------------------------------------------------------------
# Stacks along the block rails
# ----------------------------------------------------------------------

@dataclass
class Climb:
    net: str
    site: int
    landings: list
    cuts: dict = field(default_factory=dict)


def climb(grid, net, rail, site, window, top, target):
    """A stack from a Metal1 rail up to a `target` box on metal `top`, inside the window: a Metal2 stretch
    along the rail as in rail_stack, then on each metal the free landing over the one below that takes the
    most cuts. None where a level finds no room. Nothing is drawn."""
    step = grid.grid
    via1 = grid.cuts["Via1"]
    y = rail.center().y
    y -= y % step
    half_w = up(via1.size // 2 + via1.above[0], step)
    half_h = via1.size // 2 + via1.above[1]
    zones = {"Metal2": grid.zones("Metal2", window)}
    bar, via1_cuts = None, 0
    for x in seeds(window.left, window.right, half_w, site, zones["Metal2"], step):
        found = grow(db.Box(x - half_w, y - half_h, x + half_w, y + half_h), zones["Metal2"], window,
                     ("left", "right", "bottom", "top"))
        if found is None or found.area() < grid.area["Metal2"]:
            continue
        count = len(grid.array("Via1", rail, found))
        if count > via1_cuts:
            bar, via1_cuts = found, count
    if bar is None:
        return None

    landings = [bar]
    cuts = {"Via1": via1_cuts}
    levels = METALS[METALS.index("Metal2"):METALS.index(top) + 1]
    for lower_metal, metal in zip(levels, levels[1:]):
        via = VIAS[METALS.index(lower_metal)]
        below = landings[-1]
        if metal == top:
            count = len(grid.array(via, below, target))
            if not count:
                return None
            cuts[via] = count
            break
        cut = grid.cuts[via]
        half = max(cut.size // 2 + max(cut.above), grid.width[metal] // 2)
        half = up(half, step)
        area = grid.area.get(metal, 0)
        zones[metal] = grid.zones(metal, window)
        best, most = None, 0
        centre_y = below.center().y - below.center().y % step
        for x in seeds(below.left, below.right, half, site, zones[metal], step):
            found = grow(db.Box(x - half, centre_y - half, x + half, centre_y + half), zones[metal], window,
                         ("left", "right", "bottom", "top"))
            if found is None or found.area() < area or found.width() < grid.width[metal]:
                continue
            count = len(grid.array(via, below, found))
            if count > most:
                best, most = found, count
        if best is None:
            return None
        landings.append(best)
        cuts[via] = most
    return Climb(net, site, landings, cuts)


def draw_climb(grid, stack, rail, target):
    draw = grid.draw
    for metal, box in zip(METALS[1:], stack.landings):
        draw.box(f"{metal}.drawing", box.left, box.bottom, box.right, box.top)
    drawn = {"Via1": grid.place("Via1", rail, stack.landings[0])}
    pairs = list(zip(stack.landings, stack.landings[1:] + [target]))
    for index, (lower, upper) in enumerate(pairs):
        drawn[VIAS[index + 1]] = grid.place(VIAS[index + 1], lower, upper)
    if drawn != stack.cuts:
        raise GridError(f"the {stack.net} stack at {stack.site} drew {drawn}, not {stack.cuts}")
    return stack


def rail_ties(grid, net, rails, window, pitch, top, target):
    """Stacks from every rail in `rails` up to the target box, one every pitch along each rail where they
    fit, each inside its own stretch of the window. Returns the stacks drawn."""
    stacks = []
    for rail in rails:
        count = max(1, rail.width() // pitch)
        for index in range(count):
            left = rail.left + index * rail.width() // count
            right = rail.left + (index + 1) * rail.width() // count
            left += -left % grid.grid
            right -= right % grid.grid
            site = (left + right) // 2
            site -= site % grid.grid
            stretch = db.Box(left, window.bottom, right, window.top)
            found = climb(grid, net, rail, site, stretch, top, target)
            if found is not None:
                stacks.append(draw_climb(grid, found, rail, target))
    return stacks


# ----------------------------------------------------------------------
# Buses in the channel
# ----------------------------------------------------------------------

@dataclass
class Bus:
    """A vertical supply bus of one net: Metal3 to Metal5 and TopMetal1 stacked at x, in nm."""

    grid: Grid
    net: str
    x: int
    width: int
    top_width: int
    ties: list = field(default_factory=list)


def bus_widths(tech):
    """Width of the Metal3 to Metal5 bus, which takes two TopVia1 columns, and of its TopMetal1."""
    rule = tech.nm
    step = 2 * tech.grid
    width = up(2 * rule("TV1.a") + rule("TV1.b") + 2 * rule("TV1.c"), step)
    top = up(max(rule("TM1.a"), width - 2 * rule("TV1.c") + 2 * rule("TV1.d"), rule("TV2.a") + 2 * rule("TV2.c")),
             step)
    return width, top


def tie(bus, bottom, top, overhang, floor=0):
    """Records a tie from a Metal1 rail piece between bottom and top, which crosses the bus by overhang on
    either side, with a Metal2 landing tall enough for two Via2 rows that stays above floor."""
    cut = bus.grid.cuts["Via2"]
    step = bus.grid.grid
    middle = (bottom + top) // 2
    middle -= middle % step
    half = cut.size + cut.space // 2 + cut.below[1]
    half += -half % step
    landing = db.Box(bus.x - bus.width // 2, middle - half, bus.x + bus.width // 2, middle + half)
    if landing.bottom < floor:
        landing = landing.moved(0, floor - landing.bottom)
    rail = db.Box(bus.x - bus.width // 2 - overhang, bottom, bus.x + bus.width // 2 + overhang, top)
    bus.ties.append((rail, landing))


def draw_bus(bus, low, high, wiring=None, gaps=()):
    """The bus from low to high and its ties, with cut arrays up to TopMetal1, whose cover leaves out the
    height ranges in `gaps`. Landings that come closer than the Metal2 space are joined and take one Via2
    array, and rail pieces that overlap take one Via1 array. Returns the TopMetal1 pieces and (rail box,
    Via1 cuts, Via2 cuts of its landing) of every rail."""
    grid = bus.grid
    draw = grid.draw
    space = grid.tech.nm("Mn.b")
    half = bus.width // 2
    lower = min([low] + [landing.bottom for _, landing in bus.ties])
    upper = max([high] + [landing.top for _, landing in bus.ties])
    box = db.Box(bus.x - half, lower, bus.x + half, upper)
    for metal in ("Metal3", "Metal4"):
        if wiring is not None:
            wiring.box(metal, bus.net, box)
        else:
            draw.box(f"{metal}.drawing", box.left, box.bottom, box.right, box.top)
    draw.box("Metal5.drawing", box.left, box.bottom, box.right, box.top)
    grid.place("Via3", box, box)
    grid.place("Via4", box, box)
    edges = [lower]
    for gap_low, gap_high in sorted(gaps):
        edges += [gap_low, gap_high]
    edges.append(upper)
    covers = []
    for bottom, top in zip(edges[::2], edges[1::2]):
        if top - bottom < grid.width["TopMetal1"]:
            continue
        cover = db.Box(bus.x - bus.top_width // 2, bottom, bus.x + bus.top_width // 2, top)
        draw.box("TopMetal1.drawing", cover.left, cover.bottom, cover.right, cover.top)
        grid.place("TopVia1", box, cover)
        covers.append(cover)

    # landings in groups, each group's rails merged where they overlap
    groups = []
    for rail, landing in sorted(bus.ties, key=lambda item: item[1].bottom):
        if groups and landing.bottom - groups[-1][0].top < space:
            groups[-1][0] = groups[-1][0] + landing
            groups[-1][1].append(rail)
        else:
            groups.append([landing, [rail]])
    counts = []
    for landing, rails in groups:
        draw.box("Metal2.drawing", landing.left, landing.bottom, landing.right, landing.top)
        via2 = grid.place("Via2", landing, box)
        merged = []
        for rail in sorted(rails, key=lambda piece: piece.bottom):
            if merged and rail.bottom <= merged[-1].top:
                merged[-1] = merged[-1] + rail
            else:
                merged.append(rail)
        for rail in merged:
            counts.append((rail, grid.place("Via1", rail, landing), via2))
    return covers, counts
