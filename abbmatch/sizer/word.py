# ----------------------------------------------------------------------
# word.py  Word bench over corners and cases
# ----------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from ..model import composite
from ..model import corners as table_corners
from ..model.spice import SpiceError, run_all
from . import bench, spec

FOLDER = Path("build/sizer/word")
HIGH = 0.8
LOW = 0.2
LEVEL_LIMIT = 0.10
STATE_LIMIT = 0.05
ENERGY_KEY = "unmet:word_bench:energy_estimate"


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class Result:
    corner: str
    vdd: float
    case: bench.Case
    figures: dict
    nodes: list
    offset: dict = field(default_factory=dict)

    def value(self, name):
        return self.figures[name]

    # correctness
    def latched_correct(self, search):
        level = self.value(f"match_v_{search}") / self.vdd
        return level >= HIGH if self.case.expects_match(search) else level <= LOW

    def tripped(self, search):
        return self.value(f"trip_v_{search}") / self.vdd >= 0.5

    def search_correct(self, search):
        """The latch holds the right result and the controller tripped exactly for a miss."""
        return self.latched_correct(search) and self.tripped(search) != self.case.expects_match(search)

    @property
    def wrong(self):
        return [i for i in range(len(self.case.keys)) if not self.search_correct(i)]

    @property
    def correct(self):
        return not self.wrong

    # delay
    def delay_ps(self, search):
        name = f"delay_s_{search}"
        return 1e12 * self.figures[name] if name in self.figures else None

    def trip_ps(self, search):
        name = f"trip_s_{search}"
        return 1e12 * self.figures[name] if name in self.figures else None

    @property
    def delays(self):
        """(search, ps) of every one-bit miss; a miss without a clear carries None."""
        return [(i, self.delay_ps(i)) for i in range(len(self.case.keys)) if len(self.case.misses(i)) == 1]

    # margin and headroom of the measured search
    @property
    def measured(self):
        return self.case.measured

    @property
    def measured_match(self):
        return self.case.expects_match(self.measured)

    @property
    def ml_distance_mv(self):
        """ML at the strobe from the word's own sense level, on the correct side (negative when wrong)."""
        distance = self.value(f"ml_strobe_v_{self.measured}") - self.value("sense_switch_v")
        return 1e3 * (distance if self.measured_match else -distance)

    @property
    def offset_mv(self):
        """The controller-input offset that flips the measured search, and whether it is only a lower bound."""
        if not self.offset:
            raise SpiceError(f"{self.corner} {self.case.name}: the offset run has no figures")
        return 1e3 * (self.offset["offset_lo_v"] + self.offset["offset_hi_v"]) / 2, self.offset["beyond"]

    @property
    def margin_mv(self):
        if self.measured_match:
            return None
        return min(self.ml_distance_mv, self.offset_mv[0])

    # matched-word levels
    def levels(self, search):
        """Distance of comparator output, trip latch node and trip from their rails, as fractions of VDD."""
        return {"cy": self.value(f"cy_max_v_{search}") / self.vdd,
                "tb": 1 - self.value(f"tb_min_v_{search}") / self.vdd,
                "trip": self.value(f"trip_max_v_{search}") / self.vdd}

    @property
    def worst_level(self):
        """The matched searches' worst node and its distance from its rail, or None without a match."""
        found = [(distance, f"{node} in search {i}") for i in range(len(self.case.keys)) if self.case.expects_match(i)
                 for node, distance in self.levels(i).items()]
        return max(found) if found else None

    # energy of the measured cycle
    def energy_fj(self, part):
        return 1e15 * self.value(f"{part}_q") * self.vdd

    @property
    def end_state(self):
        """The largest change of a stored node over the measured cycle (V) and its node.

        The storage nodes hold their entry, and the stacks' inner nodes follow the key as the search
        lines do, so only the rails, the periphery and the bias are compared.
        """
        changes = [(abs(self.value(f"end_{k}") - self.value(f"begin_{k}")), node) for k, node in enumerate(self.nodes)
                   if not node.startswith(("xw.xc", "xw.q"))]
        return max(changes)

    def idle_state(self):
        return {node: self.value(f"idle_{k}") for k, node in enumerate(self.nodes)}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def default_cases(width):
    # The schematic word's cells carry no wiring resistance, so one column serves each of the cell's
    # two stacks: column 0 and the first column that stores the other value.
    stored = bench.bits(bench.STORED, width)
    other = next((c for c in range(width) if stored[c] != stored[0]), None)
    misses = [bench.one_bit_miss(0, width)] + ([bench.one_bit_miss(other, width)] if other is not None else [])
    return misses + [bench.full_match(width), bench.wildcard_match(width), bench.miss_then_match(0, width)]


