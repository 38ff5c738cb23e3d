# ----------------------------------------------------------------------
# word.py  Word bench over corners and cases
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from ..model import corners as table_corners
from ..model.spice import SpiceError, run_all
from . import bench

FOLDER = Path("build/sizer/word")
HIGH = 0.8
LOW = 0.2


@dataclass
class Result:
    corner: str
    vdd: float
    case: bench.Case
    figures: dict

    @property
    def expects_match(self):
        return not self.case.misses

    @property
    def latched_correct(self):
        level = self.figures["match_v"] / self.vdd
        return level >= HIGH if self.expects_match else level <= LOW

    @property
    def tripped(self):
        return self.figures["trip_end_v"] / self.vdd >= 0.5

    @property
    def correct(self):
        """The latch holds the right result and the controller tripped exactly for a miss."""
        return self.latched_correct and self.tripped != self.expects_match

    @property
    def clear_ps(self):
        if self.expects_match:
            return None
        return 1e12 * (self.figures["clear_s"] - self.figures["edge_s"])

    @property
    def trip_ps(self):
        if self.expects_match:
            return None
        return 1e12 * (self.figures["trip_s"] - self.figures["edge_s"])

    @property
    def energy_fj(self):
        return -1e15 * self.figures["charge_c"] * self.vdd

    @property
    def margin_mv(self):
        """ML at the strobe from the word's own sense level, on the correct side (negative when wrong)."""
        distance = self.figures["ml_strobe_v"] - self.figures["sense_switch_v"]
        return 1e3 * (distance if self.expects_match else -distance)


def default_cases():
    # One miss column serves the schematic word, whose cells carry no wiring resistance.
    return [bench.one_bit_miss(0), bench.full_match(), bench.wildcard_match()]


def run(sizes, table, corner_names, wiring, cases=None, folder=FOLDER, jobs=2, timing=None, progress=True):
    timing = timing or bench.read_timing()
    cases = cases or default_cases()
    planned = []
    for name in corner_names:
        corner = table_corners.corner(table, name)
        for case in cases:
            planned.append((corner, case, bench.run_for(Path(folder) / name / case.name, corner, case, sizes,
                                                        timing, wiring)))
    run_all([entry[2] for entry in planned], jobs=jobs, progress=progress)
    return [Result(corner.name, corner.vdd, case, bench.figures(entry.folder, case)) for corner, case, entry in planned]


def table(results):
    lines = [f"{'corner':<8} {'case':<10} {'correct':<7} {'trip ps':>8} {'clear ps':>8} {'ML peak V':>9} "
             f"{'margin mV':>9} {'energy fJ':>9}"]
    for entry in results:
        trip = "" if entry.trip_ps is None else f"{entry.trip_ps:.0f}"
        clear = "" if entry.clear_ps is None else f"{entry.clear_ps:.0f}"
        lines.append(f"{entry.corner:<8} {entry.case.name:<10} {'yes' if entry.correct else 'NO':<7} {trip:>8} "
                     f"{clear:>8} {entry.figures['ml_peak_v']:>9.3f} {entry.margin_mv:>9.0f} {entry.energy_fj:>9.1f}")
    return "\n".join(lines)


def limits(table):
    """The delay (ps) and margin (mV) bounds of the word bench, from the specification's rows."""
    delay = table_corners.row(table, "search_delay_c00")
    margin = table_corners.row(table, "sense_margin")
    if delay.get("unit") != "ns" or margin.get("unit") != "mV":
        raise SpiceError("the delay and margin rows are not in the units the word bench reads")
    return 1e3 * float(delay["max"]), float(margin["min"])


def misses(results, table):
    """Every result that is wrong, clears later than the delay row or keeps less than the margin row."""
    delay, margin = limits(table)
    found = []
    for entry in results:
        where = f"{entry.corner} {entry.case.name}"
        if not entry.correct:
            found.append(f"{where}: wrong result")
            continue
        if entry.clear_ps is not None and entry.clear_ps > delay:
            found.append(f"{where}: clears after {entry.clear_ps:.0f} ps, above {delay:.0f} ps")
        if entry.margin_mv < margin:
            found.append(f"{where}: margin {entry.margin_mv:.0f} mV, below {margin:.0f} mV")
    return found


def worst(results, figure, larger_is_worse=True):
    """The result with the worst value of a figure among those that have it."""
    values = [(getattr(entry, figure), entry) for entry in results if getattr(entry, figure) is not None]
    if not values:
        raise SpiceError(f"no result carries {figure}")
    pick = max if larger_is_worse else min
    return pick(values, key=lambda pair: pair[0])[1]
