#!/usr/bin/env python3
# ----------------------------------------------------------------------
# throwaway.py  Throwaway search netlists for the ngspice cost budget
# ----------------------------------------------------------------------
# The netlists written here are throwaway and are not the design.

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import sizes  # noqa: E402
from abbmatch.netlist import render_cell  # noqa: E402

BUILD = ROOT / "build" / "budget"

# ----------------------------------------------------------------------
# Operating point and search cycle
# ----------------------------------------------------------------------
VDD = 1.2
TEMP = 27
CORNER = "mos_tt"
BITS = 16
STOP_NS = 5.0
EDGE_PS = 50

RESET_FALL_NS = 0.6
PRECHARGE_ON_NS = 0.7
PRECHARGE_OFF_NS = 2.0
SEARCH_EDGE_NS = 2.2
RELEASE_NS = 0.1

KEY = 0xA5C3

# ----------------------------------------------------------------------
# Simulator settings
# ----------------------------------------------------------------------
SETTINGS = {
    "default": {"options": [], "tran": ".tran 10p 5n"},
    "fast": {"options": [".options reltol=1e-3 method=gear"], "tran": ".tran 10p 5n 0 10p"},
    "klu": {"options": [".options reltol=1e-3 method=gear", ".options klu"], "tran": ".tran 10p 5n 0 10p"},
    "ref1p": {"options": [], "tran": ".tran 1p 5n 0 1p"},
}

# ----------------------------------------------------------------------
# Periphery sizes in um
# ----------------------------------------------------------------------
PERIPHERY = {
    "precharge": (0.50, 0.13),
    "mlp_hold": (1.00, 0.13),
    "ml_reset": (0.50, 0.13),
    "sense_n": (0.15, 0.13),
    "sense_p": (0.30, 0.13),
    "predrive_n": (0.30, 0.13),
    "predrive_p": (0.60, 0.13),
    "drive_n": (1.00, 0.13),
    "drive_p": (2.00, 0.13),
}


def mos(name, model, drain, gate, source, bulk, width, length):
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"w={width:.3f}u l={length:.3f}u ng=1 m=1")


def nmos(name, drain, gate, source, size):
    return mos(name, "sg13_lv_nmos", drain, gate, source, "VSS", *size)


def pmos(name, drain, gate, source, size):
    return mos(name, "sg13_lv_pmos", drain, gate, source, "VDD", *size)


def pulse(name, node, start, delay_ns):
    return (f"V{name} {node} VSS PULSE({start:g} {VDD - start:g} {delay_ns:g}n "
            f"{EDGE_PS}p {EDGE_PS}p 100n 200n)")


def stored_words(words):
    patterns = []
    for word in range(words):
        if words > 1 and word == words - 1:
            patterns.append(KEY)
        else:
            patterns.append(KEY ^ (1 << word))
    return patterns


def key_bit(column):
    return (KEY >> column) & 1


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
def cell_subcircuit():
    """The design's own cell template, rendered from design/sizes.toml."""
    return render_cell(sizes.read(ROOT / "design" / "sizes.toml")).splitlines()


def search_drivers():
    lines = []
    for column in range(BITS):
        for line, active in ((f"sl{column}", key_bit(column) == 1),
                             (f"slb{column}", key_bit(column) == 0)):
            # The lines of the new key rise at the search edge. The lines of the
            # previous key (its complement) fall during reset, while ML is held
            # low, so every line switches exactly once and precharge sees no path.
            if active:
                source = pulse(line, f"in_{line}", 0.0, SEARCH_EDGE_NS)
            else:
                source = pulse(line, f"in_{line}", VDD, RELEASE_NS)
            lines += [
                source,
                pmos(f"pre_p_{line}", f"mid_{line}", f"in_{line}", "VDD", PERIPHERY["predrive_p"]),
                nmos(f"pre_n_{line}", f"mid_{line}", f"in_{line}", "VSS", PERIPHERY["predrive_n"]),
                pmos(f"drv_p_{line}", line, f"mid_{line}", "VDD", PERIPHERY["drive_p"]),
                nmos(f"drv_n_{line}", line, f"mid_{line}", "VSS", PERIPHERY["drive_n"]),
            ]
    return lines


