# ----------------------------------------------------------------------
# check.py  Composite quantities against their own ngspice experiments
# ----------------------------------------------------------------------

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sizes as sizes_file
from . import composite
from .characterise import header
from .corners import corner as table_corner
from .spice import Run, SpiceError, read_table, run_all
from .store import EXTRACTED_CELL

TOLERANCE = 0.30
FOLDER = Path("build/model/check")
MEASURES = "measures.txt"
END = "end"

# Charge ramps
RAMP   = 1e-9
SETTLE = 0.2e-9
STEP   = 5e-12

# MLp rise
RISE_LEVEL    = 0.3
RISE_FRACTION = 0.8
RISE_STOP     = 5e-9
RISE_STEP     = 2e-12
START_BOUND   = 0.01

# ML precharge
PRECHARGE_FRACTION = 0.5
PRECHARGE_STOP     = 2e-9
PRECHARGE_STEP     = 1e-12

# Sweeps and loads
CEILING_STEP = 1e-3
RAIL_DEVICES = 10
RAIL_WIDTH   = 2.0
RAIL_LENGTH  = 0.13
HELD_BOUND   = 0.1

FAILED = re.compile(r"^\s*meas\w*\s.*\bfailed\b.*$|^\s*error:\s*measure\b.*$", re.I | re.M)
STORAGE = {1: (1.0, 0.0, 0.0, 1.0), 0: (0.0, 1.0, 1.0, 0.0)}


class CheckError(SpiceError):
    pass


