# ----------------------------------------------------------------------
# test_word_bench.py  Word bench decks, cases and figures
# ----------------------------------------------------------------------

import re

import pytest

from abbmatch import netlist, sizes
from abbmatch.model import corners
from abbmatch.model.spice import SpiceError
from abbmatch.sizer import bench, word

WIRING = {"ML": 1e-15, "MLP": 0.8e-15}


@pytest.fixture(scope="module")
def table():
    return corners.read_table()


@pytest.fixture(scope="module")
def design():
    return sizes.read()


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("column", [0, 7, 15])
def test_one_bit_miss_differs_in_its_column_only(column):
    case = bench.one_bit_miss(column)
    assert case.misses == [column]
    assert case.old == tuple(1 - bit for bit in case.key)


def test_matches_have_no_miss_and_every_line_switches():
    for case in (bench.full_match(), bench.wildcard_match()):
        assert case.misses == []
        assert all(old != new for old, new in zip(case.old, case.key))


def test_wildcard_keeps_x_where_the_key_differs():
    case = bench.wildcard_match(stored=0xA5C3, wild=0x0F0F)
    wild = [c for c in range(bench.BITS) if case.stored[c] == "x"]
    assert wild == [c for c in range(bench.BITS) if (0x0F0F >> c) & 1]
    assert all(case.key[c] != (0xA5C3 >> c) & 1 for c in wild)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_deck_drives_every_search_line_and_sets_every_cell(table, design):
    case = bench.one_bit_miss(3)
    text = bench.deck(corners.corner(table, "ss_cold"), case, design, bench.read_timing(), WIRING)
    assert text.splitlines()[0].startswith("* word bench miss_c03 at ss_cold")
    for column in range(bench.BITS):
        assert re.search(rf"^Vsl{column} SL{column} 0 PWL", text, re.M)
        assert re.search(rf"^Vslb{column} SLB{column} 0 PWL", text, re.M)
        assert f"v(xw.q1_{column})=" in text
    assert ".temp -40" in text and "mos_ss" in text
    assert "meas tran clear_s" in text


def test_match_deck_measures_no_clear(table, design):
    text = bench.deck(corners.corner(table, "tt"), bench.full_match(), design, bench.read_timing(), WIRING)
    assert "clear_s" not in text and "trip_end_v" in text


def test_cells_hold_every_subcircuit(design):
    text = bench.cells(design)
    for name in ("tcam_cell", "ep_periphery", "search_bias", "tcam_word"):
        assert re.search(rf"^\.subckt {name} ", text, re.M)
    assert text.count("Xc") >= bench.BITS


def test_word_netlist_is_written_beside_the_cell(design, tmp_path):
    names = {path.name for path in netlist.write(design, tmp_path)}
    assert {"tcam_cell.spice", "ep_periphery.spice", "search_bias.spice", "tcam_word.spice"} <= names


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

LOG = """
ml_peak_v           =  8.40e-01 at=  9.0e-10
ml_strobe_v         =  1.0e-03
match_v             =  1.0e-04
trip_end_v          =  1.20e+00
charge_c            = -9.0e-14 from= 3.7e-10 to= 2.1e-09
vref_v              =  1.1e-01
vbn_v               =  4.6e-01
mlp_strobe_v        =  1.0e-02
edge_s = 4.000000e-10
sense_switch_v      =  5.79e-01
clear_s             =  1.08e-09
trip_s              =  9.55e-10
"""


def write_log(tmp_path, text):
    (tmp_path / "ngspice.log").write_text(text)
    return tmp_path


def test_figures_of_a_miss_are_read(tmp_path):
    found = bench.figures(write_log(tmp_path, LOG), bench.one_bit_miss(0))
    assert found["clear_s"] == pytest.approx(1.08e-9)
    result = word.Result("tt", 1.2, bench.one_bit_miss(0), found)
    assert result.clear_ps == pytest.approx(680.0)
    assert result.correct
    assert result.margin_mv == pytest.approx(578.0)
    assert result.energy_fj == pytest.approx(108.0)


