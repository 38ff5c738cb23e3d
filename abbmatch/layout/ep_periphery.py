# ----------------------------------------------------------------------
# ep_periphery.py  Layout generator of the early-predict word periphery
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlist
from . import command
from .primitives import METAL2_ENDCAP, Drawer, Gate, Terminal
from .tech import DEVICES, TechError

CELL = "ep_periphery"
TEMPLATE = "ep_periphery.sp.j2"

# Supply that each row reaches through its own rail
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# Devices drawn in an n-well of their own, tied only by their tap ring
OWN_WELL = ("sa1",)

# Nets on the top track with an empty track below them. ML swings the whole supply in a match, and
# on the track next to trip it coupled 10.6 fF into the node that cuts the precharge.
SHIELDED = ("ML",)

# Nets kept off neighbouring tracks where they run side by side. WIN rises as the comparator enable
# cen must fall, and coupled 3.9 fF into it on the next track.
APART = (("WIN", "cen"),)

# Template and own-well devices of every cell this generator draws
CELLS = {
    CELL:       (TEMPLATE, OWN_WELL),
    "ep_dummy": ("ep_dummy.sp.j2", ()),
}

# Metal layers searched for port labels
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def kind(self):
        return DEVICES[self.model]


@dataclass
class Schematic:
    ports: tuple
    devices: list


def parse(text, cell=CELL):
    """Ports and MOS devices of one subcircuit of a rendered deck."""
    try:
        ports, found = netlist.instances(text, cell)
    except netlist.NetlistError as problem:
        raise TechError(str(problem)) from problem
    devices = []
    for instance in found:
        if instance.model not in DEVICES or len(instance.nets) != 4:
            raise TechError(f"{cell}: device {instance.name} is no 1.2 V MOS device")
        for key in ("ng", "m"):
            if instance.parameters.get(key, "1") != "1":
                raise TechError(f"{cell}: device {instance.name} has {key}={instance.parameters[key]}, and only "
                                f"single devices are drawn")
        devices.append(Device(instance.name, instance.model, *instance.nets, instance.w, instance.l))
    return Schematic(ports, devices)


def schematic(sizes, name=CELL, template=TEMPLATE):
    return parse(netlist.render(template, sizes), name)


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclass
class Placed:
    device: Device
    left: str
    right: str
    w: int = 0
    l: int = 0
    columns: tuple = ()


@dataclass
class Chain:
    """Devices that share diffusion in one strip, left to right."""

    kind: str
    devices: list = field(default_factory=list)


@dataclass
class Island:
    device: str
    well: db.Box
    ring: db.Box


@dataclass
class Plan:
    """Where the generator put things, in nm."""

    chains: list
    islands: list
    tracks: dict
    width: int
    height: int
    rows: dict


def chain_devices(devices, own_well=OWN_WELL):
    """Consecutive devices of one kind share a strip where one's right net is the next one's drain or source."""
    chains = []
    for index, device in enumerate(devices):
        last = chains[-1] if chains else None
        joins = (last is not None and last.kind == device.kind and device.name not in own_well
                 and last.devices[-1].device.name not in own_well
                 and last.devices[-1].right in (device.drain, device.source))
        if joins:
            left = last.devices[-1].right
            right = device.source if left == device.drain else device.drain
            last.devices.append(Placed(device, left, right))
            continue
        left, right = device.drain, device.source
        following = devices[index + 1] if index + 1 < len(devices) else None
        if (following is not None and following.kind == device.kind and device.name not in own_well
                and following.name not in own_well and right not in (following.drain, following.source)
                and left in (following.drain, following.source)):
            left, right = right, left
        chains.append(Chain(device.kind, [Placed(device, left, right)]))
    return chains


def drawn_size(device, tech):
    """W and L in nm, checked against the kit's range and the grid."""
    values = []
    for key, value in (("w", device.w), ("l", device.l)):
        low, high = tech.devices[device.model][key]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TechError(f"device {device.name}: {key.upper()} = {value} um is outside the {tech.kit} range "
                            f"{low} to {high} um of {device.model}")
        drawn = round(value / tech.dbu)
        if drawn % (2 * tech.grid):
            raise TechError(f"device {device.name}: {key.upper()} = {value} um is no multiple of {2 * tech.grid} nm, "
                            "so its gate cannot be centred on the grid")
        values.append(drawn)
    return values


