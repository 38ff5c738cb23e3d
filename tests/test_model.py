# ----------------------------------------------------------------------
# test_model.py  Hand model readers, fits and spot check
# ----------------------------------------------------------------------

import dataclasses
import io
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from abbmatch import sizes
from abbmatch.layout import tech
from abbmatch.model import characterise, composite, corners, fit, held, spice, store
from abbmatch.model.corners import TableError
from abbmatch.model.fit import FitError
from abbmatch.model.spice import SpiceError

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases" / "model"
TABLE       = ROOT / "signoff" / "tcam.limits.toml"
FIT         = ROOT / "design" / "model.toml"
SIZES       = ROOT / "design" / "sizes.toml"
PYTHON      = ROOT / "build" / "venv" / "bin" / "python"

COUNT       = len(characterise.GEOMETRIES)
COLUMNS     = COUNT + 1
ROWS        = len(characterise.VGS) * len(characterise.VDS)
DEVICES     = tuple(characterise.DEVICES)
CORNERS     = [entry.name for entry in corners.corners(corners.read_table(TABLE))]
FIT_WIDTHS  = sorted({w for w, _ in characterise.FIT_GEOMETRIES})
FIT_LENGTHS = sorted({l for _, l in characterise.FIT_GEOMETRIES})


@pytest.fixture(scope="module")
def committed():
    return store.read(FIT)


@pytest.fixture(scope="module")
def table():
    return corners.read_table(TABLE)


@pytest.fixture(scope="module")
def search():
    return composite.Search.from_sizes(sizes.read(SIZES))


# ----------------------------------------------------------------------
# Written ngspice output
# ----------------------------------------------------------------------

def current_value(geometry, vsb, vds, vgs):
    return 1e-3 * (geometry + 1) + 1e-4 * vsb + 1e-6 * vds + 1e-8 * vgs


def capacitance_value(geometry, bias):
    return 1e-16 * (geometry + 1) + 1e-18 * bias


def wrdata(path, scale, vectors, rows):
    lines = [" " + "  ".join(f"{name:<14}" for name in [scale, *vectors])]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_capacitances(folder, stem, probe):
    vectors = [f"imag(i({probe}{index}))" for index in range(COUNT)]
    for bias in range(len(characterise.CAP_BIAS)):
        row = [characterise.FREQUENCY]
        row += [2 * np.pi * characterise.FREQUENCY * capacitance_value(geometry, bias) for geometry in range(COUNT)]
        wrdata(folder / f"{stem}_{bias}.dat", "frequency", vectors, [row])


def write_current_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vectors = [f"i(vm{index})" for index in range(COUNT)]
    for vsb in range(len(characterise.VSB)):
        rows = [[vgs, *(current_value(geometry, vsb, vds, gate) for geometry in range(COUNT))]
                for vds in range(len(characterise.VDS)) for gate, vgs in enumerate(characterise.VGS)]
        wrdata(folder / f"id_{vsb}.dat", "v-sweep", vectors, rows)
    write_capacitances(folder, "cg", "vg")
    return folder


def write_drain_run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_capacitances(folder, "cd_off", "vm")
    write_capacitances(folder, "cd_on", "vm")
    return folder


def expected_current():
    geometry, vsb, vds, vgs = np.indices((COUNT, len(characterise.VSB), len(characterise.VDS), len(characterise.VGS)))
    return current_value(geometry, vsb, vds, vgs)


def expected_capacitance():
    geometry, bias = np.indices((COUNT, len(characterise.CAP_BIAS)))
    return capacitance_value(geometry, bias)


def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def edit_field(path, number, field, text):
    def change(line):
        fields = line.split()
        fields[field] = text
        return " " + "  ".join(fields) + " \n"
    edit_line(path, number, change)


# ----------------------------------------------------------------------
# Strict reading of a run
# ----------------------------------------------------------------------

def test_written_run_reads_on_the_grid(tmp_path):
    folder = write_current_run(tmp_path / "current")

    current = characterise.read_current(folder, COUNT)
    gate = characterise.read_capacitance(folder, "cg", COUNT)

    assert current.shape == (COUNT, len(characterise.VSB), len(characterise.VDS), len(characterise.VGS))
    assert np.allclose(current, expected_current(), rtol=1e-7, atol=0)
    assert gate.shape == (COUNT, len(characterise.CAP_BIAS))
    assert np.allclose(gate, expected_capacitance(), rtol=1e-7, atol=0)


