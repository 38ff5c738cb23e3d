# ----------------------------------------------------------------------
# resistor.py  Own straight rhigh poly resistor primitive
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from .tech import TechError

MODEL = "rhigh"


@dataclass
class Resistor:
    """Where a drawn rhigh put its body and its two Metal1 ends, in nm."""

    body: db.Box
    ends: tuple
    outline: db.Box


def body_size(tech, w, l):
    """Body width and length in nm of an rhigh of w by l um."""
    sizes = {}
    for key, value in (("w", w), ("l", l)):
        low, high = tech.size_range(key, (MODEL,))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise TechError(f"rhigh {key} = {value!r} um is outside the {tech.kit} range of {low:g} to {high:g} um")
        sizes[key] = round(value / tech.dbu)
        if sizes[key] % (2 * tech.grid) or abs(sizes[key] * tech.dbu - value) > tech.dbu / 2:
            raise TechError(f"rhigh {key} = {value} um is not a whole number of {2 * tech.grid} nm steps")
    if sizes["w"] < tech.nm("Rhi.a"):
        raise TechError(f"rhigh w = {w} um is below the {tech.kit} rule Rhi.a")
    return sizes["w"], sizes["l"]


def end_length(tech):
    """GatPoly from the body's end to the far edge of its contacts' poly enclosure."""
    return tech.nm("Rhi.d") + tech.nm("Cnt.a") + tech.nm("Cnt.d")


def margin(tech):
    """Implant and EXTBlock enclosure of the resistor's poly."""
    return max(tech.nm("Rhi.c"), tech.nm("Rhi.e"))


def rhigh(draw, x, y, width, length):
    """A straight rhigh with its body's lower left corner at (x, y), one end below and one above.

    The body is drawn on PolyRes alone, which the kit's deck and Magic both read as the resistor,
    and the ends on GatPoly. The ends carry square contacts where the kit's PCell draws a contact
    bar, as the sign-off notes on drawn IHP resistors ask (CntB.h1).
    """
    tech = draw.tech
    draw.on_grid(x, y, width, length)
    if width < tech.nm("Rhi.a"):
        raise TechError(f"an rhigh body of {width} nm is narrower than the rule Rhi.a")
    cont           = tech.nm("Cnt.a")
    poly_enclosure = tech.nm("Cnt.d")
    block_space    = tech.nm("Rhi.d")
    endcap         = tech.nm("M1.c1")
    salblock       = tech.nm("Sal.c")
    area           = round(tech.rule("M1.d") / tech.dbu ** 2)
    reach          = end_length(tech)
    rim            = margin(tech)
    top            = y + length

    # body
    body = draw.box("PolyRes.drawing", x, y, x + width, top)
    draw.box("SalBlock.drawing", x - salblock, y, x + width + salblock, top)

    # implants and the extraction block over body and ends
    outline = db.Box(x - rim, y - reach - rim, x + width + rim, top + reach + rim)
    for layer in ("pSD.drawing", "nSD.drawing", "EXTBlock.drawing"):
        draw.box(layer, outline.left, outline.bottom, outline.right, outline.top)

    # ends
    ends = []
    for sign, edge in ((-1, y), (1, top)):
        draw.box("GatPoly.drawing", x, edge, x + width, edge + sign * reach)
        row_y = edge + sign * (block_space + cont // 2)
        centres = draw.contact_row(row_y, x + poly_enclosure, x + width - poly_enclosure)
        left = min(x, centres[0] - cont // 2 - endcap)
        right = max(x + width, centres[-1] + cont // 2 + endcap)
        height = cont + 2 * endcap
        while (right - left) * height < area:
            height += 2 * tech.grid
        ends.append(draw.box("Metal1.drawing", left, row_y - height // 2, right, row_y + height // 2))

    outline += db.Box(x - salblock, y, x + width + salblock, top)
    return Resistor(body=body, ends=tuple(ends), outline=outline)
