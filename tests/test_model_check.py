# ----------------------------------------------------------------------
# test_model_check.py  Reading and verdicts of the model comparisons
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from abbmatch import netlist
from abbmatch.model import check, composite
from abbmatch.model.corners import Corner
from abbmatch.model.spice import SpiceError

FINISHED = "No. of Data Rows : 241\nMODEL RUN FINISHED\nngspice-45 done\n"

# Lines of ngspice-45 when a WHEN measurement finds no crossing
FAILED_LINES = (
    " meas tran rise when v(mlp)=0.3 rise=1 failed!",
    "Error: measure  rise  when(WHEN) : out of interval",
)

TT = Corner("tt", "tt", 1.2, 27.0)
SIZES = Path(__file__).resolve().parents[1] / "design" / "sizes.toml"


def write_run(folder, measures, log=FINISHED):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / "ngspice.log").write_text(log)
    if measures is not None:
        (folder / check.MEASURES).write_text(measures)
    return folder


def write_sweep(path, rows, names=("v-sweep", "i(vml)")):
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_tolerance_either_side(ratio, passed):
    entry = check.Comparison("ml_capacitance", "tt", ratio, 1.0, "fF")

    assert entry.ratio == pytest.approx(ratio)
    assert entry.passed is passed


def test_tolerance_is_thirty_percent():
    assert check.TOLERANCE == 0.30


def test_factor_of_two_misses():
    assert not check.Comparison("mlp_rise", "ss_cold", 2.0, 1.0, "ps").passed
    assert not check.Comparison("mlp_rise", "ss_cold", 1.0, 2.0, "ps").passed


@pytest.mark.parametrize("model, simulated", [(1.0, 0.0), (1.0, math.nan), (math.inf, 1.0), (math.nan, 1.0)])
def test_undecided_comparison_raises(model, simulated):
    with pytest.raises(check.CheckError):
        check.Comparison("stack_current", "tt", model, simulated, "uA")


def test_table_shows_both_figures_and_verdict():
    found = [check.Comparison("ml_capacitance", "tt", 24.98, 29.76, "fF"),
             check.Comparison("mlp_rise (to 0.3 V)", "ss_cold", 2000.0, 900.0, "ps")]
    lines = check.table(found).splitlines()

    assert len(lines) == 3
    assert lines[1].split() == ["ml_capacitance", "tt", "24.98", "29.76", "fF", "0.839", "pass"]
    assert lines[2].split()[-6:] == ["ss_cold", "2000", "900", "ps", "2.222", "miss"]


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def test_measures_are_read(tmp_path):
    folder = write_run(tmp_path, "charge -3.57091E-14\nheld_q1_c0 1.20007\nend\n")

    values = check.read_measures(folder, ["charge", "held_q1_c0"])

    assert values == {"charge": pytest.approx(-3.57091e-14), "held_q1_c0": pytest.approx(1.20007)}


def test_missing_measures_file_raises(tmp_path):
    folder = write_run(tmp_path, None)

    with pytest.raises(check.CheckError, match="cannot be read"):
        check.read_measures(folder, ["charge"])


def test_missing_log_raises(tmp_path):
    folder = write_run(tmp_path, "charge -3.5E-14\nend\n", log=None)

    with pytest.raises(check.CheckError, match="ngspice.log"):
        check.read_measures(folder, ["charge"])


@pytest.mark.parametrize("text", [
    "charge -3.5E-14x\nend\n",
    "charge\nend\n",
    "charge -3.5E-14 fF\nend\n",
    "charge nan\nend\n",
    "\x00\x17\x02garbage\nend\n",
])
def test_garbled_measures_raise(tmp_path, text):
    folder = write_run(tmp_path, text)

    with pytest.raises(check.CheckError):
        check.read_measures(folder, ["charge"])


@pytest.mark.parametrize("text", ["charge -3.57091E-14\nheld_q1_c0 1.2", "charge -3.57091E-14\n", ""])
def test_truncated_measures_raise(tmp_path, text):
    folder = write_run(tmp_path, text)

    with pytest.raises(check.CheckError):
        check.read_measures(folder, ["charge", "held_q1_c0"])


