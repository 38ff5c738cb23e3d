# ----------------------------------------------------------------------
# test_sizer.py  Targets, start sizes, refinement and records of the sizer
# ----------------------------------------------------------------------

import copy
import math
import tomllib
from pathlib import Path

import pytest

from abbmatch import pending, sizes
from abbmatch.model import composite, corners, store
from abbmatch.model.corners import TableError
from abbmatch.model.spice import SpiceError
from abbmatch.sizer import bench, hand, refine, size, spec, start
from abbmatch.sizer.spec import SizingError

TABLE = Path("signoff/tcam.limits.toml")


@pytest.fixture(scope="module")
def text():
    return TABLE.read_text()


@pytest.fixture(scope="module")
def table():
    return corners.read_table()


@pytest.fixture(scope="module")
def fit():
    return store.read()


@pytest.fixture(scope="module")
def timeline():
    return bench.Timeline.from_timing(bench.read_timing())


def write_table(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return corners.read_table(path)


def without_row(text, name):
    blocks = text.split("[[spec]]")
    kept = [block for block in blocks if f'name   = "{name}"' not in block and f'name    = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    return "[[spec]]".join(kept)


def with_bound(text, name, key, value):
    blocks = text.split("[[spec]]")
    for k, block in enumerate(blocks):
        if f'"{name}"' in block.split("\n", 2)[1]:
            lines = [f"{key} = {value}" if line.split("=")[0].strip() == key else line for line in block.splitlines()]
            blocks[k] = "\n".join(lines) + "\n"
            return "[[spec]]".join(blocks)
    raise AssertionError(f"no row {name}")


# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

def test_targets_come_from_the_table(table):
    found = spec.targets(table, 16)
    assert found.delay_ps == pytest.approx(1200.0)
    assert found.energy_fj == 6.0
    assert found.energy_corners == ("tt",)
    assert found.margin_mv == 100.0
    assert [corner.name for corner in found.corners] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf_hot",
                                                         "fs_hot"]


def test_a_garbled_table_fails_with_its_path(tmp_path, text):
    with pytest.raises(TableError, match="cannot be read"):
        write_table(tmp_path, text.replace("[[corner]]", "[[corner]", 1))


@pytest.mark.parametrize("name", ["search_energy", "sense_margin", "search_delay_c07"])
def test_a_table_missing_a_row_fails_naming_it(tmp_path, text, name):
    table = write_table(tmp_path, without_row(text, name))
    with pytest.raises(SizingError, match=f"no row {name}"):
        spec.targets(table, 16)


def test_a_row_in_another_unit_fails(tmp_path, text):
    table = write_table(tmp_path, text.replace('unit   = "ns"', 'unit   = "ps"', 1))
    with pytest.raises(SizingError, match="not in the unit ns"):
        spec.targets(table, 16)


def test_a_row_without_a_number_fails(tmp_path, text):
    table = write_table(tmp_path, with_bound(text, "search_energy", "max", '"six"'))
    with pytest.raises(SizingError, match="no number"):
        spec.targets(table, 16)


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_the_strictest_delay_row_is_taken_in_both_orders(tmp_path, text, first, second):
    changed = with_bound(with_bound(text, "search_delay_c00", "max", first), "search_delay_c15", "max", second)
    assert spec.targets(write_table(tmp_path, changed), 16).delay_ps == pytest.approx(1100.0)


@pytest.mark.parametrize("first, second", [(100, 120), (120, 100)])
def test_the_strictest_margin_row_is_taken_in_both_orders(tmp_path, text, first, second):
    changed = with_bound(with_bound(text, "sense_margin", "min", first), "sense_margin_corners", "min", second)
    assert spec.targets(write_table(tmp_path, changed), 16).margin_mv == 120.0


def test_the_word_width_is_one_delay_row_a_column(table, tmp_path, text):
    assert spec.word_width(table) == 16
    stripped = text
    for column in range(16):
        stripped = without_row(stripped, f"search_delay_c{column:02d}")
    with pytest.raises(SizingError, match="word width is unknown"):
        spec.word_width(write_table(tmp_path, stripped))


# ----------------------------------------------------------------------
# Picks and grid
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 900.0, "b": 700.0, "c": 950.0}, {"c": 950.0, "b": 700.0, "a": 900.0}])
def test_slowest_corners_are_picked_in_both_orders(values):
    assert start.slowest(values) == ["c", "a"]