@pytest.mark.parametrize("name", ["clear_s", "sense_switch_v", "charge_c"])
def test_a_missing_figure_fails(tmp_path, name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(SpiceError, match=name):
        bench.figures(write_log(tmp_path, text), bench.one_bit_miss(0))


def test_a_garbled_figure_fails(tmp_path):
    text = LOG.replace("match_v             =  1.0e-04", "match_v             =  nan")
    with pytest.raises(SpiceError, match="match_v"):
        bench.figures(write_log(tmp_path, text), bench.one_bit_miss(0))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        bench.figures(tmp_path, bench.full_match())


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def result(case, **changes):
    figures = {"ml_peak_v": 1.2, "ml_strobe_v": 1.19, "match_v": 1.2, "trip_end_v": 0.0, "charge_c": -1e-13,
               "vref_v": 0.1, "vbn_v": 0.46, "mlp_strobe_v": 0.01, "edge_s": 4e-10, "sense_switch_v": 0.58}
    if case.misses:
        figures.update(ml_strobe_v=0.0, match_v=0.0, trip_end_v=1.2, clear_s=1.0e-9, trip_s=0.9e-9)
    figures.update(changes)
    return word.Result("tt", 1.2, case, figures)


def test_a_false_trip_of_a_match_is_wrong_even_when_the_latch_holds():
    assert result(bench.full_match()).correct
    assert not result(bench.full_match(), trip_end_v=1.2).correct
    assert not result(bench.full_match(), match_v=0.0).correct


def test_a_miss_that_never_trips_is_wrong():
    assert result(bench.one_bit_miss(0)).correct
    assert not result(bench.one_bit_miss(0), trip_end_v=0.0).correct
    assert not result(bench.one_bit_miss(0), match_v=1.2).correct


def test_margin_is_negative_on_the_wrong_side():
    assert result(bench.full_match(), ml_strobe_v=0.5).margin_mv == pytest.approx(-80.0)
    assert result(bench.one_bit_miss(0), ml_strobe_v=0.7).margin_mv == pytest.approx(-120.0)


def test_worst_clear_is_picked_in_both_orders():
    slow = result(bench.one_bit_miss(0), clear_s=1.3e-9)
    fast = result(bench.one_bit_miss(15), clear_s=0.9e-9)
    for order in ([slow, fast], [fast, slow]):
        assert word.worst(order, "clear_ps") is slow
        assert word.worst(order, "clear_ps", larger_is_worse=False) is fast


def test_worst_without_a_value_fails():
    with pytest.raises(SpiceError):
        word.worst([result(bench.full_match())], "clear_ps")


# ----------------------------------------------------------------------
# Bounds from the specification's rows
# ----------------------------------------------------------------------

def test_limits_come_from_the_rows(table):
    assert word.limits(table) == (1200.0, 100.0)


def test_a_clear_just_past_the_delay_row_misses(table):
    assert word.misses([result(bench.one_bit_miss(0), clear_s=4e-10 + 1199e-12)], table) == []
    missed = word.misses([result(bench.one_bit_miss(0), clear_s=4e-10 + 1201e-12)], table)
    assert len(missed) == 1 and "1201 ps" in missed[0]


def test_a_margin_just_under_the_row_misses(table):
    assert word.misses([result(bench.full_match(), ml_strobe_v=0.58 + 0.101)], table) == []
    missed = word.misses([result(bench.full_match(), ml_strobe_v=0.58 + 0.099)], table)
    assert len(missed) == 1 and "margin 99 mV" in missed[0]


def test_a_wrong_result_is_a_miss(table):
    assert word.misses([result(bench.full_match(), trip_end_v=1.2)], table)


def test_a_table_without_the_delay_row_fails(table):
    reduced = dict(table, spec=[row for row in table["spec"] if row["name"] != "search_delay_c00"])
    with pytest.raises(corners.TableError):
        word.limits(reduced)
