# ----------------------------------------------------------------------
# supply_drop.py  Supply drop at the slice's drivers and peripheries
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import time
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from .. import netlist, sizes
from ..model import corners as table_corners
from ..model import store
from ..model.fit import FitError
from ..model.spice import Run, SpiceError, library_path, run_all
from ..sizer import bench

# ----------------------------------------------------------------------
# Limits, names and files
# ----------------------------------------------------------------------

LIMIT_SHARE = 0.03        # of the corner's VDD, on either net
GROUND_GAP  = 10e-3       # V, on VSS between a word's sink or mirror and the bias block
CELL        = "tcam_slice4"
NETS        = ("VDD", "VSS")
DRIVERS     = {"VDD": "sg13_lv_pmos", "VSS": "sg13_lv_nmos"}
MOS         = frozenset(DRIVERS.values())
LINE        = re.compile(r"(SLB?)(\d+)")
PERIPHERY   = re.compile(r"xp(\d+)_")
SINK        = re.compile(r"MLP(\d+)")
MIRROR      = re.compile(r"xp(\d+)_c[am]")
BIAS_CELL   = "search_bias"
BIAS_INNER  = "xb_"
BIAS_NETS   = frozenset(("VDD", "VSS", "VBN", "VBP", "VBT", "VREF"))
NUMBER      = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LENGTH      = re.compile(rf"({NUMBER.pattern})([fpnum]?)")
SCALES      = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

EXTRACTED   = Path("build/signoff/tcam/netlists/tcam_slice4.spice")
FOLDER      = Path("build/supply_drop")
LIMITS      = Path("signoff/tcam.limits.toml")

# SRCH falls at 0.5 ns, KEY rises at 1 ns and SRCH rises again at 1.5 ns, so SL rises and SLB
# falls; the same is repeated from 3.5 ns with KEY falling, so that each line rises once. The
# peaks are taken over every edge, from 0.25 ns to the end.
COLUMN_STOP = 7e-9
COLUMN_TURN = 3.5e-9
COLUMN_FROM = 0.25e-9
SWITCHED    = 0.9         # share of VDD that a line must reach by the end
WORD_CASE   = 0           # column of the word bench's one-bit miss


class DropError(Exception):
    pass


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    width: float

    @property
    def diffusions(self):
        return self.nodes[0], self.nodes[2]


@dataclass
class Extraction:
    path: Path
    ports: tuple
    resistors: list
    devices: list


def net_of(node):
    """The net of an extracted node, which Magic names <net>__<label>."""
    return node.split("__", 1)[0]


