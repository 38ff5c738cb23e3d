# ----------------------------------------------------------------------
# size.py  abbmatch size: start sizes, refinement and their records
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import pending
from . import bench, hand, refine, start, word
from ..sizes import DEVICES
from .spec import SizingError, targets as read_targets, word_width

WORDS = 16
ENERGY_KEY = "unmet:sizer:energy_split"
COMMAND = "abbmatch size"
SOURCES = "signoff/tcam.limits.toml, design/model.toml and design/timing.toml"


@dataclass
class Outcome:
    sizes: dict
    timing: dict
    steps: list
    picked: list
    start_delays: list
    start_energy: list
    delays: list
    energies: list
    margins: dict
    best: object
    runner_up: object
    evaluations: list
    seed: int
    energy_verdict: str
    replayed: list = None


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
         progress=True, bench_runner=None, kit="ihp-sg13g2", log=None):
    """Start sizes, then the search; with a log, the choice from it and the replay of its two best points."""
    folder = Path(folder)
    bits = word_width(table)
    targets = read_targets(table, bits)
    timeline = bench.Timeline.from_timing(refine.start_timing(timing))

    starter = start.Start(targets, fit, timeline, folder / "start", WORDS, bits, jobs=jobs, kit=kit, progress=progress)
    sizes, steps, picked = starter.run()
    start_delays, start_energy, start_margins = splits(sizes, targets, fit, timeline, folder / "start" / "splits",
                                                       jobs, corners=picked)
    missed = hand_misses(start_delays, start_margins, targets.margin_mv)
    if missed:
        raise SizingError("infeasible: " + "; ".join(missed))
    verdict = energy_verdict(start_energy, pending_rows)

    search = refine.Search(sizes, timing, table, targets, fit, folder / "search", picked, jobs=jobs, seed=seed,
                           evaluations=evaluations, progress=progress, bench=bench_runner)
    replayed = None
    if log is None:
        done = search.run()
        best, runner_up = refine.choose(done)
    else:
        done = refine.read_log(log, picked, search.bound_ps)
        best, runner_up, again, problems = search.replay(done)
        if problems:
            raise SizingError("the replay of the search log fails: " + "; ".join(problems))
        replayed = list(zip([entry for entry in (best, runner_up) if entry is not None], again))
    sizes, chosen_timing = refine.with_values(sizes, timing, best.values)
    delays, energies, margins = splits(sizes, targets, fit, bench.Timeline.from_timing(chosen_timing),
                                       folder / "final", jobs)
    return Outcome(sizes, chosen_timing, steps, picked, start_delays, start_energy, delays, energies, margins, best,
                   runner_up, done, seed, verdict, replayed)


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
    refined = {(variable.table, variable.name) for variable in refine.VARIABLES}
    lines = header("sizes.toml", "Device sizes of the cell, word and bias (um)")
    lines += ["# Devices marked 'rule' are set by the sizer's rules, the others by an",
              "# equation of the hand model and, where marked 'refined', by the search's",
              "# choice from design/refine-log.csv.", ""]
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
              "# the word-bench figures of the search's chosen point.", ""]
    lines += ["[sizing]", f"seed = {outcome.seed}", f"evaluations = {len(outcome.evaluations)}",
              f"chosen = {outcome.best.index}",
              f"runner_up = {outcome.runner_up.index if outcome.runner_up else 0}",
              "delay_corners = [" + ", ".join(f'"{name}"' for name in outcome.picked) + "]",
              f"energy_split = \"{outcome.energy_verdict}\""]
    lines += ["", "[timing]"] + [f"{name} = {outcome.timing['search'][name]}" for name in refine.START_TIMING]
    for split in outcome.delays:
        lines += ["", f"[hand.delay.{split.corner}]"]
        lines += [f"{key(name)}_ps = {number(value)}" for name, value in split.terms]
        lines += [f"total_ps = {number(split.total)}", f"closes = {str(split.closes).lower()}"]
        trip = sum(value for name, value in split.terms if name != "output")
        lines.append(f"trip_ps = {number(trip)}")
    for split in outcome.energies:
        lines += ["", f"[hand.energy.{split.corner}]"]
        for name, value in split.terms:
            lines += [f"{key(name)}_fj = {number(value)}", f"{key(name)}_budget_fj = {number(budget()[name])}",
                      f"{key(name)}_share_pct = {number(100 * value / split.total)}"]
        lines += [f"total_fj = {number(split.total)}", f"per_bit_fj = {number(split.total / (WORDS * outcome.sizes['array']['bits']), 2)}",
                  f"closes = {str(split.closes).lower()}"]
    for corner, (level, offset, headroom) in outcome.margins.items():
        lines += ["", f"[hand.margin.{corner}]", f"sense_level_mv = {number(level)}",
                  f"controller_offset_mv = {number(offset)}", f"headroom_mv = {number(headroom)}"]
    best = outcome.best
    lines += ["", "[bench]", f"energy_fj_per_bit = {number(best.energy_fj, 2)}",
              f"ml_distance_mv = {number(best.ml_distance_mv)}", f"margin_holds = {str(best.margin_holds).lower()}",
              f"headroom_holds = {str(best.headroom_holds).lower()}"]
    for corner in best.delays:
        lines += ["", f"[bench.{corner}]", f"delay_ps = {number(best.delays[corner])}",
                  f"trip_ps = {number(best.trips[corner])}"]
    return "\n".join(lines) + "\n"


