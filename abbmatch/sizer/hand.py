# ----------------------------------------------------------------------
# hand.py  Hand-model delay and energy splits of the word
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import brentq

from .. import netlist
from ..model import composite
from ..model.fit import FitError
from ..model.spice import Run, SpiceError, library_path, read_table, run_all
from . import bench
from .spec import SizingError

TEMPLATES = Path(__file__).with_name("templates")
STEP = 2e-12
HORIZON = 4e-9
SINK_SWEEP = 0.6
SINK_STEP = 0.01
LOAD_KNEE = 0.15

# Nodes that a missed word charges once a cycle, and those a matched word charges
MISS_NODES = ("cen", "cnx", "cyb", "cy", "tb", "trip", "MATCH", "sao")
MATCH_NODES = ("cen",)
CONTROL_NETS = ("RST", "RSTN", "MRST", "WIN", "STB")


# ----------------------------------------------------------------------
# Bias operating point
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """Levels (V) and branch currents (A) of the shared bias at one corner, from ngspice."""

    vref: float
    vbn: float
    vbp: float
    vbt: float
    bias_a: float
    tail_a: float
    load_a: float
    sink_v: tuple
    sink_a: tuple

    def sink(self, level):
        """Current (A) of a word's MLp sink with its drain at level."""
        return float(np.interp(level, self.sink_v, self.sink_a))


BIAS_NAMES = ("vref_v", "vbn_v", "vbp_v", "vbt_v", "bias_a", "tail_a", "load_a")


def bias_run(folder, corner, sizes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist.render("search_bias.sp.j2", sizes))
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True).get_template("bias_op.sp.j2")
    deck = template.render(corner=corner, word=sizes["word"], library=library_path(),
                           resistors=library_path().with_name("cornerRES.lib"), sweep=SINK_SWEEP, step=SINK_STEP)
    return Run(f"{corner.name} bias", folder, deck)


def bias_points(sizes, corners, folder, jobs=2, progress=False):
    """The bias of every corner, {name: Bias}."""
    runs = [bias_run(Path(folder) / corner.name, corner, sizes) for corner in corners]
    run_all(runs, jobs=jobs, progress=progress)
    return {corner.name: read_bias(entry.folder, corner.name) for corner, entry in zip(corners, runs)}


def read_bias(folder, name):
    """The bias figures and the sink sweep of one run folder; a missing or garbled figure fails."""
    figures = bench.require(bench.printed(bench.read_log(folder)), BIAS_NAMES, folder)
    sweep = read_table(Path(folder) / "sink.dat", 2)
    if figures["tail_a"] <= 0 or figures["load_a"] <= 0 or figures["bias_a"] <= 0:
        raise SpiceError(f"{name}: the bias carries no current in a branch, see {folder}")
    return Bias(figures["vref_v"], figures["vbn_v"], figures["vbp_v"], figures["vbt_v"], figures["bias_a"],
                figures["tail_a"], figures["load_a"], tuple(sweep[:, 0]), tuple(np.maximum(sweep[:, 1], 0.0)))


# ----------------------------------------------------------------------
# Periphery devices and node capacitances
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float


def periphery_devices(sizes):
    """Every MOS device of the word periphery, as the template renders it."""
    try:
        _, found = netlist.instances(netlist.render("ep_periphery.sp.j2", sizes), "ep_periphery")
    except netlist.NetlistError as problem:
        raise SizingError(f"the periphery netlist cannot be read as MOS devices: {problem}") from problem
    devices = {}
    for instance in found:
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(instance.model)
        if kind is None or len(instance.nets) != 4:
            raise SizingError(f"the periphery device {instance.name} is not a MOS device the hand model reads")
        devices[instance.name] = Device(instance.name, kind, *instance.nets[:3], instance.w, instance.l)
    return devices


def node_capacitance(devices, corner, node):
    """Capacitance (F) that devices put on a node at a corner: gates, and drains and sources at the
    mean of their on and off figures."""
    total = 0.0
    for device in devices.values():
        fit = corner.nmos if device.kind == "nmos" else corner.pmos
        if device.gate == node:
            total += fit.gate_cap(device.w, device.l)
        for terminal in (device.drain, device.source):
            if terminal == node:
                total += 0.5 * (fit.drain_cap(device.w, device.l, True) + fit.drain_cap(device.w, device.l, False))
    return total


