# ----------------------------------------------------------------------
# test_word_bench.py  Word bench cases, decks, figures and verdicts
# ----------------------------------------------------------------------

import re

import pytest

from abbmatch import netlist, pending, sizes
from abbmatch.model import corners
from abbmatch.model.spice import SpiceError
from abbmatch.sizer import bench, word
from abbmatch.sizer.spec import SizingError

WIRING = {"ML": 1e-15, "MLP": 0.8e-15}
WIDTH = 16
NODES = ["ML", "MLP", "xw.xp.cy", "xw.xp.tb", "xw.q1_0", "xw.xc0.n1"]


@pytest.fixture(scope="module")
def table():
    return corners.read_table()


@pytest.fixture(scope="module")
def design():
    return sizes.read()


@pytest.fixture(scope="module")
def timeline():
    return bench.Timeline.from_timing(bench.read_timing())


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("column", [0, 7, 15])
def test_one_bit_miss_follows_a_miss_and_switches_every_line(column):
    case = bench.one_bit_miss(column, WIDTH)
    assert case.misses(case.measured) == [column]
    assert len(case.misses(0)) == WIDTH - 1
    assert case.energy
    for search in range(len(case.keys)):
        assert all(case.rising_line(search, c) for c in range(WIDTH))


def test_rising_line_is_the_one_that_opens_the_stack():
    case = bench.one_bit_miss(3, WIDTH)
    key = case.keys[case.measured][3]
    assert case.rising_line(case.measured, 3) == ("SL3" if key == 1 else "SLB3")


def test_match_follows_its_complement_key():
    case = bench.full_match(WIDTH)
    assert case.expects_match(case.measured)
    assert len(case.misses(0)) == WIDTH
    assert all(case.rising_line(case.measured, c) for c in range(WIDTH))
    assert not case.energy


def test_wildcard_matches_twice_and_switches_only_its_x_columns():
    case = bench.wildcard_match(WIDTH, wild=0x0F0F)
    wild = [c for c in range(WIDTH) if (0x0F0F >> c) & 1]
    assert [c for c in range(WIDTH) if case.stored[c] == "x"] == wild
    assert case.expects_match(0) and case.expects_match(1)
    assert [c for c in range(WIDTH) if case.rising_line(1, c)] == wild
    assert case.energy


def test_miss_then_match_switches_the_miss_column_again():
    case = bench.miss_then_match(5, WIDTH)
    assert case.misses(0) == [5] and case.expects_match(1)
    assert [c for c in range(WIDTH) if case.rising_line(1, c)] == [5]


def test_cases_take_the_width_of_the_record():
    assert all(case.width == 4 for case in word.default_cases(4))


# ----------------------------------------------------------------------
# Timeline and sources
# ----------------------------------------------------------------------

def test_timeline_reads_the_committed_timing(timeline):
    assert timeline.edge(1) - timeline.edge(0) == pytest.approx(5e-9)
    assert timeline.quiet_after(0) == pytest.approx(timeline.edge(0) + 2.5e-9)
    assert timeline.close(0) < timeline.quiet_after(0) < timeline.edge(1) - timeline.reset


@pytest.mark.parametrize("key, value, message", [
    ("quiet_ps", None, "quiet_ps"),
    ("cycle_ns", "five", "garbles"),
    ("compare_lead_ps", 450, "inside the reset"),
    ("quiet_ps", 4700, "quiet instant"),
])
def test_a_timing_record_that_is_short_garbled_or_out_of_order_fails(key, value, message):
    timing = bench.read_timing()
    search = dict(timing["search"])
    if value is None:
        del search[key]
    else:
        search[key] = value
    with pytest.raises(SpiceError, match=message):
        bench.Timeline.from_timing({"search": search})


def test_a_missing_timing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        bench.read_timing(tmp_path / "none.toml")


