# ----------------------------------------------------------------------
# search_bias.py  Layout generator of the shared bias block
# ----------------------------------------------------------------------

import sys
from dataclasses import dataclass, field

import jinja2
import klayout.db as db

from .. import netlist
from . import command
from .primitives import METAL2_ENDCAP, Drawer, Gate, Terminal
from .resistor import MODEL as RESISTOR, body_size, end_length, margin, rhigh
from .tech import DEVICES, TechError

TEMPLATE = "search_bias.sp.j2"
SUBCKT   = "search_bias"

# Rail of each transistor row, which also ties the row's body
RAILS = {"nmos": "VSS", "pmos": "VDD"}
GROUND = RAILS["nmos"]

@dataclass
class Column:
    """A vertical Metal1 line and the tracks on which it lands, in nm."""

    net: str
    x: int
    low: int
    high: int
    vias: list = field(default_factory=list)


def up(value, step):
    return value + (-value % step)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(sizes):
    """Ports and devices of the bias template, rendered from the sizes record."""
    try:
        ports, devices = netlist.instances(netlist.render(TEMPLATE, sizes), SUBCKT)
    except jinja2.UndefinedError as problem:
        raise TechError(f"the sizes record cannot render {TEMPLATE}: {problem}") from problem
    except netlist.NetlistError as problem:
        raise TechError(str(problem)) from problem
    for device in devices:
        if device.parameters.get("ng", "1") != "1" or device.parameters.get("m", "1") != "1":
            raise TechError(f"{device.name} has an ng or m other than 1, which this generator does not draw")
    return ports, devices


def check(tech, devices):
    """Refuse a device that the kit or this generator cannot draw."""
    for device in devices:
        if device.model == RESISTOR:
            if len(device.nets) != 3 or device.nets[2] != GROUND or GROUND not in device.nets[:2]:
                raise TechError(f"{device.name} must be an rhigh with its body and one end on {GROUND}")
            if device.nets[0] == device.nets[1]:
                raise TechError(f"{device.name} has both ends on {GROUND}")
            body_size(tech, device.w, device.l)
            continue
        if device.model not in DEVICES:
            raise TechError(f"{device.name} is a {device.model}, which this generator does not draw")
        kind = DEVICES[device.model]
        if len(device.nets) != 4 or device.nets[3] != RAILS[kind]:
            raise TechError(f"{device.name} must have its body on {RAILS[kind]}")
        for key in ("w", "l"):
            value = getattr(device, key)
            low, high = tech.size_range(key, (device.model,))
            if not low <= value <= high:
                raise TechError(f"{device.name} {key} = {value:g} um is outside the {tech.kit} range of "
                                f"{low:g} to {high:g} um")
            if round(value / tech.dbu) % (2 * tech.grid):
                raise TechError(f"{device.name} {key} = {value:g} um is not a whole number of {2 * tech.grid} nm")


def upper_net(device):
    return device.nets[1] if device.nets[0] == GROUND else device.nets[0]


