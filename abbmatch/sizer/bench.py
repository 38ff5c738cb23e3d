# ----------------------------------------------------------------------
# bench.py  Word bench cases, timeline, decks and figures
# ----------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .. import netlist
from ..model.spice import Run, SpiceError, library_path

TEMPLATES = Path(__file__).with_name("templates")
TIMING = Path("design/timing.toml")
STORED = 0xA5C3
WILD = 0x0F0F
CONTROLS = ("RST", "RSTN", "MRST", "WIN", "STB")
DUMMY_CONTROLS = ("RST", "RSTN", "MRST", "WIN")
OFFSET_SPAN = 0.5
OFFSET_STEPS = 6
STEPPED_STEP = 0.01
STEPPED_COUNT = 60
LATCH_SETTLE = 300e-12
# Supply branches of the word periphery, each one device from VDD (PSP instance names)
BRANCHES = {"precharge": "pen.nsg13_lv_pmos", "tail": "ct.nsg13_lv_pmos", "stage": "g1.nsg13_lv_pmos",
            "restore": "g5.nsg13_lv_pmos"}
IDLE_LEAD = 100e-12
# The tail is read once it has settled after the window's opening and before any miss trips
TAIL_AFTER = 100e-12


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def bits(value, width):
    return tuple((value >> column) & 1 for column in range(width))


def flip(key, columns):
    return tuple(1 - bit if column in columns else bit for column, bit in enumerate(key))


def invert(key):
    return tuple(1 - bit for bit in key)


@dataclass(frozen=True)
class Case:
    """A stored word (0, 1 or "x" per column) and the keys of consecutive searches.

    The lines hold `before` until the first search. The last search is the measured one, and for an
    energy case its cycle must end in the state in which it began.
    """

    name: str
    stored: tuple
    keys: tuple
    before: tuple
    energy: bool = False

    @property
    def width(self):
        return len(self.stored)

    @property
    def measured(self):
        return len(self.keys) - 1

    def misses(self, search):
        key = self.keys[search]
        return [c for c in range(self.width) if self.stored[c] != "x" and self.stored[c] != key[c]]

    def expects_match(self, search):
        return not self.misses(search)

    def line_state(self, search):
        return self.before if search < 0 else self.keys[search]

    def rising_line(self, search, column):
        """The search line of a column that rises at a search, or None when the column holds."""
        old, new = self.line_state(search - 1)[column], self.keys[search][column]
        if old == new:
            return None
        return f"SL{column}" if new == 1 else f"SLB{column}"


def one_bit_miss(column, width, stored=STORED):
    """A miss in one column after a miss in every other column, so the cycle starts and ends tripped."""
    word = bits(stored, width)
    key = flip(word, {column})
    return Case(f"miss_c{column:02d}", word, (invert(key), key), key, energy=True)


def full_match(width, stored=STORED):
    """A match straight after its complement key, so every search line of the word switches."""
    word = bits(stored, width)
    return Case("match", word, (invert(word), word), word)


def wildcard_match(width, stored=STORED, wild=WILD):
    """A wildcard match after another match that differs in the X columns, which start and end matched."""
    columns = {c for c in range(width) if (wild >> c) & 1}
    word = bits(stored, width)
    entry = tuple("x" if c in columns else bit for c, bit in enumerate(word))
    key = flip(word, columns)
    return Case("wildcard", entry, (word, key), key, energy=True)


def miss_then_match(column, width, stored=STORED):
    """A one-bit miss and, one cycle later, a match in the same word."""
    word = bits(stored, width)
    key = flip(word, {column})
    return Case(f"miss_match_c{column:02d}", word, (key, word), invert(key))


# ----------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------

def read_timing(path=TIMING):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SpiceError(f"the timing file {path} cannot be read: {problem}") from problem