@dataclass(frozen=True)
class Comparison:
    """One composite quantity of the model beside its simulated value, both in unit."""

    quantity: str
    corner: str
    model_value: float
    simulated_value: float
    unit: str

    def __post_init__(self):
        for value in (self.model_value, self.simulated_value):
            if not math.isfinite(value):
                raise CheckError(f"{self.quantity} at {self.corner}: {value} is not a decided value")
        if self.simulated_value == 0:
            raise CheckError(f"{self.quantity} at {self.corner}: the simulation gives 0 {self.unit}")

    @property
    def ratio(self):
        return self.model_value / self.simulated_value

    @property
    def passed(self):
        return abs(self.ratio - 1) <= TOLERANCE


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def read_measures(folder, names):
    """The named measurements of a run. A failed, missing, repeated or unparsed one raises."""
    folder = Path(folder)
    log = folder / "ngspice.log"
    try:
        text = log.read_text(errors="replace")
        if (folder / "ngspice.err").exists():
            text += (folder / "ngspice.err").read_text(errors="replace")
    except OSError as problem:
        raise CheckError(f"{log}: cannot be read ({problem})") from problem
    failed = FAILED.search(text)
    if failed:
        raise CheckError(f"{log}: ngspice reports '{failed.group(0).strip()}'")

    path = folder / MEASURES
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise CheckError(f"{path}: cannot be read ({problem})") from problem
    if not lines or lines[-1].strip() != END:
        raise CheckError(f"{path}: does not end with its '{END}' line, so it is truncated")

    values = {}
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"{path}:{number}: '{line}' is not a name and a value")
        name, field = fields
        if name not in names:
            raise CheckError(f"{path}:{number}: {name} is not a measurement of this run")
        if name in values:
            raise CheckError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(field)
        except ValueError as problem:
            raise CheckError(f"{path}:{number}: the value of {name} does not parse ({problem})") from problem
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: the value of {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{path}: holds no {', '.join(missing)}")
    return values


def read_sweep(path, points, first, last):
    """The two columns of a DC sweep, with exactly the points expected from first to last."""
    sweep = read_table(path, 2)
    if sweep.shape[0] != points:
        raise CheckError(f"{path}: {sweep.shape[0]} points, {points} expected")
    if not (math.isclose(sweep[0, 0], first, abs_tol=1e-6) and math.isclose(sweep[-1, 0], last, abs_tol=1e-6)):
        raise CheckError(f"{path}: the sweep runs from {sweep[0, 0]:g} to {sweep[-1, 0]:g}, "
                         f"not {first:g} to {last:g}")
    return sweep[:, 0], sweep[:, 1]


def positive(name, value):
    if not value > 0:
        raise CheckError(f"{name}: {value:g} where a positive value was expected")
    return value


def crossing(levels, currents, target):
    """The level where a falling current first reaches target, interpolated in log current."""
    levels, currents = np.asarray(levels, float), np.asarray(currents, float)
    above = currents > target
    if not above[0]:
        raise CheckError(f"the current starts at {currents[0]:.3g} A, not above {target:.3g} A")
    below = np.flatnonzero(~above)
    if not below.size:
        raise CheckError(f"the current never falls to {target:.3g} A over the sweep")
    index = below[0]
    high, low = currents[index - 1], currents[index]
    if low > 0:
        fraction = math.log(high / target) / math.log(high / low)
    else:
        fraction = (high - target) / (high - low)
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def check_storage(values, cells, vdd, where):
    """Every storage node must still hold its entry at the end of the run."""
    for name, entry in cells:
        q1, _, q0, _ = STORAGE[entry]
        for node, level in ((f"q1_{name}", q1), (f"q0_{name}", q0)):
            if abs(values[f"held_{node}"] - level * vdd) > HELD_BOUND * vdd:
                raise CheckError(f"{where}: {node} ends at {values[f'held_{node}']:.3f} V, "
                                 f"so cell {name} lost its entry {entry}")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def device(name, model, drain, gate, source, bulk, w, l):
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={w:.3f}u l={l:.3f}u ng=1"


def cell(name, entry, ml, mlp, sl, slb, vdd):
    """An extracted cell with its word and bit lines at 0 and its entry set by .ic."""
    nodes = [f"{node}_{name}" for node in ("q1", "q1b", "q0", "q0b")]
    instance = f"X{name} vdd 0 0 0 0 0 0 {sl} {slb} {ml} {mlp} {' '.join(nodes)} tcam_cell"
    levels = " ".join(f"v({node})={level * vdd:g}" for node, level in zip(nodes, STORAGE[entry]))
    return [instance, f".ic {levels}"]


def storage_names(cells):
    return [f"held_{node}_{name}" for name, _ in cells for node in ("q1", "q0")]


def storage_measures(cells, time):
    return [f"meas tran held_{node}_{name} FIND v({node}_{name}) AT={time:g}"
            for name, _ in cells for node in ("q1", "q0")]


def control(analysis, measures, names):
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *analysis, *measures]
    for number, name in enumerate(names):
        lines.append(f'echo "{name} $&{name}" {">" if number == 0 else ">>"} {MEASURES}')
    if names:
        lines.append(f'echo "{END}" >> {MEASURES}')
    lines += ["echo MODEL RUN FINISHED", "quit", ".endc", ".end"]
    return lines


def include(extracted):
    extracted = Path(extracted)
    if not extracted.is_file():
        raise CheckError(f"{extracted} is missing; run `signoff run signoff/tcam.toml --only pex` first")
    return f".include {extracted.resolve()}"


def charge_deck(corner, title, driven, body, cells=(), extracted=None):
    """A ramp of the driven node from 0 to VDD, with the charge its source delivers."""
    stop = RAMP + SETTLE
    lines = header(corner, title)
    if extracted is not None:
        lines.append(include(extracted))
    lines += [f"Vdd vdd 0 {corner.vdd:g}", f"Vdrive {driven} 0 pwl(0 0 {RAMP:g} {corner.vdd:g})", *body]
    names = ["charge"] + storage_names(cells)
    measures = [f"meas tran charge INTEG i(vdrive) from=0 to={stop:g}"] + storage_measures(cells, stop)
    lines += control([f"tran {STEP:g} {stop:g} 0 {STEP:g}"], measures, names)
    return "\n".join(lines) + "\n", names