def grouped(row):
    """Devices of one gate net and size side by side, in the template's order."""
    keys = {}
    for device in row:
        keys.setdefault((device.nets[1], device.w, device.l), len(keys))
    return sorted(row, key=lambda device: keys[device.nets[1], device.w, device.l])


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def build(layout, tech, sizes, name=SUBCKT):
    ports, devices = schematic(sizes)
    check(tech, devices)
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell, tech)
    rule = tech.nm
    grid = tech.grid

    cont       = rule("Cnt.a")
    region     = cont + 2 * rule("Cnt.c")
    via        = rule("V1.a")
    riser      = up(via + 2 * rule("V1.c"), 2 * grid)
    via_cap    = via // 2 + rule("V1.c1")
    track      = up(max(rule("Mn.a"), via + 2 * max(rule("Mn.c"), round(METAL2_ENDCAP / tech.dbu))), 2 * grid)
    pitch      = track + rule("Mn.b")
    link_pitch = up(max(riser + rule("M1.b"), via + rule("V1.b")), 2 * grid)
    pad        = cont + 2 * rule("Cnt.d")
    pad_offset = up(max(rule("Cnt.e") + cont // 2, rule("Gat.d") + pad // 2), grid)
    pad_cap    = cont // 2 + rule("M1.c1")
    strip_gap  = up(2 * rule("pSD.c") + rule("pSD.b"), 2 * grid)
    rail       = region
    edge       = up(max(rule("M1.e"), riser), 2 * grid)
    m2_length  = up(-(-round(tech.rule("Mn.d") / tech.dbu ** 2) // track), grid)

    rows = {kind: grouped([device for device in devices if DEVICES.get(device.model) == kind]) for kind in RAILS}
    resistors = sorted((device for device in devices if device.model == RESISTOR), key=lambda device: -device.l)

    # ------------------------------------------------------------------
    # Nets of each channel
    # ------------------------------------------------------------------
    # Every gate, and every terminal off its row's rail, lands on a Metal2
    # track in the channel beside its row. The channel of the N row lies
    # below that of the P row, so columns from the two rows never meet.
    channels = {kind: [] for kind in RAILS}
    for kind, row in rows.items():
        for device in row:
            drain, gate, source, _ = device.nets
            for net in [gate] + [net for net in (drain, source) if net != RAILS[kind]]:
                if net not in channels[kind]:
                    channels[kind].append(net)
    for device in resistors:
        if upper_net(device) not in channels["nmos"] + channels["pmos"]:
            channels["nmos"].append(upper_net(device))
    for port in ports:
        if port not in RAILS.values() and port not in channels["nmos"] + channels["pmos"]:
            raise TechError(f"port {port} reaches no device")

    # joins between the channels and to the rails, left of the rows
    links = [net for net in channels["nmos"] if net in channels["pmos"] and net not in RAILS.values()]
    links += dict.fromkeys(net for kind in RAILS for net in channels[kind] if net in RAILS.values())
    link_xs = [edge + riser // 2 + index * link_pitch for index in range(len(links))]
    left = (link_xs[-1] + riser // 2 if links else 0) + strip_gap

    # ------------------------------------------------------------------
    # Horizontal placement
    # ------------------------------------------------------------------
    placed = {}
    right = {}
    for kind, row in rows.items():
        x = left + region // 2
        for device in row:
            w, l = round(device.w / tech.dbu), round(device.l / tech.dbu)
            height = max(w, region)
            space = draw.gate_contact_space(w, height)
            # A diode's gate and drain land on one track, so their columns
            # keep the Via1 space as well as the Metal1 space.
            step = up(max(l // 2 + space + cont // 2, link_pitch), grid)
            placed[device.name] = dict(xs=[x, x + step, x + 2 * step], w=w, l=l, height=height)
            x += 2 * step + region + strip_gap
        right[kind] = x - region // 2 - strip_gap
    well_right = up(max(right["pmos"], left) + rule("NW.c"), grid)
    zone = up(max(right["nmos"], well_right) + max(rule("EXTB.c"), rule("NW.d")) + strip_gap, 2 * grid)

    # ------------------------------------------------------------------
    # Vertical placement
    # ------------------------------------------------------------------
    nmos_bottom = up(max(rail + rule("pSD.c1") + rule("pSD.j"), rail + rule("Act.b"),
                         rail + rule("M1.e") - rule("Cnt.c") + rule("M1.c1")), grid)
    pad_top = nmos_bottom
    for device in rows["nmos"]:
        info = placed[device.name]
        info["y"] = nmos_bottom + info["height"] // 2
        info["pad"] = nmos_bottom + info["height"] + pad_offset
        pad_top = max(pad_top, info["pad"] + pad // 2)

    first_track = up(pad_top + rule("Mn.b") + track // 2, grid)
    tracks = {}
    for kind in RAILS:
        for net in channels[kind]:
            tracks[kind, net] = first_track + len(tracks) * pitch
    last_track = first_track + (len(tracks) - 1) * pitch

    tallest = max((placed[device.name]["height"] for device in rows["pmos"]), default=region)
    pmos_top = up(last_track + track // 2 + rule("Mn.b") + pad // 2 + pad_offset + tallest, grid)
    for device in rows["pmos"]:
        info = placed[device.name]
        info["y"] = pmos_top - info["height"] // 2
        info["pad"] = pmos_top - info["height"] - pad_offset
    vdd_bottom = up(max(pmos_top + max(rule("pSD.i"), rule("pSD.c")) + rule("pSD.d1"),
                        pmos_top - rule("Cnt.c") + rule("M1.c1") + rule("M1.e")), grid)
    rail_y = {"nmos": rail // 2, "pmos": vdd_bottom + rail // 2}

    columns = []

    def to_track(net, kind, x, start):
        y = tracks[kind, net]
        column = Column(net, x, min(start, y - via_cap), max(start, y + via_cap), [y])
        columns.append(column)
        return column

    # ------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------
    # N strips stand on a common bottom line, P strips hang from a common
    # top line, and each gate has its pad on the channel side.
    for kind, row in rows.items():
        sign = 1 if kind == "nmos" else -1
        for device in row:
            info = placed[device.name]
            drain, gate, source, _ = device.nets
            y, xs, w, height = info["y"], info["xs"], info["w"], info["height"]
            reach = sign * (info["pad"] - y) - w // 2 + pad // 2
            extension = dict(above=reach) if sign > 0 else dict(below=reach)
            draw.strip(kind, y, [Terminal(drain), Gate(gate, w, info["l"], **extension), Terminal(source)], xs)

            draw.poly_pad(xs[1], info["pad"])
            to_track(gate, kind, xs[1], info["pad"] - sign * pad_cap)
            for x, net in ((xs[0], drain), (xs[2], source)):
                if net == RAILS[kind]:
                    far = y + sign * height // 2
                    columns.append(Column(net, x, min(far, rail_y[kind]), max(far, rail_y[kind])))
                else:
                    to_track(net, kind, x, y - sign * height // 2)

    # ------------------------------------------------------------------
    # Resistors
    # ------------------------------------------------------------------
    # Bodies stand right of the rows with their ground end on the VSS rail.
    # The longest resistor has the leftmost link column and the rightmost
    # body, so the link from its upper end crosses the shorter ones.
    block = up(max(margin(tech), rule("Sal.c")), grid)
    body_gap = max(rule("Sal.b"), rule("EXTB.b"), rule("pSD.b"))
    body_bottom = up(rail + rule("M1.e") + end_length(tech) + block, grid)
    resistor_xs = [zone + riser // 2 + index * link_pitch for index in range(len(resistors))]
    x = (resistor_xs[-1] + riser // 2 if resistors else zone) + rule("M1.b") + block
    body_x = {}
    for device in reversed(resistors):
        body_x[device.name] = x
        x += body_size(tech, device.w, device.l)[0] + 2 * block + body_gap

    outline = db.Box(zone, 0, zone, 0)
    passed = []
    for device, link_x in reversed(list(zip(resistors, resistor_xs))):
        drawn = rhigh(draw, body_x[device.name], body_bottom, *body_size(tech, device.w, device.l))
        outline += drawn.outline
        lower, upper = drawn.ends
        draw.box("Metal1.drawing", lower.left, 0, lower.right, lower.bottom)

        # the link rises clear of every shorter resistor before it turns left
        half = upper.height() // 2
        y = max([upper.center().y] + [up(shape.top + rule("M1.b") + half, grid) for shape in passed])
        stub = draw.box("Metal1.drawing", link_x - riser // 2, y - half, upper.right, y + half)
        draw.box("Metal1.drawing", upper.left, upper.bottom, upper.right, stub.top)
        net = upper_net(device)
        column = to_track(net, "pmos" if ("pmos", net) in tracks else "nmos", link_x, y)
        passed += [upper, stub, db.Box(link_x - riser // 2, column.low, link_x + riser // 2, column.high)]

    # ------------------------------------------------------------------
    # Links, vias and tracks
    # ------------------------------------------------------------------
    for net, x in zip(links, link_xs):
        ys = sorted(y for (_, track_net), y in tracks.items() if track_net == net)
        low, high = ys[0] - via_cap, ys[-1] + via_cap
        if net == RAILS["nmos"]:
            low = 0
        elif net == RAILS["pmos"]:
            high = rail_y["pmos"]
        columns.append(Column(net, x, low, high, ys))

    spans = {}
    for column in columns:
        draw.box("Metal1.drawing", column.x - riser // 2, column.low, column.x + riser // 2, column.high)
        for y in column.vias:
            draw.via1(column.x, y)
            kind = next(kind for kind in RAILS if tracks.get((kind, column.net)) == y)
            spans.setdefault((kind, column.net), []).append(column.x)
    wires = {}
    for key, y in tracks.items():
        if key not in spans:
            raise TechError(f"the {key[0]} channel track of {key[1]} reaches nothing")
        low, high = min(spans[key]) - via_cap, max(spans[key]) + via_cap
        wires[key] = draw.box("Metal2.drawing", low, y - track // 2, max(high, low + m2_length), y + track // 2)

    # ------------------------------------------------------------------
    # Rails, taps and the n-well
    # ------------------------------------------------------------------
    width = up(outline.right + edge, 2 * grid)
    tap_right = up(zone - max(rule("EXTB.c"), rule("NW.d")) - rule("pSD.c1"), grid)
    draw.tap("ptap", rule("pSD.c1"), 0, tap_right, rail)
    vss = draw.box("Metal1.drawing", 0, 0, width, rail)

    well_bottom = min((placed[device.name]["y"] - placed[device.name]["height"] // 2 for device in rows["pmos"]),
                      default=pmos_top)
    draw.box("NWell.drawing", 0, well_bottom - rule("NW.c"), well_right, vdd_bottom + rail + rule("NW.e"))
    draw.tap("ntap", rule("NW.e"), vdd_bottom, well_right - rule("NW.e"), vdd_bottom + rail)
    vdd = draw.box("Metal1.drawing", 0, vdd_bottom, well_right, vdd_bottom + rail)

    # ------------------------------------------------------------------
    # Port labels
    # ------------------------------------------------------------------
    for port in ports:
        if port in RAILS.values():
            wire, metal = (vss if port == RAILS["nmos"] else vdd), "Metal1"
        else:
            wire, metal = wires.get(("pmos", port)) or wires[("nmos", port)], "Metal2"
        draw.label(metal, port, wire.center().x, wire.center().y, wire)
    return cell, ports


def write(sizes, folder, kit="ihp-sg13g2"):
    return command.write_cell(lambda layout, tech: build(layout, tech, sizes), folder, kit, SUBCKT)


def main(argv=None):
    return command.main("abbmatch.layout.search_bias", write, argv)


if __name__ == "__main__":
    sys.exit(main())