@dataclass(frozen=True)
class Timeline:
    """Event times (s) of a run of searches, every edge centred on its nominal time."""

    cycle: float
    ramp: float
    reset: float
    release: float
    lead: float
    strobe: float
    width: float
    quiet: float

    @classmethod
    def from_timing(cls, timing):
        try:
            search = timing["search"]
            values = {name: float(search[key]) * scale for name, key, scale in (
                ("cycle", "cycle_ns", 1e-9), ("ramp", "edge_ps", 1e-12 / 0.8), ("reset", "reset_ps", 1e-12),
                ("release", "mlp_release_ps", 1e-12), ("lead", "compare_lead_ps", 1e-12),
                ("strobe", "strobe_ps", 1e-12), ("width", "strobe_width_ps", 1e-12), ("quiet", "quiet_ps", 1e-12))}
        except (KeyError, TypeError, ValueError) as problem:
            raise SpiceError(f"the timing record lacks or garbles {problem}") from problem
        timeline = cls(**values)
        if not 0 < timeline.lead < timeline.reset or timeline.release >= timeline.strobe:
            raise SpiceError("the timing record must open the window inside the reset and release MLp before the strobe")
        if not timeline.strobe + timeline.width < timeline.quiet < timeline.cycle - timeline.reset:
            raise SpiceError("the quiet instant must lie between the window's close and the next reset")
        return timeline

    def edge(self, search):
        return self.reset + search * self.cycle

    def close(self, search):
        return self.edge(search) + self.strobe + self.width

    def latched(self, search):
        return self.close(search) + LATCH_SETTLE

    def quiet_after(self, search):
        return self.edge(search) + self.quiet

    def idle_before(self, search):
        return self.edge(search) - self.reset - IDLE_LEAD


def waveforms(case, timeline, vdd):
    """Initial level and (time, level) steps of every line and control source."""
    signals = {}
    for column in range(case.width):
        for name, level in ((f"SL{column}", 1), (f"SLB{column}", 0)):
            steps = [(timeline.edge(i), vdd if key[column] == level else 0.0) for i, key in enumerate(case.keys)]
            signals[name] = (vdd if case.before[column] == level else 0.0, steps)
    control = {name: [] for name in CONTROLS}
    for i in range(len(case.keys)):
        edge, close = timeline.edge(i), timeline.close(i)
        if i:
            control["RST"].append((edge - timeline.reset, vdd))
            control["RSTN"].append((edge - timeline.reset, 0.0))
            control["MRST"].append((edge - timeline.reset, vdd))
        control["RST"].append((edge, 0.0))
        control["RSTN"].append((edge, vdd))
        control["MRST"].append((edge + timeline.release, 0.0))
        control["WIN"] += [(edge - timeline.lead, vdd), (close, 0.0)]
        control["STB"] += [(edge + timeline.strobe, vdd), (close, 0.0)]
    initial = {"RST": vdd, "RSTN": 0.0, "MRST": vdd, "WIN": 0.0, "STB": 0.0}
    for name in CONTROLS:
        signals[name] = (initial[name], sorted(control[name]))
    return signals


def pwl(initial, steps, ramp, start=0.0):
    """PWL points from `start` on, each step a ramp centred on its time."""
    level = initial
    points = []
    for time, value in steps:
        if time + ramp / 2 <= start:
            level = value
            continue
        if time - ramp / 2 < start:
            raise SpiceError(f"a run cannot start at {start:.4e} s inside an edge at {time:.4e} s")
        if not points:
            points.append((0.0, level))
        points.append((time - ramp / 2 - start, points[-1][1]))
        points.append((time + ramp / 2 - start, value))
    if not points:
        points.append((0.0, level))
    if len(points) > 1 and points[1][0] <= 0.0:
        points.pop(0)
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


# ----------------------------------------------------------------------
# Netlists and nodes
# ----------------------------------------------------------------------