def test_missing_repeated_and_foreign_measures_raise(tmp_path):
    with pytest.raises(check.CheckError, match="holds no held_q1_c0"):
        check.read_measures(write_run(tmp_path / "missing", "charge 1e-14\nend\n"), ["charge", "held_q1_c0"])
    with pytest.raises(check.CheckError, match="twice"):
        check.read_measures(write_run(tmp_path / "twice", "charge 1e-14\ncharge 2e-14\nend\n"), ["charge"])
    with pytest.raises(check.CheckError, match="not a measurement"):
        check.read_measures(write_run(tmp_path / "foreign", "charge 1e-14\nrise 1e-9\nend\n"), ["charge"])


@pytest.mark.parametrize("line", FAILED_LINES)
def test_failed_measurement_raises(tmp_path, line):
    log = "No. of Data Rows : 2501\n" + line + "\nMODEL RUN FINISHED\n"
    folder = write_run(tmp_path, "start 0\nrise 4.02E-10\nend\n", log=log)

    with pytest.raises(check.CheckError, match="ngspice reports"):
        check.read_measures(folder, ["start", "rise"])


def test_failed_measurement_leaves_an_empty_value(tmp_path):
    log = "\n".join(FAILED_LINES) + "\nError: &rise: no such variable.\nMODEL RUN FINISHED\n"
    folder = write_run(tmp_path, "start 0\nrise \nend\n", log=log)

    with pytest.raises(SpiceError):
        check.read_measures(folder, ["start", "rise"])


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------

def test_sweep_is_read(tmp_path):
    path = write_sweep(tmp_path / "stack.dat", [(0.6, -5.45e-5), (1.2, -6.09e-5)])

    levels, currents = check.read_sweep(path, 2, 0.6, 1.2)

    assert list(levels) == [0.6, 1.2]
    assert list(currents) == [-5.45e-5, -6.09e-5]


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        check.read_sweep(tmp_path / "stack.dat", 2, 0.6, 1.2)


def test_garbled_sweep_raises(tmp_path):
    path = write_sweep(tmp_path / "stack.dat", [(0.6, -5.45e-5), (1.2, -6.09e-5)])
    path.write_text(path.read_text().replace("-6.09000000e-05", "-6.09O00000e-05"))

    with pytest.raises(SpiceError, match="does not parse"):
        check.read_sweep(path, 2, 0.6, 1.2)