def parse_length(text, where):
    found = LENGTH.fullmatch(text)
    if not found:
        raise DropError(f"{where}: cannot read the length {text!r}")
    value = float(found.group(1)) * SCALES[found.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise DropError(f"{where}: the length {text!r} is not a positive number")
    return value


def parse_resistor(fields, where):
    if len(fields) != 4 or not NUMBER.fullmatch(fields[3]):
        raise DropError(f"{where}: cannot read the resistor line '{' '.join(fields)}'")
    ohms = float(fields[3])
    if not math.isfinite(ohms) or ohms <= 0:
        raise DropError(f"{where}: resistor {fields[0]} has the value {fields[3]}, not a positive resistance")
    return fields[0], fields[1], fields[2], ohms


def parse_device(fields, where):
    names = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if fields[1:len(names) + 1] != names or len(names) < 3:
        raise DropError(f"{where}: cannot read the device line '{' '.join(fields)}'")
    model = names[-1]
    nodes = tuple(names[:-1])
    if model not in MOS:
        return Device(fields[0], nodes, model, 0.0)
    values = dict(parameter.split("=", 1) for parameter in parameters)
    if len(nodes) != 4 or "w" not in values:
        raise DropError(f"{where}: {model} {fields[0]} needs four terminals and a width")
    width = parse_length(values["w"], where)
    if "m" in values:
        if not re.fullmatch(r"\d+", values["m"]) or int(values["m"]) < 1:
            raise DropError(f"{where}: {fields[0]} has the multiplier m={values['m']}")
        width *= int(values["m"])
    return Device(fields[0], nodes, model, width)


def read_extraction(path, cell=CELL):
    """The ports, resistors and devices of the flat subcircuit `cell`. A line that does not read fails."""
    path = Path(path)
    if not path.is_file():
        raise DropError(f"{path} is missing; run `signoff run signoff/tcam.toml` to extract {cell}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise DropError(f"{path} cannot be read: {problem}") from problem
    ports = None
    ended = False
    resistors, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2 or fields[1] != cell or ports is not None:
                raise DropError(f"{where}: only one flat subcircuit {cell} is read, found '{line.strip()}'")
            ports = tuple(fields[2:])
            continue
        if head == ".ends":
            ended = ports is not None
            continue
        if head == ".end":
            continue
        if ports is None or ended:
            raise DropError(f"{where}: '{line.strip()}' stands outside the subcircuit {cell}")
        if head.startswith("r"):
            resistors.append(parse_resistor(fields, where))
        elif head.startswith("x"):
            devices.append(parse_device(fields, where))
        elif not head.startswith("c"):
            raise DropError(f"{where}: cannot read the line '{line.strip()}'")
    if ports is None:
        raise DropError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise DropError(f"{path}: the subcircuit {cell} has no .ends, so the file was cut")
    for port in NETS:
        if port not in ports:
            raise DropError(f"{path}: {cell} has no port {port}")
    return Extraction(path, ports, resistors, devices)


# ----------------------------------------------------------------------
# Meshes and loads
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    """A column's final drivers or a word's periphery on one supply net, as (node, width, device)."""

    name: str
    net: str
    terminals: tuple

    def weights(self):
        total = sum(width for _, width, _ in self.terminals)
        found = defaultdict(float)
        for node, width, _ in self.terminals:
            found[node] += width / total
        return dict(found)


def supply_mesh(extraction, port):
    """Every node reached from `port` through resistors. A resistor into another net fails."""
    neighbours = defaultdict(list)
    for name, first, second, _ in extraction.resistors:
        neighbours[first].append((name, second))
        neighbours[second].append((name, first))
    if not neighbours[port]:
        raise DropError(f"{extraction.path}: no resistor touches port {port}, so its mesh is empty")
    found = {port}
    waiting = [port]
    while waiting:
        node = waiting.pop()
        for name, other in neighbours[node]:
            if other in found:
                continue
            if net_of(other) != port:
                raise DropError(f"{extraction.path}: resistor {name} joins the {port} mesh to node {other} of another net")
            found.add(other)
            waiting.append(other)
    return found


def supply_terminal(device, net, mesh, path):
    """The one diffusion terminal of `device` on `net`, or None. A terminal off the port's mesh fails."""
    on_net = [node for node in device.diffusions if net_of(node) == net]
    if len(on_net) != 1:
        return None
    if on_net[0] not in mesh:
        raise DropError(f"{path}: terminal {on_net[0]} of {device.name} is not joined to port {net} by "
                        "resistors, so the mesh would be singular")
    return on_net[0]


def find_loads(extraction, meshes, columns, words):
    """The loads of each net (columns c00 on and words w0 on), each with its supply terminals."""
    found = {net: defaultdict(list) for net in NETS}
    lines = {net: defaultdict(set) for net in NETS}
    for device in extraction.devices:
        if device.model not in MOS:
            continue
        nets = [net_of(node) for node in device.nodes[:3]]
        for net in NETS:
            terminal = supply_terminal(device, net, meshes[net], extraction.path)
            if terminal is None:
                continue
            other = device.diffusions[1] if terminal == device.diffusions[0] else device.diffusions[0]
            line = LINE.fullmatch(net_of(other))
            if line and device.model == DRIVERS[net]:
                column = int(line.group(2))
                if column >= columns:
                    raise DropError(f"{extraction.path}: {device.name} drives {net_of(other)}, "
                                    f"but the slice has {columns} columns")
                lines[net][column].add(line.group(1))
                found[net][f"c{column:02d}"].append((terminal, device.width, device.name))
                continue
            periphery = {int(match.group(1)) for name in nets for match in [PERIPHERY.match(name)] if match}
            if len(periphery) > 1:
                raise DropError(f"{extraction.path}: {device.name} touches the periphery of words "
                                f"{sorted(periphery)}")
            if periphery:
                word = periphery.pop()
                if word >= words:
                    raise DropError(f"{extraction.path}: {device.name} belongs to word {word}, "
                                    f"but the slice has {words} words")
                found[net][f"w{word}"].append((terminal, device.width, device.name))
    loads = {}
    for net in NETS:
        missing = [c for c in range(columns) if lines[net][c] != {"SL", "SLB"}]
        if missing:
            raise DropError(f"{extraction.path}: {', '.join(f'column {c}' for c in missing)} "
                            f"{'has' if len(missing) == 1 else 'have'} no final {DRIVERS[net]} from {net} "
                            "on both SL and SLB")
        absent = [w for w in range(words) if not found[net][f"w{w}"]]
        if absent:
            raise DropError(f"{extraction.path}: {', '.join(f'word {w}' for w in absent)} "
                            f"{'has' if len(absent) == 1 else 'have'} no periphery device on {net}")
        names = [f"c{c:02d}" for c in range(columns)] + [f"w{w}" for w in range(words)]
        loads[net] = [Load(name, net, tuple(found[net][name])) for name in names]
    return loads


# ----------------------------------------------------------------------
# Word and bias grounds
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bias:
    """The MOS devices of the bias block Xb and the VSS terminals of its nmos devices, as (node, device)."""

    devices: tuple
    terminals: tuple


@dataclass(frozen=True)
class WordGround:
    """One word's VSS terminals at its MLp sink and at its comparator's mirror, as (node, device)."""

    word: int
    sinks: tuple
    mirrors: tuple


def find_bias(extraction, mesh):
    """The bias block's devices, which check_bias counts against the schematic."""
    # Magic prefixes only Xb's inner nets with xb_, and most of its devices sit on its ports alone.
    # No other instance of the slice has a device wired to those ports only, so those are taken too.
    devices = []
    for device in extraction.devices:
        nets = {net_of(node) for node in device.nodes[:3]}
        if device.model in MOS and (any(net.startswith(BIAS_INNER) for net in nets) or nets <= BIAS_NETS):
            devices.append(device)
    if not devices:
        raise DropError(f"{extraction.path}: no device of the bias block Xb is found, on an {BIAS_INNER} net "
                        f"or on its ports {', '.join(sorted(BIAS_NETS))} alone")
    terminals = []
    for device in devices:
        terminal = supply_terminal(device, "VSS", mesh, extraction.path) if device.model == DRIVERS["VSS"] else None
        if terminal is not None:
            terminals.append((terminal, device.name))
    if not terminals:
        raise DropError(f"{extraction.path}: the bias block Xb has no {DRIVERS['VSS']} with a terminal on VSS")
    return Bias(tuple(devices), tuple(terminals))


def find_word_grounds(extraction, mesh, words):
    """The VSS terminals of every word's MLp sink and comparator mirror."""
    sinks = defaultdict(list)
    mirrors = defaultdict(list)
    for device in extraction.devices:
        if device.model != DRIVERS["VSS"]:
            continue
        terminal = supply_terminal(device, "VSS", mesh, extraction.path)
        if terminal is None:
            continue
        drain = net_of(device.diffusions[1] if terminal == device.diffusions[0] else device.diffusions[0])
        gate = net_of(device.nodes[1])
        sink = SINK.fullmatch(drain)
        mirror = MIRROR.fullmatch(drain) or MIRROR.fullmatch(gate)
        if sink and gate == "VBN":
            found, word = sinks, int(sink.group(1))
        elif mirror:
            found, word = mirrors, int(mirror.group(1))
        else:
            continue
        if word >= words:
            raise DropError(f"{extraction.path}: {device.name} belongs to word {word}, but the slice has {words} words")
        found[word].append((terminal, device.name))
    for word in range(words):
        if not sinks[word]:
            raise DropError(f"{extraction.path}: word {word} has no MLp sink, an {DRIVERS['VSS']} from MLP{word} "
                            "with its gate on VBN")
        if not mirrors[word]:
            raise DropError(f"{extraction.path}: word {word} has no comparator mirror, an {DRIVERS['VSS']} from "
                            f"VSS with its drain or gate on xp{word}_cm or xp{word}_ca")
    return [WordGround(word, tuple(sinks[word]), tuple(mirrors[word])) for word in range(words)]


def describe(models):
    return " and ".join(f"{count} {model}" for model, count in sorted(models.items())) or "no MOS device"


def check_bias(grid, record):
    """Fail unless the bias block's devices in the extraction are as many as in the schematic."""
    try:
        _, devices = netlist.instances(netlist.render(f"{BIAS_CELL}.sp.j2", record), BIAS_CELL)
    except (jinja2.TemplateError, netlist.NetlistError) as problem:
        raise DropError(f"the sizes record cannot render {BIAS_CELL}: {problem}") from problem
    expected = Counter(device.model for device in devices if device.model in MOS)
    found = Counter(device.model for device in grid.bias.devices)
    if found != expected:
        raise DropError(f"{grid.extraction.path}: the bias block Xb has {describe(found)}, but the schematic "
                        f"of {BIAS_CELL} has {describe(expected)}")


# ----------------------------------------------------------------------
# Resistor network
# ----------------------------------------------------------------------

class Network:
    """The conductance matrix of one supply mesh, its port held at zero drop."""

    def __init__(self, port, mesh, resistors):
        self.port = port
        self.nodes = sorted(node for node in mesh if node != port)
        self.index = {node: k for k, node in enumerate(self.nodes)}
        rows, columns, values = [], [], []
        for _, first, second, ohms in resistors:
            if first not in mesh or first == second:
                continue
            conductance = 1.0 / ohms
            ends = [self.index.get(first), self.index.get(second)]
            for end in ends:
                if end is not None:
                    rows.append(end)
                    columns.append(end)
                    values.append(conductance)
            if None not in ends:
                rows += ends
                columns += ends[::-1]
                values += [-conductance, -conductance]
        size = len(self.nodes)
        matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
        try:
            self.factor = splu(matrix)
        except RuntimeError as problem:
            raise DropError(f"the {port} mesh cannot be solved: {problem}") from problem

    def voltages(self, injections):
        """The drop (V) at every node for currents (A) drawn at nodes."""
        vector = np.zeros(len(self.nodes))
        for node, current in injections.items():
            if node != self.port:
                vector[self.index[node]] += current
        solved = self.factor.solve(vector)
        if not np.all(np.isfinite(solved)):
            raise DropError(f"the {self.port} mesh gave a drop that is not finite")
        found = dict(zip(self.nodes, solved))
        found[self.port] = 0.0
        return found

    def transfer(self, first, second):
        """The drop at `second`'s weighted nodes per ampere drawn as `first`'s weights (ohm)."""
        drops = self.voltages(first)
        return float(sum(weight * drops[node] for node, weight in second.items()))


# ----------------------------------------------------------------------
# Grid and drops
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Peaks:
    """Peak supply currents (A) of one column and one word at a corner, and the runs that gave them."""

    column: dict
    word: dict
    column_source: str = "figures given directly"
    word_source: str = "figures given directly"


@dataclass(frozen=True)
class Row:
    load: str
    net: str
    drop: float
    node: str
    resistance: float


@dataclass(frozen=True)
class Ground:
    """One word's VSS drops (V) at its sink and mirror against the bias block's, and the farther node."""

    word: int
    sink: float
    mirror: float
    bias: float
    node: str

    @property
    def difference(self):
        return max(abs(self.sink - self.bias), abs(self.mirror - self.bias))


class Grid:
    def __init__(self, extraction, columns, words):
        self.extraction = extraction
        self.columns = columns
        self.words = words
        self.meshes = {net: supply_mesh(extraction, net) for net in NETS}
        self.loads = find_loads(extraction, self.meshes, columns, words)
        self.bias = find_bias(extraction, self.meshes["VSS"])
        self.word_grounds = find_word_grounds(extraction, self.meshes["VSS"], words)
        self.networks = {net: Network(net, self.meshes[net], extraction.resistors) for net in NETS}

    @classmethod
    def read(cls, path, columns, words):
        return cls(read_extraction(path), columns, words)

    def shared(self, net):
        """The transfer resistance (ohm) between the drivers of the first and the last column."""
        loads = {load.name: load for load in self.loads[net]}
        first, last = loads["c00"], loads[f"c{self.columns - 1:02d}"]
        return self.networks[net].transfer(first.weights(), last.weights())

    def solve(self, peaks):
        """The drop (V) at every node of both nets with every load at its peak at once."""
        # The bias block draws nothing here, because its own current is small and static.
        solution = {}
        for net in NETS:
            injections = defaultdict(float)
            for load in self.loads[net]:
                current = (peaks.column if load.name.startswith("c") else peaks.word)[net]
                for node, weight in load.weights().items():
                    injections[node] += current * weight
            solution[net] = self.networks[net].voltages(injections)
        return solution

    def rows(self, solution):
        """The drop at every load of both nets."""
        found = []
        for net in NETS:
            network = self.networks[net]
            drops = solution[net]
            for load in self.loads[net]:
                weights = load.weights()
                node = max(weights, key=lambda name: (drops[name], name))
                found.append(Row(load.name, net, drops[node], node, network.transfer(weights, weights)))
        return found

    def grounds(self, solution):
        """Every word's VSS at its sink and mirror terminals farthest from the bias block's mean VSS."""
        drops = solution["VSS"]
        bias = float(np.mean([drops[node] for node, _ in self.bias.terminals]))

        def farthest(terminals):
            return max((node for node, _ in terminals), key=lambda node: (abs(drops[node] - bias), node))

        found = []
        for entry in self.word_grounds:
            sink, mirror = farthest(entry.sinks), farthest(entry.mirrors)
            node = max((sink, mirror), key=lambda name: abs(drops[name] - bias))
            found.append(Ground(entry.word, float(drops[sink]), float(drops[mirror]), bias, node))
        return found


def worst(rows, net):
    return max((row for row in rows if row.net == net), key=lambda row: (row.drop, row.load))


def passed(rows, vdd):
    """True when no drop on either net exceeds the limit share of the corner's VDD."""
    return all(row.drop <= LIMIT_SHARE * vdd for row in rows)


def table(rows, vdd):
    """The lines of one corner, with each load's drop, its resistance from the port and its worst node."""
    by_load = defaultdict(dict)
    for row in rows:
        by_load[row.load][row.net] = row
    lines = [f"  {'load':<5}" + "".join(f"{net + ' mV':>10}{'% VDD':>8}{'ohm':>9}  {'worst ' + net + ' node':<28}"
                                          for net in NETS).rstrip()]
    for load, entry in by_load.items():
        line = f"  {load:<5}"
        for net in NETS:
            row = entry[net]
            line += f"{1e3 * row.drop:>10.1f}{100 * row.drop / vdd:>8.2f}{row.resistance:>9.2f}  {row.node:<28}"
        lines.append(line.rstrip())
    return lines


def grounded(grounds):
    """True when every word's sink and mirror stay within the limit of the bias block's VSS."""
    return all(ground.difference <= GROUND_GAP for ground in grounds)


def ground_lines(grounds):
    return [f"  word {ground.word}: sink VSS {1e3 * ground.sink:.1f} mV, mirror VSS {1e3 * ground.mirror:.1f} mV, "
            f"bias VSS {1e3 * ground.bias:.1f} mV, difference {1e3 * ground.difference:.1f} mV against "
            f"{1e3 * GROUND_GAP:.0f} mV: {'held' if ground.difference <= GROUND_GAP else 'EXCEEDED'}"
            for ground in grounds]


def verdict_lines(rows, vdd):
    lines = []
    for net in NETS:
        row = worst(rows, net)
        over = row.drop > LIMIT_SHARE * vdd
        lines.append(f"  worst {net} drop {1e3 * row.drop:.1f} mV ({100 * row.drop / vdd:.2f} % of VDD) at "
                     f"{row.load}, node {row.node}, against {1e3 * LIMIT_SHARE * vdd:.1f} mV: "
                     f"{'EXCEEDED' if over else 'held'}")
    return lines


# ----------------------------------------------------------------------
# Column and word runs
# ----------------------------------------------------------------------

def column_deck(corner, record, wiring, supply=0.0, ground=0.0):
    """One extracted column into its line load, with its own VDD and VSS sources and, for the
    comparison, a resistor (ohm) in either supply."""
    words = record["array"]["words"]
    search = record["cell"]["compare_search"]
    vdd = corner.vdd
    lines = [f"* one column's supply currents at {corner.name}",
             f".lib {library_path()} {corner.section}",
             f".temp {corner.temp}",
             ".include cells.spice",
             f"Vdd VDDS 0 {vdd}",
             "Vss VSSS 0 0",
             f"Rsupply VDDS VDDC {supply:.6g}" if supply else "Rsupply VDDS VDDC 1e-6",
             f"Rground VSSS VSSC {ground:.6g}" if ground else "Rground VSSS VSSC 1e-6",
             f"Vsrch SRCH 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd})",
             f"Vkey KEY 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)",
             "Xc VDDC VSSC SRCH KEY 0 0 0 SL SLB bl1 bl1b bl0 bl0b tcam_column"]
    for k in range(words):
        for line in ("SL", "SLB"):
            lines.append(f"Xg{line}{k} 0 {line} 0 0 sg13_lv_nmos w={search['w']:.3f}u l={search['l']:.3f}u ng=1 m=1")
    lines += [f"Cwsl SL 0 {wiring['SL'] * words:.4e}", f"Cwslb SLB 0 {wiring['SLB'] * words:.4e}",
              ".options reltol=1e-3 method=gear", f".tran 2p {COLUMN_STOP:.3e}", ".control", "set num_threads=1", "run",
              "let supply_a = -i(vdd)", "let ground_a = i(vss)",
              "let supply_drop_v = v(VDDS) - v(VDDC)", "let ground_drop_v = v(VSSC)",
              f"meas tran vdd_peak_a MAX supply_a FROM={COLUMN_FROM:.3e} TO={COLUMN_STOP:.3e}",
              f"meas tran vss_peak_a MAX ground_a FROM={COLUMN_FROM:.3e} TO={COLUMN_STOP:.3e}",
              f"meas tran vdd_drop_v MAX supply_drop_v FROM={COLUMN_FROM:.3e} TO={COLUMN_STOP:.3e}",
              f"meas tran vss_drop_v MAX ground_drop_v FROM={COLUMN_FROM:.3e} TO={COLUMN_STOP:.3e}",
              f"meas tran sl_end_v FIND v(SL) AT={COLUMN_TURN:.3e}",
              f"meas tran slb_end_v FIND v(SLB) AT={COLUMN_TURN:.3e}",
              f"meas tran sl_back_v FIND v(SL) AT={COLUMN_STOP - 0.1e-9:.3e}",
              f"meas tran slb_back_v FIND v(SLB) AT={COLUMN_STOP - 0.1e-9:.3e}",
              'echo "MODEL RUN FINISHED"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


COLUMN_FIGURES = ("vdd_peak_a", "vss_peak_a", "vdd_drop_v", "vss_drop_v", "sl_end_v", "slb_end_v", "sl_back_v",
                  "slb_back_v")


def column_figures(folder, vdd):
    """The figures of a finished column run. Lines that did not both switch leave the peaks undecided."""
    found = bench.require(bench.printed(bench.read_log(folder)), COLUMN_FIGURES, folder)
    if found["sl_end_v"] < SWITCHED * vdd or found["slb_end_v"] > (1 - SWITCHED) * vdd:
        raise DropError(f"{folder}: SL ends at {found['sl_end_v']:.3f} V and SLB at {found['slb_end_v']:.3f} V, "
                        "so the lines did not both switch and the column's peaks are undecided")
    if found["slb_back_v"] < SWITCHED * vdd or found["sl_back_v"] > (1 - SWITCHED) * vdd:
        raise DropError(f"{folder}: after the key fell SL ends at {found['sl_back_v']:.3f} V and SLB at "
                        f"{found['slb_back_v']:.3f} V, so the lines did not both switch back and the column's peaks "
                        "are undecided")
    for name in ("vdd_peak_a", "vss_peak_a"):
        if found[name] <= 0:
            raise DropError(f"{folder}: {name} = {found[name]:.4e}, so the column drew no current")
    return found


def word_deck(text, window):
    """The word bench's main deck with the word on its own VSS source and its peak currents measured."""
    anchors = {"Vss VSS 0 0": "Vss VSS 0 0\nVssw VSSW 0 0", "run": "run\n" + "\n".join([
        "let word_supply_a = -i(vdd)", "let word_ground_a = i(vssw)",
        f"meas tran word_vdd_peak_a MAX word_supply_a FROM={window[0]:.6e} TO={window[1]:.6e}",
        f"meas tran word_vss_peak_a MAX word_ground_a FROM={window[0]:.6e} TO={window[1]:.6e}"])}
    lines = text.splitlines()
    for anchor, replacement in anchors.items():
        places = [k for k, line in enumerate(lines) if line.strip() == anchor]
        if len(places) != 1:
            raise DropError(f"the word bench's deck holds '{anchor}' {len(places)} times, not once")
        lines[places[0]] = replacement
    words = [k for k, line in enumerate(lines) if line.startswith("Xw VDD VSS ")]
    if len(words) != 1:
        raise DropError(f"the word bench's deck holds {len(words)} word instances on VDD and VSS, not one")
    lines[words[0]] = "Xw VDD VSSW " + lines[words[0]][len("Xw VDD VSS "):]
    return "\n".join(lines) + "\n"


def word_run(folder, corner, record, timeline, wiring):
    case = bench.one_bit_miss(WORD_CASE, record["array"]["bits"])
    entry = bench.main_run(folder, corner, case, record, timeline, wiring)
    window = (timeline.quiet_after(case.measured - 1), timeline.quiet_after(case.measured))
    return case, Run(f"{corner.name} word {case.name}", entry.folder, word_deck(entry.deck, window))


def word_figures(folder):
    found = bench.require(bench.printed(bench.read_log(folder)), ("word_vdd_peak_a", "word_vss_peak_a"), folder)
    for name, value in found.items():
        if name.startswith("word_") and value <= 0:
            raise DropError(f"{folder}: {name} = {value:.4e}, so the word drew no current")
    return found


def simulate(chosen, record, timeline, wiring, column_text, folder=FOLDER, jobs=2):
    """Peak currents of one column and one word at every chosen corner."""
    planned = []
    for corner in chosen:
        column = Path(folder) / f"column-{corner.name}"
        column.mkdir(parents=True, exist_ok=True)
        (column / "cells.spice").write_text(column_text)
        case, word = word_run(Path(folder) / f"word-{corner.name}", corner, record, timeline, wiring)
        planned.append((corner, Run(f"{corner.name} column", column, column_deck(corner, record, wiring)), case, word))
    run_all([run for _, column, _, word in planned for run in (column, word)], jobs=jobs)
    found = {}
    for corner, column, case, word in planned:
        columns = column_figures(column.folder, corner.vdd)
        words = word_figures(word.folder)
        found[corner.name] = Peaks(
            {"VDD": columns["vdd_peak_a"], "VSS": columns["vss_peak_a"]},
            {"VDD": words["word_vdd_peak_a"], "VSS": words["word_vss_peak_a"]},
            f"the extracted tcam_column into its line load ({column.folder})",
            f"the word bench's main run of {case.name} over its measured cycle, with the cells' compare stacks "
            f"in VSS ({word.folder})")
    return found


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def judge(grid, chosen, peaks):
    """The report lines and the failed judgements. A corner without peaks fails."""
    lines = [f"shared resistance between c00 and c{grid.columns - 1:02d}: "
             + ", ".join(f"{net} {grid.shared(net):.2f} ohm" for net in NETS),
             f"bias VSS is the mean of the VSS terminals of Xb's {len(grid.bias.terminals)} {DRIVERS['VSS']} "
             f"devices ({', '.join(name for _, name in grid.bias.terminals)})"]
    failures = {}
    for corner in chosen:
        if corner.name not in peaks:
            raise DropError(f"corner {corner.name} has no simulated peak currents")
        found = peaks[corner.name]
        solution = grid.solve(found)
        rows = grid.rows(solution)
        grounds = grid.grounds(solution)
        if not passed(rows, corner.vdd):
            failures["drop"] = f"a drop exceeds {100 * LIMIT_SHARE:.0f} % of VDD"
        if not grounded(grounds):
            failures["ground"] = f"a word's VSS differs from the bias block's by more than {1e3 * GROUND_GAP:.0f} mV"
        lines += ["", f"{corner.name}  VDD {corner.vdd:.2f} V, limit {1e3 * LIMIT_SHARE * corner.vdd:.1f} mV "
                      f"({100 * LIMIT_SHARE:.0f} % of VDD)",
                  "  column peak " + ", ".join(f"{net} {1e3 * found.column[net]:.3f} mA" for net in NETS)
                  + f", from {found.column_source}",
                  "  word peak " + ", ".join(f"{net} {1e3 * found.word[net]:.3f} mA" for net in NETS)
                  + f", from {found.word_source}"]
        lines += table(rows, corner.vdd) + verdict_lines(rows, corner.vdd) + ground_lines(grounds)
    return [failures[kind] for kind in ("drop", "ground") if kind in failures], lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m abbmatch.measure.supply_drop",
                                     description="Supply drop at the slice's column drivers and word peripheries.")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="signoff's extraction of tcam_slice4 with wire resistance")
    parser.add_argument("--column", help="the extracted tcam_column (default: beside --extracted)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--timing", default=str(bench.TIMING))
    parser.add_argument("--model", default=str(store.FIT_FILE))
    arguments = parser.parse_args(arguments)

    spent = {}
    try:
        started = time.monotonic()
        table_file = table_corners.read_table(arguments.limits)
        chosen = table_corners.corners(table_file)
        record = sizes.read(arguments.sizes)
        grid = Grid.read(arguments.extracted, record["array"]["bits"], netlist.SLICE_WORDS)
        check_bias(grid, record)
        column = Path(arguments.column) if arguments.column else Path(arguments.extracted).with_name("tcam_column.spice")
        if not column.is_file():
            raise DropError(f"{column} is missing; the column's currents come from its extraction")
        spent["read"] = time.monotonic() - started

        started = time.monotonic()
        timeline = bench.Timeline.from_timing(bench.read_timing(arguments.timing))
        wiring = store.read(arguments.model).wiring
        peaks = simulate(chosen, record, timeline, wiring, column.read_text(), arguments.folder, arguments.jobs)
        spent["simulate"] = time.monotonic() - started

        started = time.monotonic()
        failures, lines = judge(grid, chosen, peaks)
        spent["solve"] = time.monotonic() - started
    except (DropError, SpiceError, FitError, table_corners.TableError, sizes.SizesError) as problem:
        print(f"supply-drop: error: {problem}", file=sys.stderr)
        return 1

    print(f"supply-drop: {grid.extraction.path}, {len(grid.meshes['VDD'])} VDD and {len(grid.meshes['VSS'])} "
          f"VSS mesh nodes, {grid.columns} columns and {grid.words} words")
    print("\n".join(lines))
    print("\nsupply-drop: " + ", ".join(f"{stage} {seconds:.1f} s" for stage, seconds in spent.items()))
    if failures:
        for failure in failures:
            print(f"supply-drop: FAILED, {failure}", file=sys.stderr)
        return 1
    print(f"supply-drop: every drop within {100 * LIMIT_SHARE:.0f} % of VDD at all {len(chosen)} corners")
    print(f"supply-drop: every word's sink and mirror within {1e3 * GROUND_GAP:.0f} mV of the bias block's VSS "
          f"at all {len(chosen)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
