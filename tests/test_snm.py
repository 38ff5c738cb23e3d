# ----------------------------------------------------------------------
# test_snm.py  Hold SNM measurement against known butterflies
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abbmatch.measure import snm

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
VDD   = 1.08

# Slope 5000 at the threshold makes a near-step inverter. Its rounded
# corners leave the largest squares up to 0.6 mV below those of the ideal
# step, the most when a lobe is itself square, and the loss falls as 1/slope.
STEP_GAIN      = 5000
STEP_SWEEP     = 1e-4
STEP_TOLERANCE = 1e-3

# The grid method reads low by up to two of its 1 mV steps.
GRID_TOLERANCE = 2.5e-3


# ----------------------------------------------------------------------
# Butterfly builders
# ----------------------------------------------------------------------

def inverter(name, threshold, gain, vdd=VDD, step=1e-3, skew=1.0):
    """Sweep of a tanh inverter with the given slope at its threshold."""
    forced = np.linspace(0.0, vdd, round(vdd / step) + 1)
    steepness = 2 * gain / vdd
    if skew == 1.0:
        response = vdd / 2 * (1 - np.tanh(steepness * (forced - threshold)))
    else:
        response = vdd / (1 + np.exp(2 * steepness * (forced - threshold))) ** skew
    return snm.Sweep(name, forced, response)


def write_sweep(path, sweep, response_name):
    rows = [f" {'v-sweep':<24}{response_name}"]
    rows += [f" {x:.8e}  {y:.8e}" for x, y in zip(sweep.forced, sweep.response)]
    path.write_text("\n".join(rows) + "\n")


def write_cell(folder, cell, node, complement):
    node_file, complement_file = snm.CELLS[cell]
    write_sweep(folder / node_file, node, f"v(xdut.{Path(complement_file).stem[4:]})")
    write_sweep(folder / complement_file, complement, f"v(xdut.{Path(node_file).stem[4:]})")


def write_run(folder, cell1=(0.54, 8, 0.54, 8), cell0=(0.54, 8, 0.54, 8), vdd=VDD):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, (node_threshold, node_gain, complement_threshold, complement_gain) in (
        ("cell1", cell1),
        ("cell0", cell0),
    ):
        node = inverter(cell, node_threshold, node_gain, vdd)
        complement = inverter(cell, complement_threshold, complement_gain, vdd)
        write_cell(folder, cell, node, complement)
    return folder


def near_step(node_threshold, complement_threshold):
    return (
        inverter("node", node_threshold, STEP_GAIN, step=STEP_SWEEP),
        inverter("complement", complement_threshold, STEP_GAIN, step=STEP_SWEEP),
    )