def cells(sizes, offset_probe=False):
    width = sizes["array"]["bits"]
    return "\n".join([netlist.render_cell(sizes), netlist.render("ep_periphery.sp.j2", sizes, offset_probe=offset_probe),
                      netlist.render("search_bias.sp.j2", sizes), netlist.render("tcam_word.sp.j2", sizes, bits=width),
                      netlist.render("ep_dummy.sp.j2", sizes)])


def dummies(sizes):
    """Front ends that stand for the array's other words on the shared bias."""
    return sizes["array"]["words"] - 1


def subckt_nets(text):
    """Ports and internal nets of every subcircuit of a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = (fields[1], fields[2:], {})
            continue
        if head == ".ends":
            name, ports, nets = current
            found[name] = (ports, [net for net in nets if net not in ports])
            current = None
            continue
        if current is None:
            continue
        if head.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            for net in words[:-1]:
                current[2].setdefault(net, None)
        elif head.startswith("v"):
            for net in fields[1:3]:
                current[2].setdefault(net, None)
    return found


def state_nodes(text, dummies=0, top=("ML", "MLP", "MATCH", "VBN", "VBP", "VBT", "VREF")):
    """Every net of the bench's word, bias and dummy front end whose level is stored from cycle to cycle."""
    nets = subckt_nets(text)
    nodes = list(top)
    word_ports, word_nets = nets["tcam_word"]
    nodes += [f"xw.{net}" for net in word_nets]
    width = sum(1 for net in word_ports if re.fullmatch(r"SL\d+", net))
    _, cell_nets = nets["tcam_cell"]
    nodes += [f"xw.xc{c}.{net}" for c in range(width) for net in cell_nets]
    _, periphery_nets = nets["ep_periphery"]
    nodes += [f"xw.xp.{net}" for net in periphery_nets if net != "cin"]
    _, bias_nets = nets["search_bias"]
    nodes += [f"xbias.{net}" for net in bias_nets]
    if dummies:
        _, dummy_nets = nets["ep_dummy"]
        nodes += [f"xd0.{net}" for net in dummy_nets]
    return nodes


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    environment.filters["device_current"] = lambda device: f"@n.xw.xp.x{device}[ids]"
    return environment


def deck(corner, case, sizes, timeline, wiring, nodes, mode="main", start=0.0, state=None, sense=1.0,
         resistor="typ", span=OFFSET_SPAN, steps=OFFSET_STEPS):
    """A deck of the case; mode main, offset (bisection to the flip) or stepped (second analysis)."""
    measured = case.measured
    signals = waveforms(case, timeline, corner.vdd)
    sources = {name: pwl(initial, steps, timeline.ramp, start) for name, (initial, steps) in signals.items()}
    searches = []
    for i in range(len(case.keys)):
        misses = case.misses(i)
        searches.append({
            "index": i,
            "edge": timeline.edge(i) - start,
            "close": timeline.close(i) - start,
            "latched": timeline.latched(i) - start,
            "miss": bool(misses),
            "line": case.rising_line(i, misses[0]) if len(misses) == 1 else None,
        })
    if mode == "main":
        stop = timeline.quiet_after(measured)
    else:
        stop = timeline.latched(measured) - start
        searches = [search for search in searches if search["index"] == measured]
    stored = {}
    for column, value in enumerate(case.stored):
        q1, q0 = (1, 0) if value == 1 else (0, 1) if value == 0 else (0, 0)
        stored.update({f"xw.q1_{column}": q1, f"xw.q1b_{column}": 1 - q1, f"xw.q0_{column}": q0,
                       f"xw.q0b_{column}": 1 - q0})
    return environment().get_template("word_bench.sp.j2").render(
        corner=corner, case=case, library=library_path(), resistors=library_path().with_name("cornerRES.lib"),
        resistor=resistor, mode=mode, sources=sources, searches=searches,
        wiring=wiring, width=case.width, stored=stored, nodes=nodes, state=state or {}, stop=stop,
        window=(timeline.quiet_after(measured - 1) - start, timeline.quiet_after(measured) - start) if mode == "main" else None,
        idle=timeline.idle_before(measured), lines=[f"{kind}{c}" for c in range(case.width) for kind in ("SL", "SLB")],
        controls=CONTROLS, span=span, steps=steps, step=STEPPED_STEP, count=STEPPED_COUNT,
        sense=sense, flip_at=timeline.latched(measured) - start, sink=sizes["word"]["mlp_sink"], branches=BRANCHES,
        dummies=dummies(sizes), dummy_controls=DUMMY_CONTROLS, lead=timeline.lead, tail_after=TAIL_AFTER)