# ----------------------------------------------------------------------
# The word at one corner
# ----------------------------------------------------------------------

@dataclass
class Trace:
    """Instants (s, from the search line's 50 % edge) and charges (C) of one hand-model search."""

    cross: float = math.nan
    compare: float = math.nan
    compare_edge: float = math.nan
    trip: float = math.nan
    clear: float = math.nan
    sense: float = math.nan
    precharge_q: float = 0.0


class Word:
    """Hand model of one early-predict word at one corner."""

    def __init__(self, model, corner, sizes, bias, timeline):
        self.corner = corner
        self.vdd = corner.vdd
        self.composite = composite.Corner(model, corner.name, corner.vdd)
        self.search = composite.Search.from_sizes(sizes)
        self.bias = bias
        self.timeline = timeline
        self.devices = periphery_devices(sizes)
        self.words = sizes["array"]["words"]
        self.bits = sizes["array"]["bits"]
        self.c_ml = self.composite.ml_capacitance(self.search, self.node_cap("ML"))
        self.c_mlp = self.composite.mlp_capacitance(self.search, self.node_cap("MLP"))

    def fit(self, device):
        return self.composite.nmos if device.kind == "nmos" else self.composite.pmos

    def current(self, name, vgs, vds, vsb=0.0):
        device = self.devices[name]
        return float(self.fit(device).id(vgs, vds, vsb, device.w, device.l))

    def node_cap(self, node):
        return node_capacitance(self.devices, self.composite, node)

    # ------------------------------------------------------------------
    # Edges
    # ------------------------------------------------------------------
    def rising(self, time):
        return self.vdd * min(1.0, max(0.0, 0.5 + time / self.timeline.ramp))

    def pair_overdrive(self):
        """Overdrive (V) of each pair device at half the tail current, its source near the reference."""
        device = self.devices["c2"]
        pmos = self.composite.pmos
        half = self.bias.tail_a / 2
        gate = self.vdd / 2
        for _ in range(3):
            well = max(0.0, self.vdd - self.bias.vref - gate)
            excess = lambda vsg: pmos.id(vsg, self.vdd / 2, well, device.w, device.l) - half
            if excess(0.0) >= 0 or excess(self.vdd) <= 0:
                raise FitError(f"{self.corner.name}: the pair cannot carry half the tail current")
            gate = brentq(excess, 0.0, self.vdd, xtol=1e-5)
        return max(gate - float(pmos.vt(well, device.w, device.l)), 0.02)

    def steered(self, difference, overdrive):
        """Current (A) that the pair and its mirror put into the first stage's output."""
        x = difference / overdrive
        if abs(x) >= math.sqrt(2):
            return math.copysign(self.bias.tail_a, x)
        return self.bias.tail_a * (x / 2) * math.sqrt(4 - x * x)

    # ------------------------------------------------------------------
    # One search
    # ------------------------------------------------------------------
    def search_trace(self, miss=True, sense_level=None):
        """Integrate ML, MLp and the comparator from the search edge until the miss clears or, for a
        match, until ML passes sense_level."""
        trace = Trace()
        vdd = self.vdd
        ml = mlp = ca = 0.0
        cyb = vdd
        c_ca = self.node_cap("ca")
        c_cyb = self.node_cap("cyb")
        overdrive = self.pair_overdrive()
        stage = self.devices["g2"]
        time = -self.timeline.ramp / 2
        while time < HORIZON:
            gate = vdd - self.rising(time)
            into_ml = self.composite.precharge_current(self.search, ml, gate=gate)
            trace.precharge_q += into_ml * STEP
            stack = self.composite.stack_current(self.search, ml, mlp, gate=self.rising(time)) if miss else 0.0
            ml += STEP * (into_ml - stack) / self.c_ml
            if time < self.timeline.release:
                mlp = 0.0
            else:
                mlp += STEP * (stack - self.bias.sink(mlp)) / self.c_mlp
            if not miss:
                if ml >= sense_level:
                    trace.sense = time
                    return trace
                time += STEP
                continue
            if mlp >= self.bias.vref and math.isnan(trace.cross):
                trace.cross = time
            ca = min(max(ca + STEP * self.steered(mlp - self.bias.vref, overdrive) / c_ca, 0.0), vdd)
            load = self.bias.load_a * min(1.0, (vdd - cyb) / LOAD_KNEE)
            pull = self.fit(stage).id(ca, cyb, 0.0, stage.w, stage.l)
            cyb = min(max(cyb + STEP * (load - pull) / c_cyb, 0.0), vdd)
            if cyb <= 0.9 * vdd and math.isnan(trace.compare_edge):
                trace.compare_edge = time
            if cyb <= vdd / 2:
                trace.compare = time
                break
            time += STEP
        else:
            raise SizingError(f"{self.corner.name}: the hand model's "
                              f"{'miss never trips' if miss else 'matched ML never reaches the sense level'} "
                              f"within {HORIZON * 1e9:.0f} ns")
        # the comparator's output falls from 90 to 50 % in half its 10 to 90 % edge
        stages = self.chain(("cy", "tb", "trip", "MATCH"), 2 * (trace.compare - trace.compare_edge))
        trace.trip = trace.compare + stages["cy"] + stages["tb"] + stages["trip"]
        trace.clear = trace.trip + stages["MATCH"]

        # the precharge stays on until the trip reaches it
        while time < trace.trip:
            time += STEP
            into_ml = self.composite.precharge_current(self.search, ml, gate=0.0)
            trace.precharge_q += into_ml * STEP
            stack = self.composite.stack_current(self.search, ml, mlp)
            ml += STEP * (into_ml - stack) / self.c_ml
            mlp += STEP * (stack - self.bias.sink(mlp)) / self.c_mlp
        return trace

    # ------------------------------------------------------------------
    # Logic stages
    # ------------------------------------------------------------------
    def drive(self, name):
        """Mean current (A) of a device switched fully on, over the first half of the output swing."""
        return 0.5 * (self.current(name, self.vdd, self.vdd) + self.current(name, self.vdd, self.vdd / 2))

    def chain(self, nodes, edge):
        """Delay (s) of each stage from its input's 50 % to its node's 50 %.

        A stage moves its node half the supply with its driver's mean current less its keeper's, and
        a ramped input adds half the input's 10 to 90 % edge, which is 1.6 times the driving stage's
        step delay.
        """
        stages = {
            "cy":    (("g3",), ()),
            "tb":    (("ts",), ("tk",)),
            "trip":  (("td1",), ()),
            "MATCH": (("lo2",), ()),
        }
        found = {}
        for node in nodes:
            drivers, keepers = stages[node]
            series = 1.0 / sum(1.0 / self.drive(name) for name in drivers)
            against = sum(self.current(name, self.vdd, self.vdd / 2) for name in keepers)
            if series <= against:
                raise SizingError(f"{self.corner.name}: node {node} is held by its keeper against its driver")
            step = self.node_cap(node) * (self.vdd / 2) / (series - against)
            found[node] = step + edge / 2
            edge = 1.6 * step
        return found

    def sense_level(self):
        """Switching level (V) of the word's sense inverter."""
        excess = lambda level: self.current("sa1", self.vdd - level, self.vdd - level) - self.current("sa2", level, level)
        return float(brentq(excess, 0.05, self.vdd - 0.05, xtol=1e-5))

    # ------------------------------------------------------------------
    # Static levels
    # ------------------------------------------------------------------
    def mlp_static(self):
        """The level (V) at which one stack from a full ML and the sink carry the same current."""
        excess = lambda level: self.composite.stack_current(self.search, self.vdd, level) - self.bias.sink(level)
        top = min(self.vdd - 0.05, self.bias.sink_v[-1])
        if excess(top) > 0:
            return top
        return float(brentq(excess, 0.0, top, xtol=1e-5))

    def leakage(self):
        """Current (A) into MLp of a matched word: in every column the stack whose search line is high,
        whose off data device holds the inner node that follows ML through the search device."""
        n = self.composite.nmos
        search = self.search
        inner = self.composite.follower_level(*search.ml_side)
        return self.bits * float(n.id(0.0, inner, 0.0, *search.mlp_side))

    def mlp_matched(self):
        excess = lambda level: self.leakage() - self.bias.sink(level)
        if excess(0.0) <= 0:
            return 0.0
        top = self.bias.sink_v[-1]
        if excess(top) > 0:
            return top
        return float(brentq(excess, 0.0, top, xtol=1e-6))