def word_body(cells, ml, mlp, vdd, search_lines):
    body = []
    for name, entry in cells:
        body += cell(name, entry, ml, mlp, *search_lines[name], vdd)
    return body


# ----------------------------------------------------------------------
# Bench of one corner
# ----------------------------------------------------------------------
@dataclass
class Bench:
    model: object
    corner: object
    search: composite.Search
    folder: Path = FOLDER
    extracted: Path = EXTRACTED_CELL
    progress: bool = True

    @property
    def quantities(self):
        return composite.Corner(self.model, self.corner.name, self.corner.vdd)

    @property
    def vdd(self):
        return self.corner.vdd

    def run(self, quantity, deck):
        folder = Path(self.folder) / quantity / self.corner.name
        (folder / MEASURES).unlink(missing_ok=True)
        run_all([Run(f"{quantity} {self.corner.name}", folder, deck)], jobs=1, progress=self.progress)
        return folder

    def charge(self, quantity, deck, names, cells=()):
        folder = self.run(quantity, deck)
        values = read_measures(folder, names)
        check_storage(values, cells, self.vdd, f"{quantity} at {self.corner.name}")
        return positive(f"{quantity} at {self.corner.name}", -values["charge"])

    def compare(self, quantity, model_value, simulated_value, unit):
        return Comparison(quantity, self.corner.name, float(model_value), float(simulated_value), unit)


# ----------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------
def ml_capacitance(bench):
    """ML of a word of extracted cells, one per bit, each storing 1 (Q1 high, Q0 low), with the key 1 in every
    column (SL high, SLB low) and MLP, WL and the bit lines at 0. No stack conducts, because the SL stack has
    Q0 low and the SLB stack has SLB low. C is the charge of a ramp from 0 to VDD over VDD."""
    cells = [(f"c{column}", 1) for column in range(bench.search.bits)]
    search_lines = {name: ("vdd", "0") for name, _ in cells}
    body = word_body(cells, "ml", "0", bench.vdd, search_lines)
    deck, names = charge_deck(bench.corner, f"ML capacitance of a word at {bench.corner.name}", "ml", body,
                              cells, bench.extracted)
    charge = bench.charge("ml_capacitance", deck, names, cells)
    model = bench.quantities.ml_capacitance(bench.search)
    return bench.compare("ml_capacitance", 1e15 * model, 1e15 * charge / bench.vdd, "fF")


def mlp_capacitance(bench):
    """MLP of a word of extracted cells, one per bit, each storing 1, with ML at 0 and the key 1 in every column
    (SL high, SLB low). One data gate of each cell is high and no stack conducts, because the SL stack
    has Q0 low and the SLB stack has SLB low."""
    cells = [(f"c{column}", 1) for column in range(bench.search.bits)]
    search_lines = {name: ("vdd", "0") for name, _ in cells}
    body = word_body(cells, "0", "mlp", bench.vdd, search_lines)
    deck, names = charge_deck(bench.corner, f"MLP capacitance of a word at {bench.corner.name}", "mlp", body,
                              cells, bench.extracted)
    charge = bench.charge("mlp_capacitance", deck, names, cells)
    model = bench.quantities.mlp_capacitance(bench.search)
    return bench.compare("mlp_capacitance", 1e15 * model, 1e15 * charge / bench.vdd, "fF")


def search_line_load(bench, words=16):
    """One SL over a column of 16 extracted cells, one per word, each with its own ML and MLP at 0 and
    SLB at 0. Every cell stores 0 (Q0 high), so the data device ties the search device's source to MLP and
    the search gate sees its source and drain grounded, as in the gate characterisation."""
    cells = [(f"w{word}", 0) for word in range(words)]
    body = []
    for name, entry in cells:
        body += cell(name, entry, "0", "0", "sl", "0", bench.vdd)
    deck, names = charge_deck(bench.corner, f"Search line load of a column at {bench.corner.name}", "sl", body,
                              cells, bench.extracted)
    charge = bench.charge("search_line_load", deck, names, cells)
    model = bench.quantities.search_line_load(bench.search, words=words)
    return bench.compare("search_line_load", 1e15 * model, 1e15 * charge / bench.vdd, "fF")