def test_a_corner_without_a_delay_cannot_be_picked():
    with pytest.raises(Exception, match="not a number"):
        start.slowest({"a": 900.0, "b": math.nan})


def test_smallest_finds_the_least_width_on_the_grid():
    assert start.smallest(lambda w: w >= 0.42, 0.15, 2.0, "x") == 0.45
    assert start.smallest(lambda w: True, 0.15, 2.0, "x") == 0.15


def test_smallest_reports_an_unreachable_bound_as_infeasible():
    with pytest.raises(SizingError, match="infeasible: the bound is not met even at W = 2.00"):
        start.smallest(lambda w: w > 2.0, 0.15, 2.0, "the bound")


# ----------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def word_at_tt(fit, timeline, tmp_path_factory):
    record = sizes.read()
    table = corners.read_table()
    corner = corners.corner(table, "tt")
    points = hand.bias_points(record, [corner], tmp_path_factory.mktemp("bias"))
    return hand.Word(fit, corner, record, points["tt"], timeline)


def test_node_capacitance_sums_gates_and_half_on_half_off_drains(word_at_tt):
    devices = word_at_tt.devices
    n, p = word_at_tt.composite.nmos, word_at_tt.composite.pmos
    lo1, lo2 = devices["lo1"], devices["lo2"]
    drains = (0.5 * (p.drain_cap(lo1.w, lo1.l, True) + p.drain_cap(lo1.w, lo1.l, False))
              + 0.5 * (n.drain_cap(lo2.w, lo2.l, True) + n.drain_cap(lo2.w, lo2.l, False)))
    assert word_at_tt.node_cap("MATCH") == pytest.approx(drains)
    assert word_at_tt.node_cap("trip") > p.gate_cap(lo1.w, lo1.l) + n.gate_cap(lo2.w, lo2.l)


def test_sense_level_lies_between_the_rails_and_moves_with_the_pmos(word_at_tt):
    level = word_at_tt.sense_level()
    assert 0.3 < level < 0.9
    wider = copy.deepcopy(word_at_tt)
    wider.devices = dict(wider.devices, sa1=hand.Device("sa1", "pmos", "sao", "ML", "VDD", 1.2, 0.13))
    assert wider.sense_level() > level


def test_a_miss_clears_in_order_and_a_match_reaches_the_sense_level(word_at_tt):
    miss = word_at_tt.search_trace(miss=True)
    assert 0 < miss.cross < miss.compare < miss.trip < miss.clear < 2e-9
    match = word_at_tt.search_trace(miss=False, sense_level=0.7)
    assert 0 < match.sense < 1.5e-9


def test_the_matched_ml_charge_is_its_capacitance_times_the_swing(word_at_tt):
    # a second figure of the matched cycle: the integrated precharge charge against C times V
    trace = word_at_tt.search_trace(miss=False, sense_level=0.9 * word_at_tt.vdd)
    assert trace.precharge_q == pytest.approx(word_at_tt.c_ml * 0.9 * word_at_tt.vdd, rel=0.05)


def test_a_keeper_stronger_than_its_driver_fails(word_at_tt):
    weak = copy.deepcopy(word_at_tt)
    weak.devices = dict(weak.devices, tk=hand.Device("tk", "pmos", "tb", "trip", "VDD", 1.2, 0.13),
                        ts=hand.Device("ts", "nmos", "tb", "cy", "VSS", 0.15, 0.4))
    with pytest.raises(SizingError, match="held by its keeper"):
        weak.chain(("tb",), 0.0)


