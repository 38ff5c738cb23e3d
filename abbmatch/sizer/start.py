# ----------------------------------------------------------------------
# start.py  Start sizes from the hand-model equations
# ----------------------------------------------------------------------

import copy
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..layout.tech import TechError, technology
from ..model import composite
from . import hand
from .spec import SizingError

GRID = 0.05
WRITE_RATIO = 1.6
HOLD_RATIO = 1.5
PRECHARGE_LEVEL = 0.9
PRECHARGE_SHARE = 0.5
SINK_RATIO = 10.0
HAND_GUARD = 0.25
SIZING_CORNERS = 2
PLACEHOLDER = 0.15
WIDEST = {"precharge": 4.0, "cmp_tail": 8.0, "mlp_sink": 2.0, "access": 1.0, "sense_p": 2.0, "drive": 20.0,
          "write": 4.0}
FANOUT = 4
LINE_SWING = (0.1, 0.9)
# Wiring (F) of the column driver's inner stages in the pitch-matched layout, the larger of the two
# lines' nets in signoff's extraction of the balanced tcam_column of 2026-12-23: the enable line to
# three latches, a latch output to its NOR, a NOR output to its pre-driver and a pre-driver output to
# the final stage.
COLUMN_WIRING = {"clock": 16.3e-15, "latch": 10.3e-15, "nor": 4.6e-15, "pre": 4.5e-15}
LATCHES = 3
BIT_LINE_DROOP = 0.1

# Devices set by rule: logic at the kit's least width with PMOS twice as wide, keepers long, the
# controller study's comparator, trip latch and bias, and decoupling capacitors as large as one
# device of the kit may be, because 16 comparator tails switching on kick VREF and VBT through the
# pair and tail gates. The compare stacks stay at the drawn cell, because the model's wiring is
# extracted from it. The column's pass gates are a step above the least width, because the key
# reaches its latch inverter through them.
RULES = {
    "cell": {
        "compare_data":   (0.30, 0.13),
        "compare_search": (0.30, 0.13),
    },
    "word": {
        "ml_reset":     (0.30, 0.13),
        "ml_drain":     (0.30, 0.13),
        "mlp_reset":    (0.60, 0.13),
        "cmp_switch":   (1.00, 0.13),
        "cmp_pair":     (1.00, 0.13),
        "cmp_mirror":   (1.00, 0.30),
        "cmp_reset":    (0.15, 0.13),
        "cmp_gain_p":   (0.30, 2.00),
        "cmp_gain_n":   (1.00, 0.13),
        "trip_set":     (0.60, 0.13),
        "trip_keep_p":  (0.15, 0.50),
        "trip_keep_n":  (0.15, 0.13),
        "trip_drive_p": (0.60, 0.13),
        "trip_drive_n": (0.30, 0.13),
        "logic_p":      (0.30, 0.13),
        "logic_n":      (0.15, 0.13),
        "strobe_set":   (0.30, 0.13),
        "dummy_charge": (0.15, 4.00),
    },
    "bias": {
        "mirror":      (1.00, 2.00),
        "core":        (1.00, 1.00),
        "core_wide":   (8.00, 1.00),
        "start_sense": (1.00, 0.50),
        "start_load":  (0.15, 10.00),
        "start_kick":  (0.15, 2.00),
        "sink_diode":  (0.15, 2.00),
        "tail_sink":   (0.60, 2.00),
        "tail_diode":  (0.50, 0.50),
        "decap_n":     (10.00, 10.00),
        "decap_p":     (10.00, 10.00),
    },
    "resistor": {
        "core":      (0.50, 25.00),
        "reference": (0.50, 12.00),
    },
    "column": {
        "logic_p": (0.30, 0.13),
        "logic_n": (0.15, 0.13),
        "pass_p":  (0.45, 0.13),
        "pass_n":  (0.30, 0.13),
    },
}

# Lengths of the devices sized by equation
LENGTHS = {
    ("cell", "pull_down"): 0.13, ("cell", "pull_up"): 0.13, ("cell", "access"): 0.13,
    ("word", "precharge"): 0.13, ("word", "sense_p"): 0.13, ("word", "sense_n"): 0.13,
    ("word", "cmp_tail"): 0.50, ("word", "mlp_sink"): 2.00,
    ("column", "clock_p"): 0.13, ("column", "clock_n"): 0.13, ("column", "latch_p"): 0.13, ("column", "latch_n"): 0.13,
    ("column", "nor_p"): 0.13, ("column", "nor_n"): 0.13,
    ("column", "pre_p"): 0.13, ("column", "pre_n"): 0.13, ("column", "drive_p"): 0.13, ("column", "drive_n"): 0.13,
    ("column", "write_p"): 0.13, ("column", "write_n"): 0.13,
}