def test_pwl_centres_each_edge_on_its_time():
    text = bench.pwl(0.0, [(1e-9, 1.2)], 0.1e-9)
    points = [float(value) for value in text.split()]
    assert points == pytest.approx([0.0, 0.0, 0.95e-9, 0.0, 1.05e-9, 1.2])


def test_pwl_from_a_later_start_begins_at_the_level_there():
    text = bench.pwl(0.0, [(1e-9, 1.2), (3e-9, 0.0)], 0.1e-9, start=2e-9)
    points = [float(value) for value in text.split()]
    assert points == pytest.approx([0.0, 1.2, 0.95e-9, 1.2, 1.05e-9, 0.0])


def test_pwl_cannot_start_inside_an_edge():
    with pytest.raises(SpiceError, match="inside an edge"):
        bench.pwl(0.0, [(1e-9, 1.2)], 0.1e-9, start=1e-9)


def test_control_edges_fall_on_their_times(timeline):
    signals = bench.waveforms(bench.one_bit_miss(0, WIDTH), timeline, 1.2)
    edge = timeline.edge(1)
    initial, steps = signals["STB"]
    assert (edge + timeline.strobe, 1.2) in steps and (timeline.close(1), 0.0) in steps
    assert (edge - timeline.lead, 1.2) in signals["WIN"][1]
    assert (edge + timeline.release, 0.0) in signals["MRST"][1]
    assert (edge - timeline.reset, 1.2) in signals["RST"][1]
    assert signals["RST"][0] == 1.2 and signals["STB"][0] == 0.0


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def main_deck(table, design, timeline, case, corner="ss_cold"):
    text = bench.cells(design)
    return bench.deck(corners.corner(table, corner), case, design, timeline, WIRING, bench.state_nodes(text))


def test_main_deck_drives_every_line_and_sets_every_cell(table, design, timeline):
    case = bench.one_bit_miss(3, WIDTH)
    text = main_deck(table, design, timeline, case)
    assert text.splitlines()[0].startswith("* word bench miss_c03 at ss_cold, main")
    for column in range(WIDTH):
        assert re.search(rf"^VSL{column} SL{column} 0 PWL", text, re.M)
        assert re.search(rf"^VSLB{column} SLB{column} 0 PWL", text, re.M)
        assert f"v(xw.q1_{column})=" in text
    assert ".temp -40" in text and "mos_ss" in text and "res_typ" in text


def test_delay_runs_from_the_rising_line_to_the_falling_match(table, design, timeline):
    case = bench.one_bit_miss(3, WIDTH)
    text = main_deck(table, design, timeline, case)
    line = case.rising_line(1, 3)
    assert re.search(rf"meas tran delay_s_1 TRIG v\({line}\) VAL=0\.5400 RISE=1 .* TARG v\(MATCH\) VAL=0\.5400 FALL=1",
                     text)
    assert "delay_s_0" not in text


def test_strobe_figures_are_taken_at_the_strobe_crossing(table, design, timeline):
    text = main_deck(table, design, timeline, bench.full_match(WIDTH))
    assert re.search(r"meas tran ml_strobe_v_1 FIND v\(ML\) WHEN v\(STB\)=0\.5400 RISE=1", text)


def test_energy_is_integrated_between_the_quiet_instants(table, design, timeline):
    text = main_deck(table, design, timeline, bench.one_bit_miss(0, WIDTH))
    begin, end = f"{timeline.quiet_after(0):.6e}", f"{timeline.quiet_after(1):.6e}"
    for name in ("word_q", "bias_q", "lines_q", "control_q"):
        assert re.search(rf"meas tran {name} INTEG \w+ FROM={begin} TO={end}", text)
    assert "let lines_p = lines_p + source_p * (source_p gt 0)" in text
    assert "Vddb VDDB 0" in text and "Xbias VDDB VSS" in text


