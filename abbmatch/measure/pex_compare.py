# ----------------------------------------------------------------------
# pex_compare.py  klayout-pex capacitance against Magic's, per net
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------
# Limits and files
# ----------------------------------------------------------------------

BOUND      = 0.30        # relative difference past which a net is reported
LEAST      = 0.5e-15     # F, nets lighter than this in both netlists are not judged
HALF       = 0.5         # klayout-pex must carry this share of Magic's signal capacitance
SUPPLIES   = ("VDD", "VSS", "0")
KIT        = "ihp-sg13g2"
KPEX       = Path("build/kpex-venv/bin/kpex")
CONFIG     = Path("signoff/tcam.toml")
OUT        = Path("build/pex")
MAGIC      = Path("build/signoff/tcam/netlists")
SCHEMATICS = Path("build/spice")
GDS        = Path("build/gds")
SHOWN      = 5

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)")
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FINGER = re.compile(r"(.+)_\d+")


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

@dataclass
class Netlist:
    path: Path
    ports: tuple
    devices: dict
    capacitance: dict


def joined(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def value(token, where):
    found = NUMBER.fullmatch(token)
    if not found:
        raise CompareError(f"{where}: cannot read the value {token!r}")
    number = float(found.group(1)) * SCALES[found.group(2)]
    if not math.isfinite(number) or number < 0:
        raise CompareError(f"{where}: the value {token!r} is not a capacitance")
    return number


def net_of(node):
    """The net of an extracted node; Magic names the nodes of a resistive net <net>__<piece>."""
    return node.split("__", 1)[0].lstrip("\\")


def read(path, cell):
    """Ports, devices (name to nodes) and the capacitance on each net of the subcircuit `cell`."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    ports, ended = None, False
    devices = {}
    capacitance = defaultdict(float)
    for number, line in enumerate(joined(path.read_text(errors="replace")), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) >= 2 and fields[1] == cell:
                ports = tuple(net_of(field) for field in fields[2:])
            continue
        if head == ".ends":
            ended = ended or ports is not None
            continue
        if head.startswith(".") or ports is None or ended:
            continue
        if head.startswith("c"):
            if len(fields) < 4:
                raise CompareError(f"{where}: cannot read the capacitor line '{line.strip()}'")
            farads = value(fields[3], where)
            for node in fields[1:3]:
                capacitance[net_of(node)] += farads
        elif head.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 3:
                raise CompareError(f"{where}: cannot read the device line '{line.strip()}'")
            devices[fields[0].lstrip("\\")] = tuple(net_of(node) for node in nodes[:-1])
        elif not head.startswith("r"):
            raise CompareError(f"{where}: cannot read the line '{line.strip()}'")
    if ports is None:
        raise CompareError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise CompareError(f"{path}: the subcircuit {cell} has no .ends, so the file was cut")
    return Netlist(path, ports, devices, dict(capacitance))


def counterpart(device, schematic):
    """The schematic device of an extracted one, whose fingers klayout-pex names <device>_0, _1, ..."""
    if device in schematic.devices:
        return device
    finger = FINGER.fullmatch(device)
    return finger.group(1) if finger and finger.group(1) in schematic.devices else None


def named(extracted, schematic):
    """extracted's capacitance by the schematic's net names. klayout-pex keeps the schematic's device
    names but numbers its inner nets, so each is named by the schematic net on the same terminal. A MOS
    device's drain and source may be swapped, so they are taken in the order that agrees with the names
    already known, and a net that still gets two names fails."""
    names = {port: port for port in extracted.ports}
    pairs = []
    for device, nodes in extracted.devices.items():
        key = counterpart(device, schematic)
        if key is not None and len(nodes) == len(schematic.devices[key]):
            pairs.append((device, nodes, schematic.devices[key]))

    def assign(device, node, net):
        if names.setdefault(node, net) != net:
            raise CompareError(f"{extracted.path}: net {node} of {device} is both {names[node]} and {net} "
                               "of the schematic")

    waiting = []
    for device, nodes, nets in pairs:
        if len(nodes) == 4:
            for index in (1, 3):
                assign(device, nodes[index], nets[index])
            waiting.append((device, nodes, nets))
        else:
            for node, net in zip(nodes, nets):
                assign(device, node, net)
    while waiting:
        undecided = []
        for device, nodes, nets in waiting:
            straight = (nets[0], nets[2])
            swapped = (nets[2], nets[0])
            known = [names.get(nodes[0]), names.get(nodes[2])]
            fits = [order for order in (straight, swapped)
                    if all(name is None or name == net for name, net in zip(known, order))]
            if not fits:
                raise CompareError(f"{extracted.path}: {device} joins {known[0]} and {known[1]}, where the "
                                   f"schematic joins {nets[0]} and {nets[2]}")
            if len(fits) == 1 or straight == swapped or all(name is not None for name in known):
                assign(device, nodes[0], fits[0][0])
                assign(device, nodes[2], fits[0][1])
            else:
                undecided.append((device, nodes, nets))
        if len(undecided) == len(waiting):
            device, nodes, nets = undecided[0]
            assign(device, nodes[0], nets[0])
            assign(device, nodes[2], nets[2])
            undecided = undecided[1:]
        waiting = undecided
    capacitance = defaultdict(float)
    for net, farads in extracted.capacitance.items():
        capacitance[names.get(net, net)] += farads
    return dict(capacitance)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Net:
    name: str
    kpex: float
    magic: float

    @property
    def difference(self):
        return (self.kpex - self.magic) / self.magic


@dataclass
class Result:
    cell: str
    nets: list
    unmatched: int
    kpex_total: float
    magic_total: float

    @property
    def reported(self):
        return [net for net in self.nets if abs(net.difference) > BOUND]

    @property
    def share(self):
        return self.kpex_total / self.magic_total

    def worst(self, count=SHOWN):
        return sorted(self.nets, key=lambda net: (-abs(net.difference), net.name))[:count]


def compare(cell, kpex, magic, ports):
    """Every signal net that either netlist loads with at least LEAST, matched by name. A port missing from
    either netlist fails; inner nets that only one netlist names are counted, not judged."""
    missing = [port for port in ports if port not in SUPPLIES and (port not in kpex or port not in magic)]
    if missing:
        raise CompareError(f"{cell}: port nets {', '.join(missing[:8])} carry no capacitance in "
                           f"{'klayout-pex' if any(port not in kpex for port in missing) else 'Magic'}'s netlist")
    nets, unmatched = [], 0
    for name in sorted(set(kpex) | set(magic)):
        if name in SUPPLIES or max(kpex.get(name, 0.0), magic.get(name, 0.0)) < LEAST:
            continue
        if name not in kpex or name not in magic or magic[name] <= 0:
            unmatched += 1
            continue
        nets.append(Net(name, kpex[name], magic[name]))
    if not nets:
        raise CompareError(f"{cell}: no net of at least {LEAST * 1e15:.1f} fF is named in both netlists")
    return Result(cell, nets, unmatched, sum(net.kpex for net in nets), sum(net.magic for net in nets))


def report(result):
    lines = [f"{result.cell}: {len(result.nets)} nets compared, {result.unmatched} named in one netlist only; "
             f"klayout-pex {result.kpex_total * 1e15:.2f} fF against Magic's {result.magic_total * 1e15:.2f} fF "
             f"({100 * result.share:.0f} %)"]
    for net in result.worst():
        flag = "past the bound" if abs(net.difference) > BOUND else "within the bound"
        lines.append(f"  {net.name:<24}{net.kpex * 1e15:9.2f} fF{net.magic * 1e15:9.2f} fF{100 * net.difference:+8.1f} %  {flag}")
    lines.append(f"  {len(result.reported)} of {len(result.nets)} nets differ by more than {100 * BOUND:.0f} %")
    return lines


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def cells(config=CONFIG):
    try:
        return list(tomllib.loads(Path(config).read_text())["library"]["cells"])
    except (OSError, KeyError, tomllib.TOMLDecodeError) as problem:
        raise CompareError(f"{config} lists no cells: {problem}") from problem


def extract(cell, kpex=KPEX, out=OUT, gds=GDS, schematics=SCHEMATICS, kit=KIT):
    """klayout-pex's 2.5D engine on one cell with coupled capacitance, into out/CELL.spice."""
    if not Path(kpex).is_file():
        raise CompareError(f"{kpex} is missing; .ci/run installs klayout-pex into build/kpex-venv")
    run = Path(out) / "runs" / cell
    shutil.rmtree(run, ignore_errors=True)
    command = [str(kpex), "extract", "--pdk", kit, "--gds", str(Path(gds) / f"{cell}.gds"),
               "--schematic", str(Path(schematics) / f"{cell}.spice"), "--cell", cell, "--2.5D", "--mode", "CC",
               "--out-dir", str(run), "--threads", "1", "--log-level", "warning"]
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    netlists = list(run.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if done.returncode != 0 or len(netlists) != 1:
        raise CompareError(f"klayout-pex failed on {cell} (exit {done.returncode}): {done.stdout[-800:]}{done.stderr[-800:]}")
    target = Path(out) / f"{cell}.spice"
    shutil.copy(netlists[0], target)
    return target


def main(arguments=None):
    parser = argparse.ArgumentParser(description="klayout-pex on every signed-off cell, compared with Magic's capacitance")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--kpex", default=str(KPEX))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--magic", default=str(MAGIC))
    parser.add_argument("--schematics", default=str(SCHEMATICS))
    parser.add_argument("--cells", default="", help="a comma list of cells; every cell of the configuration when empty")
    parser.add_argument("--no-extract", action="store_true", help="compare the netlists already in --out")
    arguments = parser.parse_args(arguments)
    try:
        chosen = arguments.cells.split(",") if arguments.cells else cells(arguments.config)
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        failed = False
        for cell in chosen:
            began = time.monotonic()
            path = Path(arguments.out) / f"{cell}.spice"
            if not arguments.no_extract:
                path = extract(cell, arguments.kpex, arguments.out, schematics=arguments.schematics)
            kpex = read(path, cell)
            magic = read(Path(arguments.magic) / f"{cell}.spice", cell)
            schematic = read(Path(arguments.schematics) / f"{cell}.spice", cell)
            result = compare(cell, named(kpex, schematic), magic.capacitance, schematic.ports)
            print("\n".join(report(result)))
            print(f"  {time.monotonic() - began:.1f} s")
            if result.share < HALF:
                print(f"{cell}: klayout-pex carries {100 * result.share:.0f} % of Magic's signal capacitance, "
                      f"under {100 * HALF:.0f} %")
                failed = True
    except CompareError as problem:
        print(f"pex-compare: {problem}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