def test_collect_reads_both_runs(tmp_path):
    tt = corners.Corner("tt", "tt", 1.2, 27)
    write_current_run(tmp_path / "tt" / "nmos" / "current")
    write_drain_run(tmp_path / "tt" / "nmos" / "drain")

    data = characterise.collect(tt, "nmos", tmp_path)

    assert np.allclose(data.current, expected_current(), rtol=1e-7, atol=0)
    for values in (data.gate, data.drain_off, data.drain_on):
        assert np.allclose(values, expected_capacitance(), rtol=1e-7, atol=0)


def test_collect_without_drain_run_fails(tmp_path):
    tt = corners.Corner("tt", "tt", 1.2, 27)
    write_current_run(tmp_path / "tt" / "nmos" / "current")

    with pytest.raises(SpiceError, match="cd_off_0.dat: cannot be read"):
        characterise.collect(tt, "nmos", tmp_path)


def empty_file(folder):
    (folder / "id_2.dat").write_text("")


def missing_file(folder):
    (folder / "id_4.dat").unlink()


def header_only(folder):
    path = folder / "id_1.dat"
    path.write_text(path.read_text().splitlines(keepends=True)[0])


def fewer_rows(folder):
    path = folder / "id_3.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: -len(characterise.VGS)]))


def cut_last_line(folder):
    path = folder / "id_0.dat"
    text = path.read_text()
    last = text.rstrip("\n").rfind("\n") + 1
    path.write_text(text[: last + (len(text) - last) // 2])


def cut_in_exponent(folder):
    path = folder / "id_0.dat"
    path.write_text(path.read_text().rstrip()[:-2])


def garbled_field(folder):
    edit_field(folder / "id_1.dat", 200, 3, "1.7O3e-04")


def wrong_column_count(folder):
    path = folder / "id_0.dat"
    lines = [" " + "  ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def extra_field(folder):
    edit_line(folder / "id_2.dat", 50, lambda line: line.rstrip("\n") + " 0.00000000e+00\n")


def not_a_number(folder):
    edit_field(folder / "id_3.dat", 300, 7, "nan")


def negative_infinity(folder):
    edit_field(folder / "id_4.dat", 12, 19, "-inf")


def gate_sweep_off_grid(folder):
    path = folder / "id_0.dat"
    lines = path.read_text().splitlines(keepends=True)
    for number in range(1, len(lines)):
        fields = lines[number].split()
        fields[0] = f"{float(fields[0]) + 0.02:.8e}"
        lines[number] = " " + "  ".join(fields) + " \n"
    path.write_text("".join(lines))


CURRENT_FAULTS = {
    "empty file":          (empty_file,          "id_2.dat: file is empty"),
    "missing file":        (missing_file,        "id_4.dat: cannot be read"),
    "header only":         (header_only,         f"id_1.dat: 0 rows, {ROWS} expected"),
    "fewer rows":          (fewer_rows,          f"id_3.dat: {ROWS - len(characterise.VGS)} rows, {ROWS} expected"),
    "cut last line":       (cut_last_line,       f"id_0.dat:{ROWS + 1}: \\d+ columns, {COLUMNS} expected"),
    "cut in exponent":     (cut_in_exponent,     f"id_0.dat:{ROWS + 1}: a field does not parse"),
    "garbled field":       (garbled_field,       "id_1.dat:201: a field does not parse"),
    "wrong column count":  (wrong_column_count,  f"id_0.dat: header names {COUNT} vectors, {COLUMNS} expected"),
    "extra field":         (extra_field,         f"id_2.dat:51: {COLUMNS + 1} columns, {COLUMNS} expected"),
    "NaN":                 (not_a_number,        "id_3.dat: holds a value that is not finite"),
    "negative infinity":   (negative_infinity,   "id_4.dat: holds a value that is not finite"),
    "gate sweep off grid": (gate_sweep_off_grid, "id_0.dat: the gate sweep is not the grid's"),
}


@pytest.mark.parametrize("fault", CURRENT_FAULTS)
def test_damaged_current_run_fails(tmp_path, fault):
    damage, message = CURRENT_FAULTS[fault]
    folder = write_current_run(tmp_path / "current")
    damage(folder)

    with pytest.raises(SpiceError, match=message):
        characterise.read_current(folder, COUNT)


def two_rows(folder):
    path = folder / "cg_3.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines + lines[1:]))


def capacitance_header_only(folder):
    path = folder / "cg_7.dat"
    path.write_text(path.read_text().splitlines(keepends=True)[0])


def capacitance_not_a_number(folder):
    edit_field(folder / "cg_0.dat", 1, 4, "nan")


def committed_case(name, target):
    return lambda folder: shutil.copy(CASES / name, folder / target)


CAPACITANCE_FAULTS = {
    "garbled field": (committed_case("cg_garbled.dat", "cg_5.dat"), "cg_5.dat:2: a field does not parse"),
    "cut row":       (committed_case("cg_cut_row.dat", "cg_9.dat"), f"cg_9.dat:2: 11 columns, {COLUMNS} expected"),
    "two rows":      (two_rows,                                     "cg_3.dat: 2 rows, 1 expected"),
    "header only":   (capacitance_header_only,                      "cg_7.dat: 0 rows, 1 expected"),
    "NaN":           (capacitance_not_a_number,                     "cg_0.dat: holds a value that is not finite"),
}


@pytest.mark.parametrize("fault", CAPACITANCE_FAULTS)
def test_damaged_capacitance_run_fails(tmp_path, fault):
    damage, message = CAPACITANCE_FAULTS[fault]
    folder = write_current_run(tmp_path / "current")
    damage(folder)

    with pytest.raises(SpiceError, match=message):
        characterise.read_capacitance(folder, "cg", COUNT)


@pytest.mark.parametrize("name, message", [
    ("cg_garbled.dat", "a field does not parse"),
    ("cg_cut_row.dat", f"11 columns, {COLUMNS} expected"),
])
def test_committed_case_fails_in_read_table(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_table(CASES / name, COLUMNS)


def cut_current_number(folder):
    path = folder / "id_0.dat"
    text = path.read_text().rstrip()
    path.write_text(text[: text.rfind(" ") + 6])



def test_capacitance_cut_inside_last_number_fails(tmp_path):
    folder = write_current_run(tmp_path / "current")
    shutil.copy(CASES / "cg_cut_number.dat", folder / "cg_11.dat")

    with pytest.raises(SpiceError):
        characterise.read_capacitance(folder, "cg", COUNT)


def test_current_cut_inside_last_number_fails(tmp_path):
    folder = write_current_run(tmp_path / "current")
    cut_current_number(folder)

    with pytest.raises(SpiceError):
        characterise.read_current(folder, COUNT)


# ----------------------------------------------------------------------
# Specification table and fit file
# ----------------------------------------------------------------------

def test_every_table_corner_is_found(table):
    for name in CORNERS:
        assert corners.corner(table, name).name == name


def test_missing_corner_fails(table):
    reduced = dict(table, corner=[entry for entry in table["corner"] if entry["name"] != "ss_cold"])
    assert corners.corner(reduced, "tt").name == "tt"

    with pytest.raises(TableError, match="corner ss_cold is not in the table"):
        corners.corner(reduced, "ss_cold")


def without_tables(text, prefix):
    kept = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("["):
            dropping = line.startswith(f"[{prefix}")
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def with_value(text, section, key, change):
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    for number in range(start + 1, len(lines)):
        if lines[number].startswith("["):
            break
        name, _, value = lines[number].partition(" = ")
        if name.strip() == key:
            changed = change(value)
            if changed is None:
                del lines[number]
            else:
                lines[number] = f"{key} = {changed}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"{key} is not in [{section}]")


def written_fit(tmp_path, text):
    path = tmp_path / "model.toml"
    path.write_text(text)
    return path


def test_fit_without_pmos_fails(tmp_path):
    path = written_fit(tmp_path, without_tables(FIT.read_text(), "tt.pmos"))

    with pytest.raises(FitError, match="corner tt has no pmos fit"):
        store.read(path)


def test_fit_without_geometry_table_fails(tmp_path):
    path = written_fit(tmp_path, without_tables(FIT.read_text(), "ss_cold.nmos.geometry"))

    with pytest.raises(FitError, match="the fit of nmos at ss_cold is incomplete"):
        store.read(path)


def test_garbled_fit_fails(tmp_path):
    text = FIT.read_text()
    path = written_fit(tmp_path, text[: len(text) // 2] + "\n[tt.nmos\nvt0 = 0.3\n")

    with pytest.raises(FitError, match="cannot be read"):
        store.read(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="cannot be read"):
        store.read(tmp_path / "model.toml")


def test_fit_without_a_corner_has_no_corner_quantities(tmp_path):
    model = store.read(written_fit(tmp_path, without_tables(FIT.read_text(), "ss_cold.")))

    assert "ss_cold" not in model.corners()
    with pytest.raises(FitError, match="no nmos fit at corner ss_cold"):
        composite.Corner(model, "ss_cold")


def test_wiring_that_is_not_a_number_fails(tmp_path):
    path = written_fit(tmp_path, with_value(FIT.read_text(), "wiring", "ML", lambda value: '"thin"'))

    with pytest.raises(FitError):
        store.read(path)


def test_fit_without_a_current_parameter_fails(tmp_path):
    path = written_fit(tmp_path, with_value(FIT.read_text(), "tt.nmos.current", "vt0", lambda value: None))

    with pytest.raises(FitError):
        store.read(path)


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

def test_table_names_the_kit(table):
    assert table["kit"] == "ihp-sg13g2"


def test_table_for_nokit_fails(tmp_path):
    text, changed = re.subn(r'^kit\s*=.*$', 'kit  = "nokit"', TABLE.read_text(), flags=re.M)
    assert changed == 1
    path = tmp_path / "tcam.limits.toml"
    path.write_text(text)

    with pytest.raises(TableError, match="kit 'nokit' is not one this tool can model"):
        corners.read_table(path)


def test_technology_of_nokit_fails():
    with pytest.raises(tech.TechError, match="unknown kit nokit"):
        tech.technology("nokit")


def test_spice_run_for_nokit_fails_before_ngspice(tmp_path):
    run = spice.Run("tt nmos current", tmp_path / "run", "* nokit\n.end\n")

    with pytest.raises(tech.TechError, match="unknown kit nokit"):
        spice.run_one(run, kit="nokit")

    assert not (tmp_path / "run" / "ngspice.log").exists()
    with pytest.raises(tech.TechError, match="unknown kit nokit"):
        spice.library_line("mos_tt", kit="nokit")


# ----------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {"tt": 0.65, "ss_cold": 0.45},
    {"ss_cold": 0.45, "tt": 0.65},
    {"ff_cold": 0.55, "tt": 0.65, "ss_cold": 0.45},
    {"ss_cold": 0.45, "ff_cold": 0.55, "tt": 0.65},
])
def test_worst_picks_by_direction(values):
    assert composite.worst(values) == ("tt", 0.65)
    assert composite.worst(values, larger_is_worse=True) == ("tt", 0.65)
    assert composite.worst(values, larger_is_worse=False) == ("ss_cold", 0.45)


def test_worst_of_nothing_fails():
    with pytest.raises(FitError, match="no value"):
        composite.worst({})


@pytest.mark.parametrize("values", [
    {"tt": float("nan"), "ss_cold": 0.45},
    {"ss_cold": 0.45, "tt": float("nan")},
])
def test_worst_of_a_nan_fails(values):
    with pytest.raises(FitError):
        composite.worst(values)


INSIDE = {"median": 0.01, "p95": 0.02, "capacitance": 0.01}
BOUNDS = {"median": held.MEDIAN_BOUND, "p95": held.P95_BOUND, "capacitance": held.CAPACITANCE_BOUND}
STEP   = 1e-6


def errors(**values):
    figures = dict(INSIDE, **values)
    return held.Errors("tt", "nmos", figures["median"], figures["p95"], 0.3, figures["capacitance"])


@pytest.mark.parametrize("figure", BOUNDS)
@pytest.mark.parametrize("offset, passed", [(-STEP, True), (STEP, False)], ids=["inside", "past"])
def test_bound_either_side(figure, offset, passed):
    assert errors(**{figure: BOUNDS[figure] + offset}).passed is passed


@pytest.mark.parametrize("figure", BOUNDS)
def test_nan_figure_fails(figure):
    assert errors(**{figure: float("nan")}).passed is False


@pytest.mark.parametrize("order", [("pass", "FAIL"), ("FAIL", "pass")])
def test_report_fails_on_any_entry(order):
    entries = [errors() if verdict == "pass" else errors(median=0.2) for verdict in order]
    out = io.StringIO()

    assert held.report(entries, out) is False
    verdicts = [line.split()[-1] for line in out.getvalue().splitlines()[1:]]
    assert verdicts == list(order)


def test_report_passes_when_every_entry_passes():
    assert held.report([errors(), errors(median=0.05)], io.StringIO()) is True


def matching_data(fitted):
    """Characterisation that the fit reproduces exactly."""
    current = []
    gate, drain_off, drain_on = [], [], []
    bias = np.ones(len(characterise.CAP_BIAS))
    for index, (w, l) in enumerate(characterise.GEOMETRIES):
        _, _, vgs, vds, vsb = fit.grid(index)
        current.append(fitted.id(vgs, vds, vsb, w, l))
        gate.append(fitted.gate_cap(w, l) * bias)
        drain_off.append(fitted.drain_cap(w, l, False) * bias)
        drain_on.append(fitted.drain_cap(w, l, True) * bias)
    return characterise.Characterisation(fitted.corner, fitted.device, characterise.GEOMETRIES,
                                         current=np.array(current), gate=np.array(gate),
                                         drain_off=np.array(drain_off), drain_on=np.array(drain_on))


@pytest.fixture(scope="module")
def tt_data(committed):
    return {("tt", device): matching_data(committed.device("tt", device)) for device in DEVICES}


def held_errors(committed, table, data):
    found = held.errors_of(committed, data, corners.corner(table, "tt"))
    return {entry.device: entry for entry in found}


def test_exact_data_passes(committed, table, tt_data):
    for entry in held_errors(committed, table, tt_data).values():
        assert entry.median == pytest.approx(0, abs=1e-12)
        assert entry.capacitance == pytest.approx(0, abs=1e-12)
        assert entry.passed


@pytest.mark.parametrize("sign", [1, -1], ids=["model high", "model low"])
@pytest.mark.parametrize("offset, passed", [(-1e-3, True), (1e-3, False)], ids=["inside", "past"])
def test_held_current_error_either_sign(committed, table, tt_data, sign, offset, passed):
    error = sign * (held.MEDIAN_BOUND + offset)
    data = dict(tt_data)
    changed = dataclasses.replace(tt_data[("tt", "nmos")], current=tt_data[("tt", "nmos")].current.copy())
    for geometry in characterise.HELD_GEOMETRIES:
        changed.current[characterise.GEOMETRIES.index(geometry)] /= 1 + error
    data[("tt", "nmos")] = changed

    found = held_errors(committed, table, data)

    assert found["nmos"].median == pytest.approx(abs(error), rel=1e-9)
    assert found["nmos"].passed is passed
    assert found["pmos"].passed


@pytest.mark.parametrize("kind", ["gate", "drain_off", "drain_on"])
@pytest.mark.parametrize("sign", [1, -1], ids=["model high", "model low"])
@pytest.mark.parametrize("offset, passed", [(-1e-3, True), (1e-3, False)], ids=["inside", "past"])
def test_held_capacitance_error_either_sign(committed, table, tt_data, kind, sign, offset, passed):
    error = sign * (held.CAPACITANCE_BOUND + offset)
    data = dict(tt_data)
    values = getattr(tt_data[("tt", "pmos")], kind).copy()
    values[characterise.GEOMETRIES.index(characterise.HELD_GEOMETRIES[1])] /= 1 + error
    data[("tt", "pmos")] = dataclasses.replace(tt_data[("tt", "pmos")], **{kind: values})

    found = held_errors(committed, table, data)

    assert found["pmos"].capacitance == pytest.approx(abs(error), rel=1e-9)
    assert found["pmos"].passed is passed
    assert found["nmos"].passed


# ----------------------------------------------------------------------
# Wiring from the extracted cell
# ----------------------------------------------------------------------

def test_wiring_sums_each_net():
    wiring = store.cell_wiring(CASES / "wiring_cell.spice")

    expected = dict.fromkeys(store.WIRED_NETS, 0.0)
    expected.update(ML=3.25e-16, MLP=3.5e-17, SL=5.5e-17, SLB=4.0e-17, VSS=3.0e-16, WL=6.0e-18, VDD=6.0e-18)
    assert wiring.keys() == expected.keys()
    for net, value in expected.items():
        assert wiring[net] == pytest.approx(value, rel=1e-12, abs=0), net


def test_wiring_with_garbled_capacitor_fails():
    with pytest.raises(FitError, match="cannot read the capacitor line 'Cw3 MLP SL'"):
        store.cell_wiring(CASES / "wiring_garbled.spice")


def test_wiring_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "tcam_cell.spice"
    path.write_text((CASES / "wiring_cell.spice").read_text().replace("Cw4 SL SLB 4.0e-17", "Cw4 SL SLB 4.0e-1x"))

    with pytest.raises(FitError, match="cannot read the value of 'Cw4 SL SLB 4.0e-1x'"):
        store.cell_wiring(path)


def test_wiring_file_missing_fails(tmp_path):
    with pytest.raises(FitError, match="is missing"):
        store.cell_wiring(tmp_path / "tcam_cell.spice")


def test_wiring_without_capacitors_fails(tmp_path):
    path = tmp_path / "tcam_cell.spice"
    path.write_text("".join(line for line in (CASES / "wiring_cell.spice").read_text().splitlines(keepends=True)
                            if not line.startswith("Cw")))

    with pytest.raises(FitError, match="holds no wiring capacitance"):
        store.cell_wiring(path)


def test_wiring_value_of_nan_fails(tmp_path):
    path = tmp_path / "tcam_cell.spice"
    path.write_text((CASES / "wiring_cell.spice").read_text().replace("Cw1 ML VSS 3.0e-16", "Cw1 ML VSS nan"))

    with pytest.raises(FitError):
        store.cell_wiring(path)


# ----------------------------------------------------------------------
# Committed fit
# ----------------------------------------------------------------------

def test_fit_holds_every_table_corner(committed, table):
    assert committed.corners() == sorted(CORNERS)
    for name in CORNERS:
        corner = corners.corner(table, name)
        for device in DEVICES:
            fitted = committed.device(name, device)
            assert (fitted.vdd, fitted.temp) == (corner.vdd, corner.temp)


FIT_CASES = [(corner, device) for corner in CORNERS for device in DEVICES]


@pytest.mark.parametrize("corner, device", FIT_CASES)
def test_current_grows_with_gate_voltage(committed, corner, device):
    fitted = committed.device(corner, device)
    vgs = np.linspace(0.0, fitted.vdd, 34)
    for w, l in characterise.GEOMETRIES:
        for vds in (0.1, fitted.vdd):
            for vsb in (0.0, 0.3):
                assert np.all(np.diff(fitted.id(vgs, vds, vsb, w, l)) > 0), (w, l, vds, vsb)


# Near threshold the kit's own devices break the width and length trends (at
# ff_cold and L = 0.13 um an nmos of W = 0.15 um carries more than one of
# 0.30 um at Vgs = 0.6 V), so those trends are held at full gate drive.
def full_drive(fitted, w, l):
    return fitted.id(fitted.vdd, fitted.vdd, 0.0, w, l)


@pytest.mark.parametrize("corner, device", FIT_CASES)
def test_current_grows_with_width(committed, corner, device):
    fitted = committed.device(corner, device)
    widths = np.geomspace(FIT_WIDTHS[0], FIT_WIDTHS[-1], 30)
    for l in FIT_LENGTHS + [0.15, 0.30]:
        current = [full_drive(fitted, w, l) for w in widths]
        assert np.all(np.diff(current) > 0), l


LENGTH_MISSES = {
    ("ff_cold", "nmos"): "the ff_cold nmos fit at W = 0.3 um rises from 194.9 uA at L = 0.13 um to 196.3 uA at "
                         "0.15 um before it falls to 194.6 uA at 0.18 um, where ngspice falls from 198 to 186 uA",
    ("tt", "nmos"):      "the tt nmos fit at W = 0.3 um rises from 115.6 to 115.8 uA between L = 0.13 and 0.135 um "
                         "where ngspice falls by 5 % from 0.13 to 0.18 um",
    ("ss_cold", "nmos"): "at ss_cold the kit's own nmos carries more current at L = 0.18 than at 0.13 um "
                         "for W >= 0.3 um (65.3 against 65.2 uA at W = 0.3 um) and the fit follows it, "
                         "so the requirement does not hold for this device",
}


def with_misses(cases, misses):
    marked = []
    for case in cases:
        if case in misses:
            mark = pytest.mark.xfail(strict=True, raises=AssertionError, reason=misses[case])
            case = pytest.param(*case, marks=mark)
        marked.append(case)
    return marked


@pytest.mark.parametrize("corner, device", with_misses(FIT_CASES, LENGTH_MISSES))
def test_current_falls_with_length(committed, corner, device):
    fitted = committed.device(corner, device)
    lengths = np.geomspace(FIT_LENGTHS[0], FIT_LENGTHS[-1], 30)
    for w in FIT_WIDTHS + [0.22, 0.45, 0.90]:
        current = [full_drive(fitted, w, l) for l in lengths]
        assert np.all(np.diff(current) < 0), w


@pytest.mark.parametrize("corner, device", FIT_CASES)
def test_current_falls_with_source_bias(committed, corner, device):
    fitted = committed.device(corner, device)
    vsb = np.linspace(0.0, 0.6, 13)
    for w, l in characterise.GEOMETRIES:
        for vgs in (0.6, fitted.vdd):
            assert np.all(np.diff(fitted.id(vgs, fitted.vdd, vsb, w, l)) < 0), (w, l, vgs)


@pytest.fixture(scope="module")
def reference():
    return tomllib.loads((CASES / "full_drive.toml").read_text())


TREND_MISSES = {("ff_cold", "nmos"): LENGTH_MISSES[("ff_cold", "nmos")]}


@pytest.mark.parametrize("corner, device", with_misses(FIT_CASES, TREND_MISSES))
def test_trends_follow_ngspice(committed, reference, corner, device):
    fitted = committed.device(corner, device)
    entry = reference[corner][device]
    measured = np.array(entry["current"])
    model = np.array([[fitted.id(entry["vgs"], entry["vds"], 0.0, w, l) for l in reference["lengths"]]
                      for w in reference["widths"]])

    assert measured.shape == (len(FIT_WIDTHS), len(FIT_LENGTHS))
    assert np.array_equal(np.sign(np.diff(model, axis=0)), np.sign(np.diff(measured, axis=0)))
    assert np.array_equal(np.sign(np.diff(model, axis=1)), np.sign(np.diff(measured, axis=1)))


# ----------------------------------------------------------------------
# Composite quantities
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("widths", [None, (0.3, 1.2), (1.2, 0.3)], ids=["sizes", "narrow data", "narrow search"])
def test_stack_carries_less_than_either_device(committed, search, corner, widths):
    if widths is not None:
        search = dataclasses.replace(search, data_w=widths[0], search_w=widths[1])
    quantities = composite.Corner(committed, corner)
    vdd = quantities.vdd

    stack = quantities.stack_current(search, vdd, 0.0)
    data = full_drive(quantities.nmos, search.data_w, search.data_l)
    searched = full_drive(quantities.nmos, search.search_w, search.search_l)

    assert 0 < stack < min(data, searched)
    assert quantities.stack_current(search, 0.4, 0.4) == 0.0
    assert quantities.stack_current(search, 0.3, 0.4) == 0.0


@pytest.fixture(scope="module")
def ceilings(committed, search):
    return {corner: composite.Corner(committed, corner).mlp_ceiling(search) for corner in CORNERS}


def test_mlp_ceiling_lies_within_the_supply(committed, ceilings):
    for corner, level in ceilings.items():
        assert 0 < level < committed.device(corner, "nmos").vdd, corner


def test_mlp_ceiling_is_least_at_ss_cold(ceilings):
    assert ceilings["ss_cold"] < ceilings["tt"]
    assert composite.worst(ceilings, larger_is_worse=False)[0] == "ss_cold"


# ----------------------------------------------------------------------
# Sizes record and series precharge
# ----------------------------------------------------------------------

def record_with(changes):
    record = tomllib.loads(SIZES.read_text())
    for (group, name), value in changes.items():
        if value is None:
            del record[group][name]
        else:
            record[group][name] = value
    return record


def test_search_takes_the_precharge_and_the_bits_from_the_record():
    record = record_with({("word", "precharge"): {"w": 0.8, "l": 0.18}, ("array", "bits"): 12})
    search = composite.Search.from_sizes(record)

    assert (search.precharge_w, search.precharge_l) == (0.8, 0.18)
    assert search.bits == 12
    assert record["array"]["words"] == 16


@pytest.mark.parametrize("group, name", [("word", "precharge"), ("array", "bits")])
def test_search_without_a_size_of_the_record_fails(group, name):
    with pytest.raises(sizes.SizesError, match=re.escape(f"[{group}].{name}")):
        composite.Search.from_sizes(record_with({(group, name): None}))


# Two equal devices in series carry about half of one. Over the corners the kit's own pair of
# 1.0/0.13 um carries 0.45 to 0.51 of one such device, and at tt, ss_hot, ss_cold and fs_hot less
# than one device of twice the length, because the trip device works on a source bias. The bound is
# therefore set against one device, a third either way, which a factor of 2 in the pair leaves.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fraction", [0.0, 0.5], ids=["ML at 0", "ML at VDD/2"])
def test_series_precharge_carries_near_half_of_one_device(committed, search, corner, fraction):
    quantities = composite.Corner(committed, corner)
    vdd = quantities.vdd
    level = fraction * vdd

    series = quantities.precharge_current(search, level)
    one = quantities.pmos.id(vdd, vdd - level, 0.0, search.precharge_w, search.precharge_l)

    assert one / 3 < series < 2 * one / 3
    assert quantities.precharge_current(search, vdd) == 0.0


# ----------------------------------------------------------------------
# Writing and reading the fit
# ----------------------------------------------------------------------

def fit_values(model):
    values = {("wiring", net): value for net, value in model.wiring.items()}
    for key, fitted in model.devices.items():
        table = fitted.as_table()
        for name in ("temp", "vdd"):
            values[(*key, name)] = table[name]
        for group in ("current", "gate", "drain_off", "drain_on"):
            for name, value in table[group].items():
                values[(*key, group, name)] = value
        for name, value in table["geometry"].items():
            for position, number in enumerate(np.ravel(value)):
                values[(*key, "geometry", name, position)] = float(number)
    return values


def test_write_read_round_trip(committed, tmp_path):
    store.write(committed, tmp_path / "first.toml")
    first = store.read(tmp_path / "first.toml")
    store.write(first, tmp_path / "second.toml")
    second = store.read(tmp_path / "second.toml")

    assert first.source == committed.source
    assert sorted(first.devices) == sorted(committed.devices)
    original, written = fit_values(committed), fit_values(first)
    assert written.keys() == original.keys()
    for key, value in original.items():
        assert written[key] == pytest.approx(value, rel=1e-8, abs=0), key
    assert fit_values(second) == written
    assert (tmp_path / "second.toml").read_text() == (tmp_path / "first.toml").read_text()


# ----------------------------------------------------------------------
# Spot check with ngspice
# ----------------------------------------------------------------------

def run_check(fit_file, runs):
    return subprocess.run(
        [str(PYTHON), "-m", "abbmatch", "model", "check", "--corners", "tt",
         "--fit", str(fit_file), "--runs", str(runs), "--jobs", "2"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=180,
    )


def test_check_fails_on_a_raised_threshold(tmp_path):
    text = with_value(FIT.read_text(), "tt.nmos.current", "vt0", lambda value: repr(float(value) + 0.2))
    path = written_fit(tmp_path, text)
    raised = store.read(path).device("tt", "nmos").current["vt0"]
    assert raised == pytest.approx(store.read(FIT).device("tt", "nmos").current["vt0"] + 0.2, abs=1e-12)

    result = run_check(path, tmp_path / "runs")

    assert result.returncode != 0
    assert "FAIL" in result.stdout
    assert "misses a held-out bound" in result.stderr


def test_check_passes_on_the_committed_fit(tmp_path):
    result = run_check(FIT, tmp_path / "runs")

    assert result.returncode == 0, result.stdout + result.stderr
    verdicts = {tuple(line.split()[:2]): line.split()[-1] for line in result.stdout.splitlines()[1:]}
    assert verdicts == {("tt", "nmos"): "pass", ("tt", "pmos"): "pass"}


def test_every_listed_model_miss_stands_in_the_pending_list():
    from abbmatch import pending

    rows = pending.read()
    for corner, device in LENGTH_MISSES:
        assert f"unmet:model:length_trend:{corner}_{device}" in rows
    for corner, device in TREND_MISSES:
        assert f"unmet:model:trend:{corner}_{device}" in rows
