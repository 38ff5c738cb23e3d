#!/usr/bin/env python3
# ----------------------------------------------------------------------
# word_reference.py  Word bench against a 1 ps reference
# ----------------------------------------------------------------------
# Renders the word bench's decks with the product code, runs each at the
# bench's settings and again at a 1 ps maximum step with ngspice's default
# integration, and prints every figure's deviation and each run's cost.
# Run folders are build/budget/word-<corner>-<case>-<settings>/.

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abbmatch import sizes  # noqa: E402
from abbmatch.model import corners, store  # noqa: E402
from abbmatch.model.spice import Run, run_one  # noqa: E402
from abbmatch.sizer import bench, word  # noqa: E402

BUILD = ROOT / "build" / "budget"
FIGURES = ("delay_s_1", "trip_s_1", "ml_strobe_v_1", "ml_peak_v_1", "cy_max_v_1", "sense_switch_v", "word_q",
           "lines_q", "control_q", "bias_q", "precharge_q", "tail_q")
OFFSETS = ("offset_lo_v", "offset_hi_v")


def reference(text):
    """The same deck at a 1 ps maximum step with ngspice's default options."""
    text = re.sub(r"^\.options reltol=1e-3 method=gear$", "* reference: default options", text, flags=re.M)
    text = re.sub(r"^(\.tran|\s*tran) 5p (\S+) 0 10p$", r"\1 1p \2 0 1p", text, flags=re.M)
    if "1p" not in text or "method=gear" in text:
        raise SystemExit("the deck does not hold the settings that the reference replaces")
    return text


def timed(run):
    begin = time.perf_counter()
    run_one(run)
    return time.perf_counter() - begin


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--cases", default="miss_c00,wildcard")
    arguments = parser.parse_args()

    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    wiring = store.read(ROOT / "design" / "model.toml").wiring
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    cases = {case.name: case for case in word.default_cases(record["array"]["bits"])}

    print(f"{'run':<34} {'wall s':>7} " + " ".join(f"{name:>14}" for name in FIGURES + OFFSETS))
    for name in arguments.corners.split(","):
        corner = corners.corner(table, name)
        for case_name in arguments.cases.split(","):
            case = cases[case_name]
            found = {}
            for settings in ("bench", "ref1p"):
                folder = BUILD / f"word-{name}-{case_name}-{settings}"
                shutil.rmtree(folder, ignore_errors=True)
                main_run = bench.main_run(folder, corner, case, record, timeline, wiring)
                if settings == "ref1p":
                    main_run = Run(main_run.name, main_run.folder, reference(main_run.deck))
                cost = timed(main_run)
                figures = bench.printed(bench.read_log(folder))
                result = word.Result(name, corner.vdd, case, figures,
                                     bench.state_nodes(bench.cells(record), bench.dummies(record)))
                offset_run = bench.offset_run(folder / "offset", corner, case, record, timeline, wiring,
                                              result.idle_state())
                if settings == "ref1p":
                    offset_run = Run(offset_run.name, offset_run.folder, reference(offset_run.deck))
                cost += timed(offset_run)
                figures.update(bench.offset_figures(offset_run.folder))
                found[settings] = figures
                values = " ".join(f"{figures[key]:>14.6g}" if key in figures else f"{'':>14}"
                                  for key in FIGURES + OFFSETS)
                print(f"{folder.name:<34} {cost:>7.1f} {values}")
            deviations = []
            for key in FIGURES + OFFSETS:
                if key in found["bench"] and key in found["ref1p"] and found["ref1p"][key] != 0:
                    deviations.append(f"{100 * (found['bench'][key] / found['ref1p'][key] - 1):>13.2f}%")
                else:
                    deviations.append(f"{'':>14}")
            print(f"{'deviation ' + name + ' ' + case_name:<34} {'':>7} " + " ".join(deviations))


if __name__ == "__main__":
    main()
