#!/usr/bin/env python3
# ----------------------------------------------------------------------
# slice_schematic.py  Four words on the shared bias, schematic slice
# ----------------------------------------------------------------------
# Runs tcam_slice4 (four words, 12 load rows on every search line and 12
# dummy front ends on the bias) at every corner of the specification table,
# with search lines and control from ideal sources as in the word bench. The
# words hold a match, a wildcard match and one-bit misses in columns 0 and 15.
# The first search (the complement key) misses in every word and dummy, and
# the second is measured. Prints each word's result, the misses' delays, the
# matched words' worst comparator, trip-latch and trip levels, and how far
# VREF and VBT move in the measured search. The run folders are
# build/sizing/slice-<corner>/.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import netlist, sizes  # noqa: E402
from abbmatch.model import corners, store  # noqa: E402
from abbmatch.model.spice import Run, library_path, run_all  # noqa: E402
from abbmatch.sizer import bench  # noqa: E402

BUILD = ROOT / "build" / "sizing"
TEMPLATES = ("tcam_cell", "ep_periphery", "search_bias", "tcam_word", "ep_dummy", "tcam_load_row", "tcam_slice4")


def entries(width):
    """The stored word of each slice word, and which column it misses in (None for a match)."""
    key = bench.bits(bench.STORED, width)
    wild = tuple("x" if (bench.WILD >> c) & 1 else bit for c, bit in enumerate(key))
    return [("match", key, None), ("wildcard", wild, None),
            ("miss_c00", bench.flip(key, {0}), 0), (f"miss_c{width - 1:02d}", bench.flip(key, {width - 1}), width - 1)]


