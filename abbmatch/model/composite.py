# ----------------------------------------------------------------------
# composite.py  Search-path quantities from the fitted devices
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

from scipy.integrate import quad
from scipy.optimize import brentq

from ..sizes import SizesError
from .fit import FitError

# Threshold criterion of the MLp ceiling, per square of the device next to MLp
CEILING_CURRENT_PER_SQUARE = 1e-7
STEPS = 200


@dataclass(frozen=True)
class Search:
    """The sizes (um) that set the search path, and the word width in bits.

    The precharge is two PMOS of the same size in series, the enable device from VDD and the trip
    device, whose source is the inner node and whose drain is ML. In each comparison stack the
    search-line device sits next to ML and the data device next to MLp.
    """

    data_w: float
    data_l: float
    search_w: float
    search_l: float
    precharge_w: float
    precharge_l: float
    bits: int

    @classmethod
    def from_sizes(cls, sizes, **others):
        values = {
            "data_w":      size(sizes, "cell", "compare_data", "w"),
            "data_l":      size(sizes, "cell", "compare_data", "l"),
            "search_w":    size(sizes, "cell", "compare_search", "w"),
            "search_l":    size(sizes, "cell", "compare_search", "l"),
            "precharge_w": size(sizes, "word", "precharge", "w"),
            "precharge_l": size(sizes, "word", "precharge", "l"),
            "bits":        word_bits(sizes),
        }
        values.update(others)
        return cls(**values)

    @property
    def ml_side(self):
        """W and L (um) of the stack device whose drain is on ML, the search-line device."""
        return self.search_w, self.search_l

    @property
    def mlp_side(self):
        """W and L (um) of the stack device whose source is on MLp, the data device."""
        return self.data_w, self.data_l


def size(sizes, group, device, key):
    table = sizes.get(group)
    entry = table.get(device) if isinstance(table, dict) else None
    if not isinstance(entry, dict) or key not in entry:
        raise SizesError(f"the sizes record has no [{group}].{device}.{key}, which the hand model needs")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizesError(f"the sizes record gives [{group}].{device}.{key} = {value!r}, not a size in um")
    return float(value)


def word_bits(sizes):
    array = sizes.get("array")
    if not isinstance(array, dict) or "bits" not in array:
        raise SizesError("the sizes record has no [array].bits, the word width the hand model needs")
    bits = array["bits"]
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise SizesError(f"the sizes record gives [array].bits = {bits!r}, not a count of bits")
    return bits


