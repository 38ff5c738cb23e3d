# ----------------------------------------------------------------------
# primitives.py  Own MOS, contact, via and tap primitives
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .tech import TechError

# Metal2 endcap enclosure of Via1 (um). The kit's deck checks it as M2.c1
# with a literal 0.05 um on two opposite sides, and its rule table has no
# entry for it. The table's Mn.c (0.005 um) covers the other two sides.
METAL2_ENDCAP = 0.05


@dataclass
class Gate:
    net: str
    w: int
    l: int
    below: int = 0
    above: int = 0


@dataclass
class Terminal:
    net: str
    contact: bool = True


@dataclass
class Strip:
    """Where a drawn diffusion strip put its gates and terminals, in nm."""

    y: int
    gates: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    box: db.Box = None


def new_layout(tech):
    """An empty layout in the kit's database unit."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout


class Drawer:
    """Draws rectangles on the kit's layers into one cell, in nm."""

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.grid = tech.grid

    def index(self, name):
        layer, datatype = self.tech.layer(name)
        return self.layout.layer(layer, datatype)

    def on_grid(self, *values):
        for value in values:
            if value % self.grid:
                raise TechError(f"{value} nm is off the {self.grid} nm grid")

    def box(self, name, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.on_grid(left, bottom, right, top)
        self.cell.shapes(self.index(name)).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def centred(self, name, x, y, width, height):
        return self.box(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, metal, text, x, y, pin=None):
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, x, y))
        if pin is not None:
            self.cell.shapes(self.index(f"{metal}.pin")).insert(pin)

    # ------------------------------------------------------------------
    # Cuts
    # ------------------------------------------------------------------

    def contact(self, x, y):
        size = self.tech.nm("Cnt.a")
        return self.centred("Cont.drawing", x, y, size, size)

    def contact_column(self, x, bottom, top):
        """As many contacts as fit between bottom and top, centred on x."""
        size, space = self.tech.nm("Cnt.a"), self.tech.nm("Cnt.b")
        count = max(1, (top - bottom + space) // (size + space))
        span = count * size + (count - 1) * space
        start = bottom + (top - bottom - span) // 2
        start -= start % self.grid
        centres = [start + size // 2 + index * (size + space) for index in range(count)]
        for y in centres:
            self.contact(x, y)
        return centres

    def contact_row(self, y, left, right):
        size, space = self.tech.nm("Cnt.a"), self.tech.nm("Cnt.b")
        count = max(1, (right - left + space) // (size + space))
        span = count * size + (count - 1) * space
        start = left + (right - left - span) // 2
        start -= start % self.grid
        centres = [start + size // 2 + index * (size + space) for index in range(count)]
        for x in centres:
            self.contact(x, y)
        return centres

    def via1(self, x, y):
        size = self.tech.nm("V1.a")
        self.centred("Via1.drawing", x, y, size, size)

    def via2(self, x, y):
        size = self.tech.nm("Vn.a")
        self.centred("Via2.drawing", x, y, size, size)

    # ------------------------------------------------------------------
    # Landing pads
    # ------------------------------------------------------------------

    def poly_pad(self, x, y):
        """A GatPoly landing with one contact and its Metal1 cover."""
        size = self.tech.nm("Cnt.a") + 2 * self.tech.nm("Cnt.d")
        poly = self.centred("GatPoly.drawing", x, y, size, size)
        self.contact(x, y)
        return poly

    def metal1_pad(self, x, y, width=None, height=None):
        """Metal1 over a cut at (x, y) that meets the minimum area."""
        side = self.min_square("M1.d")
        return self.centred("Metal1.drawing", x, y, width or side, height or side)

    def area_square(self, area_rule):
        """Side of the smallest square that meets an area rule, in whole grid steps either side of its centre."""
        area = round(self.tech.rule(area_rule) / self.tech.dbu ** 2)
        side = round(area ** 0.5)
        side += -side % (2 * self.grid)
        while side * side < area:
            side += 2 * self.grid
        return side

    def min_square(self, area_rule):
        return max(self.area_square(area_rule), self.tech.nm("Cnt.a") + 2 * self.tech.nm("M1.c1"))

    def stack_pad(self, x, y, metal2=True):
        """Metal1 and Via1 over a contact; the Metal2 landing is left out where a Metal2 line passes."""
        tech = self.tech
        via = tech.nm("V1.a")
        side = max(self.min_square("M1.d"), via + 2 * tech.nm("V1.c1"))
        pad = self.metal1_pad(x, y, side, side)
        self.via1(x, y)
        if metal2:
            enclosure = max(tech.nm("Mn.c"), round(METAL2_ENDCAP / tech.dbu))
            side = max(self.area_square("Mn.d"), via + 2 * enclosure)
            side += -side % (2 * self.grid)
            self.centred("Metal2.drawing", x, y, side, side)
        return pad

    # ------------------------------------------------------------------
    # Diffusion strip with gates
    # ------------------------------------------------------------------

    def gate_contact_space(self, gate_w, region):
        """Gate edge to contact edge; a dogbone contact region needs its corner clear of the poly."""
        space = self.tech.nm("Cnt.f")
        if region > gate_w:
            space = max(space, self.tech.nm("Gat.d") + self.tech.nm("Cnt.c"))
        return space

    def strip(self, kind, y, items, xs, metal=True):
        """A horizontal diffusion strip. items alternate Terminal, Gate, ..., Terminal; xs are their centres.

        Contact regions are at least a contact and its Activ enclosure wide, so a narrow device gets a
        dogbone. Each gate's poly runs past the diffusion by its own below and above (at least the end cap).
        """
        tech = self.tech
        if len(items) != len(xs) or len(items) % 2 == 0:
            raise TechError("a strip alternates terminals and gates, starting and ending with a terminal")
        for index, item in enumerate(items):
            wanted = Terminal if index % 2 == 0 else Gate
            if not isinstance(item, wanted):
                raise TechError(f"item {index} of the strip must be a {wanted.__name__}")
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise TechError("strip positions must increase")
        self.on_grid(y, *xs)

        cont, enclosure = tech.nm("Cnt.a"), tech.nm("Cnt.c")
        region = cont + 2 * enclosure
        endcap = tech.nm("Gat.c")
        strip = Strip(y=y)
        activ = db.Region()

        # gates and their channels
        for index in range(1, len(items), 2):
            gate = items[index]
            x = xs[index]
            if gate.l < tech.nm("Gat.a") or gate.w < tech.nm("Act.a"):
                raise TechError(f"gate {gate.net} is below the minimum size")
            for side in (-1, 1):
                neighbour, centre = items[index + side], xs[index + side]
                if neighbour.contact:
                    room = abs(centre - x) - gate.l // 2 - cont // 2
                    need = self.gate_contact_space(gate.w, max(region, gate.w))
                else:
                    if not 0 <= index + 2 * side < len(items):
                        raise TechError("a terminal without a contact must lie between two gates")
                    other = items[index + 2 * side]
                    if other.w != gate.w:
                        raise TechError("gates that share a contactless node must have one width")
                    room = abs(xs[index + 2 * side] - x) - gate.l // 2 - other.l // 2
                    need = tech.nm("Gat.b")
                if room < need:
                    raise TechError(f"gate {gate.net} at {x} nm is {room} nm from its neighbour, {need} nm needed")
            activ.insert(db.Box(xs[index - 1], y - gate.w // 2, xs[index + 1], y + gate.w // 2))
            below = max(gate.below, endcap)
            above = max(gate.above, endcap)
            self.box("GatPoly.drawing", x - gate.l // 2, y - gate.w // 2 - below, x + gate.l // 2, y + gate.w // 2 + above)
            strip.gates.append(x)

        # terminals
        for index in range(0, len(items), 2):
            terminal = items[index]
            x = xs[index]
            widths = [items[i].w for i in (index - 1, index + 1) if 0 <= i < len(items)]
            if terminal.contact:
                height = max([region, *widths])
                half = region // 2
                if index == 0 or index == len(items) - 1:
                    extension = tech.nm("Act.c")
                    gate_x = xs[1] if index == 0 else xs[-2]
                    gate_l = items[1].l if index == 0 else items[-2].l
                    if abs(gate_x - x) + half - gate_l // 2 < extension:
                        raise TechError("the strip's end is shorter than the drain/source extension")
                activ.insert(db.Box(x - half, y - height // 2, x + half, y + height // 2))
                inner = height - 2 * enclosure
                centres = self.contact_column(x, y - inner // 2, y + inner // 2)
                if metal:
                    top = centres[-1] + cont // 2 + tech.nm("M1.c1")
                    bottom = centres[0] - cont // 2 - tech.nm("M1.c1")
                    self.box("Metal1.drawing", x - cont // 2, bottom, x + cont // 2, top)
            strip.terminals.append(x)

        activ.merge()
        for polygon in activ.each():
            self.cell.shapes(self.index("Activ.drawing")).insert(polygon)
        strip.box = activ.bbox()

        if kind == "pmos":
            self.implant_pmos(strip.box, items, xs, y)
        elif kind != "nmos":
            raise TechError(f"unknown device kind {kind}")
        return strip

    def implant_pmos(self, box, items, xs, y):
        """pSD over the strip with the gate and Activ enclosures, and its own NWell."""
        tech = self.tech
        widest = max(item.w for item in items[1::2])
        margin_x = tech.nm("pSD.c")
        margin_y = max(tech.nm("pSD.c") + (box.height() // 2), tech.nm("pSD.i") + widest // 2) - box.height() // 2
        self.box("pSD.drawing", box.left - margin_x, box.bottom - margin_y, box.right + margin_x, box.top + margin_y)
        well = tech.nm("NW.c")
        self.box("NWell.drawing", box.left - well, box.bottom - well, box.right + well, box.top + well)

    # ------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------

    def tap(self, kind, left, bottom, right, top):
        """A substrate (ptap) or n-well (ntap) tie with a row or column of contacts under Metal1."""
        tech = self.tech
        activ = self.box("Activ.drawing", left, bottom, right, top)
        enclosure = tech.nm("Cnt.c")
        cont = tech.nm("Cnt.a")
        if right - left >= top - bottom:
            centres = self.contact_row((top + bottom) // 2, left + enclosure, right - enclosure)
            y = (top + bottom) // 2
            self.box("Metal1.drawing", centres[0] - cont // 2 - tech.nm("M1.c1"), y - cont // 2,
                     centres[-1] + cont // 2 + tech.nm("M1.c1"), y + cont // 2)
        else:
            centres = self.contact_column((left + right) // 2, bottom + enclosure, top - enclosure)
            x = (left + right) // 2
            self.box("Metal1.drawing", x - cont // 2, centres[0] - cont // 2 - tech.nm("M1.c1"),
                     x + cont // 2, centres[-1] + cont // 2 + tech.nm("M1.c1"))
        if kind == "ptap":
            grow = tech.nm("pSD.c1")
            self.box("pSD.drawing", left - grow, bottom - grow, right + grow, top + grow)
        elif kind == "ntap":
            grow = tech.nm("NW.e")
            self.box("NWell.drawing", left - grow, bottom - grow, right + grow, top + grow)
        else:
            raise TechError(f"unknown tap kind {kind}")
        return activ


def mos(layout, name, tech, kind, w, l, fingers=1, nets=("D", "G", "S")):
    """A stand-alone sg13_lv_nmos or sg13_lv_pmos of total width w split over fingers, as its own cell."""
    if fingers < 1:
        raise TechError("a device has at least one finger")
    cell = layout.create_cell(name)
    drawer = Drawer(layout, cell, tech)
    finger_w = w // fingers
    finger_w -= finger_w % tech.grid
    region = tech.nm("Cnt.a") + 2 * tech.nm("Cnt.c")
    space = drawer.gate_contact_space(finger_w, max(region, finger_w))
    pitch = l + 2 * space + tech.nm("Cnt.a")
    items, xs = [Terminal(nets[0])], [0]
    drain, source = nets[0], nets[2]
    for finger in range(fingers):
        items += [Gate(nets[1], finger_w, l), Terminal(source if finger % 2 == 0 else drain)]
        xs += [xs[-1] + pitch // 2, xs[-1] + pitch]
    strip = drawer.strip(kind, 0, items, xs)
    return cell, strip