def offset_result(figures, result):
    """The offset figures, after checking that the restart from the idle state gives the run's own result.

    A search whose result is wrong keeps no offset at all, so its margin or headroom is zero.
    """
    half = result.vdd / 2
    measured = result.measured
    latched_match = result.value(f"match_v_{measured}") > half
    if (figures["offset_zero_v"] > half) != latched_match:
        raise SpiceError(f"{result.corner} {result.case.name}: the restart from the idle state does not reproduce "
                         "the search's result")
    if not result.search_correct(measured):
        return dict(figures, offset_lo_v=0.0, offset_hi_v=0.0, beyond=False)
    span_match = figures["offset_span_v"] > half
    return dict(figures, beyond=(span_match == result.measured_match))


def run(sizes, table, corner_names, wiring, cases=None, folder=FOLDER, jobs=2, timing=None, progress=True,
        resistor="typ", thresholds=None):
    """Main runs of every case at every corner and their offset reruns.

    Without thresholds the offset is found by bisection. With thresholds ({expects match: V}) each rerun
    applies only that offset, and the result's offset reads `beyond` when it held there.
    """
    timeline = bench.Timeline.from_timing(timing or bench.read_timing())
    cases = cases or default_cases(sizes["array"]["bits"])
    planned = []
    for name in corner_names:
        corner = table_corners.corner(table, name)
        for case in cases:
            planned.append((corner, case, bench.main_run(Path(folder) / name / case.name, corner, case, sizes,
                                                         timeline, wiring, resistor)))
    run_all([entry[2] for entry in planned], jobs=jobs, progress=progress)

    results = []
    offsets = []
    for corner, case, entry in planned:
        nodes = bench.state_nodes((entry.folder / "cells.spice").read_text(), bench.dummies(sizes))
        result = Result(corner.name, corner.vdd, case, bench.main_figures(entry.folder, case, nodes), nodes)
        results.append(result)
        span = thresholds[case.expects_match(case.measured)] if thresholds else bench.OFFSET_SPAN
        steps = 0 if thresholds else bench.OFFSET_STEPS
        offsets.append(bench.offset_run(entry.folder / "offset", corner, case, sizes, timeline, wiring,
                                        result.idle_state(), resistor=resistor, span=span, steps=steps))
    run_all(offsets, jobs=jobs, progress=progress)
    for result, entry in zip(results, offsets):
        result.offset = offset_result(bench.offset_figures(entry.folder), result)
    return results


def stepped(sizes, table, corner_names, wiring, cases, folder=FOLDER, jobs=2, timing=None, progress=True):
    """The second analysis of the input offset: a stepped source on the word's reference, run to the flip."""
    timeline = bench.Timeline.from_timing(timing or bench.read_timing())
    found = run(sizes, table, corner_names, wiring, cases, folder, jobs, timing, progress)
    planned = [bench.offset_run(Path(folder) / result.corner / result.case.name / "stepped",
                                table_corners.corner(table, result.corner), result.case, sizes, timeline, wiring,
                                result.idle_state(), mode="stepped") for result in found]
    run_all(planned, jobs=jobs, progress=progress)
    return [(result, bench.stepped_figures(entry.folder)) for result, entry in zip(found, planned)]


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def limits(table):
    """The delay (ps) and margin (mV) bounds of the word bench, the strictest of their rows."""
    found = spec.targets(table)
    return found.delay_ps, found.margin_mv


