#!/usr/bin/env python3
# ----------------------------------------------------------------------
# extracted_cell.py  ngspice cost of the extracted 16T cell
# ----------------------------------------------------------------------
# Runs the SNM bench and a write transient on signoff's extraction of
# tcam_cell (build/signoff/tcam/netlists/tcam_cell.spice), each in its own
# folder under build/budget/, so run `signoff run signoff/tcam.toml` first.

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "budget"
EXTRACTED = ROOT / "build" / "signoff" / "tcam" / "netlists" / "tcam_cell.spice"

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))

from throwaway import run_ngspice  # noqa: E402

from abbmatch.measure import snm  # noqa: E402

CORNER = "mos_tt"
TEMP = 27
SNM_VDD = 1.08
WRITE_VDD = 1.2
WRITE_NS = 3.0

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
SNM_SETTINGS = {
    "bench": {"options": [], "step": "5m"},
    "reference": {"options": [".options reltol=1e-6 abstol=1e-15 vntol=1e-9"], "step": "1m"},
}
WRITE_SETTINGS = {
    "default": {"options": [], "tran": f".tran 10p {WRITE_NS:g}n"},
    "fast": {"options": [".options reltol=1e-3 method=gear"], "tran": f".tran 10p {WRITE_NS:g}n 0 10p"},
    "klu": {"options": [".options reltol=1e-3 method=gear", ".options klu"], "tran": f".tran 10p {WRITE_NS:g}n 0 10p"},
    "ref1p": {"options": [], "tran": f".tran 1p {WRITE_NS:g}n 0 1p"},
}


def header(vdd, title):
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED.relative_to(ROOT)} is missing; run signoff first")
    return [
        f"* {title}",
        f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {CORNER}",
        f".temp {TEMP}",
        f".param vdd={vdd}",
        f".include {EXTRACTED}",
        "",
    ]


# ----------------------------------------------------------------------
# SNM bench
# ----------------------------------------------------------------------
def snm_deck(setting):
    chosen = SNM_SETTINGS[setting]
    body = (ROOT / "benches" / "snm.sp").read_text().splitlines()[1:]
    body = [re.sub(r"\$top 5m", f"$top {chosen['step']}", line) for line in body]
    body = [line for line in body if line.strip().lower() != ".end"]
    control = body.index(".endc")
    body[control:control] = ["rusage all"]
    return "\n".join(header(SNM_VDD, f"SNM bench, {setting}") + chosen["options"] + body + [".end"]) + "\n"


# ----------------------------------------------------------------------
# Write transient
# ----------------------------------------------------------------------
def write_deck(setting):
    chosen = WRITE_SETTINGS[setting]
    lines = header(WRITE_VDD, f"write transient, {setting}") + [
        "Vdd  vdd  0 {vdd}",
        "Vss  vss  0 0",
        "Vwl  wl   0 PULSE(0 {vdd} 0.5n 50p 50p 1.5n 10n)",
        "Vbl1  bl1  0 {vdd}",
        "Vbl1b bl1b 0 0",
        "Vbl0  bl0  0 0",
        "Vbl0b bl0b 0 {vdd}",
        "Vsl  sl  0 0",
        "Vslb slb 0 0",
        "Vml  ml  0 0",
        "Vmlp mlp 0 0",
        "Xdut vdd vss wl bl1 bl1b bl0 bl0b sl slb ml mlp q1 q1b q0 q0b tcam_cell",
        ".ic v(q1)=0 v(q1b)={vdd} v(q0)={vdd} v(q0b)=0",
        *chosen["options"],
        chosen["tran"],
        ".meas tran twrite1 TRIG v(wl) VAL={vdd/2} RISE=1 TARG v(q1) VAL={vdd/2} RISE=1",
        ".meas tran twrite0 TRIG v(wl) VAL={vdd/2} RISE=1 TARG v(q0) VAL={vdd/2} FALL=1",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_figures(folder):
    text = (folder / "ngspice.log").read_text(errors="replace")
    figures = {}
    for name in ("twrite1", "twrite0"):
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not found:
            raise SystemExit(f"{folder.name}: {name} was not measured")
        figures[name] = float(found.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description="ngspice cost of the extracted 16T cell")
    parser.add_argument("bench", choices=("snm", "write"))
    parser.add_argument("--settings", required=True)
    arguments = parser.parse_args()

    settings = SNM_SETTINGS if arguments.bench == "snm" else WRITE_SETTINGS
    if arguments.settings not in settings:
        parser.error(f"--settings takes one of {', '.join(settings)}")
    folder = BUILD / f"cell-{arguments.bench}-{arguments.settings}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = snm_deck(arguments.settings) if arguments.bench == "snm" else write_deck(arguments.settings)
    (folder / "deck.sp").write_text(deck)

    result = run_ngspice(folder)
    if result["returncode"] != 0 or result["failed"]:
        raise SystemExit(f"{folder.name}: ngspice failed, see {folder / 'ngspice.log'}")
    if arguments.bench == "snm":
        result["figures"] = {name: round(value, 2) for name, value in snm.measure(folder).items()}
    else:
        result["figures"] = write_figures(folder)
        result["wall_s_per_ns"] = result["wall_s"] / WRITE_NS
    result["command"] = " ".join(["python3", "benches/budget/extracted_cell.py", *sys.argv[1:]])
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    print(json.dumps({key: result[key] for key in ("command", "wall_s", "cpu_s", "analysis_s", "figures")}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
