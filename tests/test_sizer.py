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
    li1, li2 = devices["li1"], devices["li2"]
    assert word_at_tt.node_cap("lm") > p.gate_cap(li1.w, li1.l) + n.gate_cap(li2.w, li2.l)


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
# Refinement on a stand-in bench
# ----------------------------------------------------------------------

class Figures:
    """A stand-in for the word bench: energy grows with every width, delay falls with the tail."""

    def __init__(self):
        self.calls = 0

    def __call__(self, trial, folder):
        self.calls += 1
        return trial


def stand_in(refiner, limit_ps=1200.0):
    def judge(evaluation, trial, _):
        precharge, tail, sink = (trial["word"][device]["w"] for _, device in refine.VARIABLES)
        evaluation.energy_fj = 8.0 + 2.0 * precharge + 1.0 * tail + 0.5 * sink
        delay = 400.0 + 1200.0 / tail + 150.0 / precharge
        evaluation.delays = {"ss_hot": delay}
        evaluation.trips = {"ss_hot": delay - 150.0}
        evaluation.margins = {"ss_hot": 150.0}
        evaluation.violation = max(0.0, delay / ((1 - refine.DELAY_GUARD) * limit_ps) - 1)
        return evaluation
    refiner.judge = judge
    return refiner


def refiner_for(table, seed=1, evaluations=6, limit_ps=1200.0, fit=None):
    record = copy.deepcopy(sizes.read())
    targets = spec.targets(table, 16)
    bench_runner = Figures()
    refiner = refine.Refine(record, table, targets, fit, None, "unused", ["ss_hot"], seed=seed,
                            evaluations=evaluations, progress=False, bench=bench_runner)
    return stand_in(refiner, limit_ps), bench_runner


def test_two_refinements_with_the_same_seed_give_the_same_sizes(table):
    first, _ = refiner_for(table, seed=3)
    second, _ = refiner_for(table, seed=3)
    best_first, done_first = first.run()
    best_second, done_second = second.run()
    assert best_first.widths == best_second.widths
    assert [entry.widths for entry in done_first] == [entry.widths for entry in done_second]


def test_the_refinement_stops_after_its_count_of_evaluations(table):
    refiner, runner = refiner_for(table, evaluations=5)
    _, done = refiner.run()
    assert len(done) == 5 and runner.calls == 5


def test_an_unreachable_delay_leaves_no_feasible_point(table):
    refiner, _ = refiner_for(table, limit_ps=500.0)
    with pytest.raises(SizingError, match="infeasible"):
        refiner.run()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_cheapest_feasible_point_is_chosen_in_both_orders(table, order):
    refiner, _ = refiner_for(table)
    cheap = refine.Evaluation(1, (0.9, 1.5, 0.15), energy_fj=10.0)
    dear = refine.Evaluation(2, (1.0, 2.5, 0.30), energy_fj=11.0)
    infeasible = refine.Evaluation(3, (0.5, 0.5, 0.15), energy_fj=9.0, violation=0.1)
    entries = [cheap, dear]
    refiner.done = {entries[k].widths: entries[k] for k in order}
    refiner.done[infeasible.widths] = infeasible
    refiner.evaluations = 0
    best, _ = refiner.run()
    assert best is cheap


def test_widths_snap_to_the_grid_and_stay_in_range():
    assert refine.snapped((0.97, 0.01, 9.0), 0.15) == (0.95, 0.15, start.WIDEST["mlp_sink"])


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
        assert {"delay_ps", "trip_ps", "margin_mv"} <= set(found["bench"][corner])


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


def test_a_simplex_step_into_a_bound_turns_back(table):
    refiner, _ = refiner_for(table)
    start_point = [math.log(1.0), math.log(2.5), math.log(0.15)]
    for seed in range(8):
        refiner.seed = seed
        points = refiner.simplex(start_point)
        assert len({refine.snapped(tuple(math.exp(x) for x in point), 0.15) for point in points}) == 4


# ----------------------------------------------------------------------
# Verdict of one refinement point
# ----------------------------------------------------------------------

NODES = ["ML", "MLP"]