def test_offset_deck_restarts_from_the_idle_state(table, design, timeline):
    case = bench.one_bit_miss(0, WIDTH)
    text = bench.cells(design, offset_probe=True)
    nodes = bench.state_nodes(text)
    state = {node: 0.1 for node in nodes}
    deck = bench.deck(corners.corner(table, "tt"), case, design, timeline, WIRING, nodes, mode="offset",
                      start=timeline.idle_before(1), state=state, sense=1.0)
    assert "Voffset MLP cin 0" in text
    assert "alter @v.xw.xp.voffset[dc] = $applied" in deck
    assert "v(xw.xp.cy)=1.000000e-01" in deck
    assert "delay_s_0" not in deck and "let applied = 1.0 * mid" in deck


def test_offset_sense_follows_the_expected_result(tmp_path, table, design, timeline):
    for case, sense in ((bench.one_bit_miss(0, WIDTH), "1.0"), (bench.full_match(WIDTH), "-1.0")):
        nodes = bench.state_nodes(bench.cells(design, offset_probe=True), bench.dummies(design))
        state = {node: 0.0 for node in nodes}
        run = bench.offset_run(tmp_path / case.name, corners.corner(table, "tt"), case, design, timeline, WIRING,
                               state)
        assert f"let applied = {sense} * mid" in run.deck


def test_a_threshold_rerun_applies_only_its_bound(tmp_path, table, design, timeline):
    for case, applied in ((bench.one_bit_miss(0, WIDTH), "0.1000"), (bench.full_match(WIDTH), "-0.0400")):
        nodes = bench.state_nodes(bench.cells(design, offset_probe=True), bench.dummies(design))
        run = bench.offset_run(tmp_path / case.name, corners.corner(table, "tt"), case, design, timeline, WIRING,
                               {node: 0.0 for node in nodes}, span=abs(float(applied)), steps=0)
        assert f"alter @v.xw.xp.voffset[dc] = {applied}" in run.deck
        assert "repeat" not in run.deck and f"set hi = {abs(float(applied)):.4f}" in run.deck


def test_stepped_deck_offsets_the_words_reference(table, design, timeline):
    nodes = bench.state_nodes(bench.cells(design))
    deck = bench.deck(corners.corner(table, "tt"), bench.full_match(WIDTH), design, timeline, WIRING, nodes,
                      mode="stepped", start=timeline.idle_before(1), state={node: 0.0 for node in nodes}, sense=-1.0)
    assert "Vrefoffset VREFW VREF 0" in deck and "alter @vrefoffset[dc] = $applied" in deck


def test_product_netlist_holds_no_ideal_source(design, tmp_path):
    for path in netlist.write(design, tmp_path):
        assert not re.search(r"^\s*[VIEGFH]\w*\s", path.read_text(), re.M | re.I), path.name


def test_state_nodes_cover_the_controller_and_skip_the_probe(design):
    nodes = bench.state_nodes(bench.cells(design, offset_probe=True))
    for node in ("ML", "MLP", "VBN", "xw.xp.cy", "xw.xp.tb", "xw.xp.trip", "xw.xc0.n1", "xw.q1_15", "xbias.nb"):
        assert node in nodes
    assert "xw.xp.cin" not in nodes


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def write_log(tmp_path, text):
    (tmp_path / "ngspice.log").write_text(text)
    return tmp_path


def test_printed_figures_are_read():
    assert bench.printed("word_q = 1.5e-13\nml_peak_v_1 =  9.0e-01 at=  2.0e-09\n") == {
        "word_q": 1.5e-13, "ml_peak_v_1": 0.9}