def prepare(folder, sizes, offset_probe=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = cells(sizes, offset_probe)
    (folder / "cells.spice").write_text(text)
    return text


def main_run(folder, corner, case, sizes, timeline, wiring, resistor="typ"):
    text = prepare(folder, sizes)
    return Run(f"{corner.name} {case.name}", Path(folder),
               deck(corner, case, sizes, timeline, wiring, state_nodes(text, dummies(sizes)), resistor=resistor))


def offset_run(folder, corner, case, sizes, timeline, wiring, state, mode="offset", resistor="typ",
               span=OFFSET_SPAN, steps=OFFSET_STEPS):
    """The measured search again from the idle state before it, with an input offset on the controller."""
    text = prepare(folder, sizes, offset_probe=(mode == "offset"))
    sense = -1.0 if case.expects_match(case.measured) else 1.0
    return Run(f"{corner.name} {case.name} {mode}", Path(folder),
               deck(corner, case, sizes, timeline, wiring, state_nodes(text, dummies(sizes)), mode=mode,
                    start=timeline.idle_before(case.measured), state=state, sense=sense, resistor=resistor,
                    span=span, steps=steps))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def printed(text):
    """Every `name = value` line of a log; a value that is not a finite number fails."""
    found = {}
    for match in re.finditer(r"^([A-Za-z_]\w*)\s*=\s*(\S+)", text, re.M):
        name, value = match.group(1), match.group(2)
        if not re.fullmatch(NUMBER, value):
            raise SpiceError(f"the bench printed {name} = {value}, which is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise SpiceError(f"the bench printed {name} = {value}, which is not finite")
        found[name] = number
    return found


def read_log(folder):
    path = Path(folder) / "ngspice.log"
    try:
        return path.read_text(errors="replace")
    except OSError as problem:
        raise SpiceError(f"{path} cannot be read: {problem}") from problem


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: the bench printed no {', '.join(missing)}")
    return found


def main_names(case, nodes):
    names = [f"{branch}_q" for branch in BRANCHES] + ["sense_switch_v", "word_q", "bias_q", "lines_q", "control_q", "vbn_v", "vbp_v", "vbt_v", "vref_v", "sink_a",
             "tail_a", "vref_idle_v", "vref_max_v"]
    for i in range(len(case.keys)):
        names += [f"match_v_{i}", f"trip_v_{i}", f"ml_strobe_v_{i}", f"ml_peak_v_{i}"]
        if case.expects_match(i):
            names += [f"cy_max_v_{i}", f"tb_min_v_{i}", f"trip_max_v_{i}"]
    names += [f"begin_{k}" for k in range(len(nodes))] + [f"end_{k}" for k in range(len(nodes))]
    names += [f"idle_{k}" for k in range(len(nodes))]
    return names


def main_figures(folder, case, nodes):
    found = printed(read_log(folder))
    return require(found, main_names(case, nodes), folder)


def offset_figures(folder):
    found = printed(read_log(folder))
    return require(found, ["offset_zero_v", "offset_span_v", "offset_lo_v", "offset_hi_v"], folder)


def stepped_figures(folder):
    found = printed(read_log(folder))
    return require(found, ["stepped_last_v", "stepped_flip_v"], folder)