# ----------------------------------------------------------------------
# Stack
# ----------------------------------------------------------------------
def stack_lines(search):
    return [device("search", "sg13_lv_nmos", "ml", "vdd", "mid", "0", *search.ml_side),
            device("data", "sg13_lv_nmos", "mid", "vdd", "mlp", "0", *search.mlp_side)]


def stack_current(bench):
    """DC current of the search and data devices in series (schematic instances), both gates at VDD,
    MLp at 0 and ML at VDD and at VDD/2. Gives two comparisons."""
    vdd = bench.vdd
    lines = header(bench.corner, f"Stack current at {bench.corner.name}")
    lines += [f"Vdd vdd 0 {vdd:g}", f"Vml ml 0 {vdd:g}", "Vmlp mlp 0 0", *stack_lines(bench.search)]
    lines += control([f"dc vml {vdd / 2:g} {vdd:g} {vdd / 2:g}", "wrdata stack.dat i(vml)"], [], [])
    folder = bench.run("stack_current", "\n".join(lines) + "\n")
    _, currents = read_sweep(folder / "stack.dat", 2, vdd / 2, vdd)
    found = []
    for level, label, current in ((vdd, "VDD", currents[1]), (vdd / 2, "VDD/2", currents[0])):
        quantity = f"stack_current (ML = {label})"
        simulated = positive(f"{quantity} at {bench.corner.name}", -current)
        model = bench.quantities.stack_current(bench.search, level)
        found.append(bench.compare(quantity, 1e6 * model, 1e6 * simulated, "uA"))
    return found


def mlp_ceiling(bench):
    """DC sweep of MLp with ML and both gates at VDD. The ceiling is the MLp level where the stack
    current falls to composite.CEILING_CURRENT_PER_SQUARE times the W/L of the device next to MLp."""
    vdd = bench.vdd
    points = round(vdd / CEILING_STEP) + 1
    lines = header(bench.corner, f"MLp ceiling at {bench.corner.name}")
    lines += [f"Vdd vdd 0 {vdd:g}", f"Vml ml 0 {vdd:g}", "Vmlp mlp 0 0", *stack_lines(bench.search)]
    lines += control([f"dc vmlp 0 {vdd:g} {CEILING_STEP:g}", "wrdata ceiling.dat i(vml)"], [], [])
    folder = bench.run("mlp_ceiling", "\n".join(lines) + "\n")
    levels, currents = read_sweep(folder / "ceiling.dat", points, 0.0, vdd)
    width, length = bench.search.mlp_side
    target = composite.CEILING_CURRENT_PER_SQUARE * width / length
    try:
        simulated = crossing(levels, -currents, target)
    except CheckError as problem:
        raise CheckError(f"mlp_ceiling at {bench.corner.name}: {problem}") from None
    return bench.compare("mlp_ceiling", bench.quantities.mlp_ceiling(bench.search), simulated, "V")


def rise_level(quantities, search):
    """The MLp level of the rise comparison, RISE_LEVEL unless that is too near the model's ceiling."""
    return min(RISE_LEVEL, RISE_FRACTION * quantities.mlp_ceiling(search))