def bench_result(case, corner, delay_ps=700.0, offset=0.2, word_q=1e-13):
    from abbmatch.sizer import word
    figures = {"precharge_q": 5e-14, "tail_q": 3e-14, "stage_q": 1e-15, "restore_q": 1e-15, "sense_switch_v": 0.58,
               "word_q": word_q, "bias_q": 5e-14, "lines_q": 2e-14, "control_q": 1e-14, "vbn_v": 0.55, "vbp_v": 0.6,
               "vbt_v": 0.5, "vref_v": 0.06, "sink_a": 1e-6, "tail_a": -1.5e-5}
    for i in range(len(case.keys)):
        if case.expects_match(i):
            figures.update({f"match_v_{i}": 1.2, f"trip_v_{i}": 0.0, f"ml_strobe_v_{i}": 1.19, f"ml_peak_v_{i}": 1.2,
                            f"cy_max_v_{i}": 0.01, f"tb_min_v_{i}": 1.19, f"trip_max_v_{i}": 0.01})
        else:
            figures.update({f"match_v_{i}": 0.0, f"trip_v_{i}": 1.2, f"ml_strobe_v_{i}": 0.0, f"ml_peak_v_{i}": 0.8,
                            f"trip_s_{i}": (delay_ps - 100) * 1e-12, f"delay_s_{i}": delay_ps * 1e-12})
    for k in range(len(NODES)):
        figures.update({f"begin_{k}": 0.0, f"end_{k}": 0.0, f"idle_{k}": 0.0})
    found = word.Result(corner, 1.2, case, figures, list(NODES))
    found.offset = {"offset_zero_v": 0.0, "offset_span_v": 1.2, "offset_lo_v": offset, "offset_hi_v": offset,
                    "beyond": False}
    return found


def judged(table, fit, slow_delay_ps=700.0, slow_offset=0.2):
    refiner = refine.Refine(copy.deepcopy(sizes.read()), table, spec.targets(table, 16), fit, None, "unused",
                            ["ss_hot"], progress=False)
    miss, wild = bench.one_bit_miss(0, 16), bench.wildcard_match(16)
    results = [bench_result(miss, "tt"), bench_result(wild, "tt"),
               bench_result(miss, "ss_hot", slow_delay_ps, slow_offset)]
    return refiner.judge(refine.Evaluation(1, (1.0, 2.5, 0.3)), results, refiner.sizes)


def test_a_point_is_judged_on_the_energy_corner_and_the_delay_corners(table, fit):
    found = judged(table, fit)
    assert found.feasible
    assert set(found.delays) == {"tt", "ss_hot"} and found.delays["ss_hot"] == pytest.approx(700.0)
    assert found.headroom == {"tt": pytest.approx(200.0)}
    assert found.energy_fj > 0


@pytest.mark.parametrize("delay_ps, feasible", [(1163.0, True), (1165.0, False)])
def test_a_delay_just_past_the_guard_is_outside_the_bounds(table, fit, delay_ps, feasible):
    assert judged(table, fit, slow_delay_ps=delay_ps).feasible == feasible


@pytest.mark.parametrize("offset, feasible", [(0.131, True), (0.129, False)])
def test_a_margin_just_under_the_guard_is_outside_the_bounds(table, fit, offset, feasible):
    assert judged(table, fit, slow_offset=offset).feasible == feasible


def test_a_wrong_result_has_no_energy_and_the_highest_cost(table, fit):
    refiner = refine.Refine(copy.deepcopy(sizes.read()), table, spec.targets(table, 16), fit, None, "unused",
                            ["ss_hot"], progress=False)
    miss = bench.one_bit_miss(0, 16)
    wrong = bench_result(miss, "tt")
    wrong.figures["trip_v_1"] = 0.0
    found = refiner.judge(refine.Evaluation(1, (1.0, 2.5, 0.3)), [wrong], refiner.sizes)
    assert not found.feasible and found.cost == refine.WRONG_COST


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_costliest_energy_corner_is_taken_in_both_orders(table, fit, order):
    import dataclasses
    targets = dataclasses.replace(spec.targets(table, 16), energy_corners=order)
    refiner = refine.Refine(copy.deepcopy(sizes.read()), table, targets, fit, None, "unused", ["ss_hot"],
                            progress=False)
    miss, wild = bench.one_bit_miss(0, 16), bench.wildcard_match(16)
    charges = {"tt": 1e-13, "ff_hot": 2e-13}
    results = [bench_result(case, corner, word_q=charges[corner]) for corner in order for case in (miss, wild)]
    found = refiner.judge(refine.Evaluation(1, (1.0, 2.5, 0.3)), results, refiner.sizes)
    single = refine.Refine(copy.deepcopy(sizes.read()), table, dataclasses.replace(targets, energy_corners=("ff_hot",)),
                           fit, None, "unused", ["ss_hot"], progress=False)
    alone = single.judge(refine.Evaluation(1, (1.0, 2.5, 0.3)),
                         [entry for entry in results if entry.corner == "ff_hot"], single.sizes)
    assert found.energy_fj == pytest.approx(alone.energy_fj)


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
