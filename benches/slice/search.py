#!/usr/bin/env python3
# ----------------------------------------------------------------------
# search.py  Searches of tcam_slice4 through its own drivers
# ----------------------------------------------------------------------
# Runs tcam_slice4 with its column drivers, either as rendered from the
# templates (--netlist schematic) or as signoff extracted it (--netlist
# extracted, build/signoff/tcam/netlists/tcam_slice4.spice). The words hold
# the cases of a set, the first search loads the complement key through
# SRCH so that every search line switches, and the second is measured.
# SRCH leads the edge of design/timing.toml by the drivers' delay, taken
# from a run of one column into its line load at the same corner, and the
# run reports where the lines really crossed. The run folders are
# build/slice/<netlist>-<set>-<corner>/ and the drivers' build/slice/driver-<netlist>-<corner>/.
# The schematic carries the hand model's per-cell wiring on ML, MLP and
# the search lines, as the word bench does.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import netlist, sizes  # noqa: E402
from abbmatch.model import corners, store  # noqa: E402
from abbmatch.model.spice import ERRORS, Run, SpiceError, library_path, run_all  # noqa: E402
from abbmatch.sizer import bench  # noqa: E402

BUILD = ROOT / "build" / "slice"
EXTRACTED = ROOT / "build" / "signoff" / "tcam" / "netlists" / "tcam_slice4.spice"
TEMPLATES = ("tcam_cell", "ep_periphery", "search_bias", "ep_dummy", "tcam_load", "tcam_column", "tcam_slice4")
SETS = {"a": ("match", "wildcard", 0, 15), "b": (2, 5, 10, 13)}
LEAD = 200e-12
MARGIN = 100e-12
# A matched word's MLp may stand above its reset level after the release by at most this share
# of the idle reference, which leaves the other half for the comparator's offset.
LIFT_SHARE = 0.5
# Every old search line must have fallen below this share of the supply when the MLp reset is released,
# because a changed column's old stack joins ML to MLp until its line falls.
FALLING_SHARE = 0.1


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def entries(width, chosen):
    """The stored entry of each word, and the column it misses in (None for a match)."""
    key = bench.bits(bench.STORED, width)
    found = []
    for item in chosen:
        if item == "match":
            found.append(("match", key, None))
        elif item == "wildcard":
            found.append(("wildcard", tuple("x" if (bench.WILD >> c) & 1 else bit for c, bit in enumerate(key)), None))
        else:
            found.append((f"miss_c{item:02d}", bench.flip(key, {item}), item))
    return found


def node(kind, word, name):
    """A net inside word periphery `word`, as the netlist kind names it."""
    return f"xs.xp{word}.{name}" if kind == "schematic" else f"xs.xp{word}_{name}"


# ----------------------------------------------------------------------
# Driver delay
# ----------------------------------------------------------------------

