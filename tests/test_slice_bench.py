# ----------------------------------------------------------------------
# test_slice_bench.py  Figures of the slice searches
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from abbmatch import sizes
from abbmatch.model import corners
from abbmatch.model.spice import SpiceError
from abbmatch.sizer import bench

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def setting():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    return corners.corner(table, "tt"), record, timeline


def figures(search, setting, chosen):
    """A clean run: lines crossing at the edge, every miss cleared and every match held."""
    corner, record, timeline = setting
    vdd, edge = corner.vdd, timeline.edge(1)
    width = record["array"]["bits"]
    found = {}
    for c in range(width):
        found.update({f"cross_{c}": edge, f"edge_{c}": 60e-12, f"fell_{c}": edge + 30e-12, f"held_{c}": 0.001})
    found["released"] = edge + timeline.release
    for w, (_, _, column) in enumerate(search.entries(width, chosen)):
        if column is None:
            found.update({f"match_{w}": vdd, f"trip_{w}": 0.0, f"cy_peak_{w}": 0.001, f"tb_peak_{w}": vdd,
                          f"trip_peak_{w}": 0.01, f"headroom_{w}": 0.05, f"mlp_reset_{w}": 0.002,
                          f"mlp_peak_{w}": 0.006})
        else:
            found.update({f"match_{w}": 0.0, f"trip_{w}": vdd, f"delay_{w}": 700e-12})
    for net in ("vref", "vbt", "vbn"):
        found.update({f"{net}_idle": 0.5, f"{net}_max": 0.51, f"{net}_min": 0.49})
    return found


def judged(search, setting, found, chosen):
    corner, record, timeline = setting
    return search.report(corner, record, chosen, found, timeline, 300e-12)


def test_a_clean_run_is_correct(search, setting):
    chosen = search.SETS["a"]
    correct, rows = judged(search, setting, figures(search, setting, chosen), chosen)
    assert correct
    assert len(rows) == 3 + len(chosen)
    assert "largest MLp lift after the release 4.0 mV" in rows[-1] and rows[-1].endswith("held")


def test_match_just_above_and_below_its_level(search, setting):
    chosen = search.SETS["a"]
    vdd = setting[0].vdd
    found = figures(search, setting, chosen)
    found["match_0"] = 0.81 * vdd
    assert judged(search, setting, found, chosen)[0]
    found["match_0"] = 0.79 * vdd
    assert not judged(search, setting, found, chosen)[0]


def test_trip_just_either_side_of_half_the_supply(search, setting):
    chosen = search.SETS["a"]
    vdd = setting[0].vdd
    found = figures(search, setting, chosen)
    found["trip_2"] = 0.51 * vdd
    assert judged(search, setting, found, chosen)[0]
    found["trip_2"] = 0.49 * vdd
    assert not judged(search, setting, found, chosen)[0]
    found = figures(search, setting, chosen)
    found["trip_0"] = 0.51 * vdd
    assert not judged(search, setting, found, chosen)[0]


@pytest.mark.parametrize("order", [(0.002, 0.3), (0.3, 0.002)])
def test_the_highest_falling_line_is_reported_in_either_order(search, setting, order):
    chosen = search.SETS["b"]
    found = figures(search, setting, chosen)
    found["held_3"], found["held_9"] = order
    _, rows = judged(search, setting, found, chosen)
    assert f"at most {100 * 0.3 / setting[0].vdd:.1f} % of VDD" in rows[0]


def test_a_falling_line_just_past_a_tenth_of_the_supply_fails(search, setting):
    chosen = search.SETS["a"]
    vdd = setting[0].vdd
    found = figures(search, setting, chosen)
    found["held_7"] = 0.099 * vdd
    correct, rows = judged(search, setting, found, chosen)
    assert correct and "(below 10 %)" in rows[0]
    found["held_7"] = 0.101 * vdd
    correct, rows = judged(search, setting, found, chosen)
    assert not correct and "(NOT below 10 %)" in rows[0]


@pytest.mark.parametrize("order", [(-5e-12, 25e-12), (25e-12, -5e-12)])
def test_the_crossing_spread_is_reported_in_either_order(search, setting, order):
    chosen = search.SETS["b"]
    found = figures(search, setting, chosen)
    edge = setting[2].edge(1)
    found["cross_1"], found["cross_14"] = (edge + value for value in order)
    _, rows = judged(search, setting, found, chosen)
    assert "lines cross -5 to +25 ps" in rows[0]


