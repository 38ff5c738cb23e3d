# ----------------------------------------------------------------------
# size.py  abbmatch size: start sizes, refinement and their records
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from .. import pending
from . import bench, hand, refine, start
from ..sizes import DEVICES
from .spec import SizingError, targets as read_targets, word_width

WORDS = 16
ENERGY_KEY = "unmet:sizer:energy_split"
COMMAND = "abbmatch size"
SOURCES = "signoff/tcam.limits.toml, design/model.toml and design/timing.toml"


@dataclass
class Outcome:
    sizes: dict
    steps: list
    picked: list
    start_delays: list
    start_energy: list
    delays: list
    energies: list
    margins: dict
    best: object
    evaluations: list
    seed: int
    energy_verdict: str


# ----------------------------------------------------------------------
# Hand-model splits
# ----------------------------------------------------------------------

def splits(sizes, targets, fit, timeline, folder, jobs, corners=None):
    """Delay splits at the given corners (all when None), energy splits at the energy row's corners, and
    the hand margins, {corner: (sense level, controller offset, headroom) in mV}."""
    chosen = [corner for corner in targets.corners if corners is None or corner.name in corners]
    energy_names = set(targets.energy_corners)
    needed = [corner for corner in targets.corners if corner in chosen or corner.name in energy_names]
    points = hand.bias_points(sizes, needed, folder, jobs=jobs)
    delays, energies, margins = [], [], {}
    for corner in needed:
        word = hand.Word(fit, corner, sizes, points[corner.name], timeline)
        split, miss = hand.delay_split(word, targets.delay_ps, targets.margin_mv)
        if corner in chosen:
            delays.append(split)
            level = word.sense_level()
            margins[corner.name] = (1e3 * min(level, corner.vdd - level),
                                    1e3 * (word.mlp_static() - word.bias.vref),
                                    1e3 * (word.bias.vref - word.mlp_matched()))
        if corner.name in energy_names:
            energies.append(hand.energy_split(word, targets.energy_fj, miss))
    return delays, energies, margins


def hand_misses(delays, margins, margin_mv):
    found = [f"{split.corner}: the delay split does not close ({split.total:.0f} ps against {split.limit:.0f} ps"
             + "".join(f", {note}" for note, ok in split.notes if not ok) + ")"
             for split in delays if not split.closes]
    for corner, (level, offset, headroom) in margins.items():
        worst = min(level, offset)
        if worst < margin_mv:
            found.append(f"{corner}: the hand-model margin is {worst:.0f} mV, below {margin_mv:.0f} mV")
        if headroom <= 0:
            found.append(f"{corner}: a matched word's MLp sits {-headroom:.0f} mV above the reference")
    return found


# ----------------------------------------------------------------------
# The whole run
# ----------------------------------------------------------------------

def size(table, fit, timing, pending_rows, folder, jobs=2, seed=refine.SEED, evaluations=refine.EVALUATIONS,
         progress=True, bench_runner=None, kit="ihp-sg13g2"):
    folder = Path(folder)
    bits = word_width(table)
    targets = read_targets(table, bits)
    timeline = bench.Timeline.from_timing(timing)

    starter = start.Start(targets, fit, timeline, folder / "start", WORDS, bits, jobs=jobs, kit=kit, progress=progress)
    sizes, steps, picked = starter.run()
    start_delays, start_energy, start_margins = splits(sizes, targets, fit, timeline, folder / "start" / "splits",
                                                       jobs, corners=picked)
    missed = hand_misses(start_delays, start_margins, targets.margin_mv)
    if missed:
        raise SizingError("infeasible: " + "; ".join(missed))
    verdict = energy_verdict(start_energy, pending_rows)

    refiner = refine.Refine(sizes, table, targets, fit, timing, folder / "refine", picked, jobs=jobs, seed=seed,
                            evaluations=evaluations, least=starter.least_w, progress=progress, bench=bench_runner)
    best, evaluations_done = refiner.run()
    sizes = refine.with_widths(sizes, best.widths)
    delays, energies, margins = splits(sizes, targets, fit, timeline, folder / "final", jobs)
    return Outcome(sizes, steps, picked, start_delays, start_energy, delays, energies, margins, best,
                   evaluations_done, seed, verdict)


def energy_verdict(energies, rows):
    """The energy split is judged through the pending list: a listed miss passes."""
    missed = [split for split in energies if not split.closes]
    verdict, passes = pending.judge(bool(missed), ENERGY_KEY, rows)
    if not passes:
        figures = ", ".join(f"{split.total:.0f} fJ at {split.corner}" for split in energies)
        raise SizingError(f"the energy split ({figures}, bound {energies[0].limit:.0f} fJ) is {verdict}")
    return verdict


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

BANNER = "# " + "-" * 70


def header(name, description):
    return [BANNER, f"# {name}  {description}", BANNER,
            f"# Generated by `{COMMAND}` from {SOURCES}; do not edit."]