def word_lines(word):
    ml, mlp = f"ml{word}", f"mlp{word}"
    lines = [f"* word {word}"]
    for column in range(BITS):
        cell = f"w{word}c{column}"
        lines.append(f"Xw{word}c{column} VDD VSS VSS VSS VSS VSS VSS sl{column} slb{column} {ml} {mlp} "
                     f"q1_{cell} q1b_{cell} q0_{cell} q0b_{cell} tcam_cell")
    lines += [
        pmos(f"pc{word}", ml, "pcb", "VDD", PERIPHERY["precharge"]),
        nmos(f"hold{word}", mlp, "VDD", "VSS", PERIPHERY["mlp_hold"]),
        nmos(f"rst{word}", ml, "rst", "VSS", PERIPHERY["ml_reset"]),
        pmos(f"sap{word}", f"mo{word}", ml, "VDD", PERIPHERY["sense_p"]),
        nmos(f"san{word}", f"mo{word}", ml, "VSS", PERIPHERY["sense_n"]),
    ]
    return lines


def initial_conditions(patterns):
    lines = []
    for word, pattern in enumerate(patterns):
        for column in range(BITS):
            bit = (pattern >> column) & 1
            one, zero = (VDD, 0.0) if bit else (0.0, VDD)
            cell = f"w{word}c{column}"
            lines.append(f".ic v(q1_{cell})={one:g} v(q1b_{cell})={zero:g} "
                         f"v(q0_{cell})={zero:g} v(q0b_{cell})={one:g}")
    return lines


def measurements(words):
    trigger = "sl0" if key_bit(0) else "slb0"
    half = VDD / 2
    lines = [
        f".meas tran vml0_pre FIND v(ml0) AT={SEARCH_EDGE_NS - 0.05:g}n",
        f".meas tran tdis_ml0 TRIG v({trigger}) VAL={half:g} RISE=1 "
        f"TARG v(ml0) VAL={half:g} FALL=1",
        f".meas tran vml0_end FIND v(ml0) AT={STOP_NS:g}n",
    ]
    if words > 1:
        lines.append(f".meas tran vmatch_end FIND v(ml{words - 1}) AT={STOP_NS:g}n")
    return lines


def deck(words, setting):
    patterns = stored_words(words)
    devices = words * (BITS * 16 + 5) + BITS * 2 * 4
    chosen = SETTINGS[setting]

    lines = [
        f"* throwaway budget netlist, {words} words x {BITS} bits, settings {setting}",
        "* Throwaway: written for the ngspice cost budget, not the design.",
        f"* devices {devices}",
        "",
        f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {CORNER}",
        f".temp {TEMP}",
        "",
    ]
    lines += cell_subcircuit()
    lines += [
        "",
        "* supplies and controls",
        f"VDD VDD 0 {VDD:g}",
        "VSS VSS 0 0",
        pulse("rst", "rst", VDD, RESET_FALL_NS),
        f"Vpcb pcb VSS PULSE({VDD:g} 0 {PRECHARGE_ON_NS:g}n {EDGE_PS}p {EDGE_PS}p "
        f"{PRECHARGE_OFF_NS - PRECHARGE_ON_NS:g}n 200n)",
        "",
        "* search-line drivers",
    ]
    lines += search_drivers()
    lines.append("")
    for word in range(words):
        lines += word_lines(word)
    lines += ["", "* stored pattern"]
    lines += initial_conditions(patterns)
    lines += ["", "* analysis"]
    lines += chosen["options"]
    lines.append(chosen["tran"])
    lines += measurements(words)

    # End the control block with quit. Without it ngspice -b runs the .tran
    # card a second time after the block, which doubles the measured cost.
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "run",
        "rusage all",
        "quit",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n", devices, patterns