def test_truncated_sweep_raises(tmp_path):
    rows = [(level, -1e-5) for level in np.linspace(0.0, 1.2, 1201)]
    whole = write_sweep(tmp_path / "ceiling.dat", rows).read_text()

    (tmp_path / "short.dat").write_text("\n".join(whole.splitlines()[:600]) + "\n")
    with pytest.raises(check.CheckError, match="points"):
        check.read_sweep(tmp_path / "short.dat", 1201, 0.0, 1.2)

    (tmp_path / "cut.dat").write_text(whole[: len(whole) // 2].rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(SpiceError, match="columns"):
        check.read_sweep(tmp_path / "cut.dat", 1201, 0.0, 1.2)


def test_sweep_over_the_wrong_range_raises(tmp_path):
    path = write_sweep(tmp_path / "stack.dat", [(0.54, -3e-5), (1.08, -3.3e-5)])

    with pytest.raises(check.CheckError, match="not 0.6 to 1.2"):
        check.read_sweep(path, 2, 0.6, 1.2)


def test_header_without_both_vectors_raises(tmp_path):
    path = write_sweep(tmp_path / "stack.dat", [(0.6,), (1.2,)], names=("v-sweep",))

    with pytest.raises(SpiceError, match="header"):
        check.read_sweep(path, 2, 0.6, 1.2)


# ----------------------------------------------------------------------
# Ceiling crossing
# ----------------------------------------------------------------------

def test_crossing_of_an_exponential_tail():
    levels = np.linspace(0.0, 1.2, 1201)
    currents = 6e-5 * np.exp(-levels / 0.08)
    target = 6e-5 * math.exp(-0.6543 / 0.08)

    assert check.crossing(levels, currents, target) == pytest.approx(0.6543, abs=1e-6)


def test_crossing_into_a_reversed_current():
    assert check.crossing([0.0, 0.5, 1.0], [1e-5, 2e-7, -1e-7], 5e-8) == pytest.approx(0.5 + 0.5 * 1.5 / 3)


def test_crossing_never_reached_raises():
    with pytest.raises(check.CheckError, match="never falls"):
        check.crossing([0.0, 0.6, 1.2], [6e-5, 1e-5, 1e-6], 2.3e-7)


def test_crossing_below_from_the_start_raises():
    with pytest.raises(check.CheckError, match="not above"):
        check.crossing([0.0, 0.6, 1.2], [1e-7, 1e-8, 1e-9], 2.3e-7)


# ----------------------------------------------------------------------
# Storage and levels
# ----------------------------------------------------------------------

def test_held_entries_pass_and_a_lost_entry_raises():
    cells = [("c0", 1), ("w0", 0)]
    held = {"held_q1_c0": 1.2, "held_q0_c0": 0.0, "held_q1_w0": 0.0, "held_q0_w0": 1.19}
    check.check_storage(held, cells, 1.2, "ml_capacitance at tt")

    with pytest.raises(check.CheckError, match="lost its entry 1"):
        check.check_storage(dict(held, held_q1_c0=0.4), cells, 1.2, "ml_capacitance at tt")


class Ceiling:
    def __init__(self, level):
        self.level = level

    def mlp_ceiling(self, search):
        return self.level


def test_rise_level_stays_below_the_ceiling():
    assert check.rise_level(Ceiling(0.65), None) == check.RISE_LEVEL
    assert check.rise_level(Ceiling(0.30), None) == pytest.approx(0.24)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def test_charge_deck_echoes_every_measurement_and_ends_its_control_block(tmp_path):
    extracted = tmp_path / "tcam_cell.spice"
    extracted.write_text(".subckt tcam_cell\n.ends tcam_cell\n")
    cells = [("c0", 1), ("c1", 1)]
    body = [line for name, entry in cells for line in check.cell(name, entry, "ml", "0", "0", "0", TT.vdd)]

    deck, names = check.charge_deck(TT, "ML capacitance", "ml", body, cells, extracted)
    lines = deck.splitlines()

    assert lines[0].startswith("* ")
    assert lines[lines.index(".endc") - 2:lines.index(".endc")] == ["echo MODEL RUN FINISHED", "quit"]
    assert f".include {extracted.resolve()}" in lines
    assert ".ic v(q1_c0)=1.2 v(q1b_c0)=0 v(q0_c0)=0 v(q0b_c0)=1.2" in lines
    for name in names:
        assert any(line.startswith(f"meas tran {name} ") for line in lines)
        assert any(line.startswith(f'echo "{name} $&{name}"') for line in lines)
    assert lines[lines.index("echo MODEL RUN FINISHED") - 1] == f'echo "{check.END}" >> {check.MEASURES}'


def instances(lines, names):
    """Terminals, model, W and L of the named instances."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in names:
            found[fields[0]] = fields[1:8]
    return found


def test_precharge_deck_draws_the_periphery_pair():
    record = tomllib.loads(SIZES.read_text())
    record["word"]["precharge"] = {"w": 0.8, "l": 0.18}
    drawn = instances(netlist.render("ep_periphery.sp.j2", record).splitlines(), ("Xpen", "Xptr"))
    nets = {"RST": "0", "trip": "0", "VDD": "vdd", "ML": "ml", "pch": "pch"}
    expected = {name: [nets[net] for net in fields[:4]] + fields[4:] for name, fields in drawn.items()}

    simulated = instances(check.precharge_lines(composite.Search.from_sizes(record), "ml"), ("Xpen", "Xptr"))

    assert sorted(drawn) == ["Xpen", "Xptr"]
    assert drawn["Xptr"][4:] == ["sg13_lv_pmos", "w=0.800u", "l=0.180u"]
    assert simulated == expected


def test_missing_extraction_raises_before_any_run(tmp_path):
    with pytest.raises(check.CheckError, match="signoff run"):
        check.compare_all(None, {}, corners=("tt",), folder=tmp_path / "check", sizes={},
                          extracted=tmp_path / "netlists" / "tcam_cell.spice", progress=False)