def driver_deck(corner, record, wiring):
    words = record["array"]["words"]
    search = record["cell"]["compare_search"]
    vdd = corner.vdd
    lines = [f"* one column's drivers into the line load at {corner.name}",
             f".lib {library_path()} {corner.section}",
             f".temp {corner.temp}",
             ".include cells.spice",
             f"Vdd VDD 0 {vdd}",
             "Vss VSS 0 0",
             f"Vsrch SRCH 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0 4.5n 0 4.55n {vdd})",
             f"Vkey KEY 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)",
             "Xc VDD VSS SRCH KEY 0 0 0 SL SLB bl1 bl1b bl0 bl0b tcam_column"]
    for k in range(words):
        for line in ("SL", "SLB"):
            lines.append(f"Xg{line}{k} 0 {line} 0 0 sg13_lv_nmos w={search['w']:.3f}u l={search['l']:.3f}u ng=1 m=1")
    half = vdd / 2
    lines += [f"Cwsl SL 0 {wiring['SL'] * words:.4e}", f"Cwslb SLB 0 {wiring['SLB'] * words:.4e}",
              ".options reltol=1e-3 method=gear", ".tran 2p 6n", ".control", "set num_threads=1", "run"]

    # the key rises at the first measured search and falls at the second
    for search_index, (start, rising, falling) in enumerate(((1e-9, "SL", "SLB"), (4e-9, "SLB", "SL")), 1):
        window = f"TD={start:.1e}"
        lines += [f"meas tran rise_{search_index} TRIG v(SRCH) VAL={half} RISE=1 {window} "
                  f"TARG v({rising}) VAL={half} RISE=1 {window}",
                  f"meas tran fall_{search_index} TRIG v(SRCH) VAL={half} RISE=1 {window} "
                  f"TARG v({falling}) VAL={half} FALL=1 {window}",
                  f"meas tran rise_edge_{search_index} TRIG v({rising}) VAL={0.1 * vdd} RISE=1 {window} "
                  f"TARG v({rising}) VAL={0.9 * vdd} RISE=1 {window}",
                  f"meas tran fall_edge_{search_index} TRIG v({falling}) VAL={0.9 * vdd} FALL=1 {window} "
                  f"TARG v({falling}) VAL={0.1 * vdd} FALL=1 {window}",
                  f"meas tran fallen_{search_index} TRIG v({rising}) VAL={half} RISE=1 {window} "
                  f"TARG v({falling}) VAL={0.1 * vdd} FALL=1 {window}",
                  f"meas tran vdd_peak_{search_index} MIN i(Vdd) FROM={start + 0.5e-9:.1e} TO={start + 2e-9:.1e}",
                  f"meas tran vss_peak_{search_index} MAX i(Vss) FROM={start + 0.5e-9:.1e} TO={start + 2e-9:.1e}"]
    lines += ['echo "MODEL RUN FINISHED"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


COLUMN_FIGURES = tuple(f"{name}_{index}" for index in (1, 2) for name in ("rise", "fall", "rise_edge", "fall_edge",
                                                                         "fallen", "vdd_peak", "vss_peak"))


def column_runs(text, kind, chosen_corners, record, wiring, tag, jobs):
    """The single-column figures of one netlist kind at each corner, by corner name."""
    runs = []
    for corner in chosen_corners:
        folder = BUILD / f"driver-{kind}{tag}-{corner.name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(text)
        runs.append(Run(f"{corner.name} {kind} driver", folder, driver_deck(corner, record, wiring)))
    run_all(runs, jobs=jobs)
    return {corner.name: bench.require(bench.printed(bench.read_log(run.folder)), COLUMN_FIGURES, run.folder)
            for corner, run in zip(chosen_corners, runs)}


def column_row(corner, kind, found):
    """One column's delays to each line, the lines' skew, edges and peak supply currents."""
    rises = [found[f"rise_{index}"] for index in (1, 2)]
    falls = [found[f"fall_{index}"] for index in (1, 2)]
    return (f"{corner.name:<9}{kind:<10} SRCH to the rising line {1e12 * rises[0]:.0f} (SL) / {1e12 * rises[1]:.0f} (SLB) ps, "
            f"to the falling line {1e12 * falls[0]:.0f} (SLB) / {1e12 * falls[1]:.0f} (SL) ps, lead {1e12 * lead(found):.0f} ps, "
            f"edges {1e12 * max(found['rise_edge_1'], found['rise_edge_2']):.0f} / "
            f"{1e12 * max(found['fall_edge_1'], found['fall_edge_2']):.0f} ps, falling line below 10 % "
            f"{1e12 * max(found['fallen_1'], found['fallen_2']):+.0f} ps from the rising one at half, peak current "
            f"{-1e3 * min(found['vdd_peak_1'], found['vdd_peak_2']):.2f} mA (VDD) / "
            f"{1e3 * max(found['vss_peak_1'], found['vss_peak_2']):.2f} mA (VSS)")


def lead(found):
    """How far SRCH leads the edge: the mean of its delays to a rising SL and a rising SLB."""
    return (found["rise_1"] + found["rise_2"]) / 2


# ----------------------------------------------------------------------
# Slice deck
# ----------------------------------------------------------------------

def slice_deck(corner, record, timeline, wiring, kind, chosen, delay, reference=False, klu=False):
    width = record["array"]["bits"]
    words = netlist.SLICE_WORDS
    vdd = corner.vdd
    half = vdd / 2
    key = bench.bits(bench.STORED, width)
    keys = (bench.invert(key), key)
    edge, close, latched = timeline.edge(1), timeline.close(1), timeline.latched(1)
    ramp = timeline.ramp

    lines = [f"* tcam_slice4 ({kind}) at {corner.name}",
             f".lib {library_path()} {corner.section}",
             f".lib {library_path().with_name('cornerRES.lib')} res_typ",
             f".temp {corner.temp}",
             ".include slice.spice",
             f"Vdd VDD 0 {vdd}"]

    # SRCH is open at the start, so that the latches and lines hold the first key, closes with the first
    # window and opens again one driver delay ahead of the measured edge; KEY moves while it is closed
    fall, rise = close - timeline.cycle, edge - delay
    lines.append(f"Vsrch SRCH 0 PWL(0 {vdd} {fall - ramp / 2:.6e} {vdd} {fall + ramp / 2:.6e} 0 "
                 f"{rise - ramp / 2:.6e} 0 {rise + ramp / 2:.6e} {vdd})")
    for c in range(width):
        steps = [((fall + rise) / 2, vdd if keys[1][c] else 0.0)]
        lines.append(f"Vkey{c} KEY{c} 0 PWL({bench.pwl(vdd if keys[0][c] else 0.0, steps, ramp)})")
    signals = bench.waveforms(bench.Case("slice", key, keys, keys[0]), timeline, vdd)
    for name in bench.CONTROLS:
        initial, steps = signals[name]
        lines.append(f"V{name} {name} 0 PWL({bench.pwl(initial, steps, ramp)})")

    ports = (["VDD", "0", "SRCH"] + [f"KEY{c}" for c in range(width)] + ["0"] * (3 * width) + ["0"] * words
             + ["RST", "RSTN", "MRST", "WIN", "STB"] + [f"MATCH{w}" for w in range(words)]
             + [f"{line}{c}" for c in range(width) for line in ("SL", "SLB")]
             + [f"{net}{w}" for w in range(words) for net in ("ML", "MLP")] + ["VBN", "VBP", "VBT", "VREF"]
             + [f"{net}_{w}_{c}" for w in range(words) for c in range(width) for net in ("Q1", "Q1B", "Q0", "Q0B")])
    lines.append("Xs " + " ".join(ports) + " tcam_slice4")
    if kind == "schematic":
        # the schematic has no wiring, so the model's per-cell wiring of the cell layout stands in
        rows = netlist.SLICE_WORDS + netlist.SLICE_LOADS
        lines += [f"Cw{net}{w} {net}{w} 0 {wiring[net] * width:.4e}" for w in range(words) for net in ("ML", "MLP")]
        lines += [f"Cw{net}{c} {net}{c} 0 {wiring[net] * rows:.4e}" for c in range(width) for net in ("SL", "SLB")]

    stored = []
    for w, (_, entry, _) in enumerate(entries(width, chosen)):
        for c, value in enumerate(entry):
            q1, q0 = (1, 0) if value == 1 else (0, 1) if value == 0 else (0, 0)
            for net, level in (("Q1", q1), ("Q1B", 1 - q1), ("Q0", q0), ("Q0B", 1 - q0)):
                stored.append(f"v({net}_{w}_{c})={vdd if level else 0}")
    lines.append(".ic " + " ".join(stored))
    # The load rows' inner stack nodes sit between two devices that are off, and at ss_cold their
    # leakage leaves them nearly floating, which slowed the run about sixfold; rshunt ties every
    # node to ground through 1 Tohm (1.2 pA at the supply).
    # The reference run keeps ngspice's default integration at a 1 ps step.
    options = "rshunt=1e12" if reference else "reltol=1e-3 method=gear rshunt=1e12"
    options += " klu" if klu else ""
    lines += [f".options {options}", f".tran 5p {latched + 100e-12:.6e} 0 {'1p' if reference else '10p'}", ".control",
              "set num_threads=1", "run", "rusage all"]

    # where the lines crossed, and how far the falling ones still stood when MLp was released
    release = edge + timeline.release
    for c in range(width):
        rising = f"SL{c}" if keys[1][c] else f"SLB{c}"
        falling = f"SLB{c}" if keys[1][c] else f"SL{c}"
        lines += [f"meas tran cross_{c} WHEN v({rising})={half} RISE=1 TD={edge - 3 * LEAD:.6e}",
                  f"meas tran edge_{c} TRIG v({rising}) VAL={0.1 * vdd} RISE=1 TD={edge - 3 * LEAD:.6e} "
                  f"TARG v({rising}) VAL={0.9 * vdd} RISE=1 TD={edge - 3 * LEAD:.6e}",
                  f"meas tran fell_{c} WHEN v({falling})={0.1 * vdd} FALL=1 TD={edge - 3 * LEAD:.6e}",
                  f"meas tran held_{c} FIND v({falling}) AT={release:.6e}"]
    lines.append(f"meas tran released WHEN v(MRST)={half} FALL=1 TD={edge - LEAD:.6e}")
    for w, (name, _, column) in enumerate(entries(width, chosen)):
        lines.append(f"meas tran match_{w} FIND v(MATCH{w}) AT={latched:.6e}")
        lines.append(f"meas tran trip_{w} FIND v({node(kind, w, 'trip')}) AT={close:.6e}")
        if column is None:
            for net, extreme in (("cy", "MAX"), ("tb", "MIN"), ("trip", "MAX")):
                lines.append(f"meas tran {net}_peak_{w} {extreme} v({node(kind, w, net)}) FROM={edge:.6e} TO={close:.6e}")
            lines += [f"let room_{w} = v(VREF) - v(MLP{w})",
                      f"meas tran headroom_{w} MIN room_{w} FROM={release:.6e} TO={close:.6e}",
                      f"meas tran mlp_reset_{w} FIND v(MLP{w}) AT={edge - timeline.lead - 10e-12:.6e}",
                      f"meas tran mlp_peak_{w} MAX v(MLP{w}) FROM={release:.6e} TO={close:.6e}"]
        else:
            rising = f"SL{column}" if keys[1][column] else f"SLB{column}"
            lines.append(f"meas tran delay_{w} TRIG v({rising}) VAL={half} RISE=1 TD={edge - 3 * LEAD:.6e} "
                         f"TARG v(MATCH{w}) VAL={half} FALL=1 TD={edge - LEAD:.6e}")
    for net in ("VREF", "VBT", "VBN"):
        lines += [f"meas tran {net.lower()}_idle FIND v({net}) AT={edge - timeline.lead - 10e-12:.6e}",
                  f"meas tran {net.lower()}_max MAX v({net}) FROM={edge - timeline.lead:.6e} TO={close:.6e}",
                  f"meas tran {net.lower()}_min MIN v({net}) FROM={edge - timeline.lead:.6e} TO={close:.6e}"]
    lines += ['echo "MODEL RUN FINISHED"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def names(width, chosen):
    """Every figure a slice run must print; a miss's delay is left out, because a miss that never clears
    prints none and is judged by its MATCH and trip levels."""
    found = [f"{kind}_{c}" for c in range(width) for kind in ("cross", "edge", "fell", "held")] + ["released"]
    for w, (_, _, column) in enumerate(entries(width, chosen)):
        found += [f"match_{w}", f"trip_{w}"]
        if column is None:
            found += [f"{net}_peak_{w}" for net in ("cy", "tb", "trip")] + [f"headroom_{w}", f"mlp_reset_{w}",
                                                                             f"mlp_peak_{w}"]
    return found + [f"{net}_{kind}" for net in ("vref", "vbt", "vbn") for kind in ("idle", "max", "min")]


def lifts(found, width, chosen):
    """Each matched word's highest MLp (V) from its release to the window's close, above the level that
    its reset held before the search, by word name."""
    return {name: found[f"mlp_peak_{w}"] - found[f"mlp_reset_{w}"]
            for w, (name, _, column) in enumerate(entries(width, chosen)) if column is None}


def lift_check(found, width, chosen):
    """The matched word with the largest MLp lift, its lift and the bound (V); None without a matched word."""
    found_lifts = lifts(found, width, chosen)
    if not found_lifts:
        return None
    name = max(found_lifts, key=found_lifts.get)
    return name, found_lifts[name], LIFT_SHARE * found["vref_idle"]


def report(corner, record, chosen, found, timeline, delay, where="slice run"):
    width = record["array"]["bits"]
    vdd = corner.vdd
    bench.require(found, names(width, chosen), where)
    edge = timeline.edge(1)
    crosses = [found[f"cross_{c}"] for c in range(width)]
    held = max(found[f"held_{c}"] for c in range(width))
    fell = max(found[f"fell_{c}"] for c in range(width))
    fallen = held < FALLING_SHARE * vdd
    rows = [f"{corner.name:<9}lines cross {1e12 * (min(crosses) - edge):+.0f} to {1e12 * (max(crosses) - edge):+.0f} ps "
            f"from the edge (driver delay {1e12 * delay:.0f} ps), slowest rise "
            f"{1e12 * max(found[f'edge_{c}'] for c in range(width)):.0f} ps; MLp released "
            f"{1e12 * (found['released'] - edge):.0f} ps after the edge, falling lines at most "
            f"{100 * held / vdd:.1f} % of VDD then ({'below' if fallen else 'NOT below'} "
            f"{100 * FALLING_SHARE:.0f} %), all below 10 % at {1e12 * (fell - edge):+.0f} ps"]
    correct = fallen
    found_lifts = lifts(found, width, chosen)
    for w, (name, _, column) in enumerate(entries(width, chosen)):
        matched = column is None
        ok = (found[f"match_{w}"] > 0.8 * vdd) == matched and (found[f"trip_{w}"] > vdd / 2) != matched
        correct &= ok
        row = f"{corner.name:<9}{name:<10}{'yes' if ok else 'NO':>4}"
        if matched:
            row += (f"  comparator {100 * found[f'cy_peak_{w}'] / vdd:.1f} %, trip latch "
                    f"{100 * (1 - found[f'tb_peak_{w}'] / vdd):.1f} %, trip {100 * found[f'trip_peak_{w}'] / vdd:.1f} % of VDD, "
                    f"headroom {1e3 * found[f'headroom_{w}']:.0f} mV, MLp lift {1e3 * found_lifts[name]:.1f} mV")
        else:
            value = found.get(f"delay_{w}")
            row += f"  clears {1e12 * value:.0f} ps after its line" if value is not None else "  never clears"
        rows.append(row)
    moves = "  ".join(f"{net} {1e3 * found[net + '_idle']:.1f} mV (+{1e3 * (found[net + '_max'] - found[net + '_idle']):.1f}/"
                      f"{1e3 * (found[net + '_min'] - found[net + '_idle']):.1f})" for net in ("vref", "vbt", "vbn"))
    rows.append(f"{corner.name:<9}bias {moves}")
    worst = lift_check(found, width, chosen)
    if worst is not None:
        name, lift, bound = worst
        held = lift <= bound
        correct &= held
        rows.append(f"{corner.name:<9}largest MLp lift after the release {1e3 * lift:.1f} mV ({name}) against "
                    f"{1e3 * bound:.1f} mV, {'held' if held else 'EXCEEDED'}")
    return correct, rows


# A miss that never clears fails its delay measure, and the extracted slice's operating point finds its
# load cells' inner nodes nearly floating and steps gmin; neither voids the other figures.
TOLERATED = (re.compile(r"^\s*error: measure\s+delay_\d+\b", re.I),
             re.compile(r"^\s*warning: singular matrix:", re.I))


def check_log(folder):
    """The log of a finished run whose only reported errors are tolerated ones; anything else fails."""
    folder = Path(folder)
    log = bench.read_log(folder)
    notes = folder / "ngspice.err"
    text = log + (notes.read_text(errors="replace") if notes.is_file() else "")
    if "MODEL RUN FINISHED" not in text:
        raise SystemExit(f"{folder}: the run did not finish")
    for line in text.splitlines():
        if ERRORS.search(line) and not any(pattern.search(line) for pattern in TOLERATED):
            raise SystemExit(f"{folder}: ngspice reported '{line.strip()}'")
    if "singular matrix" in text.lower() and "gmin stepping completed" not in text.lower():
        raise SystemExit(f"{folder}: the operating point found a singular matrix and did not recover")
    return log


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Searches of tcam_slice4 through its own drivers.")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold")
    parser.add_argument("--sets", default="a,b")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reference", action="store_true",
                        help="ngspice's default integration at a 1 ps maximum step, the reference of the bench's settings")
    parser.add_argument("--klu", action="store_true", help="the KLU solver in the slice runs")
    parser.add_argument("--report-only", action="store_true", help="judge the runs already in the run folders")
    parser.add_argument("--timing", default=str(ROOT / "design" / "timing.toml"))
    parser.add_argument("--sizes", default=str(ROOT / "design" / "sizes.toml"))
    parser.add_argument("--extracted", default=str(EXTRACTED), help="the extracted netlist of --netlist extracted")
    parser.add_argument("--tag", default="", help="added to the run folders' names")
    parser.add_argument("--columns", action="store_true",
                        help="only the single-column runs, the schematic's beside the extracted column's")
    arguments = parser.parse_args(arguments)

    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(arguments.sizes)
    fit = store.read(ROOT / "design" / "model.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(arguments.timing))
    width = record["array"]["bits"]
    rendered = "\n".join(netlist.render_cell(record) if name == "tcam_cell" else
                         netlist.render(f"{name}.sp.j2", record, bits=width, words=netlist.SLICE_WORDS,
                                        loads=netlist.SLICE_LOADS) for name in TEMPLATES)
    if arguments.netlist == "extracted" and not arguments.columns:
        extracted = Path(arguments.extracted)
        if not extracted.is_file():
            raise SystemExit(f"{extracted} is missing; run signoff on signoff/tcam.toml first")
        slice_text = extracted.read_text()
    else:
        slice_text = rendered
    chosen_corners = [corners.corner(table, name) for name in arguments.corners.split(",")]

    # the extracted slice is timed by its own extracted drivers, whose wiring slows the key latch
    column = Path(arguments.extracted).with_name("tcam_column.spice")
    kinds = ("schematic", "extracted") if arguments.columns else (arguments.netlist,)
    found = {}
    for kind in kinds:
        if kind == "extracted" and not column.is_file():
            raise SystemExit(f"{column} is missing; the extracted slice needs its extracted column beside it")
        text = column.read_text() if kind == "extracted" else rendered
        found[kind] = column_runs(text, kind, chosen_corners, record, fit.wiring, arguments.tag, arguments.jobs)
    for corner in chosen_corners:
        for kind in kinds:
            print(column_row(corner, kind, found[kind][corner.name]))
    if arguments.columns:
        return 0
    delays = {name: lead(figures) for name, figures in found[arguments.netlist].items()}

    runs = []
    for corner in chosen_corners:
        for name in arguments.sets.split(","):
            folder = BUILD / f"{arguments.netlist}{arguments.tag}-{name}-{corner.name}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "slice.spice").write_text(slice_text)
            deck = slice_deck(corner, record, timeline, fit.wiring, arguments.netlist, SETS[name], delays[corner.name],
                              arguments.reference, arguments.klu)
            runs.append((corner, name, Run(f"{corner.name} {arguments.netlist} set {name}", folder, deck)))
    if not arguments.report_only:
        try:
            run_all([run for _, _, run in runs], jobs=arguments.jobs)
        except SpiceError as problem:
            # every run has ended here; check_log below decides which reports are acceptable
            print(f"slice: {problem}", file=sys.stderr)

    failed = False
    for corner, name, run in runs:
        found = bench.printed(check_log(run.folder))
        correct, rows = report(corner, record, SETS[name], found, timeline, delays[corner.name], run.folder)
        failed |= not correct
        print(f"set {name}")
        print("\n".join(rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