def test_a_lift_just_past_half_the_reference_fails(search, setting):
    chosen = search.SETS["a"]
    found = figures(search, setting, chosen)
    bound = search.LIFT_SHARE * found["vref_idle"]
    found["mlp_peak_1"] = found["mlp_reset_1"] + 0.99 * bound
    assert judged(search, setting, found, chosen)[0]
    found["mlp_peak_1"] = found["mlp_reset_1"] + 1.01 * bound
    correct, rows = judged(search, setting, found, chosen)
    assert not correct
    assert rows[-1].endswith("EXCEEDED") and "(wildcard)" in rows[-1]


@pytest.mark.parametrize("order", [(0.010, 0.030), (0.030, 0.010)])
def test_the_largest_lift_is_picked_in_either_order(search, setting, order):
    chosen = search.SETS["a"]
    found = figures(search, setting, chosen)
    found["mlp_peak_0"], found["mlp_peak_1"] = (found["mlp_reset_0"] + order[0],
                                                found["mlp_reset_1"] + order[1])
    name, lift, _ = search.lift_check(found, setting[1]["array"]["bits"], chosen)
    assert lift == pytest.approx(0.030)
    assert name == ("wildcard" if order[1] > order[0] else "match")


def test_a_lift_is_measured_from_the_reset_level(search, setting):
    chosen = search.SETS["a"]
    found = figures(search, setting, chosen)
    found["mlp_reset_0"], found["mlp_peak_0"] = -0.040, 0.010
    _, lift, _ = search.lift_check(found, setting[1]["array"]["bits"], chosen)
    assert lift == pytest.approx(0.050)


def test_a_set_without_a_matched_word_has_no_lift(search, setting):
    chosen = search.SETS["b"]
    assert search.lift_check(figures(search, setting, chosen), setting[1]["array"]["bits"], chosen) is None
    _, rows = judged(search, setting, figures(search, setting, chosen), chosen)
    assert "lift" not in rows[-1]


def test_a_miss_that_never_clears_is_reported(search, setting):
    chosen = search.SETS["a"]
    found = figures(search, setting, chosen)
    del found["delay_3"]
    correct, rows = judged(search, setting, found, chosen)
    assert correct
    assert "never clears" in rows[4]


@pytest.mark.parametrize("name", ["headroom_1", "mlp_reset_0", "mlp_peak_1"])
def test_a_missing_figure_fails(search, setting, name):
    chosen = search.SETS["a"]
    found = figures(search, setting, chosen)
    del found[name]
    with pytest.raises(SpiceError, match=name):
        judged(search, setting, found, chosen)


def test_a_garbled_figure_fails():
    with pytest.raises(SpiceError, match="not a number"):
        bench.printed("match_0 = 1.2e+0x\n")


def test_the_deck_probes_every_labelled_line(search, setting):
    corner, record, timeline = setting
    deck = search.slice_deck(corner, record, timeline, {"ML": 1e-15, "MLP": 1e-15, "SL": 1e-16, "SLB": 1e-16},
                             "extracted", search.SETS["a"], 300e-12)
    for c in range(record["array"]["bits"]):
        assert f"cross_{c} " in deck and f"held_{c} " in deck
    assert "Cw" not in deck
    assert "xs.xp0_trip" in deck