@dataclass(frozen=True)
class Step:
    """One start size and the equation that set it."""

    table: str
    device: str
    w: float
    l: float
    reason: str


def on_grid(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 3)


def rule_sizes(words, bits):
    sizes = {"array": {"words": words, "bits": bits}}
    for table, devices in RULES.items():
        sizes[table] = {device: {"w": w, "l": l} for device, (w, l) in devices.items()}
    # a placeholder width until the device's equation has run
    for (table, device), length in LENGTHS.items():
        sizes[table][device] = {"w": PLACEHOLDER, "l": length}
    return sizes


def smallest(check, low, high, what):
    """The least width on the grid from low to high for which check holds; check must be monotonic."""
    low, high = on_grid(low), on_grid(high)
    if not check(high):
        raise SizingError(f"infeasible: {what} is not met even at W = {high:.2f} um")
    if check(low):
        return low
    steps = round((high - low) / GRID)
    bottom, top = 0, steps
    while top - bottom > 1:
        middle = (bottom + top) // 2
        if check(round(low + middle * GRID, 3)):
            top = middle
        else:
            bottom = middle
    return round(low + top * GRID, 3)


def slowest(values, count=SIZING_CORNERS):
    """The count corners of the largest values of a {corner: value} map, largest first."""
    picked = []
    remaining = dict(values)
    for _ in range(min(count, len(values))):
        corner, _ = composite.worst(remaining)
        picked.append(corner)
        del remaining[corner]
    return picked


# ----------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------