# ----------------------------------------------------------------------
# Splits
# ----------------------------------------------------------------------

@dataclass
class Split:
    """Terms of a split in its row's unit, their sum and the row's bound."""

    corner: str
    kind: str
    terms: list
    limit: float
    unit: str
    notes: list

    @property
    def total(self):
        return sum(value for _, value in self.terms)

    @property
    def closes(self):
        return self.total <= self.limit and all(ok for _, ok in self.notes)


def delay_split(word, limit_ps, margin_mv):
    """The search delay of a one-bit miss in ps, from the search-line edge to the clear."""
    miss = word.search_trace(miss=True)
    level = word.sense_level() + margin_mv / 1e3
    match = word.search_trace(miss=False, sense_level=level)
    edge = word.timeline.ramp / 2
    terms = [
        ("search-line edge", edge),
        ("ML and MLp rise to the reference", miss.cross - edge),
        ("comparator", miss.compare - miss.cross),
        ("trip latch", miss.trip - miss.compare),
        ("output", miss.clear - miss.trip),
    ]
    strobe = word.timeline.strobe
    notes = [(f"strobe at {1e12 * strobe:.0f} ps after the matched ML passes the sense level and "
              f"{margin_mv:.0f} mV at {1e12 * match.sense:.0f} ps", match.sense <= strobe)]
    return Split(word.corner.name, "delay", [(name, 1e12 * value) for name, value in terms], limit_ps, "ps", notes), miss