class Corner:
    """The composite quantities of one corner of a fitted model."""

    def __init__(self, model, corner, vdd=None):
        self.name = corner
        self.nmos = model.device(corner, "nmos")
        self.pmos = model.device(corner, "pmos")
        self.vdd = vdd if vdd is not None else self.nmos.vdd
        self.model = model

    # ------------------------------------------------------------------
    # Stack current
    # ------------------------------------------------------------------
    def stack_current(self, search, v_ml, v_mlp=0.0, gate=None):
        """Current (A) of one conducting comparison stack from ML to MLp, both gates at the supply."""
        gate = self.vdd if gate is None else gate
        if v_ml <= v_mlp:
            return 0.0
        n = self.nmos

        def top(node):
            return n.id(gate - node, v_ml - node, node, *search.ml_side)

        def bottom(node):
            return n.id(gate - v_mlp, node - v_mlp, v_mlp, *search.mlp_side)

        difference = lambda node: top(node) - bottom(node)
        low, high = v_mlp, v_ml
        if difference(low) <= 0:
            return float(top(low))
        if difference(high) >= 0:
            return float(bottom(high))
        node = brentq(difference, low, high, xtol=1e-7)
        return float(bottom(node))

    # ------------------------------------------------------------------
    # Capacitances
    # ------------------------------------------------------------------
    def follower_level(self, width, length):
        """The level (V) that a node reaches through an NMOS whose gate and drain sit at the supply."""
        excess = lambda level: self.vdd - self.nmos.vt(level, width, length) - level
        return float(brentq(excess, 0.0, self.vdd, xtol=1e-5))

    def ml_capacitance(self, search, extra=0.0):
        """ML capacitance (F) of a word that matches its key, with a stored 0 or 1 in every column.

        Each cell puts one search-device drain that is on and one that is off on ML, and its wiring.
        The on search device also charges the stack's inner node, whose data device is off, and
        that node follows ML only up to a threshold below the supply, so it counts for the share
        of the swing it follows.
        """
        return search.bits * self.rail_per_cell(search, *search.ml_side, "ML") + extra

    def mlp_capacitance(self, search, extra=0.0):
        """MLp capacitance (F): each cell's two data-device sources, one gate high, and its wiring.

        The on data device charges the stack's inner node as well, for the share of the swing
        that node follows.
        """
        return search.bits * self.rail_per_cell(search, *search.mlp_side, "MLP") + extra

    def rail_per_cell(self, search, width, length, net):
        """One cell's share of a rail: the off and the on terminal of its devices on the rail, the
        inner node for the share of the swing it follows through the on device, and the wiring."""
        n = self.nmos
        inner = n.drain_cap(search.data_w, search.data_l, on=False) + n.drain_cap(search.search_w, search.search_l, on=False)
        share = self.follower_level(width, length) / self.vdd
        return (n.drain_cap(width, length, on=False) + n.drain_cap(width, length, on=True) + inner * share
                + self.model.wire(net))

    def search_line_load(self, search, words=16, extra=0.0):
        """Capacitance (F) of one search line over a column of words."""
        per_cell = self.nmos.gate_cap(search.search_w, search.search_l) + self.model.wire("SL")
        return words * per_cell + extra

    # ------------------------------------------------------------------
    # MLp ceiling and rise
    # ------------------------------------------------------------------
    def mlp_ceiling(self, search):
        """The MLp level (V) at which one stack from a full ML carries only the threshold current,
        taken per square of the device next to MLp."""
        width, length = search.mlp_side
        target = CEILING_CURRENT_PER_SQUARE * width / length
        excess = lambda level: self.stack_current(search, self.vdd, level) - target
        if excess(0.0) <= 0:
            raise FitError(f"{self.name}: one stack carries no more than the threshold current at MLp = 0")
        return float(brentq(excess, 0.0, self.vdd - 1e-6, xtol=1e-5))

    def mlp_rise(self, search, level, stacks=1, extra=0.0):
        """Time (s) for MLp to rise from 0 to level with ML held at the supply and no load but its own."""
        if level >= self.mlp_ceiling(search):
            raise FitError(f"{self.name}: MLp never reaches {level:.3f} V, above its ceiling")
        capacitance = self.mlp_capacitance(search, extra)
        rate = lambda v: capacitance / (stacks * self.stack_current(search, self.vdd, v))
        time, _ = quad(rate, 0.0, level, limit=STEPS)
        return float(time)

    # ------------------------------------------------------------------
    # Precharge and rail
    # ------------------------------------------------------------------
    def precharge_current(self, search, v_ml, gate=0.0):
        """Current (A) into ML at v_ml through the enable and trip PMOS in series, both gates at gate.

        Both n-wells sit at VDD, so the trip device carries a source bias of VDD less the inner node.
        """
        if v_ml >= self.vdd:
            return 0.0
        p = self.pmos
        width, length = search.precharge_w, search.precharge_l

        def enable(node):
            return p.id(self.vdd - gate, self.vdd - node, 0.0, width, length)

        def trip(node):
            return p.id(node - gate, node - v_ml, self.vdd - node, width, length)

        difference = lambda node: enable(node) - trip(node)
        low, high = v_ml, self.vdd
        if difference(high) >= 0:
            return float(trip(high))
        if difference(low) <= 0:
            return float(enable(low))
        node = brentq(difference, low, high, xtol=1e-7)
        return float(trip(node))

    def precharge_time(self, search, capacitance, fraction=0.5):
        """Time (s) for the series precharge alone to charge the given ML capacitance to a fraction of VDD."""
        rate = lambda v: capacitance / self.precharge_current(search, v)
        time, _ = quad(rate, 0.0, fraction * self.vdd, limit=STEPS)
        return float(time)

    def rail_charge(self, pmos_width, wire=0.0):
        """Charge (C) to bring a virtual rail from 0 to VDD, with this total PMOS width on it, off."""
        per_width = self.pmos.drain_off["width"]
        return float(self.vdd * (pmos_width * per_width + self.pmos.drain_off["fixed"] + wire))


def worst(values, larger_is_worse=True):
    """The worst (corner, value) of a {corner: value} map."""
    if not values:
        raise FitError("no value to pick the worst of")
    broken = [name for name, value in values.items() if not math.isfinite(value)]
    if broken:
        raise FitError(f"no worst can be picked: the value at {', '.join(broken)} is not a number")
    pick = max if larger_is_worse else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]