def size_lines(sizes, steps):
    reasons = {(step.table, step.device): step.reason for step in steps}
    refined = {(table, device) for table, device in refine.VARIABLES}
    lines = header("sizes.toml", "Device sizes of the cell, word and bias (um)")
    lines += ["# Devices marked 'rule' are set by the sizer's rules, the others by an",
              "# equation of the hand model and, where marked 'refined', by word-bench runs.", ""]
    lines += ["[array]", f"words = {sizes['array']['words']}", f"bits  = {sizes['array']['bits']}"]
    for table in ("cell", "word", "bias", "resistor", "column"):
        lines += ["", f"[{table}]"]
        width = max(len(device) for device in sizes[table])
        for device, entry in sizes[table].items():
            key = (table, device)
            note = "refined" if key in refined else "equation" if key in reasons else "rule"
            lines.append(f"{device:<{width}} = {{ w = {entry['w']:.2f}, l = {entry['l']:.2f} }}  # {note}")
    return "\n".join(lines) + "\n"


def ordered(sizes):
    """The sizes with every table in the order of the sizes record's device lists."""
    result = {"array": sizes["array"]}
    for table, devices in DEVICES.items():
        result[table] = {device: sizes[table][device] for device in devices}
    return result


def number(value, digits=1):
    if value is None or not math.isfinite(value):
        return "nan"
    return f"{value:.{digits}f}"


def key(name):
    return "_".join(word for word in name.replace("-", " ").replace(",", " ").split()).lower()


def prediction_lines(outcome):
    lines = header("predictions.toml", "Predicted figures of the sized word")
    lines += ["# [hand] holds the hand model's splits and margins at every corner, [bench]",
              "# the word-bench figures of the chosen refinement point.", ""]
    lines += ["[sizing]", f"seed = {outcome.seed}", f"evaluations = {len(outcome.evaluations)}",
              f"chosen = {outcome.best.index}",
              "delay_corners = [" + ", ".join(f'"{name}"' for name in outcome.picked) + "]",
              f"energy_split = \"{outcome.energy_verdict}\""]
    for split in outcome.delays:
        lines += ["", f"[hand.delay.{split.corner}]"]
        lines += [f"{key(name)}_ps = {number(value)}" for name, value in split.terms]
        lines += [f"total_ps = {number(split.total)}", f"closes = {str(split.closes).lower()}"]
        trip = sum(value for name, value in split.terms if name != "latch clear")
        lines.append(f"trip_ps = {number(trip)}")
    for split in outcome.energies:
        lines += ["", f"[hand.energy.{split.corner}]"]
        for name, value in split.terms:
            lines += [f"{key(name)}_fj = {number(value)}", f"{key(name)}_share_pct = {number(100 * value / split.total)}"]
        lines += [f"total_fj = {number(split.total)}", f"per_bit_fj = {number(split.total / (WORDS * outcome.sizes['array']['bits']), 2)}",
                  f"closes = {str(split.closes).lower()}"]
    for corner, (level, offset, headroom) in outcome.margins.items():
        lines += ["", f"[hand.margin.{corner}]", f"sense_level_mv = {number(level)}",
                  f"controller_offset_mv = {number(offset)}", f"headroom_mv = {number(headroom)}"]
    best = outcome.best
    lines += ["", "[bench]", f"energy_fj_per_bit = {number(best.energy_fj, 2)}"]
    for corner in dict.fromkeys(list(best.delays) + list(best.headroom)):
        lines += ["", f"[bench.{corner}]"]
        if corner in best.delays:
            lines += [f"delay_ps = {number(best.delays[corner])}", f"trip_ps = {number(best.trips[corner])}",
                      f"margin_mv = {number(best.margins[corner])}"]
        if corner in best.headroom:
            lines.append(f"headroom_mv = {number(best.headroom[corner])}")
    for entry in outcome.evaluations:
        lines += ["", "[[refinement]]", f"index = {entry.index}"]
        lines += [f"{device} = {w:.2f}" for (_, device), w in zip(refine.VARIABLES, entry.widths)]
        lines += [f"energy_fj_per_bit = {number(entry.energy_fj, 2)}", f"feasible = {str(entry.feasible).lower()}"]
    return "\n".join(lines) + "\n"


def write(outcome, sizes_path, predictions_path):
    written = []
    for path, text in ((sizes_path, size_lines(ordered(outcome.sizes), outcome.steps)),
                       (predictions_path, prediction_lines(outcome))):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


def report(outcome):
    """The printed record of a sizing run."""
    lines = ["start sizes", *[f"  [{step.table}] {step.device:<10} W = {step.w:.2f} um, L = {step.l:.2f} um: {step.reason}"
                              for step in outcome.steps]]
    lines += ["", "at the start sizes", hand.split_table(outcome.start_delays), "", hand.split_table(outcome.start_energy),
              f"energy split: {outcome.energy_verdict}", "", "refinement"]
    lines += [f"  [{entry.index}] {refine.line(entry)}" for entry in outcome.evaluations]
    lines += [f"  chosen: evaluation {outcome.best.index}", "", "at the refined sizes",
              hand.split_table(outcome.delays), "", hand.split_table(outcome.energies), "", margin_table(outcome.margins)]
    return "\n".join(lines)


def margin_table(margins):
    lines = [f"{'hand margin (mV)':<18}{'sense':>10}{'offset':>10}{'headroom':>10}"]
    for corner, values in margins.items():
        lines.append(f"{corner:<18}" + "".join(f"{value:>10.0f}" for value in values))
    return "\n".join(lines)