def energy_split(word, limit_fj_per_bit, miss):
    """The energy of one array search with one match and one-bit misses in the other words, in fJ."""
    vdd = word.vdd
    window = word.timeline.lead + word.timeline.strobe + word.timeline.width
    tail = word.bias.tail_a * window * vdd
    # a miss's comparator runs from the window's opening to its trip, and its second stage's load
    # from the comparator's switch to the trip
    miss_tail = word.bias.tail_a * (word.timeline.lead + miss.trip) * vdd
    load = word.bias.load_a * max(0.0, miss.trip - miss.compare) * vdd
    missed_precharge = miss.precharge_q * vdd
    missed_comparator = miss_tail + load

    matched_trace = word.search_trace(miss=False, sense_level=0.98 * vdd)
    matched = (matched_trace.precharge_q + word.c_ml * 0.02 * vdd) * vdd + tail

    lines = (word.bits // 2) * word.composite.search_line_load(word.search, words=word.words) * vdd * vdd
    logic = ((word.words - 1) * sum(word.node_cap(node) for node in MISS_NODES)
             + sum(word.node_cap(node) for node in MATCH_NODES)) * vdd * vdd
    control = word.words * sum(word.node_cap(net) for net in CONTROL_NETS) * vdd * vdd
    bias = word.bias.bias_a * vdd * word.timeline.cycle
    terms = [
        ("search lines", lines),
        ("matched word, ML and comparator", matched),
        ("15 misses, precharge", (word.words - 1) * missed_precharge),
        ("15 misses, comparator", (word.words - 1) * missed_comparator),
        ("16 words, trip and output logic", logic),
        ("control lines to 16 words", control),
        ("bias, whole cycle", bias),
    ]
    limit = limit_fj_per_bit * word.words * word.bits
    return Split(word.corner.name, "energy", [(name, 1e15 * value) for name, value in terms], limit, "fJ", [])


def split_table(splits, budget=None):
    """One column a corner, one row a term, and each term's budget (fJ) beside it where one is given."""
    names = [name for name, _ in splits[0].terms]
    unit = splits[0].unit
    width = max(len(name) for name in names + ["total", "bound"]) + 2
    lines = [f"{splits[0].kind} split ({unit})".ljust(width) + "".join(f"{entry.corner:>10}" for entry in splits)
             + (f"{'budget':>10}" if budget else "")]
    for k, name in enumerate(names):
        lines.append(name.ljust(width) + "".join(f"{entry.terms[k][1]:>10.1f}" for entry in splits)
                     + (f"{budget[name]:>10.1f}" if budget else ""))
    lines.append("total".ljust(width) + "".join(f"{entry.total:>10.1f}" for entry in splits))
    lines.append("bound".ljust(width) + "".join(f"{entry.limit:>10.1f}" for entry in splits))
    lines.append("closes".ljust(width) + "".join(f"{'yes' if entry.closes else 'no':>10}" for entry in splits))
    for entry in splits:
        for note, ok in entry.notes:
            lines.append(f"  {entry.corner}: {note}{'' if ok else ', missed'}")
    return "\n".join(lines)