def test_an_extracted_run_without_its_netlist_fails(search, tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        search.main(["--netlist", "extracted", "--extracted", str(tmp_path / "tcam_slice4.spice"), "--corners", "tt"])


def test_an_extracted_run_without_its_column_fails(search, tmp_path):
    (tmp_path / "tcam_slice4.spice").write_text(".subckt tcam_slice4 VDD VSS\n.ends\n")
    with pytest.raises(SystemExit, match="tcam_column.spice is missing"):
        search.main(["--netlist", "extracted", "--extracted", str(tmp_path / "tcam_slice4.spice"), "--corners", "tt"])


def logged(tmp_path, log, notes=""):
    (tmp_path / "ngspice.log").write_text(log)
    (tmp_path / "ngspice.err").write_text(notes)
    return tmp_path


def test_a_finished_run_with_a_failed_delay_measure_is_judged(search, tmp_path):
    folder = logged(tmp_path, "match_0 = 1.2\nMODEL RUN FINISHED\n",
                    "Error: measure  delay_2  trig(TARG) : out of interval\n")
    assert bench.printed(search.check_log(folder)) == {"match_0": 1.2}


def test_a_run_that_did_not_finish_fails(search, tmp_path):
    with pytest.raises(SystemExit, match="did not finish"):
        search.check_log(logged(tmp_path, "match_0 = 1.2\n"))


def test_any_other_error_fails(search, tmp_path):
    folder = logged(tmp_path, "MODEL RUN FINISHED\n", "Error: measure  headroom_0  out of interval\n")
    with pytest.raises(SystemExit, match="headroom_0"):
        search.check_log(folder)
    folder = logged(tmp_path, "doAnalyses: TRAN:  Timestep too small\nMODEL RUN FINISHED\n")
    with pytest.raises(SystemExit, match="Timestep too small"):
        search.check_log(folder)


def test_a_singular_matrix_passes_only_once_gmin_stepping_recovers(search, tmp_path):
    warning = "Warning: singular matrix:  check node xs.net_1\n"
    assert search.check_log(logged(tmp_path, "MODEL RUN FINISHED\n", warning + "Note: Dynamic gmin stepping completed\n"))
    with pytest.raises(SystemExit, match="did not recover"):
        search.check_log(logged(tmp_path, "MODEL RUN FINISHED\n", warning))


@pytest.mark.parametrize("reference, klu, options, step", [
    (False, False, ".options reltol=1e-3 method=gear rshunt=1e12\n", " 0 10p\n"),
    (True, False, ".options rshunt=1e12\n", " 0 1p\n"),
    (False, True, ".options reltol=1e-3 method=gear rshunt=1e12 klu\n", " 0 10p\n")])
def test_the_settings_of_a_run(search, setting, reference, klu, options, step):
    corner, record, timeline = setting
    deck = search.slice_deck(corner, record, timeline, {"ML": 1e-15, "MLP": 1e-15, "SL": 1e-16, "SLB": 1e-16},
                             "extracted", search.SETS["a"], 300e-12, reference, klu)
    assert options in deck and step in deck


# ----------------------------------------------------------------------
# Single-column runs
# ----------------------------------------------------------------------

def column_figures(search):
    found = {}
    for index in (1, 2):
        found.update({f"rise_{index}": 300e-12, f"fall_{index}": 280e-12, f"rise_edge_{index}": 50e-12,
                      f"fall_edge_{index}": 45e-12, f"fallen_{index}": -10e-12, f"vdd_peak_{index}": -1.0e-3,
                      f"vss_peak_{index}": 1.0e-3})
    assert set(found) == set(search.COLUMN_FIGURES)
    return found


def test_the_lead_is_the_mean_of_the_two_rising_lines(search):
    found = column_figures(search)
    found["rise_1"], found["rise_2"] = 300e-12, 340e-12
    assert search.lead(found) == pytest.approx(320e-12)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_column_row_gives_the_later_fall_and_the_larger_peaks_in_either_order(search, setting, order):
    found = column_figures(search)
    late, early = order
    found[f"fallen_{late}"], found[f"fallen_{early}"] = 25e-12, -40e-12
    found[f"vdd_peak_{late}"], found[f"vdd_peak_{early}"] = -2.5e-3, -1.0e-3
    found[f"vss_peak_{late}"], found[f"vss_peak_{early}"] = 0.8e-3, 2.25e-3
    found[f"rise_edge_{late}"], found[f"rise_edge_{early}"] = 70e-12, 50e-12
    row = search.column_row(setting[0], "extracted", found)
    assert "below 10 % +25 ps" in row
    assert "peak current 2.50 mA (VDD) / 2.25 mA (VSS)" in row
    assert "edges 70 / 45 ps" in row


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_a_column_run_missing_or_garbling_a_figure_fails(search, setting, tmp_path, monkeypatch, change):
    corner, record, _ = setting
    wiring = {"SL": 1e-15, "SLB": 1e-15}
    printed = {"lines": [f"{name} = {value:e}" for name, value in column_figures(search).items()]}

    def finished(runs, jobs):
        for run in runs:
            (run.folder / "ngspice.log").write_text("\n".join(printed["lines"]) + "\n")

    monkeypatch.setattr(search, "BUILD", tmp_path)
    monkeypatch.setattr(search, "run_all", finished)
    assert search.column_runs("* cells", "extracted", [corner], record, wiring, "", 1)[corner.name]["fallen_2"] < 0
    kept = [line for line in printed["lines"] if not line.startswith("fallen_2 ")]
    printed["lines"] = kept + (["fallen_2 = nan"] if change == "garbled" else [])
    with pytest.raises(SpiceError):
        search.column_runs("* cells", "extracted", [corner], record, wiring, "", 1)