def run_cli(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "abbmatch.measure.snm", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ----------------------------------------------------------------------
# Known butterflies
# ----------------------------------------------------------------------

@pytest.mark.parametrize(
    "node_threshold, complement_threshold",
    [(0.45, 0.60), (0.54, 0.54), (0.62, 0.35)],
)
def test_near_step_lobes(node_threshold, complement_threshold):
    upper_left, lower_right = snm.lobes(*near_step(node_threshold, complement_threshold))

    assert upper_left == pytest.approx(min(node_threshold, VDD - complement_threshold), abs=STEP_TOLERANCE)
    assert lower_right == pytest.approx(min(VDD - node_threshold, complement_threshold), abs=STEP_TOLERANCE)


@pytest.mark.parametrize(
    "node_threshold, complement_threshold, above",
    [
        (0.199, 0.54, False),
        (0.201, 0.54, True),
        (0.54, 0.199, False),
        (0.54, 0.201, True),
    ],
)
def test_figure_either_side_of_200_mv(node_threshold, complement_threshold, above):
    millivolts = 1e3 * snm.cell_snm(*near_step(node_threshold, complement_threshold))
    shown = float(snm.figure_text(millivolts))

    assert (millivolts > 200) is above
    assert (shown > 200) is above


def test_figure_rounds_down():
    assert snm.figure_text(199.999) == "199.99"
    assert snm.figure_text(201.0) == "201.00"


@pytest.mark.parametrize(
    "node_threshold, smaller",
    [(0.40, "upper_left"), (0.68, "lower_right")],
)
def test_unequal_lobes(node_threshold, smaller):
    upper_left, lower_right = snm.lobes(*near_step(node_threshold, 0.54))

    lobes = {"upper_left": upper_left, "lower_right": lower_right}
    assert lobes[smaller] == pytest.approx(0.40, abs=STEP_TOLERANCE)
    assert min(lobes.values()) == lobes[smaller]
    assert max(lobes.values()) == pytest.approx(0.54, abs=STEP_TOLERANCE)
    assert snm.cell_snm(*near_step(node_threshold, 0.54)) == lobes[smaller]


@pytest.mark.parametrize(
    "cell1, cell0, worse",
    [
        ((0.30, STEP_GAIN, 0.54, STEP_GAIN), (0.45, STEP_GAIN, 0.54, STEP_GAIN), "cell1"),
        ((0.54, STEP_GAIN, 0.45, STEP_GAIN), (0.54, STEP_GAIN, 0.30, STEP_GAIN), "cell0"),
    ],
)
def test_unequal_cells(tmp_path, cell1, cell0, worse):
    figures = snm.measure(write_run(tmp_path, cell1, cell0))

    better = "cell0" if worse == "cell1" else "cell1"
    assert figures[f"{worse}_snm_mv"] == pytest.approx(300, abs=1.5)
    assert figures[f"{better}_snm_mv"] == pytest.approx(450, abs=1.5)
    assert figures["hold_snm_mv"] == figures[f"{worse}_snm_mv"]


# ----------------------------------------------------------------------
# Cross-check against the brute-force grid
# ----------------------------------------------------------------------

REALISTIC = {
    "symmetric":        dict(node=(0.54, 8), complement=(0.54, 8)),
    "skewed_gains":     dict(node=(0.47, 6), complement=(0.60, 15)),
    "high_supply":      dict(node=(0.50, 12), complement=(0.66, 4), vdd=1.32),
    "slow_tail":        dict(node=(0.50, 6), complement=(0.55, 10), skew=0.4),
    "sharp_tail":       dict(node=(0.50, 6), complement=(0.55, 10), skew=3.0),
    "weak_cell":        dict(node=(0.54, 1.5), complement=(0.54, 1.5)),
}


@pytest.mark.parametrize("case", REALISTIC)
def test_rotated_axes_match_grid(case):
    setting = REALISTIC[case]
    vdd = setting.get("vdd", VDD)
    skew = setting.get("skew", 1.0)
    node = inverter("node", *setting["node"], vdd=vdd, skew=skew)
    complement = inverter("complement", *setting["complement"], vdd=vdd, skew=skew)

    rotated = snm.lobes(node, complement)
    grid = snm.lobes_by_grid(node, complement, step=1e-3)

    assert rotated[0] == pytest.approx(grid[0], abs=GRID_TOLERANCE)
    assert rotated[1] == pytest.approx(grid[1], abs=GRID_TOLERANCE)


def test_largest_square():
    mask = np.ones((6, 7), dtype=bool)
    assert snm.largest_square(mask) == 5

    mask[2, 3] = False
    assert snm.largest_square(mask) == 2

    assert snm.largest_square(np.zeros((4, 4), dtype=bool)) == 0
    assert snm.largest_square(np.eye(4, dtype=bool)) == 0


def test_corner_sliver_is_not_a_lobe():
    # A node low level of 200 mV and a complement high level of 880 mV leave
    # a 200 mV sliver past the lower-right stable point, on the same side of
    # both curves as the 100 mV upper-left lobe.
    forced = np.linspace(0.0, VDD, round(VDD / STEP_SWEEP) + 1)
    steepness = 2 * STEP_GAIN / VDD
    node = snm.Sweep("node", forced, 0.20 + 0.44 * (1 - np.tanh(steepness * (forced - 0.10))))
    complement = snm.Sweep("complement", forced, 0.44 * (1 - np.tanh(steepness * (forced - 0.54))))

    rotated = snm.lobes(node, complement)
    grid = snm.lobes_by_grid(node, complement, step=1e-3)

    assert rotated[0] == pytest.approx(0.10, abs=STEP_TOLERANCE)
    assert rotated[1] == pytest.approx(0.34, abs=STEP_TOLERANCE)
    assert grid[0] == pytest.approx(rotated[0], abs=GRID_TOLERANCE)
    assert grid[1] == pytest.approx(rotated[1], abs=GRID_TOLERANCE)


def test_grid_sees_lobe_order():
    node, complement = near_step(0.40, 0.54)
    upper_left, lower_right = snm.lobes_by_grid(node, complement)

    assert upper_left == pytest.approx(0.40, abs=5e-3)
    assert lower_right == pytest.approx(0.54, abs=5e-3)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def remove_file(folder):
    (folder / "snm_q0b.dat").unlink()


def empty_file(folder):
    (folder / "snm_q0.dat").write_text("")


def header_only(folder):
    (folder / "snm_q0.dat").write_text(" v-sweep  v(xdut.q0b)\n")


def garbled_line(folder):
    shutil.copy(CASES / "garbled_q1.dat", folder / "snm_q1.dat")


def truncated_file(folder):
    shutil.copy(CASES / "truncated_q1b.dat", folder / "snm_q1b.dat")


def truncated_pair(folder):
    for name in snm.CELLS["cell0"]:
        lines = (folder / name).read_text().splitlines(keepends=True)
        (folder / name).write_text("".join(lines[:600]))


def not_a_number(folder):
    path = folder / "snm_q1b.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[300] = " 2.99000000e-01  nan\n"
    path.write_text("".join(lines))


def three_columns(folder):
    path = folder / "snm_q0.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(f"{line}  0.0" for line in lines) + "\n")


def no_header(folder):
    path = folder / "snm_q0.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))


def few_points(folder):
    coarse = inverter("node", 0.54, 8, step=0.06)
    write_cell(folder, "cell1", coarse, coarse)


def swapped_rows(folder):
    path = folder / "snm_q1.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[400], lines[401] = lines[401], lines[400]
    path.write_text("".join(lines))


def late_start(folder):
    path = folder / "snm_q1.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1] + lines[6:]))


def supply_mismatch(folder):
    write_cell(folder, "cell0", inverter("node", 0.54, 8, vdd=1.08), inverter("complement", 0.54, 8, vdd=1.20))


def beyond_rail(folder):
    node = inverter("node", 0.54, 8)
    raised = snm.Sweep("node", node.forced, node.response + 0.05)
    write_cell(folder, "cell0", raised, inverter("complement", 0.54, 8))


def follower(folder):
    node = inverter("node", 0.54, 8)
    following = snm.Sweep("node", node.forced, node.forced)
    write_cell(folder, "cell1", following, inverter("complement", 0.54, 8))


def low_gain(folder):
    write_cell(folder, "cell0", inverter("node", 0.54, 0.8), inverter("complement", 0.54, 0.8))


def stuck_node(folder):
    node = inverter("node", 0.54, 8)
    stuck = snm.Sweep("node", node.forced, np.full_like(node.forced, VDD))
    write_cell(folder, "cell1", stuck, inverter("complement", 0.54, 8))


FAULTS = {
    "missing file":      (remove_file, "missing"),
    "empty file":        (empty_file, "empty"),
    "header only":       (header_only, "points"),
    "garbled line":      (garbled_line, "cannot parse"),
    "truncated file":    (truncated_file, "rails"),
    "truncated pair":    (truncated_pair, "rails"),
    "NaN":               (not_a_number, "not finite"),
    "three columns":     (three_columns, "expected 2"),
    "no header":         (no_header, "header"),
    "few points":        (few_points, "points"),
    "swapped rows":      (swapped_rows, "monotonically"),
    "late start":        (late_start, "not at 0 V"),
    "supply mismatch":   (supply_mismatch, "apart"),
    "beyond rail":       (beyond_rail, "rails"),
    "follower":          (follower, "not an inverter"),
    "low gain":          (low_gain, "not bistable"),
    "stuck node":        (stuck_node, "not bistable"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_gives_no_figure(tmp_path, capsys, fault):
    damage, message = FAULTS[fault]
    folder = write_run(tmp_path / "run")
    damage(folder)

    with pytest.raises(snm.SnmError, match=message):
        snm.measure(folder)

    assert snm.main([str(folder)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_missing_folder(tmp_path, capsys):
    assert snm.main([str(tmp_path / "absent")]) != 0
    assert capsys.readouterr().out == ""


def staircase(name):
    forced = np.linspace(0.0, VDD, round(VDD / STEP_SWEEP) + 1)
    steepness = 2 * STEP_GAIN / VDD
    response = VDD / 4 * (2 - np.tanh(steepness * (forced - 0.30)) - np.tanh(steepness * (forced - 0.80)))
    return snm.Sweep(name, forced, response)


@pytest.mark.parametrize("method", [snm.lobes, snm.lobes_by_grid])
@pytest.mark.parametrize(
    "pair",
    [
        lambda: (inverter("node", 0.54, 0.8), inverter("complement", 0.54, 0.8)),
        lambda: (staircase("node"), staircase("complement")),
    ],
    ids=["low gain", "three stable points"],
)
def test_not_bistable_raises(method, pair):
    with pytest.raises(snm.SnmError, match="not bistable"):
        method(*pair())


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_cli_prints_three_figures(tmp_path):
    folder = write_run(tmp_path / "run", cell1=(0.54, 8, 0.54, 8), cell0=(0.47, 6, 0.60, 15))
    expected = snm.measure(folder)

    result = run_cli(folder)

    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "cell1_snm_mv",
        "cell0_snm_mv",
        "hold_snm_mv",
    ]
    figures = printed(result.stdout)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.011)
    assert figures["cell1_snm_mv"] == pytest.approx(390.4, abs=0.5)
    assert figures["cell0_snm_mv"] == pytest.approx(334.3, abs=0.5)
    assert figures["hold_snm_mv"] == figures["cell0_snm_mv"]


def test_cli_reads_signoff_dir(tmp_path):
    folder = write_run(tmp_path / "run")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))

    result = run_cli(environment=environment)

    assert result.returncode == 0, result.stderr
    assert set(printed(result.stdout)) == {"cell1_snm_mv", "cell0_snm_mv", "hold_snm_mv"}


def test_cli_fails_on_missing_file(tmp_path):
    folder = write_run(tmp_path / "run")
    remove_file(folder)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    result = run_cli(folder, environment=environment)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "snm_q0b.dat" in result.stderr


def test_cli_needs_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    result = run_cli(environment=environment)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