def misses(results, table):
    """Every wrong result, late clear, thin margin, matched node off its rail or energy cycle that does not close."""
    delay, margin = limits(table)
    found = []
    for entry in results:
        where = f"{entry.corner} {entry.case.name}"
        if entry.wrong:
            found.append(f"{where}: wrong result in search {', '.join(str(i) for i in entry.wrong)}")
            continue
        for search, value in entry.delays:
            if value is None:
                found.append(f"{where}: search {search} has no clear edge")
            elif value > delay:
                found.append(f"{where}: search {search} clears after {value:.0f} ps, above {delay:.0f} ps")
        if entry.margin_mv is not None and entry.margin_mv < margin:
            found.append(f"{where}: margin {entry.margin_mv:.0f} mV, below {margin:.0f} mV")
        level = entry.worst_level
        if level is not None and level[0] > LEVEL_LIMIT:
            found.append(f"{where}: {level[1]} sits {100 * level[0]:.1f} % of VDD off its rail, "
                         f"above {100 * LEVEL_LIMIT:.0f} %")
        if entry.case.energy:
            change, node = entry.end_state
            if change > STATE_LIMIT * entry.vdd:
                found.append(f"{where}: the energy cycle does not close, {node} moves {1e3 * change:.0f} mV")
    return found


# ----------------------------------------------------------------------
# Hand check and array estimate
# ----------------------------------------------------------------------

HAND_TOLERANCE = 0.35


def hand_energy_fj(result, corner, sizes, timing):
    """A matched word's cycle energy from the hand formula: ML and the precharge's inner node charged from
    zero, and the comparator's tail current over the time its window is open."""
    search = composite.Search.from_sizes(sizes)
    word = sizes["word"]
    n, p = corner.nmos, corner.pmos
    periphery = (p.drain_cap(word["precharge"]["w"], word["precharge"]["l"], on=False)
                 + n.drain_cap(word["ml_reset"]["w"], word["ml_reset"]["l"], on=False)
                 + n.drain_cap(word["ml_drain"]["w"], word["ml_drain"]["l"], on=False)
                 + n.gate_cap(word["sense_n"]["w"], word["sense_n"]["l"])
                 + p.gate_cap(word["sense_p"]["w"], word["sense_p"]["l"]))
    inner = 2 * p.drain_cap(word["precharge"]["w"], word["precharge"]["l"], on=False)
    charge = corner.ml_capacitance(search) + periphery + inner
    timeline = bench.Timeline.from_timing(timing)
    window = timeline.lead + timeline.strobe + timeline.width
    tail = abs(result.value("tail_a"))
    return 1e15 * (charge * result.vdd ** 2 + tail * result.vdd * window)


def hand_checks(results, model, sizes, timing):
    """(result, hand figure in fJ) of every matched energy cycle."""
    found = []
    for entry in results:
        if entry.case.energy and entry.measured_match:
            corner = composite.Corner(model, entry.corner, entry.vdd)
            found.append((entry, hand_energy_fj(entry, corner, sizes, timing)))
    return found


def check_misses(checks, part, source):
    """Every check whose simulated energy of a part lies further than the tolerance from its hand figure."""
    found = []
    label = "" if part == "word" else f"{part} "
    for entry, hand in checks:
        simulated = entry.energy_fj(part)
        if abs(simulated / hand - 1) > HAND_TOLERANCE:
            found.append(f"{entry.corner} {entry.case.name}: {label}{simulated:.1f} fJ simulated against "
                         f"{hand:.1f} fJ from {source}")
    return found


def check_table(checks, part, heading):
    lines = [f"{'corner':<8} {'case':<15} {heading:>12} {'hand fJ':>8} {'ratio':>6}"]
    for entry, hand in checks:
        simulated = entry.energy_fj(part)
        lines.append(f"{entry.corner:<8} {entry.case.name:<15} {simulated:>12.1f} {hand:>8.1f} {simulated / hand:>6.2f}")
    return "\n".join(lines)