@pytest.mark.parametrize("line, message", [
    ("Xbad a b c d sg13_lv_nmos w=1u", "no w and l"),
    ("Xshort a b", "no device instance"),
    ("Xres a b c rhigh w=1u l=2u", "not a MOS device"),
    ("Voffset MLP cin 0", "no device instance"),
])
def test_a_periphery_line_that_is_not_a_mos_device_fails(monkeypatch, line, message):
    text = f".subckt ep_periphery VDD VSS\n{line}\n.ends ep_periphery\n"
    monkeypatch.setattr(hand.netlist, "render", lambda *args, **values: text)
    with pytest.raises(SizingError, match=message):
        hand.periphery_devices({})


def test_a_periphery_netlist_without_its_subcircuit_fails(monkeypatch):
    monkeypatch.setattr(hand.netlist, "render", lambda *args, **values: "Xa d g s b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(SizingError, match="0 subcircuits named ep_periphery"):
        hand.periphery_devices({})


BIAS_LOG = """vref_v = 5.8e-02
vbn_v = 5.5e-01
vbp_v = 6.0e-01
vbt_v = 5.0e-01
bias_a = 1.1e-05
tail_a = 1.7e-05
load_a = 5.0e-07
"""


def bias_folder(tmp_path, log, rows="sink_a-sweep sink_a\n0 0\n0.3 1e-6\n"):
    (tmp_path / "ngspice.log").write_text(log)
    (tmp_path / "sink.dat").write_text(rows)
    return tmp_path


def test_bias_figures_are_read(tmp_path):
    found = hand.read_bias(bias_folder(tmp_path, BIAS_LOG), "tt")
    assert found.vref == pytest.approx(0.058)
    assert found.sink(0.15) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("log, message", [
    (BIAS_LOG.replace("tail_a = 1.7e-05\n", ""), "printed no tail_a"),
    (BIAS_LOG.replace("1.7e-05", "nan"), "not a number"),
    (BIAS_LOG.replace("5.0e-07", "0"), "no current"),
])
def test_a_missing_garbled_or_dead_bias_figure_fails(tmp_path, log, message):
    with pytest.raises(SpiceError, match=message):
        hand.read_bias(bias_folder(tmp_path, log), "tt")


def test_a_cut_sink_sweep_fails(tmp_path):
    with pytest.raises(SpiceError, match="cut"):
        hand.read_bias(bias_folder(tmp_path, BIAS_LOG, "sink_a-sweep sink_a\n0 0\n0.3 1e-6"), "tt")


# ----------------------------------------------------------------------
# Split verdicts
# ----------------------------------------------------------------------

def split(total, limit, ok=True):
    return hand.Split("ss_hot", "delay", [("a", total)], limit, "ps", [("strobe", ok)])


def test_a_delay_split_just_past_its_row_is_infeasible():
    assert size.hand_misses([split(1199.9, 1200.0)], {}, 100.0) == []
    found = size.hand_misses([split(1200.1, 1200.0)], {}, 100.0)
    assert len(found) == 1 and "does not close" in found[0]


def test_a_match_that_reaches_the_sense_level_after_the_strobe_is_infeasible():
    assert "strobe, missed" not in " ".join(size.hand_misses([split(900.0, 1200.0)], {}, 100.0))
    assert "strobe" in size.hand_misses([split(900.0, 1200.0, ok=False)], {}, 100.0)[0]


@pytest.mark.parametrize("levels, missed", [
    ((100.1, 150.0, 50.0), False),
    ((99.9, 150.0, 50.0), True),
    ((150.0, 99.9, 50.0), True),
    ((150.0, 150.0, -1.0), True),
])
def test_a_hand_margin_just_under_the_row_is_infeasible(levels, missed):
    assert bool(size.hand_misses([], {"ss_hot": levels}, 100.0)) == missed


def test_the_energy_split_is_judged_through_the_pending_list():
    over = [hand.Split("tt", "energy", [("a", 2000.0)], 1536.0, "fJ", [])]
    under = [hand.Split("tt", "energy", [("a", 1500.0)], 1536.0, "fJ", [])]
    listed = {size.ENERGY_KEY: "reason"}
    assert size.energy_verdict(over, listed).startswith("listed miss")
    assert size.energy_verdict(under, {}) == "met"
    with pytest.raises(SizingError, match="not in the pending list"):
        size.energy_verdict(over, {})
    with pytest.raises(SizingError, match="still in the pending list"):
        size.energy_verdict(under, listed)


# ----------------------------------------------------------------------
# Search on a stand-in bench
# ----------------------------------------------------------------------

class StandIn:
    """A stand-in for the word bench: energy grows with the widths, delay falls with the tail."""

    def __init__(self):
        self.calls = 0

    def __call__(self, trial_sizes, trial_timing, folder, jobs):
        self.calls += 1
        return trial_sizes, trial_timing


def stand_in_judge(limit_ps):
    def judge(evaluation, found, *_):
        trial_sizes, trial_timing = found
        precharge, tail, sink = (trial_sizes["word"][name]["w"] for name in ("precharge", "cmp_tail", "mlp_sink"))
        lead = trial_timing["search"]["compare_lead_ps"]
        evaluation.delay_bound_ps = (1 - refine.DELAY_GUARD) * limit_ps
        evaluation.correct = evaluation.closes = evaluation.margin_holds = evaluation.headroom_holds = True
        evaluation.level_pct = 1.0
        evaluation.energy_fj = 6.0 + 2.0 * precharge + 0.5 * tail + 0.5 * sink + 0.002 * lead
        evaluation.delays = {"ss_hot": 400.0 + 1200.0 / tail + 150.0 / precharge}
        evaluation.trips = {"ss_hot": evaluation.delays["ss_hot"] - 30.0}
        return evaluation
    return judge


def searcher(table, monkeypatch, seed=1, evaluations=10, limit_ps=1200.0):
    monkeypatch.setattr(refine, "judge", stand_in_judge(limit_ps))
    runner = StandIn()
    search = refine.Search(copy.deepcopy(sizes.read()), bench.read_timing(), table, spec.targets(table, 16), None,
                           "unused", ["ss_hot"], seed=seed, evaluations=evaluations, progress=False, bench=runner)
    return search, runner


def test_two_searches_with_the_same_seed_give_the_same_points(table, monkeypatch):
    first, _ = searcher(table, monkeypatch, seed=3)
    second, _ = searcher(table, monkeypatch, seed=3)
    assert [entry.values for entry in first.run()] == [entry.values for entry in second.run()]


def test_the_search_stops_after_its_count_and_starts_from_the_start_sizes(table, monkeypatch):
    search, runner = searcher(table, monkeypatch, evaluations=11)
    done = search.run()
    assert len(done) == 11 and runner.calls == 11
    assert [entry.index for entry in done] == list(range(1, 12))
    assert done[0].values == refine.values_of(search.sizes, refine.start_timing(search.timing))
    for entry in done:
        for variable, value in zip(refine.VARIABLES, entry.values):
            assert variable.low <= value <= variable.high and variable.snapped(value) == value


def test_a_point_sets_the_widths_and_the_timing_choices(table):
    record, timing = sizes.read(), bench.read_timing()
    values = (0.55, 3.2, 0.2, 120, 175)
    trial_sizes, trial_timing = refine.with_values(record, timing, values)
    assert refine.values_of(trial_sizes, trial_timing) == values
    assert trial_timing["search"]["cycle_ns"] == timing["search"]["cycle_ns"]
    assert record == sizes.read()


def test_values_snap_to_the_grid_and_stay_in_range():
    tail = next(variable for variable in refine.VARIABLES if variable.name == "cmp_tail")
    lead = next(variable for variable in refine.VARIABLES if variable.name == "compare_lead_ps")
    assert tail.snapped(3.27) == 3.25 and tail.snapped(0.2) == tail.low and tail.snapped(99.0) == tail.high
    assert lead.snapped(140) == 150


# ----------------------------------------------------------------------
# Choice and log
# ----------------------------------------------------------------------

BOUND = 1080.0


def point(index, energy, delay=900.0, **flags):
    entry = refine.Evaluation(index, (0.7, 4.0, 0.15, 80, 300), correct=True, energy_fj=energy, ml_distance_mv=500.0,
                              margin_holds=True, headroom_holds=True, level_pct=2.0, closes=True, delay_bound_ps=BOUND)
    entry.delays = {"ss_hot": delay, "ss_cold": delay - 20.0}
    entry.trips = {"ss_hot": delay - 30.0, "ss_cold": delay - 50.0}
    for name, value in flags.items():
        setattr(entry, name, value)
    return entry


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_cheapest_feasible_point_is_chosen_in_both_orders(order):
    entries = [point(1, 8.0), point(2, 7.5), point(3, 9.0)]
    chosen, runner_up = refine.choose([entries[k] for k in order])
    assert chosen.index == 2 and runner_up.index == 1


def test_a_tie_goes_to_the_earlier_point():
    chosen, runner_up = refine.choose([point(5, 7.0), point(2, 7.0)])
    assert chosen.index == 2 and runner_up.index == 5


@pytest.mark.parametrize("flags", [dict(delay=BOUND + 0.1), dict(margin_holds=False), dict(headroom_holds=False),
                                   dict(level_pct=10.01), dict(closes=False), dict(correct=False)])
def test_a_point_just_past_a_constraint_is_not_chosen(flags):
    past = point(1, 6.0, **flags)
    assert not past.feasible
    chosen, _ = refine.choose([past, point(2, 8.0)])
    assert chosen.index == 2


def test_a_delay_at_the_bound_is_feasible():
    assert point(1, 8.0, delay=BOUND).feasible


def test_no_feasible_point_fails():
    with pytest.raises(SizingError, match="infeasible"):
        refine.choose([point(1, 6.0, margin_holds=False)])


def log_of(entries, tmp_path):
    path = tmp_path / "refine-log.csv"
    path.write_text(refine.log_text(entries, ["ss_hot", "ss_cold"], "abbmatch size --jobs 2", BOUND))
    return path


def test_the_log_reads_back_every_figure(tmp_path):
    entries = [point(1, 8.0), point(2, 7.5, delay=BOUND + 5.0), point(3, 6.0, correct=False, energy_fj=math.nan)]
    entries[2].delays, entries[2].trips = {}, {}
    found = refine.read_log(log_of(entries, tmp_path), ["ss_hot", "ss_cold"], BOUND)
    assert [entry.feasible for entry in found] == [True, False, False]
    assert found[1].delays["ss_hot"] == pytest.approx(BOUND + 5.0) and found[0].energy_fj == pytest.approx(8.0)
    assert "Generated by `abbmatch size --jobs 2`" in (tmp_path / "refine-log.csv").read_text()


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1] + [lines[-1].replace("7.500", "7.5x")], "not a number"),
    (lambda lines: lines[:-2] + lines[-1:], "out of sequence"),
    (lambda lines: lines[:-1] + [lines[-1].rsplit(",", 1)[0]], "fields"),
    (lambda lines: lines[:-1] + [lines[-1].rsplit(",", 1)[0] + ",no"], "feasible flag"),
    (lambda lines: lines[:-1] + [lines[-1].replace(",yes,", ",maybe,", 1)], "neither yes nor no"),
    (lambda lines: [line.replace("energy_fj_per_bit", "energy") for line in lines], "columns"),
    (lambda lines: lines[:-1] + [lines[-1].replace("0.70,", "0.72,", 1)], "grid"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    path = log_of([point(1, 8.0), point(2, 7.5)], tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(SizingError, match=message):
        refine.read_log(path, ["ss_hot", "ss_cold"], BOUND)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot be read"):
        refine.read_log(tmp_path / "none.csv", ["ss_hot", "ss_cold"], BOUND)


def test_an_empty_log_fails(tmp_path):
    path = log_of([], tmp_path)
    with pytest.raises(SizingError, match="no evaluation"):
        refine.read_log(path, ["ss_hot", "ss_cold"], BOUND)


@pytest.mark.parametrize("scale, fails", [(1.009, False), (1.011, True), (0.989, True)])
def test_a_replay_more_than_one_percent_off_fails(scale, fails):
    old = point(1, 8.0)
    energy = point(1, 8.0 * scale)
    delay = point(1, 8.0, delay=900.0 * scale)
    delay.delays["ss_cold"] = old.delays["ss_cold"]
    for new in (energy, delay):
        assert bool(refine.replay_differences(old, new)) == fails


def test_a_replay_with_another_verdict_fails():
    assert refine.replay_differences(point(1, 8.0), point(1, 8.0, headroom_holds=False))
    assert not refine.replay_differences(point(1, 8.0), point(1, 8.0))


def test_the_committed_log_gives_the_committed_sizes_and_timing(table):
    log = Path("design/refine-log.csv")
    found = tomllib.loads(Path("design/predictions.toml").read_text())
    corners_ = found["sizing"]["delay_corners"]
    bound = (1 - refine.DELAY_GUARD) * spec.targets(table, 16).delay_ps
    chosen, runner_up = refine.choose(refine.read_log(log, corners_, bound))
    assert chosen.index == found["sizing"]["chosen"] and runner_up.index == found["sizing"]["runner_up"]
    assert chosen.values == refine.values_of(sizes.read(), bench.read_timing())
    assert len(refine.read_log(log, corners_, bound)) >= 150


def test_the_timing_record_takes_the_choice_on_its_own_lines():
    text = Path("design/timing.toml").read_text()
    timing = bench.read_timing()
    timing["search"].update({"mlp_release_ps": 120, "compare_lead_ps": 175})
    written = tomllib.loads(size.timing_text(text, timing))
    assert written["search"]["mlp_release_ps"] == 120 and written["search"]["compare_lead_ps"] == 175
    assert written["search"]["strobe_ps"] == timing["search"]["strobe_ps"]
    with pytest.raises(SizingError, match="no single line"):
        size.timing_text(text.replace("compare_lead_ps", "lead"), timing)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_the_written_sizes_read_back_and_mark_each_origin(tmp_path):
    record = sizes.read()
    steps = [start.Step("word", "precharge", 1.0, 0.13, "x"), start.Step("cell", "access", 0.2, 0.13, "y")]
    path = tmp_path / "sizes.toml"
    path.write_text(size.size_lines(size.ordered(record), steps))
    assert sizes.read(path) == {name: table for name, table in record.items()}
    text = path.read_text()
    assert "Generated by `abbmatch size`" in text
    notes = {line.split("=")[0].strip(): line.rsplit("#", 1)[1].strip() for line in text.splitlines()
             if "{ w =" in line}
    assert notes["precharge"] == "refined" and notes["access"] == "equation" and notes["ml_reset"] == "rule"


def test_the_committed_predictions_hold_every_figure():
    found = tomllib.loads(Path("design/predictions.toml").read_text())
    assert set(found["hand"]["delay"]) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf_hot", "fs_hot"}
    assert "tt" in found["hand"]["energy"]
    for corner in found["sizing"]["delay_corners"]:
        assert {"delay_ps", "trip_ps"} <= set(found["bench"][corner])
    assert {"energy_fj_per_bit", "ml_distance_mv", "margin_holds", "headroom_holds"} <= set(found["bench"])
    assert set(found["timing"]) == {"mlp_release_ps", "compare_lead_ps"}


def test_the_hand_delay_lies_within_a_factor_of_two_of_the_bench():
    # the hand model's delay and trip against the word bench at the chosen point, a second simulation
    found = tomllib.loads(Path("design/predictions.toml").read_text())
    for corner in found["sizing"]["delay_corners"]:
        hand_split, measured = found["hand"]["delay"][corner], found["bench"][corner]
        assert 0.5 < hand_split["total_ps"] / measured["delay_ps"] < 2.0
        assert 0.5 < hand_split["trip_ps"] / measured["trip_ps"] < 2.0


def test_the_hand_energy_lies_within_a_factor_of_two_of_the_bench():
    found = tomllib.loads(Path("design/predictions.toml").read_text())
    ratio = found["hand"]["energy"]["tt"]["per_bit_fj"] / found["bench"]["energy_fj_per_bit"]
    assert 0.5 < ratio < 2.0


def test_the_committed_sizes_are_the_sizers_record():
    assert Path("design/sizes.toml").read_text().splitlines()[3].startswith("# Generated by `abbmatch size`")


def test_the_pending_list_names_the_energy_split_while_it_does_not_close():
    rows = pending.read()
    found = tomllib.loads(Path("design/predictions.toml").read_text())
    assert (size.ENERGY_KEY in rows) == (not found["hand"]["energy"]["tt"]["closes"])


# ----------------------------------------------------------------------
# Start sizes against a table with two corners
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def reachable(fit, timeline, table, tmp_path_factory):
    """The hand-model delay at the widest tail, and a starter whose tail is still to size."""
    folder = tmp_path_factory.mktemp("start")
    table = copy.deepcopy(table)
    table["corner"] = [entry for entry in table["corner"] if entry["name"] in ("tt", "ss_hot")]
    starter = start.Start(spec.targets(table, 16), fit, timeline, folder / "runs", 16, 16)
    starter.storage()
    starter.sense()
    starter.precharge()
    starter.sink()
    trial = copy.deepcopy(starter.sizes)
    trial["word"]["cmp_tail"]["w"] = start.WIDEST["cmp_tail"]
    fastest = max(starter.delays(trial, list(starter.targets.corners)).values())
    return table, starter, fastest


def with_delay(table, limit_ps):
    changed = copy.deepcopy(table)
    for row in changed["spec"]:
        if row["name"].startswith("search_delay_c"):
            row["max"] = limit_ps / 1e3
    return changed


@pytest.mark.parametrize("scale, feasible", [(0.995, False), (1.005, True)])
def test_a_delay_row_just_past_the_widest_tail_is_infeasible(reachable, scale, feasible):
    table, starter, fastest = reachable
    trial = copy.copy(starter)
    trial.sizes = copy.deepcopy(starter.sizes)
    trial.steps = list(starter.steps)
    trial.targets = spec.targets(with_delay(table, scale * fastest / (1 - start.HAND_GUARD)), 16)
    if feasible:
        trial.tail()
        assert trial.sizes["word"]["cmp_tail"]["w"] <= start.WIDEST["cmp_tail"]
    else:
        with pytest.raises(SizingError, match="infeasible"):
            trial.tail()


# ----------------------------------------------------------------------
# Verdict of one search point
# ----------------------------------------------------------------------

NODES = ["ML", "MLP"]


def bench_result(case, corner, delay_ps=700.0, holds=True, ml_strobe=0.0, word_q=1e-13):
    from abbmatch.sizer import word
    figures = {"precharge_q": 5e-14, "tail_q": 3e-14, "stage_q": 1e-15, "restore_q": 1e-15, "sense_switch_v": 0.58,
               "word_q": word_q, "bias_q": 5e-14, "lines_q": 2e-14, "control_q": 1e-14, "vbn_v": 0.55, "vbp_v": 0.6,
               "vbt_v": 0.5, "vref_v": 0.06, "sink_a": 1e-6, "tail_a": -1.5e-5}
    for i in range(len(case.keys)):
        if case.expects_match(i):
            figures.update({f"match_v_{i}": 1.2, f"trip_v_{i}": 0.0, f"ml_strobe_v_{i}": 1.19, f"ml_peak_v_{i}": 1.2,
                            f"cy_max_v_{i}": 0.01, f"tb_min_v_{i}": 1.19, f"trip_max_v_{i}": 0.01})
        else:
            figures.update({f"match_v_{i}": 0.0, f"trip_v_{i}": 1.2, f"ml_strobe_v_{i}": ml_strobe,
                            f"ml_peak_v_{i}": 0.8, f"trip_s_{i}": (delay_ps - 100) * 1e-12,
                            f"delay_s_{i}": delay_ps * 1e-12})
    for k in range(len(NODES)):
        figures.update({f"begin_{k}": 0.0, f"end_{k}": 0.0, f"idle_{k}": 0.0})
    found = word.Result(corner, 1.2, case, figures, list(NODES))
    found.offset = {"offset_zero_v": 0.0, "offset_span_v": 1.2, "offset_lo_v": 0.0, "offset_hi_v": 0.1,
                    "beyond": holds}
    return found


def judged(table, fit, slow_delay_ps=700.0, miss_holds=True, match_holds=True, ml_strobe=0.0):
    miss, wild = bench.one_bit_miss(0, 16), bench.wildcard_match(16)
    results = [bench_result(miss, "tt"), bench_result(wild, "tt"),
               bench_result(miss, "ss_hot", slow_delay_ps, miss_holds, ml_strobe),
               bench_result(wild, "ss_hot", holds=match_holds)]
    targets = spec.targets(table, 16)
    return refine.judge(refine.Evaluation(1, (1.0, 2.5, 0.3, 80, 300)), results, table, fit, sizes.read(), ["ss_hot"],
                        targets.energy_corners, targets.margin_mv)


def test_a_point_is_judged_on_the_energy_corner_and_the_delay_corners(table, fit):
    found = judged(table, fit)
    assert found.feasible and found.delays == {"ss_hot": pytest.approx(700.0)}
    assert found.energy_fj > 0 and found.delay_bound_ps == pytest.approx(1080.0)


@pytest.mark.parametrize("delay_ps, feasible", [(1079.0, True), (1081.0, False)])
def test_a_delay_just_past_the_guard_is_outside_the_bounds(table, fit, delay_ps, feasible):
    assert judged(table, fit, slow_delay_ps=delay_ps).feasible == feasible


def test_an_offset_that_flips_a_miss_or_a_match_at_its_bound_is_outside(table, fit):
    assert not judged(table, fit, miss_holds=False).margin_holds
    assert not judged(table, fit, match_holds=False).headroom_holds


@pytest.mark.parametrize("ml_strobe, holds", [(0.479, True), (0.481, False)])
def test_an_ml_distance_just_under_the_margin_row_is_outside(table, fit, ml_strobe, holds):
    # the stand-in's sense level is 0.58 V, so these leave 101 and 99 mV
    assert judged(table, fit, ml_strobe=ml_strobe).margin_holds == holds


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_costliest_energy_corner_is_taken_in_both_orders(table, fit, order):
    import dataclasses
    targets = dataclasses.replace(spec.targets(table, 16), energy_corners=order)
    miss, wild = bench.one_bit_miss(0, 16), bench.wildcard_match(16)
    charges = {"tt": 1e-13, "ff_hot": 2e-13}
    results = [bench_result(case, corner, word_q=charges[corner]) for corner in order for case in (miss, wild)]
    both = refine.judge(refine.Evaluation(1, (1.0, 2.5, 0.3, 80, 300)), results, table, fit, sizes.read(), ["ss_hot"],
                        targets.energy_corners, targets.margin_mv)
    alone = refine.judge(refine.Evaluation(1, (1.0, 2.5, 0.3, 80, 300)),
                         [entry for entry in results if entry.corner == "ff_hot"], table, fit, sizes.read(), ["ss_hot"],
                         ("ff_hot",), targets.margin_mv)
    assert both.energy_fj == pytest.approx(alone.energy_fj)


def test_a_wrong_result_has_no_energy_and_the_worst_objective(table, fit):
    miss = bench.one_bit_miss(0, 16)
    wrong = bench_result(miss, "tt")
    wrong.figures["trip_v_1"] = 0.0
    targets = spec.targets(table, 16)
    found = refine.judge(refine.Evaluation(1, (1.0, 2.5, 0.3, 80, 300)), [wrong], table, fit, sizes.read(), ["ss_hot"],
                         targets.energy_corners, targets.margin_mv)
    assert not found.feasible and found.objective == refine.WRONG_ENERGY


def test_the_command_fails_on_a_missing_or_garbled_table(tmp_path, capsys, text):
    from abbmatch.__main__ import main
    assert main(["size", "--table", str(tmp_path / "none.toml"), "--runs", str(tmp_path / "runs")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace("max    = 1.2", "max    = ", 1))
    assert main(["size", "--table", str(path), "--runs", str(tmp_path / "runs")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    path.write_text(without_row(text, "search_energy"))
    assert main(["size", "--table", str(path), "--runs", str(tmp_path / "runs"),
                 "--out", str(tmp_path / "sizes.toml")]) == 1
    assert "no row search_energy" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()