def mlp_rise(bench):
    """Transient of a word of extracted cells, one per bit, each storing 1, with ML held at VDD by a source.
    Every column but column 0 searches for 1 (SL high, SLB low) and match, and column 0 searches for 0 (SLB high),
    so exactly its SLB stack conducts. MLP starts at 0 by .ic and carries nothing but the cells."""
    vdd = bench.vdd
    quantities = bench.quantities
    level = rise_level(quantities, bench.search)
    cells = [(f"c{column}", 1) for column in range(bench.search.bits)]
    search_lines = {name: ("vdd", "0") for name, _ in cells}
    search_lines["c0"] = ("0", "vdd")

    deck = header(bench.corner, f"MLp rise of a word with one mismatch at {bench.corner.name}")
    deck += [include(bench.extracted), f"Vdd vdd 0 {vdd:g}", f"Vml ml 0 {vdd:g}",
             *word_body(cells, "ml", "mlp", vdd, search_lines), ".ic v(mlp)=0"]
    names = ["start", "rise"] + storage_names(cells)
    measures = ["meas tran start FIND v(mlp) AT=0", f"meas tran rise WHEN v(mlp)={level:g} RISE=1"]
    measures += storage_measures(cells, RISE_STOP)
    deck += control([f"tran {RISE_STEP:g} {RISE_STOP:g} 0 {RISE_STEP:g}"], measures, names)

    quantity = f"mlp_rise (to {level:.3g} V)"
    simulated = rise_time(bench, "mlp_rise", deck, names, cells, "MLP", quantity)
    return bench.compare(quantity, 1e12 * quantities.mlp_rise(bench.search, level), 1e12 * simulated, "ps")


def rise_time(bench, key, deck, names, cells, node, quantity):
    """Run a rise deck and return its rise time, after checking the stored cells and the node's start at 0."""
    where = f"{quantity} at {bench.corner.name}"
    folder = bench.run(key, "\n".join(deck) + "\n")
    values = read_measures(folder, names)
    check_storage(values, cells, bench.vdd, where)
    if abs(values["start"]) > START_BOUND:
        raise CheckError(f"{where}: {node} starts at {values['start']:.3f} V, not at 0")
    return positive(where, values["rise"])


# ----------------------------------------------------------------------
# Precharge and rail
# ----------------------------------------------------------------------
def precharge_lines(search, ml):
    """The enable and trip PMOS in series as the word periphery draws them, both gates at 0."""
    return [device("pen", "sg13_lv_pmos", "pch", "0", "vdd", "vdd", search.precharge_w, search.precharge_l),
            device("ptr", "sg13_lv_pmos", ml, "0", "pch", "vdd", search.precharge_w, search.precharge_l)]


def precharge_current(bench):
    """DC current of the series precharge (schematic instances), gates at 0, n-wells at VDD, with the
    drain of the trip device at 0 and at VDD/2 and the inner node left to settle. Gives two comparisons."""
    vdd = bench.vdd
    search = bench.search
    lines = header(bench.corner, f"Precharge current at {bench.corner.name}")
    lines += [f"Vdd vdd 0 {vdd:g}", "Vdrain drain 0 0", *precharge_lines(search, "drain")]
    lines += control([f"dc vdrain 0 {vdd / 2:g} {vdd / 2:g}", "wrdata precharge.dat i(vdrain)"], [], [])
    folder = bench.run("precharge_current", "\n".join(lines) + "\n")
    _, currents = read_sweep(folder / "precharge.dat", 2, 0.0, vdd / 2)
    found = []
    for level, label, current in ((0.0, "0", currents[0]), (vdd / 2, "VDD/2", currents[1])):
        quantity = f"precharge_current (ML = {label})"
        simulated = positive(f"{quantity} at {bench.corner.name}", current)
        model = bench.quantities.precharge_current(search, level)
        found.append(bench.compare(quantity, 1e6 * model, 1e6 * simulated, "uA"))
    return found