class Start:
    """Start sizes of the word from the hand model, each by its own equation."""

    def __init__(self, targets, model, timeline, folder, words, bits, jobs=2, kit="ihp-sg13g2", progress=False):
        self.targets = targets
        self.model = model
        self.timeline = timeline
        self.folder = Path(folder)
        self.jobs = jobs
        self.progress = progress
        self.sizes = rule_sizes(words, bits)
        self.steps = []
        self.runs = 0
        try:
            self.least_w = technology(kit).size_range("w")[0]
        except TechError as problem:
            raise SizingError(f"the start sizes cannot read the {kit} device limits: {problem}") from problem

    def set(self, table, device, w, reason):
        self.sizes[table][device]["w"] = w
        self.steps.append(Step(table, device, w, self.sizes[table][device]["l"], reason))
        if self.progress:
            print(f"  start: [{table}] {device} W = {w:.2f} um", file=sys.stderr, flush=True)

    def corner(self, name):
        return composite.Corner(self.model, name)

    def bias(self, sizes, corners):
        self.runs += 1
        return hand.bias_points(sizes, corners, self.folder / f"bias_{self.runs:02d}", jobs=self.jobs)

    def words(self, sizes, corners):
        points = self.bias(sizes, corners)
        return {corner.name: hand.Word(self.model, corner, sizes, points[corner.name], self.timeline)
                for corner in corners}

    # ------------------------------------------------------------------
    # Storage cell
    # ------------------------------------------------------------------
    def storage(self):
        corners = [self.corner(entry.name) for entry in self.targets.corners]
        pull_up = self.least_w
        self.set("cell", "pull_up", pull_up, "the kit's least width")
        length = LENGTHS[("cell", "access")]
        ratios = lambda w: {corner.name: float(corner.nmos.id(corner.vdd, corner.vdd, 0.0, w, length)
                                               / corner.pmos.id(corner.vdd, corner.vdd, 0.0, pull_up, length))
                            for corner in corners}
        access = smallest(lambda w: min(ratios(w).values()) >= WRITE_RATIO, self.least_w, WIDEST["access"],
                          f"a write ratio of {WRITE_RATIO} over the pull-up at every corner")
        name, ratio = composite.worst(ratios(access), larger_is_worse=False)
        self.set("cell", "access", access, f"access over pull-up current {ratio:.2f} at {name}, "
                                            f"at least {WRITE_RATIO} at every corner")
        pull_down = on_grid(HOLD_RATIO * access)
        self.set("cell", "pull_down", pull_down, f"{HOLD_RATIO} times the access device")

    # ------------------------------------------------------------------
    # Sense amplifier
    # ------------------------------------------------------------------
    def sense(self):
        tt = self.corner("tt")
        n_w = self.least_w
        self.set("word", "sense_n", n_w, "the kit's least width")
        length = LENGTHS[("word", "sense_p")]

        def level(w):
            excess = lambda v: (tt.pmos.id(tt.vdd - v, tt.vdd - v, 0.0, w, length)
                                - tt.nmos.id(v, v, 0.0, n_w, length))
            return brentq(excess, 0.05, tt.vdd - 0.05, xtol=1e-5)

        widths = [round(self.least_w + k * GRID, 3) for k in range(round((WIDEST["sense_p"] - self.least_w) / GRID) + 1)]
        p_w = min(widths, key=lambda w: abs(level(w) - tt.vdd / 2))
        self.set("word", "sense_p", p_w, f"switching level {level(p_w):.3f} V at tt, the nearest to half the supply")

    # ------------------------------------------------------------------
    # Precharge
    # ------------------------------------------------------------------
    def precharge(self):
        deadline = PRECHARGE_SHARE * self.timeline.strobe
        corners = [self.corner(entry.name) for entry in self.targets.corners]

        def rise(w, corner):
            trial = copy.deepcopy(self.sizes)
            trial["word"]["precharge"]["w"] = w
            search = composite.Search.from_sizes(trial)
            ml = corner.ml_capacitance(search, hand.node_capacitance(hand.periphery_devices(trial), corner, "ML"))
            return corner.precharge_time(search, ml, PRECHARGE_LEVEL)

        check = lambda w: all(rise(w, corner) <= deadline for corner in corners)
        w = smallest(check, self.least_w, WIDEST["precharge"],
                     f"a matched ML at {100 * PRECHARGE_LEVEL:.0f} % of the supply by {1e12 * deadline:.0f} ps")
        times = {corner.name: rise(w, corner) for corner in corners}
        name, slowest_time = composite.worst(times)
        self.set("word", "precharge", w, f"matched ML at {100 * PRECHARGE_LEVEL:.0f} % of the supply after "
                                         f"{1e12 * slowest_time:.0f} ps at {name}, by {1e12 * deadline:.0f} ps")

    # ------------------------------------------------------------------
    # MLp sink
    # ------------------------------------------------------------------
    def sink(self):
        corners = list(self.targets.corners)

        def holds(w):
            trial = copy.deepcopy(self.sizes)
            trial["word"]["mlp_sink"]["w"] = w
            found = self.words(trial, corners)
            return all(word.bias.sink(word.bias.vref / 2) >= SINK_RATIO * word.leakage() for word in found.values())

        w = smallest(holds, self.least_w, WIDEST["mlp_sink"],
                     f"a sink {SINK_RATIO:g} times the matched word's leakage at half the reference")
        self.set("word", "mlp_sink", w, f"at half the reference at least {SINK_RATIO:g} times a matched word's "
                                        f"leakage at every corner")

    # ------------------------------------------------------------------
    # Comparator tail
    # ------------------------------------------------------------------
    def delays(self, sizes, corners):
        found = {}
        for name, word in self.words(sizes, corners).items():
            split, _ = hand.delay_split(word, self.targets.delay_ps, self.targets.margin_mv)
            found[name] = split.total
        return found

    def tail(self):
        corners = list(self.targets.corners)
        self.sizes["word"]["cmp_tail"]["w"] = on_grid(WIDEST["cmp_tail"] / 2)
        picked = slowest(self.delays(self.sizes, corners))
        chosen = [corner for corner in corners if corner.name in picked]
        bound = (1 - HAND_GUARD) * self.targets.delay_ps

        def fast_enough(w):
            trial = copy.deepcopy(self.sizes)
            trial["word"]["cmp_tail"]["w"] = w
            return max(self.delays(trial, chosen).values()) <= bound

        w = smallest(fast_enough, self.least_w, WIDEST["cmp_tail"],
                     f"a hand-model delay of {bound:.0f} ps at {' and '.join(picked)}")
        self.set("word", "cmp_tail", w, f"hand-model delay at most {bound:.0f} ps at {' and '.join(picked)}, "
                                        f"{100 * HAND_GUARD:.0f} % inside the row")
        return picked

    # ------------------------------------------------------------------
    # Column drivers
    # ------------------------------------------------------------------
    def line_edge(self, corner, w_n, w_p, rising):
        """The search line's 10 to 90 % edge (s) from the final driver with a step at its input: the
        line load of every word and the driver's own drains, charged by the fitted device current."""
        search = composite.Search.from_sizes(self.sizes)
        length = LENGTHS[("column", "drive_n")]
        drains = sum(0.5 * (fit.drain_cap(w, length, True) + fit.drain_cap(w, length, False))
                     for fit, w in ((corner.nmos, w_n), (corner.pmos, w_p)))
        load = corner.search_line_load(search, words=self.sizes["array"]["words"]) + drains
        fit, w = (corner.pmos, w_p) if rising else (corner.nmos, w_n)
        low, high = (corner.vdd * fraction for fraction in LINE_SWING)
        levels = np.linspace(low, high, 200)
        across = levels if rising else corner.vdd - levels
        currents = np.array([fit.id(corner.vdd, corner.vdd - level, 0.0, w, length) for level in across])
        return float(np.trapezoid(load / currents, levels))

    def column(self):
        """Search-line drivers for the bench's edge at every corner, a fanout of FANOUT before them,
        and bit-line drivers that hold a line near its rail against one access device."""
        corners = [self.corner(entry.name) for entry in self.targets.corners]
        edge = self.timeline.ramp * (LINE_SWING[1] - LINE_SWING[0])
        w_n = smallest(lambda w: all(self.line_edge(corner, w, 2 * w, False) <= edge for corner in corners),
                       self.least_w, WIDEST["drive"], f"a search-line fall within {1e12 * edge:.0f} ps")
        w_p = smallest(lambda w: all(self.line_edge(corner, w_n, w, True) <= edge for corner in corners),
                       self.least_w, WIDEST["drive"], f"a search-line rise within {1e12 * edge:.0f} ps")
        edges = {corner.name: max(self.line_edge(corner, w_n, w_p, rising) for rising in (True, False))
                 for corner in corners}
        name, slowest_edge = composite.worst(edges)
        self.set("column", "drive_n", w_n, f"search line falls 90 to 10 % within {1e12 * edge:.0f} ps at every corner")
        self.set("column", "drive_p", w_p, f"search line rises 10 to 90 % within {1e12 * edge:.0f} ps at every corner "
                                            f"(slowest {1e12 * slowest_edge:.0f} ps at {name})")
        self.stages(w_n, w_p)

        access = self.sizes["cell"]["access"]
        length = LENGTHS[("column", "write_n")]
        for device, kind in (("write_n", "nmos"), ("write_p", "pmos")):
            def holds(w, kind=kind):
                for corner in corners:
                    fit = corner.nmos if kind == "nmos" else corner.pmos
                    cell = corner.nmos.id(corner.vdd, corner.vdd, 0.0, access["w"], access["l"])
                    if fit.id(corner.vdd, BIT_LINE_DROOP * corner.vdd, 0.0, w, length) < cell:
                        return False
                return True
            w = smallest(holds, self.least_w, WIDEST["write"],
                         f"a bit line within {100 * BIT_LINE_DROOP:.0f} % of its rail against an access device")
            self.set("column", device, w, f"holds a bit line within {100 * BIT_LINE_DROOP:.0f} % of its rail "
                                          f"against one access device's current at every corner")

    def stages(self, drive_n, drive_p):
        """The stages ahead of the final driver, each a fanout of FANOUT into the next stage's gates and
        its own wiring at tt. A NOR matches an inverter of its NMOS width, so its series PMOS are four
        times as wide, and the pre-driver keeps the final stage's ratio."""
        tt = self.corner("tt")
        column = self.sizes["column"]

        def gates(n, p):
            return tt.nmos.gate_cap(n, 0.13) + tt.pmos.gate_cap(p, 0.13)

        def sized(load, ratio, what):
            return smallest(lambda w: FANOUT * gates(w, ratio * w) >= load, self.least_w, WIDEST["drive"], what)

        ratio = drive_p / drive_n
        pre = sized(gates(drive_n, drive_p) + COLUMN_WIRING["pre"], ratio, "a pre-driver for the final stage")
        self.set("column", "pre_n", pre, f"a fanout of {FANOUT} into the final stage and its wiring")
        self.set("column", "pre_p", on_grid(ratio * pre), f"a fanout of {FANOUT} into the final stage and its wiring")
        nor = sized(gates(pre, on_grid(ratio * pre)) + COLUMN_WIRING["nor"], 2, "a NOR for the pre-driver")
        self.set("column", "nor_n", nor, f"a fanout of {FANOUT} into the pre-driver and its wiring")
        self.set("column", "nor_p", on_grid(4 * nor), f"two in series, as wide as four of the NMOS")
        load = gates(nor, on_grid(4 * nor)) + gates(column["logic_n"]["w"], column["logic_p"]["w"]) + COLUMN_WIRING["latch"]
        latch = sized(load, 2, "a latch inverter for its NOR")
        self.set("column", "latch_n", latch, f"a fanout of {FANOUT} into the NOR, the feedback inverter and the wiring; "
                                             f"the key inverters that feed the latches match it")
        self.set("column", "latch_p", on_grid(2 * latch), f"a fanout of {FANOUT} into the NOR, the feedback inverter "
                                                          f"and the wiring; the key inverters that feed the latches match it")
        load = LATCHES * gates(column["pass_n"]["w"], column["pass_p"]["w"]) + COLUMN_WIRING["clock"]
        clock = sized(load, 2, "an enable inverter for the latches")
        self.set("column", "clock_n", clock, f"a fanout of {FANOUT} into the {LATCHES} latches' pass gates and the wiring")
        self.set("column", "clock_p", on_grid(2 * clock), f"a fanout of {FANOUT} into the {LATCHES} latches' pass gates "
                                                          f"and the wiring")

    def run(self):
        self.storage()
        self.sense()
        self.precharge()
        self.sink()
        self.column()
        picked = self.tail()
        return self.sizes, self.steps, picked
