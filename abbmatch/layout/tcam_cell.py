# ----------------------------------------------------------------------
# tcam_cell.py  Layout generator of the 16T NOR TCAM cell
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .primitives import Drawer, Gate, Terminal
from .tech import TechError

PORTS = ("VDD", "VSS", "WL", "BL1", "BL1B", "BL0", "BL0B", "SL", "SLB", "ML", "MLP", "Q1", "Q1B", "Q0", "Q0B")


def nm(value_um, tech):
    value = round(value_um / tech.dbu)
    if value % tech.grid:
        raise TechError(f"{value_um} um is off the {tech.grid} nm grid")
    return value


def up(value, step):
    return value + (-value % step)


@dataclass
class Rows:
    """Centre lines of the cell's horizontal bands, bottom to top, in nm."""

    tap: int
    bitline: int
    wordline: int
    nmos: int
    wire_low: int
    wire_high: int
    pmos: int
    vdd: int
    ml: int
    compare: int
    search: int
    mlp: int
    top: int


def build(layout, tech, sizes, name="tcam_cell"):
    cell = layout.create_cell(name)
    draw = Drawer(layout, cell, tech)
    rule = tech.nm
    grid = tech.grid
    sized = sizes["cell"]
    w = {key: nm(sized[key]["w"], tech) for key in sized}
    l = {key: nm(sized[key]["l"], tech) for key in sized}
    if not (l["pull_down"] == l["pull_up"] == l["compare_data"]):
        raise TechError("the cross-coupled gates and the compare data gate share one poly line, so their L must agree")

    cont = rule("Cnt.a")
    region = cont + 2 * rule("Cnt.c")
    pad = draw.min_square("M1.d")
    m1_space = rule("M1.b")
    m1_half = cont // 2
    endcap = rule("M1.c1")
    gate_l = l["pull_down"]

    # ------------------------------------------------------------------
    # Horizontal placement
    # ------------------------------------------------------------------
    # One pitch serves both inverter strips so their gates line up; the
    # narrower pull-up sets it through its dogbone contact clearance.
    space = max(draw.gate_contact_space(w["pull_up"], region), draw.gate_contact_space(w["pull_down"], region))
    pitch = up(gate_l + 2 * space + cont, 2 * grid)
    half = pitch // 2
    well_edge = rule("NW.c")
    c1 = well_edge + region // 2
    # The inner bit lines jog toward the rail column, as far as the VSS
    # stub allows, and the search lines keep twice the minimum Metal2 space
    # from them. Both cut the search-line coupling to the static bit lines.
    via_half = rule("V1.a") // 2 + rule("V1.c1")
    jog = pitch - m1_half - m1_space - max(pad // 2, via_half)
    jog -= jog % grid
    m2_line = rule("Mn.a")
    search_space = 2 * rule("Mn.b")
    centre_x = up(c1 + 2 * pitch - jog + m2_line + search_space + half, grid)
    mirror_c3 = 2 * centre_x - (c1 + 2 * pitch)
    mirror_c1 = mirror_c3 + 2 * pitch
    width = mirror_c1 + region // 2 + well_edge

    # storage cell columns: (Q, QB gate, rail, Q gate, QB), direction
    cells = {
        "1": dict(q=c1, g_qb=c1 + half, rail=c1 + pitch, g_q=c1 + pitch + half, qb=c1 + 2 * pitch, sign=1),
        "0": dict(q=mirror_c1, g_qb=mirror_c1 - half, rail=mirror_c1 - pitch, g_q=mirror_c1 - pitch - half,
                  qb=mirror_c1 - 2 * pitch, sign=-1),
    }
    slb_x, sl_x = centre_x - half, centre_x + half

    # cross-coupling contacts sit clear of the far node's Metal1 line
    reach = m1_half + m1_space + m1_half
    for column in cells.values():
        sign = column["sign"]
        column["pad_qb"] = column["q"] + sign * reach
        column["pad_q"] = column["qb"] - sign * reach

    # ------------------------------------------------------------------
    # Vertical placement
    # ------------------------------------------------------------------
    tap_h = region
    tap_y = tap_h // 2
    bitline_y = tap_h + rule("Act.b") + region // 2
    access_space = draw.gate_contact_space(w["access"], region)
    wordline_y = bitline_y + cont // 2 + access_space + l["access"] // 2
    nmos_y = wordline_y + l["access"] // 2 + rule("Gat.b") + rule("Gat.c") + max(w["pull_down"], region) // 2
    nmos_top = nmos_y + max(w["pull_down"], region) // 2
    wire_h = cont + 2 * endcap
    wire_low = up(nmos_top - rule("Cnt.c") + endcap + m1_space + wire_h // 2, grid)
    wire_low = max(wire_low, up(nmos_top + rule("Cnt.e") + cont // 2, grid))
    wire_high = wire_low + wire_h + m1_space
    pmos_h = max(w["pull_up"], region)
    pmos_y = up(wire_high + wire_h // 2 + m1_space + endcap - rule("Cnt.c") + pmos_h // 2, grid)
    pmos_y = max(pmos_y, up(wire_high + rule("Cnt.e") + cont // 2 + pmos_h // 2, grid))
    pmos_top = pmos_y + pmos_h // 2
    rail_h = cont + 2 * endcap
    vdd_y = pmos_top - rule("Cnt.c") + endcap + m1_space + rail_h // 2
    # ML runs on a thin wire three spaces from the supply rail, below the
    # compare strip, and MLp on the rail along the top edge.
    ml_h = rule("M1.a")
    ml_y = up(vdd_y + rail_h // 2 + 3 * m1_space + ml_h // 2, grid)
    compare_h = max(w["compare_data"], w["compare_search"], region)
    compare_y = ml_y + ml_h // 2 + m1_space + endcap - rule("Cnt.c") + compare_h // 2
    well_top = pmos_top + rule("NW.c")
    compare_y = max(compare_y, well_top + rule("NW.d") + compare_h // 2)
    psd_top = pmos_y + max(pmos_h // 2 + rule("pSD.c"), w["pull_up"] // 2 + rule("pSD.i"))
    compare_y = up(max(compare_y, psd_top + rule("pSD.j") + compare_h // 2), grid)
    compare_top = compare_y + compare_h // 2
    search_y = up(compare_top + rule("Cnt.e") + cont // 2 + grid, grid)
    search_y = max(search_y, up(compare_top - rule("Cnt.c") + endcap + m1_space + pad // 2, grid))
    mlp_y = up(search_y + pad // 2 + m1_space + rail_h // 2, grid)
    top = mlp_y + rail_h // 2
    rows = Rows(tap_y, bitline_y, wordline_y, nmos_y, wire_low, wire_high, pmos_y, vdd_y, ml_y, compare_y,
                search_y, mlp_y, top)

    # ------------------------------------------------------------------
    # Storage cells
    # ------------------------------------------------------------------
    nmos_bottom = nmos_y - max(w["pull_down"], region) // 2
    pmos_bottom = pmos_y - pmos_h // 2
    for bit, column in cells.items():
        sign = column["sign"]
        order = [column[key] for key in ("q", "g_qb", "rail", "g_q", "qb")]
        if sign < 0:
            order = order[::-1]
        q, qb = f"Q{bit}", f"Q{bit}B"

        def inverter_items(rail, device):
            items = [Terminal(q), Gate(qb, w[device], l[device]), Terminal(rail), Gate(q, w[device], l[device]), Terminal(qb)]
            return items if sign > 0 else items[::-1]

        draw.strip("nmos", nmos_y, inverter_items("VSS", "pull_down"), order)
        strip = draw.strip("pmos", pmos_y, inverter_items("VDD", "pull_up"), order)

        # the implant runs on to the side edge, so that abutted cells leave no pSD gap
        implant = db.Region(cell.shapes(draw.index("pSD.drawing"))).interacting(db.Region(strip.box)).bbox()
        if sign > 0:
            draw.box("pSD.drawing", 0, implant.bottom, implant.left, implant.top)
        else:
            draw.box("pSD.drawing", implant.right, implant.bottom, width, implant.top)

        # gate lines through both strips, the Q gate on up to the compare strip
        low = nmos_bottom - rule("Gat.c")
        draw.box("GatPoly.drawing", column["g_qb"] - gate_l // 2, low, column["g_qb"] + gate_l // 2,
                 pmos_top + rule("Gat.c"))
        draw.box("GatPoly.drawing", column["g_q"] - gate_l // 2, low, column["g_q"] + gate_l // 2,
                 compare_top + rule("Gat.c"))

        # access legs down to the bit-line contacts
        for node, line, shift in ((column["q"], f"BL{bit}", 0), (column["qb"], f"BL{bit}B", -sign * jog)):
            draw.box("Activ.drawing", node - w["access"] // 2, bitline_y, node + w["access"] // 2, nmos_bottom)
            draw.centred("Activ.drawing", node, bitline_y, region, region)
            draw.contact(node, bitline_y)
            x = node + shift
            draw.via1(x, bitline_y)
            left = min(x - max(pad // 2, via_half), node - m1_half)
            right = max(x + max(pad // 2, via_half), node + m1_half)
            draw.box("Metal1.drawing", left, bitline_y - pad // 2, right, bitline_y + pad // 2)
            wire = draw.box("Metal2.drawing", x - m2_line // 2, 0, x + m2_line // 2, top)
            draw.label("Metal2", line, x, (bitline_y + top) // 2, wire)

        # node lines between the strips
        for node, net in ((column["q"], q), (column["qb"], qb)):
            box = draw.box("Metal1.drawing", node - m1_half, nmos_y, node + m1_half, pmos_y)
            draw.label("Metal1", net, node, (wire_low + wire_high) // 2, box)

        # cross-coupling
        for node, target, y in ((column["q"], column["pad_q"], wire_high), (column["qb"], column["pad_qb"], wire_low)):
            draw.poly_pad(target, y)
            left, right = sorted((node, target))
            draw.box("Metal1.drawing", left - m1_half, y - wire_h // 2, right + m1_half, y + wire_h // 2)

        # rails of the inverters
        draw.box("Metal1.drawing", column["rail"] - m1_half, tap_y, column["rail"] + m1_half, nmos_y)
        draw.box("Metal1.drawing", column["rail"] - m1_half, pmos_y, column["rail"] + m1_half, vdd_y)

    # ------------------------------------------------------------------
    # Word line, bit-line side
    # ------------------------------------------------------------------
    draw.box("GatPoly.drawing", 0, wordline_y - l["access"] // 2, width, wordline_y + l["access"] // 2)
    draw.poly_pad(centre_x, wordline_y)
    wl_pad = draw.metal1_pad(centre_x, wordline_y)
    draw.label("Metal1", "WL", centre_x, wordline_y, wl_pad)

    # substrate tie under the VSS rail
    draw.tap("ptap", 0, 0, width, tap_h)
    vss = draw.box("Metal1.drawing", 0, tap_y - rail_h // 2, width, tap_y + rail_h // 2)
    draw.label("Metal1", "VSS", width // 2, tap_y, vss)

    # ------------------------------------------------------------------
    # N-well band, its tie and the supply rail
    # ------------------------------------------------------------------
    draw.box("NWell.drawing", 0, pmos_bottom - rule("NW.c"), width, pmos_top + rule("NW.c"))
    tie_h = up(max(region, -(-round(tech.rule("Act.d") / tech.dbu ** 2) // region)), 2 * grid)
    draw.tap("ntap", centre_x - region // 2, pmos_y - tie_h // 2, centre_x + region // 2, pmos_y + tie_h // 2)
    draw.box("Metal1.drawing", centre_x - m1_half, pmos_y, centre_x + m1_half, vdd_y)
    rail = draw.box("Metal1.drawing", 0, vdd_y - rail_h // 2, width, vdd_y + rail_h // 2)
    draw.label("Metal1", "VDD", width // 2, vdd_y, rail)

    # ------------------------------------------------------------------
    # Comparison stacks
    # ------------------------------------------------------------------
    # The data gates come up from the storage cells at the strip's ends, so
    # the stacks end in MLp there and share their ML terminal in the middle,
    # under the two search-line pads.
    mlp_left, mlp_right = cells["1"]["rail"], cells["0"]["rail"]
    items = [
        Terminal("MLP"), Gate("Q1", w["compare_data"], l["compare_data"]), Terminal("N1", contact=False),
        Gate("SLB", w["compare_search"], l["compare_search"]), Terminal("ML"),
        Gate("SL", w["compare_search"], l["compare_search"]), Terminal("N0", contact=False),
        Gate("Q0", w["compare_data"], l["compare_data"]), Terminal("MLP"),
    ]
    xs = [mlp_left, cells["1"]["g_q"], (cells["1"]["g_q"] + slb_x) // 2, slb_x, centre_x, sl_x,
          (sl_x + cells["0"]["g_q"]) // 2, cells["0"]["g_q"], mlp_right]
    xs[2] -= xs[2] % grid
    xs[6] -= xs[6] % grid
    if w["compare_data"] != w["compare_search"]:
        raise TechError("the compare devices share a contactless node, so their W must agree")
    draw.strip("nmos", compare_y, items, xs)

    for x, net in ((slb_x, "SLB"), (sl_x, "SL")):
        draw.box("GatPoly.drawing", x - l["compare_search"] // 2, compare_top, x + l["compare_search"] // 2, search_y)
        draw.poly_pad(x, search_y)
        draw.stack_pad(x, search_y, metal2=False)
        line = db.Box(x - rule("Mn.a") // 2, 0, x + rule("Mn.a") // 2, top)
        draw.box("Metal2.drawing", line.left, line.bottom, line.right, line.top)
        draw.label("Metal2", net, x, (bitline_y + top) // 2, line)

    draw.box("Metal1.drawing", centre_x - m1_half, ml_y, centre_x + m1_half, compare_y)
    ml = draw.box("Metal1.drawing", 0, ml_y - ml_h // 2, width, ml_y + ml_h // 2)
    draw.label("Metal1", "ML", width // 2, ml_y, ml)
    for x in (mlp_left, mlp_right):
        draw.box("Metal1.drawing", x - m1_half, compare_y, x + m1_half, mlp_y)
    mlp = draw.box("Metal1.drawing", 0, mlp_y - rail_h // 2, width, mlp_y + rail_h // 2)
    draw.label("Metal1", "MLP", width // 2, mlp_y, mlp)

    return cell, rows, width, top
