# ----------------------------------------------------------------------
# characterise.py  ngspice characterisation of the 1.2 V devices
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spice import Run, SpiceError, library_line, read_table, run_all

# ----------------------------------------------------------------------
# Grids (fixed counts)
# ----------------------------------------------------------------------
FIT_GEOMETRIES = [(w, l) for w in (0.15, 0.30, 0.60, 1.20) for l in (0.13, 0.18, 0.25, 0.40)]
HELD_GEOMETRIES = [(0.45, 0.15), (0.22, 0.30), (0.90, 0.13)]
GEOMETRIES = FIT_GEOMETRIES + HELD_GEOMETRIES

VGS = np.round(np.arange(0.0, 1.32 + 1e-9, 0.04), 4)
VDS = np.round(np.arange(0.04, 1.32 + 1e-9, 0.08), 4)
VSB = (0.0, 0.15, 0.30, 0.45, 0.60)
CAP_BIAS = np.round(np.arange(0.0, 1.32 + 1e-9, 0.12), 4)
FREQUENCY = 1e6
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass
class Characterisation:
    """Drain current (A, magnitude) on the grid and capacitances (F) over bias, per geometry."""

    corner: str
    device: str
    geometries: list
    vgs: np.ndarray = field(default_factory=lambda: VGS)
    vds: np.ndarray = field(default_factory=lambda: VDS)
    vsb: tuple = VSB
    current: np.ndarray = None   # [geometry, vsb, vds, vgs]
    gate: np.ndarray = None      # [geometry, bias]
    drain_off: np.ndarray = None
    drain_on: np.ndarray = None

    def save(self, path):
        np.savez(path, corner=self.corner, device=self.device, geometries=np.array(self.geometries),
                 current=self.current, gate=self.gate, drain_off=self.drain_off, drain_on=self.drain_on)

    @classmethod
    def load(cls, path):
        data = np.load(path)
        return cls(str(data["corner"]), str(data["device"]), [tuple(g) for g in data["geometries"]],
                   current=data["current"], gate=data["gate"], drain_off=data["drain_off"], drain_on=data["drain_on"])


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def devices_lines(device, geometries):
    model = DEVICES[device]
    lines = []
    for index, (w, l) in enumerate(geometries):
        if device == "nmos":
            lines += [f"Vm{index} d dm{index} 0", f"Vg{index} g gm{index} 0",
                      f"Xm{index} dm{index} gm{index} s 0 {model} w={w}u l={l}u ng=1"]
        else:
            lines += [f"Vm{index} dm{index} d 0", f"Vg{index} gm{index} g 0",
                      f"Xm{index} dm{index} gm{index} s 0 {model} w={w}u l={l}u ng=1"]
    return lines


def sources(device, gate_ac, drain_ac):
    gate = " ac 1" if gate_ac else ""
    drain = " ac 1" if drain_ac else ""
    if device == "nmos":
        return ["Vsb s 0 dc 0", f"Vgs g s dc 0{gate}", f"Vds d s dc 0{drain}"]
    return ["Vsb 0 s dc 0", f"Vgs s g dc 0{gate}", f"Vds s d dc 0{drain}"]


def header(corner, title):
    return [f"* {title}", library_line(corner.section), f".temp {corner.temp:g}", ".options gmin=1e-15", ""]


def vector_list(prefix, count):
    return " ".join(f"i({prefix}{index})" for index in range(count))


def current_deck(corner, device, geometries):
    count = len(geometries)
    lines = header(corner, f"{device} current and gate capacitance at {corner.name}")
    lines += sources(device, gate_ac=True, drain_ac=False) + devices_lines(device, geometries)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    step_vds = VDS[1] - VDS[0]
    step_vgs = VGS[1] - VGS[0]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vsb dc = {vsb}",
                  f"dc vgs {VGS[0]} {VGS[-1]} {step_vgs:.4f} vds {VDS[0]} {VDS[-1]} {step_vds:.4f}",
                  f"wrdata id_{index}.dat {vector_list('vm', count)}", "destroy all"]
    lines += ["alter vsb dc = 0", "alter vds dc = 0"]
    for index, bias in enumerate(CAP_BIAS):
        lines += [f"alter vgs dc = {bias}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"wrdata cg_{index}.dat {' '.join(f'imag(i(vg{n}))' for n in range(count))}", "destroy all"]
    lines += ["echo MODEL RUN FINISHED", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(corner, device, geometries):
    count = len(geometries)
    lines = header(corner, f"{device} drain capacitance at {corner.name}")
    lines += sources(device, gate_ac=False, drain_ac=True) + devices_lines(device, geometries)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, gate in (("off", 0.0), ("on", corner.vdd)):
        lines.append(f"alter vgs dc = {gate}")
        for index, bias in enumerate(CAP_BIAS):
            lines += [f"alter vds dc = {bias}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"wrdata cd_{state}_{index}.dat {' '.join(f'imag(i(vm{n}))' for n in range(count))}",
                      "destroy all"]
    lines += ["echo MODEL RUN FINISHED", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def read_current(folder, count):
    sweeps = []
    for index in range(len(VSB)):
        table = read_table(Path(folder) / f"id_{index}.dat", count + 1)
        if table.shape[0] != len(VGS) * len(VDS):
            raise SpiceError(f"{folder}/id_{index}.dat: {table.shape[0]} rows, {len(VGS) * len(VDS)} expected")
        if not np.allclose(table[: len(VGS), 0], VGS, atol=1e-6):
            raise SpiceError(f"{folder}/id_{index}.dat: the gate sweep is not the grid's")
        sweeps.append(table[:, 1:].reshape(len(VDS), len(VGS), count))
    # [vsb, vds, vgs, geometry] -> [geometry, vsb, vds, vgs]
    return np.transpose(np.array(sweeps), (3, 0, 1, 2))


def read_capacitance(folder, stem, count):
    values = []
    for index in range(len(CAP_BIAS)):
        table = read_table(Path(folder) / f"{stem}_{index}.dat", count + 1)
        if table.shape[0] != 1:
            raise SpiceError(f"{folder}/{stem}_{index}.dat: {table.shape[0]} rows, 1 expected")
        values.append(table[0, 1:] / (2 * np.pi * FREQUENCY))
    return np.abs(np.array(values).T)


def runs_for(corners, devices, folder):
    runs = []
    for corner in corners:
        for device in devices:
            base = Path(folder) / corner.name / device
            runs.append(Run(f"{corner.name} {device} current", base / "current",
                            current_deck(corner, device, GEOMETRIES)))
            runs.append(Run(f"{corner.name} {device} drain", base / "drain",
                            drain_deck(corner, device, GEOMETRIES)))
    return runs


def collect(corner, device, folder):
    base = Path(folder) / corner.name / device
    count = len(GEOMETRIES)
    return Characterisation(
        corner.name, device, GEOMETRIES,
        current=np.abs(read_current(base / "current", count)),
        gate=read_capacitance(base / "current", "cg", count),
        drain_off=read_capacitance(base / "drain", "cd_off", count),
        drain_on=read_capacitance(base / "drain", "cd_on", count),
    )


def characterise(corners, folder, jobs=2, devices=tuple(DEVICES), progress=True):
    run_all(runs_for(corners, devices, folder), jobs=jobs, progress=progress)
    return {(corner.name, device): collect(corner, device, folder) for corner in corners for device in devices}