@pytest.mark.parametrize("value", ["nan", "inf", "Note:", "1.2.3"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(SpiceError, match="match_v_1"):
        bench.printed(f"match_v_1 = {value}\n")


def test_a_missing_figure_fails(tmp_path):
    case = bench.full_match(WIDTH)
    names = bench.main_names(case, NODES)
    text = "\n".join(f"{name} = 1.0" for name in names if name != "cy_max_v_1")
    with pytest.raises(SpiceError, match="cy_max_v_1"):
        bench.main_figures(write_log(tmp_path, text), case, NODES)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        bench.offset_figures(tmp_path)


def test_offset_figures_need_the_bracket(tmp_path):
    with pytest.raises(SpiceError, match="offset_hi_v"):
        bench.offset_figures(write_log(tmp_path, "offset_zero_v = 0\noffset_span_v = 1.2\noffset_lo_v = 0.1\n"))


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def result(case, offset=0.2, **changes):
    figures = {"precharge_q": 5e-14, "tail_q": 3e-14, "stage_q": 1e-15, "restore_q": 1e-15, "sense_switch_v": 0.58, "word_q": 1e-13, "bias_q": 5e-14, "lines_q": 2e-14, "control_q": 1e-14,
               "vbn_v": 0.55, "vbp_v": 0.6, "vbt_v": 0.5, "vref_v": 0.06, "sink_a": 1e-6, "tail_a": -1.5e-5}
    for i in range(len(case.keys)):
        if case.expects_match(i):
            figures.update({f"match_v_{i}": 1.2, f"trip_v_{i}": 0.0, f"ml_strobe_v_{i}": 1.19,
                            f"ml_peak_v_{i}": 1.2, f"cy_max_v_{i}": 0.01, f"tb_min_v_{i}": 1.19,
                            f"trip_max_v_{i}": 0.01})
        else:
            figures.update({f"match_v_{i}": 0.0, f"trip_v_{i}": 1.2, f"ml_strobe_v_{i}": 0.0,
                            f"ml_peak_v_{i}": 0.8, f"trip_s_{i}": 0.6e-9, f"delay_s_{i}": 0.7e-9})
    for k in range(len(NODES)):
        figures.update({f"begin_{k}": 0.0, f"end_{k}": 0.0, f"idle_{k}": 0.0})
    figures.update(changes)
    found = word.Result("tt", 1.2, case, figures, list(NODES))
    found.offset = {"offset_zero_v": 0.0, "offset_span_v": 1.2, "offset_lo_v": offset, "offset_hi_v": offset,
                    "beyond": False}
    return found


MISS = bench.one_bit_miss(0, WIDTH)
MATCH = bench.full_match(WIDTH)
WILD = bench.wildcard_match(WIDTH)


def test_a_false_trip_of_a_match_is_wrong_even_when_the_latch_holds():
    assert result(MATCH).correct
    assert result(MATCH, trip_v_1=1.2).wrong == [1]
    assert not result(MATCH, match_v_1=0.0).correct


def test_a_miss_that_never_trips_is_wrong():
    assert result(MISS).correct
    assert not result(MISS, trip_v_1=0.0).correct
    assert not result(MISS, match_v_1=1.2).correct


def test_a_wrong_first_search_is_wrong():
    assert result(MISS, match_v_0=1.2).wrong == [0]


def test_limits_come_from_the_rows(table):
    assert word.limits(table) == (1200.0, 100.0)


def test_a_table_without_the_delay_row_fails(table):
    reduced = dict(table, spec=[row for row in table["spec"] if row["name"] != "search_delay_c00"])
    with pytest.raises(SizingError, match="no row search_delay_c00"):
        word.limits(reduced)


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_the_word_bench_judges_on_the_strictest_delay_row_in_both_orders(table, first, second):
    bounds = {"search_delay_c00": first, "search_delay_c15": second}
    changed = dict(table, spec=[dict(row, max=bounds[row["name"]]) if row["name"] in bounds else row
                                for row in table["spec"]])
    assert word.limits(changed) == (pytest.approx(1100.0), 100.0)


def test_a_clear_just_past_the_delay_row_misses(table):
    assert word.misses([result(MISS, delay_s_1=1199e-12)], table) == []
    missed = word.misses([result(MISS, delay_s_1=1201e-12)], table)
    assert len(missed) == 1 and "1201 ps" in missed[0]


def test_a_one_bit_miss_without_a_clear_edge_misses(table):
    entry = result(MISS)
    del entry.figures["delay_s_1"]
    assert "no clear edge" in word.misses([entry], table)[0]


@pytest.mark.parametrize("offset, ml_strobe, margin", [(0.3, 0.0, 300.0), (0.2, 0.45, 130.0)])
def test_margin_is_the_smaller_of_the_two_distances(offset, ml_strobe, margin):
    assert result(MISS, offset=offset, ml_strobe_v_1=ml_strobe).margin_mv == pytest.approx(margin)


def test_margin_just_under_the_row_misses(table):
    assert word.misses([result(MISS, offset=0.101)], table) == []
    missed = word.misses([result(MISS, offset=0.099)], table)
    assert len(missed) == 1 and "margin 99 mV" in missed[0]


def test_margin_of_a_miss_is_negative_on_the_wrong_side():
    assert result(MISS, ml_strobe_v_1=0.7).ml_distance_mv == pytest.approx(-120.0)
    assert result(MATCH, ml_strobe_v_1=0.5).ml_distance_mv == pytest.approx(-80.0)


def test_headroom_is_printed_for_a_match_and_gates_nothing(table):
    entry = result(MATCH, offset=0.02)
    assert entry.offset_mv == (pytest.approx(20.0), False) and entry.margin_mv is None
    assert word.misses([entry], table) == []


@pytest.mark.parametrize("node, value, passes", [
    ("cy_max_v_1", 0.119, True), ("cy_max_v_1", 0.121, False),
    ("tb_min_v_1", 1.081, True), ("tb_min_v_1", 1.079, False),
    ("trip_max_v_1", 0.121, False),
])
def test_a_matched_node_just_past_ten_percent_of_its_rail_misses(table, node, value, passes):
    missed = word.misses([result(MATCH, **{node: value})], table)
    assert (missed == []) == passes


def test_worst_level_is_picked_in_both_orders():
    first = result(MATCH, cy_max_v_1=0.06, tb_min_v_1=1.17)
    second = result(MATCH, cy_max_v_1=0.03, tb_min_v_1=1.11)
    assert first.worst_level == (pytest.approx(0.05), "cy in search 1")
    assert second.worst_level == (pytest.approx(0.075), "tb in search 1")


def test_an_energy_cycle_that_does_not_close_misses(table):
    index = NODES.index("xw.xp.cy")
    assert word.misses([result(WILD, **{f"end_{index}": 0.059})], table) == []
    missed = word.misses([result(WILD, **{f"end_{index}": 0.061})], table)
    assert len(missed) == 1 and "xw.xp.cy moves 61 mV" in missed[0]


def test_storage_and_inner_stack_nodes_are_left_out_of_the_end_state():
    entry = result(WILD, **{f"end_{NODES.index('xw.q1_0')}": 1.2, f"end_{NODES.index('xw.xc0.n1')}": 0.5})
    assert entry.end_state[0] == 0.0


def test_end_state_picks_the_largest_change_in_both_orders():
    ml, mlp = NODES.index("ML"), NODES.index("MLP")
    assert result(WILD, **{f"end_{ml}": 0.03, f"end_{mlp}": 0.02}).end_state == (pytest.approx(0.03), "ML")
    assert result(WILD, **{f"end_{ml}": 0.02, f"end_{mlp}": 0.03}).end_state == (pytest.approx(0.03), "MLP")


# ----------------------------------------------------------------------
# Offset runs
# ----------------------------------------------------------------------

def test_a_restart_that_changes_the_result_fails():
    entry = result(MISS)
    with pytest.raises(SpiceError, match="does not reproduce"):
        word.offset_result({"offset_zero_v": 1.2, "offset_span_v": 1.2, "offset_lo_v": 0.1, "offset_hi_v": 0.11},
                           entry)


def test_a_wrong_search_keeps_no_offset():
    entry = result(MISS, match_v_1=1.2)
    found = word.offset_result({"offset_zero_v": 1.2, "offset_span_v": 1.2, "offset_lo_v": 0.1,
                                "offset_hi_v": 0.11}, entry)
    assert found["offset_lo_v"] == found["offset_hi_v"] == 0.0


def test_a_span_that_never_flips_is_a_lower_bound():
    entry = result(MISS)
    found = word.offset_result({"offset_zero_v": 0.0, "offset_span_v": 0.0, "offset_lo_v": 0.5,
                                "offset_hi_v": 0.5}, entry)
    assert found["beyond"]


def test_stepped_offset_needs_a_flip():
    with pytest.raises(SpiceError, match="never flipped"):
        word.stepped_offset_mv({"stepped_last_v": 0.6, "stepped_flip_v": -1})


def test_stepped_and_bisection_offsets_just_past_the_allowance_disagree():
    allowance = 1e3 * (bench.STEPPED_STEP / 2 + bench.OFFSET_SPAN / 2 ** (bench.OFFSET_STEPS + 1)) + 5.0
    entry = result(MISS, offset=0.2)
    near = {"stepped_last_v": 0.2 + (allowance - 0.5) / 1e3, "stepped_flip_v": 0.2 + (allowance - 0.5) / 1e3}
    far = {"stepped_last_v": 0.2 - (allowance + 0.5) / 1e3, "stepped_flip_v": 0.2 - (allowance + 0.5) / 1e3}
    assert word.stepped_misses([(entry, near)]) == []
    assert len(word.stepped_misses([(entry, far)])) == 1


# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

def test_energy_figures_are_the_delivered_charge_times_vdd():
    entry = result(MISS, word_q=1e-13, lines_q=2e-14)
    assert entry.energy_fj("word") == pytest.approx(120.0)
    assert entry.energy_fj("lines") == pytest.approx(24.0)


def test_estimate_matches_a_hand_sum():
    found = word.estimate([result(MISS, word_q=1e-13), result(WILD, word_q=5e-14)], "tt", 34e-15, 16, 16)
    lines = 8 * 34e-15 * 1.44 * 1e15
    total = 15 * 120.0 + 60.0 + 16 * 12.0 + 60.0 + lines
    assert found.total_fj == pytest.approx(total)
    assert found.per_bit_fj == pytest.approx(total / 256)


def test_estimate_picks_the_costliest_cycles_in_both_orders():
    cheap, dear = result(MISS, word_q=1e-13), result(MISS, word_q=2e-13)
    for order in ([cheap, dear], [dear, cheap]):
        assert word.estimate(order + [result(WILD)], "tt", 3e-14, 16, 16).miss_fj == pytest.approx(240.0)


def test_estimate_needs_a_miss_and_a_match():
    with pytest.raises(SpiceError, match="needs an energy cycle"):
        word.estimate([result(MISS)], "tt", 3e-14, 16, 16)


def test_energy_row_is_read_with_its_unit(table):
    assert word.energy_row(table) == (6.0, ["tt"])
    changed = dict(table, spec=[dict(row, unit="pJ") if row["name"] == "search_energy" else row
                                for row in table["spec"]])
    with pytest.raises(SizingError, match="not in the unit fJ/bit/search"):
        word.energy_row(changed)


def test_hand_check_just_past_its_tolerance_misses():
    entry = result(WILD, word_q=1e-13)
    simulated = entry.energy_fj("word")
    assert word.hand_misses([(entry, simulated / (1 + word.HAND_TOLERANCE - 0.01))]) == []
    assert len(word.hand_misses([(entry, simulated / (1 + word.HAND_TOLERANCE + 0.01))])) == 1


def test_the_split_sums_to_the_estimate_and_takes_each_cycle_apart():
    miss, match = result(MISS, word_q=1e-13), result(WILD, word_q=5e-14)
    estimate = word.estimate([miss, match], "tt", 34e-15, 16, 16)
    terms = dict(word.split([miss, match], estimate))
    assert sum(terms.values()) == pytest.approx(estimate.total_fj)
    precharge, comparator = 5e-14 * 1.2e15, (3e-14 + 1e-15 + 1e-15) * 1.2e15
    assert terms["15 misses, precharge"] == pytest.approx(15 * precharge)
    assert terms["15 misses, comparator"] == pytest.approx(15 * comparator)
    assert terms["matched word, ML and comparator"] == pytest.approx(precharge + comparator)
    assert terms["16 words, trip and output logic"] == pytest.approx(15 * (120.0 - precharge - comparator)
                                                                     + (60.0 - precharge - comparator))
    assert [name for name, _ in word.split([miss, match], estimate)] == [name for name, _ in word.BUDGET[:-1]]


def test_the_branch_table_gives_each_energy_cycle_in_the_budgets_terms():
    miss = result(MISS, word_q=1e-13)
    row = word.branch_table([miss, result(MATCH)]).splitlines()[1].split()
    assert row[:2] == ["tt", "miss_c00"] and len(word.branch_table([miss, result(MATCH)]).splitlines()) == 2
    assert [float(value) for value in row[2:7]] == pytest.approx([60.0, 38.4, 21.6, 12.0, 60.0])


def test_the_split_takes_the_costliest_cycles_in_both_orders():
    cheap, dear = result(MISS, word_q=1e-13, precharge_q=4e-14), result(MISS, word_q=2e-13, precharge_q=6e-14)
    for order in ([cheap, dear], [dear, cheap]):
        estimate = word.estimate(order + [result(WILD)], "tt", 3e-14, 16, 16)
        assert dict(word.split(order + [result(WILD)], estimate))["15 misses, precharge"] == pytest.approx(15 * 72.0)


def test_the_budget_sums_to_the_energy_row():
    assert sum(value for _, value in word.BUDGET) == pytest.approx(1.53, abs=0.01)


def test_the_tail_hand_figure_is_the_tail_current_over_its_on_time(timeline):
    entry = result(MISS, tail_a=-2e-5, trip_s_1=0.5e-9)
    on = timeline.lead + 0.5e-9
    assert word.hand_tail_fj(entry, bench.read_timing()) == pytest.approx(1e15 * 2e-5 * 1.2 * on)


def test_a_tail_check_just_past_its_tolerance_misses():
    entry = result(MISS)
    simulated = entry.energy_fj("tail")
    assert word.tail_misses([(entry, simulated / (1 + word.HAND_TOLERANCE - 0.01))]) == []
    assert len(word.tail_misses([(entry, simulated / (1 + word.HAND_TOLERANCE + 0.01))])) == 1


def test_a_miss_without_a_trip_has_no_tail_figure():
    entry = result(MISS)
    del entry.figures["trip_s_1"]
    with pytest.raises(SpiceError, match="no trip"):
        word.hand_tail_fj(entry, bench.read_timing())


# ----------------------------------------------------------------------
# Pending rows of own figures
# ----------------------------------------------------------------------

def test_pending_judge_lets_only_a_listed_miss_pass():
    rows = {word.ENERGY_KEY: "over"}
    assert pending.judge(True, word.ENERGY_KEY, rows)[1]
    assert not pending.judge(True, word.ENERGY_KEY, {})[1]
    assert not pending.judge(False, word.ENERGY_KEY, rows)[1]
    assert pending.judge(False, word.ENERGY_KEY, {})[1]


def test_committed_pending_list_reads():
    assert word.ENERGY_KEY in pending.read()


@pytest.mark.parametrize("text, message", [("unbuilt:x\n", "key and a reason"), ("a:b one\na:b two\n", "twice")])
def test_a_garbled_pending_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        pending.read(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="cannot be read"):
        pending.read(tmp_path / "pending")


def test_estimate_takes_the_costliest_control_and_bias_in_both_orders():
    low = result(MISS, control_q=1e-14, bias_q=4e-14)
    high = result(WILD, control_q=2e-14, bias_q=6e-14)
    for order in ([low, high], [high, low]):
        found = word.estimate(order, "tt", 3e-14, 16, 16)
        assert found.control_fj == pytest.approx(24.0) and found.bias_fj == pytest.approx(72.0)


class Device:
    def __init__(self, drain, gate):
        self.drain, self.gate = drain, gate

    def drain_cap(self, w, l, on):
        return self.drain * w

    def gate_cap(self, w, l):
        return self.gate * w * l


class Quantities:
    nmos = Device(1e-15, 2e-15)
    pmos = Device(2e-15, 3e-15)

    def ml_capacitance(self, search):
        return 30e-15


def test_hand_energy_is_the_ml_charge_and_the_tail_over_the_window(design):
    timing = bench.read_timing()
    entry = result(WILD, tail_a=-1e-5)
    word_sizes = design["word"]
    periphery = (2e-15 * word_sizes["precharge"]["w"] + 1e-15 * word_sizes["ml_reset"]["w"]
                 + 1e-15 * word_sizes["ml_drain"]["w"]
                 + 2e-15 * word_sizes["sense_n"]["w"] * word_sizes["sense_n"]["l"]
                 + 3e-15 * word_sizes["sense_p"]["w"] * word_sizes["sense_p"]["l"])
    inner = 2 * 2e-15 * word_sizes["precharge"]["w"]
    search = timing["search"]
    window = 1e-12 * (search["compare_lead_ps"] + search["strobe_ps"] + search["strobe_width_ps"])
    expected = 1e15 * ((30e-15 + periphery + inner) * 1.44 + 1e-5 * 1.2 * window)
    assert word.hand_energy_fj(entry, Quantities(), design, timing) == pytest.approx(expected)


def test_default_misses_run_through_both_stacks_of_the_cell():
    misses = [case for case in word.default_cases(WIDTH) if case.name.startswith("miss_c")]
    stored = {case.stored[case.misses(case.measured)[0]] for case in misses}
    assert stored == {0, 1}
    lines = {case.rising_line(case.measured, case.misses(case.measured)[0]) for case in misses}
    assert {line.rstrip("0123456789") for line in lines} == {"SL", "SLB"}


def test_the_other_words_load_the_bias_as_dummies_that_are_not_counted(table, design, timeline):
    text = bench.cells(design)
    count = bench.dummies(design)
    assert count == design["array"]["words"] - 1
    nodes = bench.state_nodes(text, count)
    assert "xd0.dmlp" in nodes and "xd1.dmlp" not in nodes
    assert "xd0.dmlp" not in bench.state_nodes(text)
    deck = bench.deck(corners.corner(table, "tt"), bench.one_bit_miss(0, WIDTH), design, timeline, WIRING, nodes)
    assert re.findall(r"^Xd\d+ .*$", deck, re.M) == [f"Xd0 VDDD VSS RSTD RSTND MRSTD WIND VBN VBP VBT VREF ep_dummy m={count}"]
    counted = set(re.findall(r"^let source_p = -i\(v(\w+)\)$", deck, re.M))
    assert not {name for name in counted if name.lower().endswith("d") and name[:-1].upper() in bench.CONTROLS}
    assert "-i(vddd)" not in deck


@pytest.mark.parametrize("order", [(0.070, 0.062), (0.062, 0.070)])
def test_the_largest_reference_kick_of_a_corner_is_printed_in_both_orders(order):
    found = []
    for peak, case in zip(order, (MISS, WILD)):
        entry = result(case)
        entry.figures.update({"vref_idle_v": 0.060, "vref_max_v": peak})
        found.append(entry)
    assert word.reference_kick_mv(found[0]) == pytest.approx(1e3 * (order[0] - 0.060))
    row = word.bias_table(found).splitlines()[1].split()
    assert float(row[4]) == pytest.approx(10.0)