def precharge_time(bench):
    """Transient of a word of extracted cells, one per bit, each storing 1, with the key 1 in every column and
    MLP at 0, so no stack conducts, and the series precharge on ML with both gates at 0. ML starts at 0 by .ic,
    with the inner node at its operating point, and the time to VDD/2 is measured. The drain of the trip
    device also loads ML here, which the model's ML capacitance leaves out."""
    vdd = bench.vdd
    quantities = bench.quantities
    level = PRECHARGE_FRACTION * vdd
    cells = [(f"c{column}", 1) for column in range(bench.search.bits)]
    search_lines = {name: ("vdd", "0") for name, _ in cells}

    deck = header(bench.corner, f"Precharge of a word's ML at {bench.corner.name}")
    deck += [include(bench.extracted), f"Vdd vdd 0 {vdd:g}", *precharge_lines(bench.search, "ml"),
             *word_body(cells, "ml", "0", vdd, search_lines), ".ic v(ml)=0"]
    names = ["start", "rise"] + storage_names(cells)
    measures = ["meas tran start FIND v(ml) AT=0", f"meas tran rise WHEN v(ml)={level:g} RISE=1"]
    measures += storage_measures(cells, PRECHARGE_STOP)
    deck += control([f"tran {PRECHARGE_STEP:g} {PRECHARGE_STOP:g} 0 {PRECHARGE_STEP:g}"], measures, names)

    quantity = "precharge_time (to VDD/2)"
    simulated = rise_time(bench, "precharge_time", deck, names, cells, "ML", quantity)
    model = quantities.precharge_time(bench.search, quantities.ml_capacitance(bench.search), PRECHARGE_FRACTION)
    return bench.compare(quantity, 1e12 * model, 1e12 * simulated, "ps")


def rail_charge(bench):
    """Charge of a rail ramped from 0 to VDD that carries the drains of ten 2/0.13 um PMOS (20 um in all),
    whose gates, sources and n-well are at VDD, so every device is off."""
    body = [device(f"rail{number}", "sg13_lv_pmos", "rail", "vdd", "vdd", "vdd", RAIL_WIDTH, RAIL_LENGTH)
            for number in range(RAIL_DEVICES)]
    deck, names = charge_deck(bench.corner, f"Rail charge at {bench.corner.name}", "rail", body)
    charge = bench.charge("rail_charge", deck, names)
    model = bench.quantities.rail_charge(RAIL_DEVICES * RAIL_WIDTH, 0.0)
    return bench.compare(f"rail_charge ({RAIL_DEVICES * RAIL_WIDTH:g} um)", 1e15 * model, 1e15 * charge, "fC")


# ----------------------------------------------------------------------
# All comparisons
# ----------------------------------------------------------------------
QUANTITIES = (ml_capacitance, mlp_capacitance, search_line_load, stack_current, mlp_ceiling, mlp_rise,
              precharge_current, precharge_time, rail_charge)


def compare_all(model, table, corners=("tt", "ss_cold"), jobs=2, folder=FOLDER, sizes=None,
                extracted=EXTRACTED_CELL, progress=True):
    """Every quantity at every named corner, at most jobs ngspice runs at once."""
    include(extracted)
    search = composite.Search.from_sizes(sizes if sizes is not None else sizes_file.read())
    benches = [Bench(model, table_corner(table, name), search, Path(folder), Path(extracted), progress)
               for name in corners]
    tasks = [(quantity, bench) for bench in benches for quantity in QUANTITIES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda task: task[0](task[1]), tasks))
    found = []
    for result in results:
        found += result if isinstance(result, list) else [result]
    return found


def table(comparisons):
    width = max([len("quantity")] + [len(entry.quantity) for entry in comparisons])
    lines = [f"{'quantity':<{width}}  {'corner':<8} {'model':>10} {'simulated':>10}  {'unit':<4} {'ratio':>6}  verdict"]
    for entry in comparisons:
        lines.append(f"{entry.quantity:<{width}}  {entry.corner:<8} {entry.model_value:>10.4g} "
                     f"{entry.simulated_value:>10.4g}  {entry.unit:<4} {entry.ratio:>6.3f}  "
                     f"{'pass' if entry.passed else 'miss'}")
    return "\n".join(lines)