def check_terminals(device):
    rail = RAILS[device.kind]
    if device.bulk != rail:
        raise TechError(f"device {device.name}: bulk {device.bulk} is not {rail}, the only bulk its row can draw")
    other = RAILS["pmos" if device.kind == "nmos" else "nmos"]
    for role, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source)):
        if net == other or (role == "gate" and net == rail):
            raise TechError(f"device {device.name}: the {role} on {net} cannot reach that rail from its row")


@dataclass
class Spacing:
    """Pitches and clearances of the cell, from the kit's rule table, in nm."""

    cont: int
    region: int
    drop: int
    pitch: int
    track_pitch: int
    via_end: int
    track_end: int
    track_least: int
    pad_gap: int
    pad_area: int
    ring_gap: int
    ring_poly: int

    @classmethod
    def of(cls, tech):
        rule, grid = tech.nm, tech.grid
        cont = rule("Cnt.a")
        region = cont + 2 * rule("Cnt.c")
        drop = rule("V1.a") + 2 * rule("V1.c")
        return cls(
            cont=cont,
            region=region,
            drop=drop,
            pitch=up(max(drop + rule("M1.b"), rule("V1.a") + rule("V1.b")), 2 * grid),
            track_pitch=up(rule("Mn.a") + rule("Mn.b"), 2 * grid),
            via_end=rule("V1.a") // 2 + rule("V1.c1"),
            track_end=rule("V1.a") // 2 + max(rule("Mn.c"), round(METAL2_ENDCAP / tech.dbu)),
            track_least=up(math.ceil(tech.rule("Mn.d") / tech.dbu ** 2 / rule("Mn.a")), 2 * grid),
            pad_gap=up(max(rule("Cnt.e") + cont // 2, rule("Gat.d") + region // 2), grid),
            pad_area=up(math.ceil(tech.rule("M1.d") / tech.dbu ** 2 / drop), 2 * grid),
            ring_gap=up(max(rule("Act.b"), rule("pSD.c") + rule("pSD.d1")) + 2 * rule("Cnt.c"), grid),
            ring_poly=up(rule("Gat.d") + rule("pSD.d1") + rule("Cnt.c"), grid),
        )


def place(chains, draw, spacing, own_well=OWN_WELL):
    """Columns of every strip; returns the last column, the shared n-well segments and the own-well spans."""
    tech = draw.tech
    rule = tech.nm
    region = spacing.region
    column = 0
    previous = None
    floor = 0
    well_right = None
    segments = [[]]
    islands = []
    for chain in chains:
        own = chain.devices[0].device.name in own_well
        if previous is not None:
            column += 2 if previous == chain.kind else 1
        if chain.kind == "pmos":
            least = floor + rule("NW.c")

            # An own well keeps the space of wells on different nets from its neighbours, so it
            # stays legal when its ring is removed.
            if own:
                least = rule("NW.e") + region + spacing.ring_gap
                if well_right is not None:
                    least += well_right + rule("NW.b1")
            while x_of(column, spacing) - region // 2 < least:
                column += 1
        start = column
        for placed in chain.devices:
            space = draw.gate_contact_space(placed.w, max(region, placed.w))
            span = max(1, -(-(placed.l // 2 + space + spacing.cont // 2) // spacing.pitch))
            placed.columns = (column, column + span, column + 2 * span)
            column += 2 * span
        previous = chain.kind
        if chain.kind != "pmos":
            continue

        left = x_of(start, spacing) - region // 2
        right = x_of(column, spacing) + region // 2
        if own:
            if segments[-1]:
                segments.append([])
            span = (left - spacing.ring_gap - region, right + spacing.ring_gap + region)
            islands.append((chain, span))
            well_right = span[1] + rule("NW.e")
            floor = well_right + rule("NW.b1")
        else:
            segments[-1].append(chain)
            well_right = right + rule("NW.c")
            floor = 0
    return column, [segment for segment in segments if segment], islands


def x_of(column, spacing):
    return (column + 3) * spacing.pitch


def pack(spans, space, shielded=(), apart=()):
    """Track of each net, lowest first, so that nets on one track keep the space between them and the
    pairs of apart never run side by side on neighbouring tracks; each shielded net takes a track of
    its own above the others, with an empty track below it."""
    track_of = {}
    ends = []
    kept = {net: set() for net in spans}
    for first, second in apart:
        if first in kept and second in kept:
            kept[first].add(second)
            kept[second].add(first)

    def beside(net, index):
        left, right = spans[net]
        for other in kept[net]:
            if other in track_of and abs(track_of[other] - index) == 1:
                other_left, other_right = spans[other]
                if other_left < right and left < other_right:
                    return True
        return False

    for net in sorted(spans, key=lambda key: (spans[key][0], key)):
        if net in shielded:
            continue
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end + space <= left and not beside(net, index):
                ends[index] = right
                track_of[net] = index
                break
        else:
            index = len(ends)
            while beside(net, index):
                ends.append(-1)
                index += 1
            track_of[net] = index
            ends.append(right)
    count = len(ends)
    for net in sorted(net for net in spans if net in shielded):
        track_of[net] = count + 1
        count += 2
    return track_of, count


def build(layout, tech, sizes, name=CELL, template=TEMPLATE, own_well=OWN_WELL):
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell, tech)
    rule = tech.nm
    grid = tech.grid
    spacing = Spacing.of(tech)
    region = spacing.region
    circuit = schematic(sizes, name, template)
    for device in circuit.devices:
        check_terminals(device)

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------
    chains = chain_devices(circuit.devices, own_well)
    for chain in chains:
        for placed in chain.devices:
            placed.w, placed.l = drawn_size(placed.device, tech)
    last_column, segments, islands = place(chains, draw, spacing, own_well)
    heights = {kind: max((max(placed.w, region) // 2 for chain in chains if chain.kind == kind
                          for placed in chain.devices), default=region // 2) for kind in RAILS}

    # ------------------------------------------------------------------
    # Nets, pins and tracks
    # ------------------------------------------------------------------
    pins = {}
    rail_pins = {kind: set() for kind in RAILS}
    for chain in chains:
        for placed in chain.devices:
            terminals = ((placed.left, False), (placed.device.gate, True), (placed.right, False))
            for column, (net, is_gate) in zip(placed.columns, terminals):
                x = x_of(column, spacing)
                if net == RAILS[chain.kind]:
                    rail_pins[chain.kind].add(x)
                else:
                    pins.setdefault(net, {})[x] = (chain.kind, is_gate)
    unused = [port for port in circuit.ports if port not in pins and port not in RAILS.values()]
    if unused:
        raise TechError(f"ports {', '.join(unused)} reach no device")

    # A node inside a strip that no other column shares needs no track.
    routed = {net for net, found in pins.items() if len(found) > 1 or net in circuit.ports}
    spans = {}
    for net in sorted(routed):
        left, right = min(pins[net]) - spacing.track_end, max(pins[net]) + spacing.track_end
        if right - left < spacing.track_least:
            middle = (left + right) // 2
            middle -= middle % grid
            left, right = middle - spacing.track_least // 2, middle + spacing.track_least // 2
        spans[net] = (left, right)
    track_of, track_count = pack(spans, rule("Mn.b"), SHIELDED, APART)

    # ------------------------------------------------------------------
    # Rows, bottom to top
    # ------------------------------------------------------------------
    tie_h = region
    ptap_y = tie_h // 2
    substrate_gap = max(rule("pSD.c1") + rule("pSD.j"), rule("Act.b"), rule("Gat.c") + rule("Gat.d"))
    nmos_y = up(tie_h + substrate_gap + heights["nmos"], grid)
    nmos_pad = nmos_y + heights["nmos"] + spacing.pad_gap
    first_track = nmos_pad + spacing.track_pitch
    track_y = {net: first_track + index * spacing.track_pitch for net, index in track_of.items()}
    last_track = first_track + max(track_count - 1, 0) * spacing.track_pitch

    # The own well's ring and its side Metal1 stay above the highest drop end on a track.
    ring_clear = spacing.via_end + rule("M1.b") + spacing.ring_poly + region // 2
    pmos_pad = up(last_track + max(spacing.track_pitch, ring_clear), grid)
    pmos_y = pmos_pad + spacing.pad_gap + heights["pmos"]
    implant = {}
    for chain in chains:
        if chain.kind == "pmos":
            widest = max(placed.w for placed in chain.devices)
            tall = max(max(placed.w, region) for placed in chain.devices) // 2
            implant[id(chain)] = max(tall + rule("pSD.c"), widest // 2 + rule("pSD.i"))
    ntap_bottom = pmos_y + max(max(implant.values(), default=0) + rule("pSD.d1"),
                               heights["pmos"] + rule("Gat.c") + rule("Gat.d"), heights["pmos"] + rule("Act.b"))
    ntap_y = up(ntap_bottom, grid) + tie_h // 2
    top = ntap_y + tie_h // 2
    rows = {"ptap": ptap_y, "nmos": nmos_y, "nmos_pad": nmos_pad, "pmos_pad": pmos_pad, "pmos": pmos_y,
            "ntap": ntap_y}
    row_y = {"nmos": nmos_y, "pmos": pmos_y}
    pad_y = {"nmos": nmos_pad, "pmos": pmos_pad}

    # ------------------------------------------------------------------
    # Strips and gate pads
    # ------------------------------------------------------------------
    for chain in chains:
        y = row_y[chain.kind]
        items, xs = [Terminal(chain.devices[0].left)], [x_of(chain.devices[0].columns[0], spacing)]
        for placed in chain.devices:
            reach = abs(pad_y[chain.kind] - y) - placed.w // 2
            below, above = (0, reach) if chain.kind == "nmos" else (reach, 0)
            items += [Gate(placed.device.gate, placed.w, placed.l, below, above), Terminal(placed.right)]
            xs += [x_of(placed.columns[1], spacing), x_of(placed.columns[2], spacing)]
        draw.strip(chain.kind, y, items, xs)
        for placed in chain.devices:
            draw.poly_pad(x_of(placed.columns[1], spacing), pad_y[chain.kind])

    # ------------------------------------------------------------------
    # Drops, tracks and rails
    # ------------------------------------------------------------------
    drop = spacing.drop
    cap = spacing.cont // 2 + rule("M1.c1")
    for net, found in pins.items():
        for x, (kind, is_gate) in found.items():
            if net not in routed:
                draw.centred("Metal1.drawing", x, row_y[kind], drop, spacing.pad_area)
                continue
            target = track_y[net]
            if kind == "nmos":
                start = pad_y[kind] - cap if is_gate else row_y[kind]
                draw.box("Metal1.drawing", x - drop // 2, start, x + drop // 2, target + spacing.via_end)
            else:
                start = pad_y[kind] + cap if is_gate else row_y[kind]
                draw.box("Metal1.drawing", x - drop // 2, target - spacing.via_end, x + drop // 2, start)
            draw.via1(x, target)
    for x in sorted(rail_pins["nmos"]):
        draw.box("Metal1.drawing", x - drop // 2, ptap_y, x + drop // 2, nmos_y)
    for x in sorted(rail_pins["pmos"]):
        draw.box("Metal1.drawing", x - drop // 2, pmos_y, x + drop // 2, ntap_y)

    tracks = {}
    for net, y in track_y.items():
        left, right = spans[net]
        tracks[net] = draw.box("Metal2.drawing", left, y - rule("Mn.a") // 2, right, y + rule("Mn.a") // 2)

    # ------------------------------------------------------------------
    # Shared n-wells, implant and ties
    # ------------------------------------------------------------------
    pad_bottom = pmos_pad - region // 2
    well_top = top + rule("NW.e")
    for segment in segments:
        left = x_of(segment[0].devices[0].columns[0], spacing) - region // 2
        right = x_of(segment[-1].devices[-1].columns[2], spacing) + region // 2
        draw.box("NWell.drawing", left - rule("NW.c"), pad_bottom - spacing.ring_poly, right + rule("NW.c"), well_top)
        reach = max(implant[id(chain)] for chain in segment)
        draw.box("pSD.drawing", left - rule("pSD.c"), min(pmos_y - reach, pad_bottom - rule("Cnt.c")),
                 right + rule("pSD.c"), pmos_y + reach)
        inset = rule("NW.c") - rule("NW.e")
        draw.tap("ntap", left - inset, ntap_y - tie_h // 2, right + inset, top)

    # ------------------------------------------------------------------
    # Own wells
    # ------------------------------------------------------------------
    own_wells = []
    for chain, (left, right) in islands:
        ring = db.Box(left, pad_bottom - spacing.ring_poly - region, right, top)
        well = ring.enlarged(rule("NW.e"), rule("NW.e"))
        draw.box("NWell.drawing", well.left, well.bottom, well.right, well.top)
        inner_left, inner_right = ring.left + region + spacing.ring_gap, ring.right - region - spacing.ring_gap
        draw.box("pSD.drawing", inner_left - rule("pSD.c"), pad_bottom - rule("Cnt.c"),
                 inner_right + rule("pSD.c"), pmos_y + implant[id(chain)])
        tap_ring(draw, ring)
        own_wells.append(Island(chain.devices[0].device.name, well, ring))

    # ------------------------------------------------------------------
    # Rails, substrate tie and port labels
    # ------------------------------------------------------------------
    width = max([x_of(last_column + 3, spacing)] + [right for _, right in spans.values()]
                + [island.well.right + spacing.pitch for island in own_wells])
    width = up(width, 2 * grid)
    draw.tap("ptap", 0, 0, width, tie_h)
    vss = draw.box("Metal1.drawing", 0, 0, width, tie_h)
    vdd = draw.box("Metal1.drawing", 0, ntap_y - tie_h // 2, width, top)
    draw.label("Metal1", "VSS", width // 2, ptap_y, vss)
    draw.label("Metal1", "VDD", width // 2, ntap_y, vdd)
    for port in circuit.ports:
        if port in tracks:
            box = tracks[port]
            x = (box.left + box.right) // 2
            draw.label("Metal2", port, x - x % grid, track_y[port], box)

    return cell, Plan(chains, own_wells, track_y, width, well_top, rows)


def tap_ring(draw, ring):
    """N-type tap ring on the inside of an own well's edge, contacted on its top and sides.

    The top side lies under the VDD rail, which ties it. The bottom side stays without contacts or
    Metal1, so the device's drops cross it on Metal1.
    """
    tech = draw.tech
    region = tech.nm("Cnt.a") + 2 * tech.nm("Cnt.c")
    inner = ring.enlarged(-region, -region)
    activ = db.Region(ring) - db.Region(inner)
    for polygon in activ.each():
        draw.cell.shapes(draw.index("Activ.drawing")).insert(polygon)
    draw.box("NWell.drawing", ring.left - tech.nm("NW.e"), ring.bottom - tech.nm("NW.e"),
             ring.right + tech.nm("NW.e"), ring.top + tech.nm("NW.e"))

    # contacts, the side columns a contact space short of the top row
    draw.contact_row(ring.top - region // 2, ring.left + region, ring.right - region)
    for x in (ring.left + region // 2, ring.right - region // 2):
        draw.contact_column(x, inner.bottom + tech.nm("Cnt.c"), inner.top - tech.nm("Cnt.b"))
    draw.box("Metal1.drawing", ring.left, inner.top, ring.right, ring.top)
    draw.box("Metal1.drawing", ring.left, inner.bottom, inner.left, inner.top)
    draw.box("Metal1.drawing", inner.right, inner.bottom, ring.right, inner.top)


def up(value, step):
    return value + (-value % step)


# ----------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------

def labelled_ports(layout, cell, tech):
    """Text of every label in the top cell, and whether one of its places lies on its own metal."""
    found = {}
    for metal in METALS:
        text_layer = layout.layer(*tech.layer(f"{metal}.text"))
        drawn = db.Region(cell.shapes(layout.layer(*tech.layer(f"{metal}.drawing"))))
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            on_metal = not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
            found[shape.text.string] = found.get(shape.text.string, False) or on_metal
    return found


def check_ports(layout, cell, tech, ports):
    """Fails unless the labels on metal in the top cell are exactly the schematic's ports."""
    labelled = labelled_ports(layout, cell, tech)
    problems = []
    for what, names in (("ports without a label", set(ports) - set(labelled)),
                        ("labels off metal", {text for text, on_metal in labelled.items() if not on_metal}),
                        ("labels of no port", set(labelled) - set(ports))):
        if names:
            problems.append(f"{what}: {', '.join(sorted(names))}")
    if problems:
        raise TechError(f"{cell.name}: " + "; ".join(problems))


# ----------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------

def write(sizes, folder, kit="ihp-sg13g2", name=CELL):
    if name not in CELLS:
        raise TechError(f"this generator draws {', '.join(CELLS)}, not {name}")
    template, own_well = CELLS[name]

    def draw(layout, tech):
        cell, _ = build(layout, tech, sizes, name, template, own_well)
        check_ports(layout, cell, tech, schematic(sizes, name, template).ports)
    return command.write_cell(draw, folder, kit, name)


def main(argv=None):
    return command.main("abbmatch.layout.ep_periphery", write, argv, out="build/h_periphery/gds", cells=tuple(CELLS))


if __name__ == "__main__":
    sys.exit(main())
