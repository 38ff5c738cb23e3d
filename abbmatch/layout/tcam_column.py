# ----------------------------------------------------------------------
# tcam_column.py  Layout generator of the column search and write drivers
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlist
from . import command, tcam_cell
from .ep_periphery import check_ports, check_terminals, parse
from .primitives import METAL2_ENDCAP, Drawer, Gate, Terminal, new_layout
from .tech import TechError

CELL     = "tcam_column"
TEMPLATE = "tcam_column.sp.j2"

RAILS   = {"nmos": "VSS", "pmos": "VDD"}
INPUTS  = ("KEY", "KMASK", "WD", "WM")
OUTPUTS = ("SL", "SLB", "BL1", "BL1B", "BL0", "BL0B")
CLOCK   = "SRCH"

# Bands from the bottom up. Each unit is one diffusion chain in both rows,
# given as (first N net, N devices, first P net, P devices); "t4*2" draws
# device t4 in two fingers. Odd bands are drawn mirrored, so neighbouring
# bands share their rails and the top rail is VSS.
BANDS = (
    dict(units=(("srchb", "e2", "srchb", "e1"), ("keyb", "h2 g2", "keyb", "h1 g1"))),
    dict(units=(("keyd", "k1 k7 k6 k4", "keyd", "k2 k8 k5 k3"),), split=(CLOCK, "srchb")),
    dict(units=(("keyb", "j1 j7 j6 j4", "keyb", "j2 j8 j5 j3"),), split=(CLOCK, "srchb")),
    dict(units=(("KMASK", "m1 m7 m6 m4", "KMASK", "m2 m8 m5 m3"),), split=(CLOCK, "srchb")),
    dict(units=(("VSS", "a4 a3 b3 b4", "son", "a2 a1 b1 b2"),)),
    dict(units=(("tb", "t2 s2", "tb", "t1 s1"),)),
    dict(units=(("VSS", "t4*2 s4*2", "VDD", "t3*2 s3*2"),), below=(("tb", "SLB"), ("sb", "SL"))),
    dict(units=(("VSS", "c4 c3 f3 f4", "one", "c2 c1 f1 f2"),)),
    dict(units=(("wdb", "w2", "wdb", "w1"), ("oneb", "i2 i4", "oneb", "i1 i3"))),
    dict(units=(("BL1", "d2 d4", "BL1", "d1 d3"), ("BL0B", "d8 d6", "BL0B", "d7 d5"))),
)

# A driver's input comes up on the Metal3 column that its output leaves on
SHARED = {"sb": "SL", "tb": "SLB"}


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

def up(value, step):
    return value + (-value % step)