def deck(corner, record, timeline, wiring):
    width = record["array"]["bits"]
    key = bench.bits(bench.STORED, width)
    case = bench.Case("slice", key, (bench.invert(key), key), key)
    signals = bench.waveforms(case, timeline, corner.vdd)
    vdd = corner.vdd
    half = f"{vdd / 2:.4f}"
    edge, close, latched = timeline.edge(1), timeline.close(1), timeline.latched(1)

    lines = [f"* tcam_slice4 at {corner.name}",
             f".lib {library_path()} {corner.section}",
             f".lib {library_path().with_name('cornerRES.lib')} res_typ",
             f".temp {corner.temp}",
             ".include cells.spice",
             f"Vdd VDD 0 {vdd}"]
    for name, (initial, steps) in signals.items():
        lines.append(f"V{name} {name} 0 PWL({bench.pwl(initial, steps, timeline.ramp)})")
    words = range(netlist.SLICE_WORDS)
    ports = (["VDD", "0"] + ["0"] * len(words) + ["0"] * 4 * width
             + [f"{kind}{c}" for c in range(width) for kind in ("SL", "SLB")]
             + ["ENB", "RST", "RSTN", "MRST", "WIN", "STB"] + [f"MATCH{w}" for w in words]
             + [net for w in words for net in (f"ML{w}", f"MLP{w}")] + ["VBN", "VBP", "VBT", "VREF"])
    lines.append("Xs " + " ".join(ports) + " tcam_slice4")
    for w in words:
        lines += [f"Cwml{w} ML{w} 0 {wiring['ML'] * width:.4e}", f"Cwmlp{w} MLP{w} 0 {wiring['MLP'] * width:.4e}"]

    stored = []
    for w, (_, entry, _) in enumerate(entries(width)):
        for c, value in enumerate(entry):
            q1, q0 = (1, 0) if value == 1 else (0, 1) if value == 0 else (0, 0)
            for node, level in ((f"q1_{c}", q1), (f"q1b_{c}", 1 - q1), (f"q0_{c}", q0), (f"q0b_{c}", 1 - q0)):
                stored.append(f"v(xs.xw{w}.{node})={vdd if level else 0}")
    lines.append(".ic " + " ".join(stored))
    lines += [".options reltol=1e-3 method=gear", f".tran 5p {latched + 100e-12:.6e} 0 10p", ".control",
              "set num_threads=1", "run"]
    for w, (name, entry, column) in enumerate(entries(width)):
        lines.append(f"meas tran match_{w} FIND v(MATCH{w}) AT={latched:.6e}")
        lines.append(f"meas tran trip_{w} FIND v(xs.xw{w}.xp.trip) AT={close:.6e}")
        if column is None:
            for node, kind in (("cy", "MAX"), ("tb", "MIN"), ("trip", "MAX")):
                lines.append(f"meas tran {node}_{w} {kind} v(xs.xw{w}.xp.{node}) FROM={edge:.6e} TO={close:.6e}")
        else:
            line = case.rising_line(1, column)
            lines.append(f"meas tran delay_{w} TRIG v({line}) VAL={half} RISE=1 TD={edge - 200e-12:.6e} "
                         f"TARG v(MATCH{w}) VAL={half} FALL=1 TD={edge - 100e-12:.6e}")
    for node in ("VREF", "VBT", "VBN"):
        lines += [f"meas tran {node.lower()}_idle FIND v({node}) AT={edge - timeline.lead - 10e-12:.6e}",
                  f"meas tran {node.lower()}_max MAX v({node}) FROM={edge - timeline.lead:.6e} TO={close:.6e}",
                  f"meas tran {node.lower()}_min MIN v({node}) FROM={edge - timeline.lead:.6e} TO={close:.6e}"]
    lines.append(f"meas tran dummy_ca MAX v(xs.xd0.ca) FROM={edge:.6e} TO={close:.6e}")
    lines += ['echo "MODEL RUN FINISHED"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    fit = store.read(ROOT / "design" / "model.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    width = record["array"]["bits"]
    text = "\n".join(netlist.render(f"{name}.sp.j2", record, bits=width, words=netlist.SLICE_WORDS,
                                    loads=netlist.SLICE_LOADS) if name != "tcam_cell" else netlist.render_cell(record)
                     for name in TEMPLATES)
    chosen = sys.argv[1].split(",") if len(sys.argv) > 1 else [corner.name for corner in corners.corners(table)]
    runs = []
    for name in chosen:
        corner = corners.corner(table, name)
        folder = BUILD / f"slice-{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(text)
        runs.append((corner, Run(f"{name} slice", folder, deck(corner, record, timeline, fit.wiring))))
    run_all([run for _, run in runs], jobs=len(runs))

    print(f"{'corner':<9}{'word':<10}{'ok':>4}{'delay ps':>10}{'cy %':>7}{'tb %':>7}{'trip %':>8}")
    for corner, run in runs:
        found = bench.printed(bench.read_log(run.folder))
        vdd = corner.vdd
        for w, (name, _, column) in enumerate(entries(width)):
            matched = column is None
            correct = (found[f"match_{w}"] > 0.8 * vdd) == matched and (found[f"trip_{w}"] > vdd / 2) != matched
            row = f"{corner.name:<9}{name:<10}{'yes' if correct else 'NO':>4}"
            if matched:
                row += (f"{'':>10}{100 * found[f'cy_{w}'] / vdd:>7.1f}{100 * (1 - found[f'tb_{w}'] / vdd):>7.1f}"
                        f"{100 * found[f'trip_{w}'] / vdd:>8.1f}")
            else:
                delay = found.get(f"delay_{w}")
                row += f"{1e12 * delay:>10.0f}" if delay is not None else f"{'none':>10}"
            print(row)
        moves = "  ".join(f"{node} {1e3 * found[node + '_idle']:.1f} mV "
                          f"(+{1e3 * (found[node + '_max'] - found[node + '_idle']):.1f}/"
                          f"{1e3 * (found[node + '_min'] - found[node + '_idle']):.1f})" for node in ("vref", "vbt", "vbn"))
        print(f"{corner.name:<9}bias {moves}  dummy output {found['dummy_ca']:.2f} V")


if __name__ == "__main__":
    main()