# ----------------------------------------------------------------------
# Run and parse
# ----------------------------------------------------------------------
def find_number(pattern, text):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    return float(match.group(1)) if match else None


def parse_log(text):
    number = r"([-+0-9.eE]+)"
    section = text.split("Measurements for Transient Analysis", 1)[-1] if "Measurements" in text else ""
    figures = {name: float(value) for name, value in
               re.findall(rf"^(\w+)\s*=\s*{number}", section, re.MULTILINE)
               if name.startswith(("tdis", "vml", "vmatch"))}
    solver = re.search(r"Using (.+?) as Direct Linear Solver", text)
    return {
        "figures": figures,
        "analysis_s": find_number(rf"Total analysis time \(seconds\)\s*=\s*{number}", text),
        "transient_s": find_number(rf"Transient analysis time\s*=\s*{number}", text),
        "elapsed_s": find_number(rf"Total elapsed time \(seconds\)\s*=\s*{number}", text),
        "expansion_s": find_number(rf"Subckt and Param expansion time\s*=\s*{number}", text),
        "parsing_s": find_number(rf"Netlist parsing time\s*=\s*{number}", text),
        "accepted_points": find_number(rf"Accepted timepoints\s*=\s*{number}", text),
        "rejected_points": find_number(rf"Rejected timepoints\s*=\s*{number}", text),
        "iterations": find_number(rf"Total iterations\s*=\s*{number}", text),
        "solver": solver.group(1) if solver else None,
        "failed": bool(re.search(r"timestep too small|singular matrix|simulation\(s\) aborted",
                                 text, re.IGNORECASE)),
    }


def run_ngspice(folder):
    pdk_root = os.environ["PDK_ROOT"]
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    load = os.getloadavg()[0]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    with open(folder / "ngspice.log", "w") as log:
        completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result = parse_log((folder / "ngspice.log").read_text(errors="replace"))
    result.update(returncode=completed.returncode, wall_s=wall, cpu_s=cpu, load_before=load)
    return result


def main():
    parser = argparse.ArgumentParser(description="Throwaway search netlists for the ngspice cost budget")
    parser.add_argument("--words", type=int, default=1)
    parser.add_argument("--settings", choices=sorted(SETTINGS), default="default")
    parser.add_argument("--run-name")
    parser.add_argument("--generate-only", action="store_true")
    arguments = parser.parse_args()

    if not 1 <= arguments.words <= 16:
        parser.error("--words must lie between 1 and 16")
    run_name = arguments.run_name or f"words{arguments.words:02d}-{arguments.settings}"
    folder = BUILD / run_name
    folder.mkdir(parents=True, exist_ok=True)

    text, devices, patterns = deck(arguments.words, arguments.settings)
    (folder / "deck.sp").write_text(text)
    if arguments.generate_only:
        print(f"{run_name}: {devices} devices, deck in {folder.relative_to(ROOT)}")
        return 0

    result = run_ngspice(folder)
    result.update(
        run=run_name,
        command=" ".join(["python3", "benches/budget/throwaway.py"] + sys.argv[1:]),
        words=arguments.words,
        settings=arguments.settings,
        devices=devices,
        patterns=[f"{pattern:04x}" for pattern in patterns],
        key=f"{KEY:04x}",
        simulated_ns=STOP_NS,
        wall_s_per_ns=result["wall_s"] / STOP_NS,
        date=time.strftime("%Y-%m-%d"),
    )
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")

    tdis = result["figures"].get("tdis_ml0")
    print(f"{run_name:22s} devices {devices:5d}  wall {result['wall_s']:8.2f} s  "
          f"cpu {result['cpu_s']:8.2f} s  analysis {result['analysis_s']} s  "
          f"tdis_ml0 {tdis * 1e12 if tdis else float('nan'):8.2f} ps  rc {result['returncode']}")
    return 0 if result["returncode"] == 0 and not result["failed"] else 1


if __name__ == "__main__":
    sys.exit(main())
