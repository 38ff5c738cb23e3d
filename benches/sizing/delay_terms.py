#!/usr/bin/env python3
# ----------------------------------------------------------------------
# delay_terms.py  Hand-model delay terms against the word bench
# ----------------------------------------------------------------------
# Runs the word bench's one-bit miss at the sizer's delay corners and tt on
# the committed sizes, with extra measurements of the instants that bound each
# term of the sizer's delay split, and prints both sets of terms. The run
# folders are build/sizing/terms-<corner>/.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import sizes  # noqa: E402
from abbmatch.model import corners, store  # noqa: E402
from abbmatch.model.spice import run_all  # noqa: E402
from abbmatch.sizer import bench, hand, size, spec  # noqa: E402

BUILD = ROOT / "build" / "sizing"
CORNERS = ("tt", "ss_hot", "ss_cold")
# instant, node, crossing as a fraction of VDD (None: the reference), edge
INSTANTS = (
    ("cross", "MLP", None, "RISE"),
    ("compare", "xw.xp.cyb", 0.5, "FALL"),
    ("trip", "xw.xp.trip", 0.5, "RISE"),
    ("clear", "MATCH", 0.5, "FALL"),
)
TERMS = ("ML and MLp rise to the reference", "comparator", "trip latch", "output", "total")


def measured_deck(run, case, timeline, vdd, vref):
    search = case.measured
    line = case.rising_line(search, case.misses(search)[0])
    edge = timeline.edge(search)
    lines = []
    for name, node, fraction, sense in INSTANTS:
        level = vref if fraction is None else fraction * vdd
        lines.append(f"meas tran t_{name} TRIG v({line}) VAL={vdd / 2:.4f} RISE=1 TD={edge - 200e-12:.6e} "
                     f"TARG v({node}) VAL={level:.5f} {sense}=1 TD={edge - 100e-12:.6e}")
    run.deck = run.deck.replace("\nrun\n", "\nrun\n" + "\n".join(lines) + "\n", 1)
    return run


def main():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    fit = store.read(ROOT / "design" / "model.toml")
    timing = bench.read_timing(ROOT / "design" / "timing.toml")
    timeline = bench.Timeline.from_timing(timing)
    targets = spec.targets(table, record["array"]["bits"])
    case = bench.one_bit_miss(0, record["array"]["bits"])

    splits, _, _ = size.splits(record, targets, fit, timeline, BUILD / "hand", jobs=len(CORNERS), corners=CORNERS)
    predicted = {split.corner: split for split in splits}
    runs = []
    for name in CORNERS:
        corner = corners.corner(table, name)
        runs.append((corner, bench.main_run(BUILD / f"terms-{name}", corner, case, record, timeline, fit.wiring)))
    points = hand.bias_points(record, [corner for corner, _ in runs], BUILD / "bias", jobs=len(runs))
    for corner, run in runs:
        measured_deck(run, case, timeline, corner.vdd, points[corner.name].vref)
    run_all([run for _, run in runs], jobs=len(runs))

    print(f"{'term (ps)':<34}" + "".join(f"{name + ' hand':>14}{name + ' bench':>14}" for name in CORNERS))
    found = {}
    for corner, run in runs:
        figures = bench.require(bench.printed(bench.read_log(run.folder)), [f"t_{name}" for name, *_ in INSTANTS],
                                run.folder)
        t = {name: 1e12 * figures[f"t_{name}"] for name, *_ in INSTANTS}
        found[corner.name] = [t["cross"], t["compare"] - t["cross"], t["trip"] - t["compare"], t["clear"] - t["trip"],
                              t["clear"]]
    for k, term in enumerate(TERMS):
        row = f"{term:<34}"
        for name in CORNERS:
            split = predicted[name]
            values = [value for _, value in split.terms]
            hand_value = [values[0] + values[1], values[2], values[3], values[4], split.total][k]
            row += f"{hand_value:>14.0f}{found[name][k]:>14.0f}"
        print(row)


if __name__ == "__main__":
    main()