@dataclass
class Spacing:
    """Pitches and clearances of the cell, from the kit's rule table, in nm."""

    grid: int
    cont: int
    region: int
    drop: int
    pitch: int
    gap: int
    track: int
    track_pitch: int
    track_space: int
    line_pitch: int
    via_end: int
    line_end: int
    pad_gap: int
    pad_cap: int
    drop_least: int
    track_least: int
    strip_clear: int
    substrate_gap: int

    @classmethod
    def of(cls, tech):
        rule, grid = tech.nm, tech.grid
        cont = rule("Cnt.a")
        region = cont + 2 * rule("Cnt.c")
        drop = rule("V1.a") + 2 * rule("V1.c")
        via_end = rule("V1.a") // 2 + max(rule("V1.c1"), round(METAL2_ENDCAP / tech.dbu))

        # Magic's GDS reader closes cuts that stand V1.b or Vn.b apart into one
        # contact, which shorts neighbouring nets; cuts keep one grid step more.
        cut_pitch = {via: rule(f"{via}.a") + rule(f"{via}.b") + grid for via in ("V1", "Vn")}
        return cls(
            grid=grid,
            cont=cont,
            region=region,
            drop=drop,
            pitch=up(drop + rule("M1.b"), 2 * grid),
            gap=up(region + rule("Act.b"), 2 * grid),
            track=rule("Mn.a"),
            track_space=rule("Mn.b"),
            track_pitch=up(max(rule("Mn.a") + rule("Mn.b"), cut_pitch["V1"]), grid),
            line_pitch=up(max(rule("Mn.a") + rule("Mn.b"), cut_pitch["Vn"]), grid),
            via_end=via_end,
            line_end=rule("Vn.a") // 2 + max(rule("Vn.c1"), round(METAL2_ENDCAP / tech.dbu)),
            pad_gap=up(max(rule("Cnt.e") + cont // 2, rule("Gat.d") + region // 2), grid),
            pad_cap=cont // 2 + rule("M1.c1"),
            drop_least=up(math.ceil(tech.rule("M1.d") / tech.dbu ** 2 / drop), 2 * grid),
            track_least=up(math.ceil(tech.rule("Mn.d") / tech.dbu ** 2 / rule("Mn.a")), 2 * grid),
            strip_clear=up(rule("M1.c1") - rule("Cnt.c") + rule("M1.b") + via_end, grid),
            substrate_gap=max(rule("pSD.c1") + rule("pSD.j"), rule("Act.b"), rule("Gat.c") + rule("Gat.d")),
        )


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(sizes):
    return parse(netlist.render(TEMPLATE, sizes), CELL)


def drawn_size(device, tech):
    """W and L in nm, held to the kit's range and to a gate that centres on the grid."""
    values = []
    for key in ("w", "l"):
        value = getattr(device, key)
        low, high = tech.size_range(key, (device.model,))
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TechError(f"device {device.name}: {key.upper()} = {value:g} um is outside the {tech.kit} range "
                            f"{low:g} to {high:g} um of {device.model}")
        drawn = round(value / tech.dbu)
        if drawn % (2 * tech.grid):
            raise TechError(f"device {device.name}: {key.upper()} = {value:g} um is no multiple of "
                            f"{2 * tech.grid} nm, so its gate cannot be centred on the grid")
        values.append(drawn)
    return values


def finger_widths(total, count, step):
    """Widths of count fingers on the step that add up to exactly total."""
    base = total // count // step * step
    extra = (total - base * count) // step
    return [base + step * (index < extra) for index in range(count)]


@dataclass
class Unit:
    """One diffusion chain in each row, with its column centres."""

    nmos: list
    pmos: list
    xs: list = field(default_factory=list)


def chain(kind, first, names, devices, tech):
    items = [Terminal(first)]
    used = {}
    for name in names.split():
        device_name, _, count = name.partition("*")
        if device_name not in devices:
            raise TechError(f"{CELL}: the schematic has no device {device_name}")
        device = devices[device_name]
        if device.kind != kind:
            raise TechError(f"{CELL}: device {device.name} is no {kind}")
        check_terminals(device)
        w, l = drawn_size(device, tech)
        fingers = finger_widths(w, int(count or 1), 2 * tech.grid)
        low = round(tech.size_range("w", (device.model,))[0] / tech.dbu)
        if fingers[-1] < low:
            raise TechError(f"device {device.name}: a finger of {fingers[-1]} nm is below the kit's least W")
        for width in fingers:
            current = items[-1].net
            if current not in (device.drain, device.source):
                raise TechError(f"{CELL}: device {device.name} does not continue the chain from {current}")
            following = device.source if current == device.drain else device.drain
            items += [Gate(device.gate, width, l), Terminal(following)]
        used[device.name] = fingers
    return items, used


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------

@dataclass
class Pin:
    net: str
    x: int
    role: str


@dataclass
class Piece:
    """A Metal2 track segment of one net in one band."""

    net: str
    pins: list
    line: int = None
    outlet: int = None
    left: int = 0
    right: int = 0
    level: int = None


@dataclass
class Band:
    index: int
    units: list
    split: tuple
    below: tuple
    flipped: bool
    pins: list = field(default_factory=list)
    pieces: list = field(default_factory=list)
    levels: int = 0
    rows: dict = field(default_factory=dict)
    height: int = 0

    def nets(self):
        return {pin.net for pin in self.pins if pin.role not in ("n_rail", "p_rail")}

    def track(self, level):
        return self.rows["track"] + level * self.rows["track_pitch"]


def place_units(band, spacing, width):
    span = sum((len(unit.nmos) - 1) * spacing.pitch for unit in band.units) + (len(band.units) - 1) * spacing.gap
    left = up((width - span - spacing.region) // 2, spacing.grid) + spacing.region // 2
    x = left
    for unit in band.units:
        unit.xs = [x + index * spacing.pitch for index in range(len(unit.nmos))]
        x = unit.xs[-1] + spacing.gap
    return left - spacing.region // 2, band.units[-1].xs[-1] + spacing.region // 2


def band_pins(band):
    pins = []
    for unit in band.units:
        if len(unit.nmos) != len(unit.pmos):
            raise TechError(f"{CELL}: a unit of band {band.index} has {len(unit.nmos) // 2} NMOS and "
                            f"{len(unit.pmos) // 2} PMOS gates; both rows share its columns")
        for index, (x, low, high) in enumerate(zip(unit.xs, unit.nmos, unit.pmos)):
            if index % 2:
                if low.net == high.net:
                    if low.l != high.l:
                        raise TechError(f"{CELL}: the shared gate {low.net} needs one L in both rows")
                    pins.append(Pin(low.net, x, "shared"))
                else:
                    pins += [Pin(low.net, x, "n_gate"), Pin(high.net, x, "p_gate")]
            elif low.net == high.net:
                pins.append(Pin(low.net, x, "through"))
            else:
                pins.append(Pin(low.net, x, "n_rail" if low.net == RAILS["nmos"] else "n_term"))
                pins.append(Pin(high.net, x, "p_rail" if high.net == RAILS["pmos"] else "p_term"))
    band.pins = pins


def routed(band, pin, wired):
    if pin.role in ("n_rail", "p_rail"):
        return False
    if pin.net in wired:
        return True
    return len({other.x for other in band.pins if other.net == pin.net}) > 1


def band_pieces(band, external, outlets):
    pieces = {}
    for pin in band.pins:
        if not routed(band, pin, external | set(outlets)):
            if pin.role in ("shared", "n_gate", "p_gate"):
                raise TechError(f"{CELL}: gate net {pin.net} in band {band.index} connects to nothing")
            continue
        key = (pin.net, pin.x, pin.role) if pin.net in band.split else pin.net
        pieces.setdefault(key, Piece(pin.net, [])).pins.append(pin)
    for piece in pieces.values():
        piece.outlet = outlets.get(piece.net)
    band.pieces = list(pieces.values())


def assign_levels(band, spacing):
    """Track level of every piece, so that drops in one column never meet and pieces on a level keep apart."""
    below = {id(piece): set() for piece in band.pieces}
    owner = {}
    for piece in band.pieces:
        for pin in piece.pins:
            owner[pin.x, pin.role] = piece
    for (x, role), piece in owner.items():
        lower = owner.get((x, "n_term")) or owner.get((x, "n_gate"))
        if role in ("p_term", "p_gate") and lower is not None and lower is not piece:
            below[id(piece)].add(id(lower))
    for low_net, high_net in band.below:
        for high in (piece for piece in band.pieces if piece.net == high_net):
            below[id(high)] |= {id(piece) for piece in band.pieces if piece.net == low_net}

    for piece in band.pieces:
        xs = [pin.x for pin in piece.pins] + [x for x in (piece.line, piece.outlet) if x is not None]
        left, right = min(xs) - spacing.via_end, max(xs) + spacing.via_end
        if right - left < spacing.track_least:
            middle = (left + right) // 2
            middle -= middle % spacing.grid
            left, right = middle - spacing.track_least // 2, middle + spacing.track_least // 2
        piece.left, piece.right = left, right

    by_id = {id(piece): piece for piece in band.pieces}
    waiting = sorted(band.pieces, key=lambda piece: (piece.outlet is None, piece.left))
    level = 0
    while waiting:
        if level > 4 * len(band.pieces) + 4:
            raise TechError(f"{CELL}: the drops of band {band.index} form a cycle that no track order resolves")
        for piece in list(waiting):
            if piece.outlet is not None and level > 0:
                raise TechError(f"{CELL}: output {piece.net} cannot take the outer track of band {band.index}")
            ready = all(by_id[other].level is not None and by_id[other].level <= level - 2
                        for other in below[id(piece)])
            free = all(piece.right + spacing.track_space <= start or piece.left >= end + spacing.track_space
                       for start, end in band_spans(band, level))
            if ready and free:
                piece.level = level
                waiting.remove(piece)
        level += 1
    band.levels = 1 + max((piece.level for piece in band.pieces), default=-1)


def band_spans(band, level):
    return [(piece.left, piece.right) for piece in band.pieces if piece.level == level]


# ----------------------------------------------------------------------
# Metal3 columns
# ----------------------------------------------------------------------

@dataclass
class Line:
    """A vertical Metal3 column of one net, over a range of positions (rail 2k, band 2k+1)."""

    net: str
    low: int
    high: int
    target: int
    slots: list
    x: int = None
    rails: tuple = ()


def line_slots(outputs, spacing, width):
    """Metal3 columns: the two search lines' own, four a pitch apart beyond each of them."""
    pitch = spacing.line_pitch
    left, right = outputs["SLB"], outputs["SL"]
    if right - left < pitch:
        raise TechError(f"{CELL}: the cell's search lines are closer than one Metal3 pitch")
    lines = sorted(outputs.values())
    window = [x for x in range(lines[0] + pitch, lines[1] - pitch + 1, spacing.grid)]
    if not window:
        raise TechError(f"{CELL}: no Metal3 column fits between the cell's outer bit lines")
    anchor = window[-1]
    least = spacing.via_end
    slots = [x for x in range(anchor % pitch, left - pitch + 1, pitch) if x >= least]
    reach = min(slots) + width - pitch
    slots += [left, right] + [x for x in range(right + pitch, width, pitch) if x <= min(reach, width - least)]
    return slots


def assign_lines(lines, spacing):
    """Slot of every Metal3 column; columns that overlap keep a pitch apart, one net's own may continue.

    The most constrained column is placed first, and a choice that leaves another column no slot is
    given up at once.
    """
    placed = []

    def clash(line, x):
        for other in placed:
            if other.low > line.high or line.low > other.high:
                continue
            if other.net == line.net and other.x == x:
                continue
            if abs(other.x - x) < spacing.line_pitch:
                return True
        return False

    def search(waiting):
        if not waiting:
            return True
        options = {id(line): [x for x in line.slots if not clash(line, x)] for line in waiting}
        line = min(waiting, key=lambda line: (len(options[id(line)]), line.low - line.high))
        rest = [other for other in waiting if other is not line]
        for x in sorted(options[id(line)], key=lambda slot: abs(slot - line.target)):
            line.x = x
            placed.append(line)
            if search(rest):
                return True
            placed.pop()
        line.x = None
        return False

    if not search(list(lines)):
        raise TechError(f"{CELL}: the Metal3 columns do not fit in the pitch")


# ----------------------------------------------------------------------
# Rows of a band
# ----------------------------------------------------------------------

def band_rows(band, tech, spacing):
    """Heights in the band's own frame: VSS rail at 0, VDD rail at the band's height."""
    rule, grid = tech.nm, tech.grid
    region = spacing.region
    nmos = [gate for unit in band.units for gate in unit.nmos[1::2]]
    pmos = [gate for unit in band.units for gate in unit.pmos[1::2]]
    n_half = max(max(gate.w, region) for gate in nmos) // 2
    p_half = max(max(gate.w, region) for gate in pmos) // 2
    implant = max(max(max(gate.w, region) // 2 + rule("pSD.c"), gate.w // 2 + rule("pSD.i")) for gate in pmos)

    nmos_y = up(region // 2 + spacing.substrate_gap + n_half, grid)
    n_top = nmos_y + n_half
    nmos_pad = n_top + spacing.pad_gap
    track = up(n_top + spacing.strip_clear, grid)
    last = track + (max(band.levels, 1) - 1) * spacing.track_pitch
    p_bottom = max(last + spacing.strip_clear, n_top + rule("NW.c") + rule("NW.d"),
                   n_top + rule("pSD.j") + implant - p_half)
    if any(pin.role == "p_gate" for pin in band.pins):
        p_bottom = max(p_bottom, nmos_pad + region + rule("Gat.b") + spacing.pad_gap)
    p_bottom = up(p_bottom, grid)
    pmos_y = p_bottom + p_half
    p_top = pmos_y + p_half
    tap_bottom = max(pmos_y + implant + rule("pSD.d1"), p_top + rule("Gat.c") + rule("Gat.d"), p_top + rule("Act.b"))
    height = up(tap_bottom, grid) + region // 2
    band.rows = dict(nmos=nmos_y, nmos_top=n_top, nmos_pad=nmos_pad, track=track, track_pitch=spacing.track_pitch,
                     pmos_pad=p_bottom - spacing.pad_gap, pmos=pmos_y, p_bottom=p_bottom, implant=implant)
    band.height = height


# ----------------------------------------------------------------------
# Drawing of a band, in its own frame
# ----------------------------------------------------------------------

def draw_band(draw, band, spacing, width):
    tech = draw.tech
    rule = tech.nm
    rows = band.rows
    level_of = {}
    for piece in band.pieces:
        for pin in piece.pins:
            level_of[pin.x, pin.role] = piece.level

    # strips, gate poly and pads
    p_left, p_right = None, None
    for unit in band.units:
        n_items, p_items = [], []
        for index, (low, high) in enumerate(zip(unit.nmos, unit.pmos)):
            if index % 2 == 0:
                n_items.append(low)
                p_items.append(high)
                continue
            reach = rows["nmos_pad"] - rows["nmos"] - low.w // 2
            n_items.append(Gate(low.net, low.w, low.l, 0, reach))
            if low.net == high.net:
                p_items.append(Gate(high.net, high.w, high.l))
            else:
                reach = rows["pmos"] - high.w // 2 - rows["pmos_pad"]
                p_items.append(Gate(high.net, high.w, high.l, reach, 0))
        draw.strip("nmos", rows["nmos"], n_items, unit.xs)
        strip = draw.strip("pmos", rows["pmos"], p_items, unit.xs)
        p_left = strip.box.left if p_left is None else min(p_left, strip.box.left)
        p_right = strip.box.right if p_right is None else max(p_right, strip.box.right)
        for index in range(1, len(unit.xs), 2):
            x, low, high = unit.xs[index], unit.nmos[index], unit.pmos[index]
            draw.poly_pad(x, rows["nmos_pad"])
            if low.net == high.net:
                draw.box("GatPoly.drawing", x - low.l // 2, rows["nmos_pad"], x + low.l // 2, rows["pmos"] - high.w // 2)
            else:
                draw.poly_pad(x, rows["pmos_pad"])

    # one implant over every PMOS strip of the band, so that no notch is left between units
    margin = rule("pSD.c")
    draw.box("pSD.drawing", p_left - margin, rows["pmos"] - rows["implant"], p_right + margin,
             rows["pmos"] + rows["implant"])
    draw.box("NWell.drawing", 0, rows["p_bottom"] - rule("NW.c"), width, band.height)

    # drops
    half = spacing.drop // 2
    for pin in band.pins:
        x = pin.x
        level = level_of.get((x, pin.role))
        y = None if level is None else band.track(level)
        if pin.role == "n_rail":
            draw.box("Metal1.drawing", x - half, 0, x + half, rows["nmos"])
        elif pin.role == "p_rail":
            draw.box("Metal1.drawing", x - half, rows["pmos"], x + half, band.height)
        elif y is None:
            # a pad of a node that leaves no drop stays out of the channel
            inset = rule("Cnt.c") - rule("M1.c1")
            if pin.role == "through":
                draw.box("Metal1.drawing", x - half, rows["nmos"], x + half, rows["pmos"])
            elif pin.role == "n_term":
                top = min(rows["nmos"] + spacing.drop_least // 2, rows["nmos_top"] - inset)
                draw.box("Metal1.drawing", x - half, top - spacing.drop_least, x + half, top)
            else:
                bottom = max(rows["pmos"] - spacing.drop_least // 2, rows["p_bottom"] + inset)
                draw.box("Metal1.drawing", x - half, bottom, x + half, bottom + spacing.drop_least)
        else:
            if pin.role == "n_term":
                bottom, top = rows["nmos"], y + spacing.via_end
            elif pin.role == "p_term":
                bottom, top = y - spacing.via_end, rows["pmos"]
            elif pin.role == "through":
                bottom, top = rows["nmos"], rows["pmos"]
            elif pin.role in ("n_gate", "shared"):
                top = y + spacing.via_end
                bottom = min(rows["nmos_pad"] - spacing.pad_cap, top - spacing.drop_least)
            else:
                bottom = y - spacing.via_end
                top = max(rows["pmos_pad"] + spacing.pad_cap, bottom + spacing.drop_least)
            draw.box("Metal1.drawing", x - half, bottom, x + half, top)
            draw.via1(x, y)

    # tracks
    for piece in band.pieces:
        y = band.track(piece.level)
        draw.box("Metal2.drawing", piece.left, y - spacing.track // 2, piece.right, y + spacing.track // 2)
        if piece.line is not None:
            draw.via2(piece.line, y)


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

@dataclass
class Plan:
    """Where the generator put things, in nm."""

    width: int
    height: int
    srch: int
    vdd: tuple
    vss: tuple
    pins: dict
    lines: dict
    bands: list
    fingers: dict


def cell_lines(tech, sizes):
    """x centre and width of the tcam_cell's own Metal2 line of every output net."""
    probe = new_layout(tech)
    cell, _, width, _ = tcam_cell.build(probe, tech, sizes)
    drawn = probe.layer(*tech.layer("Metal2.drawing"))
    texts = probe.layer(*tech.layer("Metal2.text"))
    found = {}
    for shape in cell.shapes(texts).each():
        if shape.text.string not in OUTPUTS:
            continue
        point = db.Point(shape.text.x, shape.text.y)
        for line in cell.shapes(drawn).each_overlapping(db.Box(point, point).enlarged(1, 1)):
            found[shape.text.string] = (line.box.center().x, line.box.width())
    missing = [net for net in OUTPUTS if net not in found]
    if missing:
        raise TechError(f"{CELL}: the tcam_cell has no labelled Metal2 line of {', '.join(missing)}")
    return width, found


def build(layout, tech, sizes, name=CELL):
    rule, grid = tech.nm, tech.grid
    spacing = Spacing.of(tech)
    circuit = schematic(sizes)
    devices = {device.name: device for device in circuit.devices}
    width, outputs = cell_lines(tech, sizes)
    output_x = {net: x for net, (x, _) in outputs.items()}

    # ------------------------------------------------------------------
    # Bands and their pins
    # ------------------------------------------------------------------
    if len(BANDS) % 2:
        raise TechError(f"{CELL}: an even number of bands puts VSS on the top rail")
    bands, drawn_devices, fingers = [], [], {}
    for index, spec in enumerate(BANDS):
        units = []
        for n_first, n_names, p_first, p_names in spec["units"]:
            n_items, n_used = chain("nmos", n_first, n_names, devices, tech)
            p_items, p_used = chain("pmos", p_first, p_names, devices, tech)
            units.append(Unit(n_items, p_items))
            drawn_devices += [*n_used, *p_used]
            fingers.update(n_used)
            fingers.update(p_used)
        band = Band(index, units, spec.get("split", ()), spec.get("below", ()), flipped=index % 2 == 1)
        left, right = place_units(band, spacing, width)
        if left < rule("NW.c") or right > width - rule("NW.c"):
            raise TechError(f"{CELL}: band {index} is {right - left} nm wide and leaves its n-well inside the pitch")
        band_pins(band)
        bands.append(band)
    missing = sorted(set(devices) - set(drawn_devices))
    doubled = sorted({name for name in drawn_devices if drawn_devices.count(name) > 1})
    if missing or doubled:
        raise TechError(f"{CELL}: devices not drawn: {', '.join(missing) or 'none'}; "
                        f"drawn twice: {', '.join(doubled) or 'none'}")

    # ------------------------------------------------------------------
    # Metal3 columns
    # ------------------------------------------------------------------
    top = len(bands) - 1
    outlets = {net: output_x[net] for net in OUTPUTS if net in bands[top].nets()}
    seen = {}
    for band in bands:
        for net in band.nets():
            seen.setdefault(net, []).append(band.index)
    external = {net for net, found in seen.items() if len(found) > 1 or net in circuit.ports} - set(outlets)
    for port in circuit.ports:
        if port not in seen and port not in RAILS.values():
            raise TechError(f"{CELL}: port {port} reaches no device")

    slots = line_slots(output_x, spacing, width)
    lines, own = [], {}
    for net in sorted(external):
        if net in SHARED.values():
            continue
        pins = [pin.x for band in bands for pin in band.pins if pin.net == net]
        low = 0 if net in INPUTS or net == CLOCK else 2 * min(seen[net]) + 1
        high = 2 * max(seen[net]) + 1
        choices = slots
        if net in SHARED:
            partner = SHARED[net]
            high = 2 * top + 1
            choices = [output_x[partner]]
        line = Line(net, low, high, sum(pins) // len(pins), choices)
        lines.append(line)
        own[net] = line
    clear = [x for x in slots if all(abs(x - line) >= spacing.line_pitch for line in output_x.values())]
    straps = []
    for net, first in (("VSS", 0), ("VDD", 1)):
        for rail in range(first, len(bands) - 1, 2):
            choices = clear if rail + 2 == len(bands) else slots
            straps.append(Line(net, 2 * rail, 2 * rail + 4, width // 2, choices, rails=(rail, rail + 2)))
    assign_lines(lines + straps, spacing)
    line_x = {net: line.x for net, line in own.items()}
    for net, partner in SHARED.items():
        line_x[partner] = line_x[net]

    # ------------------------------------------------------------------
    # Tracks and rows of every band
    # ------------------------------------------------------------------
    for band in bands:
        band_pieces(band, external, outlets if band.index == top else {})
        for piece in band.pieces:
            piece.line = line_x.get(piece.net)
        assign_levels(band, spacing)
        band_rows(band, tech, spacing)

    # ------------------------------------------------------------------
    # Vertical stack
    # ------------------------------------------------------------------
    half = spacing.region // 2
    srch_h = 2 * rule("Mn.a")
    srch_bottom = up(rule("Mn.b") // 2, grid)
    srch_top = srch_bottom + srch_h
    entry = srch_top + rule("Mn.b") + spacing.line_end
    stub_top = entry + spacing.line_end
    first_track = bands[0].rows["track"]
    base = max(half, up(stub_top + rule("Mn.b") + spacing.track // 2 - first_track, grid))
    rails = [base]
    for band in bands:
        rails.append(rails[-1] + band.height)
    height = rails[-1] + half + rule("pSD.b") + 2 * rule("pSD.c1")

    def to_global(band, y):
        return rails[band.index + 1] - y if band.flipped else rails[band.index] + y

    cell = layout.create_cell(name)
    draw = Drawer(layout, cell, tech)
    for band in bands:
        child = layout.create_cell(f"{name}_band{band.index}")
        draw_band(Drawer(layout, child, tech), band, spacing, width)
        if band.flipped:
            trans = db.Trans(db.Trans.M0, db.Vector(0, rails[band.index + 1]))
        else:
            trans = db.Trans(db.Vector(0, rails[band.index]))
        cell.insert(db.CellInstArray(child.cell_index(), trans))

    # ------------------------------------------------------------------
    # Rails and ties
    # ------------------------------------------------------------------
    well = rule("NW.e")
    for index, y in enumerate(rails):
        if index % 2 == 0:
            draw.tap("ptap", 0, y - half, width, y + half)
        else:
            draw.tap("ntap", well, y - half, width - well, y + half)
        draw.box("Metal1.drawing", 0, y - half, width, y + half)

    # ------------------------------------------------------------------
    # Metal3 columns, straps and the search enable line
    # ------------------------------------------------------------------
    pad = spacing.track_least
    ends = {net: [] for net in own}
    for net, partner in SHARED.items():
        ends[partner] = []
    for band in bands:
        for piece in band.pieces:
            if piece.line is not None:
                ends[piece.net].append(to_global(band, band.track(piece.level)))

    clock = draw.box("Metal3.drawing", 0, srch_bottom, width, srch_top)
    pins = {CLOCK: (width // 2, (srch_bottom + srch_top) // 2)}
    labels = [("Metal3", CLOCK, *pins[CLOCK], clock)]
    for net in INPUTS:
        x = line_x[net]
        stub = draw.box("Metal2.drawing", x - spacing.track // 2, 0, x + spacing.track // 2, stub_top)
        draw.via2(x, entry)
        ends[net].append(entry)
        pins[net] = (x, spacing.track // 2)
        labels.append(("Metal2", net, x, spacing.track // 2, stub))
    ends[CLOCK].append(srch_bottom + spacing.line_end)

    for strap in straps:
        ys = []
        for rail in strap.rails:
            y = rails[rail]
            draw.via1(strap.x, y)
            if rail == 0:
                draw.box("Metal2.drawing", strap.x - spacing.track // 2, 0, strap.x + spacing.track // 2, stub_top)
                draw.via2(strap.x, entry)
                ys.append(entry)
                continue
            draw.centred("Metal2.drawing", strap.x, y, spacing.track, pad)
            draw.via2(strap.x, y)
            ys.append(y)
        draw.box("Metal3.drawing", strap.x - spacing.track // 2, min(ys) - spacing.line_end,
                 strap.x + spacing.track // 2, max(ys) + spacing.line_end)

    # search lines drop from Metal3 to Metal2 beyond the top band's tracks
    last = bands[top]
    exit_y = to_global(last, last.rows["track"] - spacing.track // 2 - rule("Mn.b") - spacing.line_end)
    for net in SHARED.values():
        x = line_x[net]
        draw.via2(x, exit_y)
        ends[net].append(exit_y)
        line = draw.box("Metal2.drawing", x - outputs[net][1] // 2, exit_y - spacing.line_end, x + outputs[net][1] // 2,
                        height)
        labels.append(("Metal2", net, x, height - spacing.track // 2, line))
    for piece in last.pieces:
        if piece.outlet is not None:
            x = piece.outlet
            y = to_global(last, last.track(piece.level))
            line = draw.box("Metal2.drawing", x - outputs[piece.net][1] // 2, y - spacing.track // 2,
                            x + outputs[piece.net][1] // 2, height)
            labels.append(("Metal2", piece.net, x, height - spacing.track // 2, line))

    for net, ys in ends.items():
        if len(ys) < 2:
            raise TechError(f"{CELL}: the Metal3 column of {net} reaches only one place")
        x = line_x[net]
        bottom = srch_bottom if net == CLOCK else min(ys) - spacing.line_end
        draw.box("Metal3.drawing", x - spacing.track // 2, bottom, x + spacing.track // 2, max(ys) + spacing.line_end)

    # ------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------
    vss, vdd = tuple(rails[0::2]), tuple(rails[1::2])
    labels.append(("Metal1", "VSS", width // 2, vss[0], db.Box(0, vss[0] - half, width, vss[0] + half)))
    labels.append(("Metal1", "VDD", width // 2, vdd[0], db.Box(0, vdd[0] - half, width, vdd[0] + half)))
    for metal, text, x, y, box in labels:
        draw.label(metal, text, x, y, box)
        pins[text] = (x, y)

    cell.flatten(True)
    return cell, Plan(width, height, pins[CLOCK][1], vdd, vss, pins,
                      {net: output_x[net] for net in OUTPUTS}, [band.height for band in bands], fingers)


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

def write(sizes, folder, kit="ihp-sg13g2"):
    def draw(layout, tech):
        cell, _ = build(layout, tech, sizes)
        check_ports(layout, cell, tech, schematic(sizes).ports)
    return command.write_cell(draw, folder, kit, CELL)


def main(argv=None):
    return command.main("abbmatch.layout.tcam_column", write, argv, out="build/h_column/gds")


if __name__ == "__main__":
    sys.exit(main())