def timing_text(text, timing):
    """The timing record with the search's choices written over their lines."""
    found = text
    for name in refine.START_TIMING:
        pattern = re.compile(rf"^({name}\s*=\s*)(\d+)( *)(.*)$", re.M)
        if len(pattern.findall(found)) != 1:
            raise SizingError(f"the timing record holds no single line for {name}")

        # the value keeps the comment's column
        def line(match):
            value = str(timing["search"][name])
            room = len(match.group(2)) + len(match.group(3))
            return f"{match.group(1)}{value}{' ' * max(1 if match.group(4) else 0, room - len(value))}{match.group(4)}"
        found = pattern.sub(line, found)
    return found


def write(outcome, sizes_path, predictions_path, timing_source, timing_path, log_path, command):
    texts = [(sizes_path, size_lines(ordered(outcome.sizes), outcome.steps)),
             (predictions_path, prediction_lines(outcome)),
             (timing_path, timing_text(Path(timing_source).read_text(), outcome.timing))]
    if outcome.replayed is None:
        texts.append((log_path, refine.log_text(outcome.evaluations, outcome.picked, command, outcome.best.delay_bound_ps,
                                                    outcome.seed)))
    written = []
    for path, text in texts:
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
              f"energy split: {outcome.energy_verdict}", ""]
    if outcome.replayed is None:
        lines += ["search", *[f"  [{entry.index}] {refine.line(entry)}" for entry in outcome.evaluations]]
    else:
        lines += [f"replay of {len(outcome.evaluations)} logged evaluations"]
        lines += [f"  [{old.index}] logged:    {refine.line(old)}\n  [{new.index}] simulated: {refine.line(new)}"
                  for old, new in outcome.replayed]
    lines += [f"  chosen: evaluation {outcome.best.index}"
              + (f", runner-up {outcome.runner_up.index}" if outcome.runner_up else ""), "", "at the chosen sizes",
              hand.split_table(outcome.delays), "", hand.split_table(outcome.energies, budget()), "",
              margin_table(outcome.margins)]
    return "\n".join(lines)


def budget():
    """The energy budget's terms in fJ, as the hand split names them."""
    return {name: 1e3 * value for name, value in word.BUDGET}


def margin_table(margins):
    lines = [f"{'hand margin (mV)':<18}{'sense':>10}{'offset':>10}{'headroom':>10}"]
    for corner, values in margins.items():
        lines.append(f"{corner:<18}" + "".join(f"{value:>10.0f}" for value in values))
    return "\n".join(lines)
