#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stack_width.py  Hand-model figures against the compare-stack width
# ----------------------------------------------------------------------
# Sets both compare devices of the committed sizes to each width below and
# prints the hand model's delay at ss_hot and ss_cold, its energy split's
# total at tt and its smallest controller offset over those corners. The
# model's wiring stays that of the drawn 0.30 um cell. The run folders are
# build/sizing/stack-<width>/.

import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import sizes  # noqa: E402
from abbmatch.model import corners, store  # noqa: E402
from abbmatch.sizer import bench, size, spec  # noqa: E402

BUILD = ROOT / "build" / "sizing"
WIDTHS = (0.15, 0.20, 0.30, 0.40)
CORNERS = ("tt", "ss_hot", "ss_cold")


def main():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    fit = store.read(ROOT / "design" / "model.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    targets = spec.targets(table, record["array"]["bits"])
    print(f"{'W um':>6}{'ss_hot ps':>11}{'ss_cold ps':>12}{'tt fJ':>9}{'fJ/bit':>8}{'offset mV':>11}")
    for width in WIDTHS:
        trial = copy.deepcopy(record)
        for device in ("compare_data", "compare_search"):
            trial["cell"][device]["w"] = width
        delays, energies, margins = size.splits(trial, targets, fit, timeline, BUILD / f"stack-{width:.2f}",
                                                jobs=len(CORNERS), corners=CORNERS)
        found = {split.corner: split.total for split in delays}
        energy = energies[0].total
        offset = min(values[1] for values in margins.values())
        print(f"{width:>6.2f}{found['ss_hot']:>11.0f}{found['ss_cold']:>12.0f}{energy:>9.0f}"
              f"{energy / (size.WORDS * record['array']['bits']):>8.2f}{offset:>11.0f}")


if __name__ == "__main__":
    main()