def hand_misses(checks):
    return check_misses(checks, "word", "the hand formula")


def hand_table(checks):
    return check_table(checks, "word", "simulated fJ")


@dataclass
class Estimate:
    corner: str
    miss_fj: float
    match_fj: float
    control_fj: float
    bias_fj: float
    lines_fj: float
    words: int
    bits: int

    @property
    def total_fj(self):
        return (self.words - 1) * self.miss_fj + self.match_fj + self.words * self.control_fj + self.bias_fj + self.lines_fj

    @property
    def per_bit_fj(self):
        return self.total_fj / (self.words * self.bits)


def costliest(results, corner):
    """The miss and the match energy cycles of a corner with the most word energy, which the estimate takes."""
    chosen = [entry for entry in results if entry.corner == corner and entry.case.energy]
    miss = [entry for entry in chosen if not entry.measured_match]
    match = [entry for entry in chosen if entry.measured_match]
    if not miss or not match:
        raise SpiceError(f"{corner}: the estimate needs an energy cycle of a miss and of a match")
    return (max(miss, key=lambda entry: entry.energy_fj("word")),
            max(match, key=lambda entry: entry.energy_fj("word")))


def estimate(results, corner, line_load, words, bits):
    """Energy of one array search with one matching word and one-bit misses in the rest, from the energy cycles.

    line_load is one search line's capacitance over the array (F); half the key's bits change, so that
    many lines rise. The bias is counted once, and the control lines as the word's share times the words.
    """
    chosen = [entry for entry in results if entry.corner == corner and entry.case.energy]
    worst_miss, worst_match = costliest(results, corner)
    vdd = chosen[0].vdd
    return Estimate(corner, worst_miss.energy_fj("word"), worst_match.energy_fj("word"),
                    max(entry.energy_fj("control") for entry in chosen),
                    max(entry.energy_fj("bias") for entry in chosen),
                    1e15 * (bits // 2) * line_load * vdd * vdd, words, bits)


# Budget of one array search at tt (pJ), one matching word, 15 one-bit misses and a held key
BUDGET = (
    ("search lines",                     0.60),
    ("matched word, ML and comparator",  0.08),
    ("15 misses, precharge",             0.20),
    ("15 misses, comparator",            0.35),
    ("16 words, trip and output logic",  0.12),
    ("control lines to 16 words",        0.08),
    ("bias, whole cycle",                0.03),
    ("margin",                           0.07),
)
COMPARATOR_BRANCHES = ("tail", "stage", "restore")


def cycle_terms(entry):
    """A word's cycle energy (fJ) as precharge, comparator and the rest, which is its trip and output logic."""
    precharge = entry.energy_fj("precharge")
    comparator = sum(entry.energy_fj(name) for name in COMPARATOR_BRANCHES)
    return precharge, comparator, entry.energy_fj("word") - precharge - comparator


def split(results, estimate):
    """The estimate's terms in the budget's rows (fJ), from the same energy cycles as the estimate."""
    miss, match = costliest(results, estimate.corner)
    misses = estimate.words - 1
    miss_precharge, miss_comparator, miss_logic = cycle_terms(miss)
    match_precharge, match_comparator, match_logic = cycle_terms(match)
    return [
        ("search lines", estimate.lines_fj),
        ("matched word, ML and comparator", match_precharge + match_comparator),
        ("15 misses, precharge", misses * miss_precharge),
        ("15 misses, comparator", misses * miss_comparator),
        ("16 words, trip and output logic", misses * miss_logic + match_logic),
        ("control lines to 16 words", estimate.words * estimate.control_fj),
        ("bias, whole cycle", estimate.bias_fj),
    ]


def split_table(results, estimates):
    budget = dict(BUDGET)
    lines = []
    for estimate in estimates:
        terms = split(results, estimate)
        lines.append(f"{'term at ' + estimate.corner:<34} {'estimate pJ':>11} {'budget pJ':>9}")
        for name, value in terms:
            lines.append(f"{name:<34} {value / 1e3:>11.3f} {budget[name]:>9.2f}")
        lines.append(f"{'margin':<34} {'':>11} {budget['margin']:>9.2f}")
        lines.append(f"{'total':<34} {sum(value for _, value in terms) / 1e3:>11.3f} {sum(budget.values()):>9.3f}")
    return "\n".join(lines)


def hand_tail_fj(entry, timing):
    """A miss's tail energy from the hand: the tail current times VDD over the time from the window's
    opening to the trip."""
    timeline = bench.Timeline.from_timing(timing)
    trip = entry.trip_ps(entry.measured)
    if trip is None:
        raise SpiceError(f"{entry.corner} {entry.case.name}: the miss has no trip, so its tail has no hand figure")
    on = timeline.lead + 1e-12 * trip
    return 1e15 * abs(entry.value("tail_a")) * entry.vdd * on


def tail_checks(results, timing):
    """(result, hand tail energy in fJ) of every one-bit miss's energy cycle."""
    return [(entry, hand_tail_fj(entry, timing)) for entry in results
            if entry.case.energy and not entry.measured_match and len(entry.case.misses(entry.measured)) == 1]


def tail_misses(checks):
    return check_misses(checks, "tail", "the tail current over its on-time")


def tail_table(checks):
    return check_table(checks, "tail", "tail fJ")


def estimates(results, model, sizes):
    """The array estimate at every corner that the results hold, with the fitted search-line load."""
    search = composite.Search.from_sizes(sizes)
    words = sizes["array"]["words"]
    found = []
    for name in dict.fromkeys(entry.corner for entry in results):
        vdd = next(entry.vdd for entry in results if entry.corner == name)
        load = composite.Corner(model, name, vdd).search_line_load(search, words=words)
        found.append(estimate(results, name, load, words, sizes["array"]["bits"]))
    return found


def energy_row(table):
    """The energy row's bound (fJ per bit) and its corners."""
    found = spec.targets(table)
    return found.energy_fj, list(found.energy_corners)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def table(results):
    lines = [f"{'corner':<8} {'case':<15} {'ok':<3} {'delay ps':>8} {'trip ps':>7} {'ML dist mV':>10} "
             f"{'offset mV':>9} {'margin mV':>9} {'levels %':>8} {'word fJ':>7} {'ctrl fJ':>7} {'lines fJ':>8} "
             f"{'state mV':>8}"]
    for entry in results:
        delays = [value for _, value in entry.delays if value is not None]
        trips = [entry.trip_ps(i) for i, _ in entry.delays if entry.trip_ps(i) is not None]
        offset, beyond = entry.offset_mv
        level = entry.worst_level
        lines.append(
            f"{entry.corner:<8} {entry.case.name:<15} {'yes' if entry.correct else 'NO':<3} "
            f"{(f'{max(delays):.0f}' if delays else ''):>8} {(f'{max(trips):.0f}' if trips else ''):>7} "
            f"{entry.ml_distance_mv:>10.0f} {('>' if beyond else '') + f'{offset:.0f}':>9} "
            f"{(f'{entry.margin_mv:.0f}' if entry.margin_mv is not None else ''):>9} "
            f"{(f'{100 * level[0]:.1f}' if level else ''):>8} {entry.energy_fj('word'):>7.1f} "
            f"{entry.energy_fj('control'):>7.1f} {entry.energy_fj('lines'):>8.1f} {1e3 * entry.end_state[0]:>8.0f}")
    return "\n".join(lines)


def bias_table(results):
    lines = [f"{'corner':<8} {'VBN V':>6} {'VBP V':>6} {'VREF mV':>7} {'kick mV':>7} {'sink uA':>7} {'tail uA':>7} "
             f"{'bias uA':>7} {'bias fJ':>7}"]
    seen = set()
    for entry in results:
        if entry.corner in seen:
            continue
        seen.add(entry.corner)
        cycle = entry.energy_fj("bias") / (1e15 * entry.vdd) / 5e-9
        kick = max(reference_kick_mv(other) for other in results if other.corner == entry.corner)
        lines.append(f"{entry.corner:<8} {entry.value('vbn_v'):>6.3f} {entry.value('vbp_v'):>6.3f} "
                     f"{1e3 * entry.value('vref_v'):>7.1f} {kick:>7.1f} {1e6 * abs(entry.value('sink_a')):>7.2f} "
                     f"{1e6 * abs(entry.value('tail_a')):>7.2f} {1e6 * cycle:>7.2f} {entry.energy_fj('bias'):>7.1f}")
    return "\n".join(lines)


def reference_kick_mv(result):
    """How far VREF rises above its idle level while the measured search's window is open."""
    return 1e3 * (result.value("vref_max_v") - result.value("vref_idle_v"))


def branch_table(results):
    """Each energy cycle split into the budget's terms: the word's precharge, comparator and logic, and the
    control lines and bias of its run."""
    names = ("precharge", "comparator", "logic", "control", "bias")
    lines = [f"{'corner':<8} {'case':<15} " + " ".join(f"{name + ' fJ':>13}" for name in names)
             + f" {'comparator: tail / stage / restore fJ':>38}"]
    for entry in results:
        if not entry.case.energy:
            continue
        parts = list(cycle_terms(entry)) + [entry.energy_fj("control"), entry.energy_fj("bias")]
        branches = " / ".join(f"{entry.energy_fj(name):.1f}" for name in COMPARATOR_BRANCHES)
        lines.append(f"{entry.corner:<8} {entry.case.name:<15} " + " ".join(f"{part:>13.1f}" for part in parts)
                     + f" {branches:>38}")
    return "\n".join(lines)


def estimate_table(estimates):
    lines = [f"{'corner':<8} {'miss fJ':>7} {'match fJ':>8} {'control fJ':>10} {'bias fJ':>7} {'lines fJ':>8} "
             f"{'search pJ':>9} {'fJ/bit':>6}"]
    for entry in estimates:
        lines.append(f"{entry.corner:<8} {entry.miss_fj:>7.1f} {entry.match_fj:>8.1f} {entry.words * entry.control_fj:>10.1f} "
                     f"{entry.bias_fj:>7.1f} {entry.lines_fj:>8.1f} {entry.total_fj / 1e3:>9.3f} {entry.per_bit_fj:>6.2f}")
    return "\n".join(lines)


def stepped_table(pairs):
    lines = [f"{'corner':<8} {'case':<15} {'bisection mV':>12} {'stepped mV':>10} {'difference mV':>13}"]
    for result, figures in pairs:
        offset, beyond = result.offset_mv
        stepped_mv = stepped_offset_mv(figures)
        lines.append(f"{result.corner:<8} {result.case.name:<15} {('>' if beyond else '') + f'{offset:.1f}':>12} "
                     f"{stepped_mv:>10.1f} {stepped_mv - offset:>13.1f}")
    return "\n".join(lines)


def stepped_offset_mv(figures):
    """The flip between the last step that kept the result and the first that flipped it (mV)."""
    if figures["stepped_flip_v"] < 0:
        raise SpiceError("the stepped offset never flipped the result")
    return 1e3 * (figures["stepped_last_v"] + figures["stepped_flip_v"]) / 2


def stepped_misses(pairs):
    """Cases whose two offset analyses differ by more than half of both resolutions and a 5 mV allowance
    for the reference side's common-mode shift."""
    allowance = 1e3 * (bench.STEPPED_STEP / 2 + bench.OFFSET_SPAN / 2 ** (bench.OFFSET_STEPS + 1)) + 5.0
    found = []
    for result, figures in pairs:
        offset, beyond = result.offset_mv
        if beyond:
            found.append(f"{result.corner} {result.case.name}: the bisection found no flip inside its span")
            continue
        difference = stepped_offset_mv(figures) - offset
        if abs(difference) > allowance:
            found.append(f"{result.corner} {result.case.name}: {difference:+.1f} mV apart, above {allowance:.1f} mV")
    return found

