# ----------------------------------------------------------------------
# test_antenna.py  Kit antenna deck on drawn and built layouts
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from abbmatch import antenna, sizes
from abbmatch.layout import write

ROOT = Path(__file__).resolve().parents[1]
GATE = "antenna_gate"

# Ant.b_Metal2 is judged on the cumulative Metal1 and Metal2 area of a net
# over the gate area it reaches, so the wire is sized from both.
FAR_ABOVE  = 20.0
JUST_UNDER = 0.9
WIRE_WIDTH = 2000    # nm


@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    written = write(sizes.read(ROOT / "design" / "sizes.toml"), folder)
    return next(path for path in written if path.name == "tcam_cell.gds")


@pytest.fixture(scope="module")
def cell_report(cell_gds, tmp_path_factory):
    return antenna.run(cell_gds, "tcam_cell", runs=tmp_path_factory.mktemp("runs"))


def metal_ratio_limit(report):
    """Ant.b as the deck states it in its own report."""
    found = re.search(r"= ([0-9.]+)\.$", report.rules["Ant.b_Metal2"])
    assert found, report.rules["Ant.b_Metal2"]
    return float(found.group(1))


# ----------------------------------------------------------------------
# Test layout
# ----------------------------------------------------------------------

def gate_with_wire(tech, path, ratio):
    """Minimum NMOS gate tied through Cont and Via1 to a Metal2 wire, no diode."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell(GATE)

    def draw(name, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        cell.shapes(layout.layer(*tech.layer(name))).insert(box)
        return db.Region(box)

    # gate and its poly pad
    width, length = tech.nm("Act.a"), tech.nm("Gat.a")
    activ = draw("Activ.drawing", -400, 0, 400, width)
    poly = draw("GatPoly.drawing", -length // 2, -180, length // 2, 400)
    poly += draw("GatPoly.drawing", -150, 400, 150, 700)

    # contact, Metal1 pad and via
    draw("Cont.drawing", -80, 470, 80, 630)
    metal1 = draw("Metal1.drawing", -200, 350, 200, 750)
    draw("Via1.drawing", -95, 455, 95, 645)

    # Metal2 wire sized to the ratio
    gate_area = (poly & activ).area()
    wire_area = ratio * gate_area - metal1.area()
    assert wire_area > 0
    wire_length = int(wire_area // WIRE_WIDTH) // tech.grid * tech.grid
    metal2 = draw("Metal2.drawing", -200, 350, -200 + wire_length, 350 + WIRE_WIDTH)

    layout.write(str(path))
    return (metal1.area() + metal2.area()) / gate_area


# ----------------------------------------------------------------------
# Runs of the deck
# ----------------------------------------------------------------------

def test_cell_layout_is_clean(cell_report, tech):
    assert cell_report.top_cell == "tcam_cell"
    assert set(antenna.CATEGORIES) <= set(cell_report.rules)
    assert cell_report.violations == {}
    assert metal_ratio_limit(cell_report) == tech.rule("Ant.b")


def test_long_wire_on_a_minimum_gate_fails(cell_report, tech, tmp_path, capsys):
    limit = metal_ratio_limit(cell_report)
    ratio = gate_with_wire(tech, tmp_path / "long.gds", FAR_ABOVE * limit)
    assert ratio > limit

    # breaks Ant.b_Metal2, cumulative Metal1 and Metal2 over gate area without a diode
    status = antenna.main(["--gds", str(tmp_path / "long.gds"), "--cell", GATE, "--runs", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 1
    assert "Ant.b_Metal2" in output.out
    assert "antenna: FAILED" in output.err

    report = antenna.read_report(tmp_path / GATE / f"{GATE}_antenna.lyrdb", GATE, antenna.deck_path())
    assert report.violations["Ant.b_Metal2"] == 1
    assert "Ant.b_Metal1" not in report.violations


def test_short_wire_on_the_same_gate_passes(cell_report, tech, tmp_path):
    limit = metal_ratio_limit(cell_report)
    ratio = gate_with_wire(tech, tmp_path / "short.gds", JUST_UNDER * limit)
    assert JUST_UNDER * limit - 1 < ratio < limit
    assert antenna.run(tmp_path / "short.gds", GATE, runs=tmp_path).violations == {}


def test_nonzero_klayout_exit_fails(cell_gds, tmp_path):
    with pytest.raises(antenna.AntennaError, match="klayout exited with"):
        antenna.run(cell_gds, "nocell", runs=tmp_path)
    assert not (tmp_path / "nocell" / "nocell_antenna.lyrdb").exists()


# ----------------------------------------------------------------------
# Files that are missing
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    status = antenna.main(["--gds", str(tmp_path / "tcam_cell.gds"), "--cell", "tcam_cell", "--runs", str(tmp_path)])
    assert status == 1
    assert "is missing" in capsys.readouterr().out


def test_missing_deck_fails(cell_gds, tmp_path):
    with pytest.raises(antenna.AntennaError, match="antenna deck .* is missing"):
        antenna.run(cell_gds, "tcam_cell", runs=tmp_path, deck=tmp_path / "antenna.drc")


def test_missing_klayout_fails(cell_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="klayout is not on PATH"):
        antenna.run(cell_gds, "tcam_cell", runs=tmp_path)


# ----------------------------------------------------------------------
# Report reader
# ----------------------------------------------------------------------

def test_truncated_report_fails(cell_report, tmp_path):
    text = cell_report.path.read_text()
    bad = tmp_path / "bad.lyrdb"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="cannot be parsed"):
        antenna.read_report(bad, "tcam_cell", antenna.deck_path())


def test_deck_that_writes_no_report_fails(cell_gds, tmp_path):
    deck = tmp_path / "idle.drc"
    deck.write_text("# no rules\n")
    with pytest.raises(antenna.AntennaError, match="report is missing"):
        antenna.run(cell_gds, "tcam_cell", runs=tmp_path, deck=deck)


def test_empty_report_of_a_deck_without_rules_fails(cell_gds, tmp_path):
    deck = tmp_path / "stub.drc"
    deck.write_text("source($input, $topcell)\nreport('stub', $report)\n")
    with pytest.raises(antenna.AntennaError, match="did not run to the end, report lacks Ant.a"):
        antenna.run(cell_gds, "tcam_cell", runs=tmp_path, deck=deck)


def test_report_of_another_cell_fails(cell_report):
    with pytest.raises(antenna.AntennaError, match="covers top cell 'tcam_cell', not nocell"):
        antenna.read_report(cell_report.path, "nocell", antenna.deck_path())


def test_report_of_another_deck_fails(cell_report, tmp_path):
    with pytest.raises(antenna.AntennaError, match="was not written by"):
        antenna.read_report(cell_report.path, "tcam_cell", tmp_path / "antenna.drc")


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def config(tmp_path, text):
    path = tmp_path / "tcam.toml"
    path.write_text(text)
    return path


def test_config_checks_every_listed_cell(cell_gds, tmp_path, capsys):
    path = config(tmp_path, f'kit = "ihp-sg13g2"\n[library]\ncells = ["tcam_cell", "nocell"]\nlayout = "{cell_gds.parent}/{{cell}}.gds"\n')
    status = antenna.main(["--config", str(path), "--runs", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 1
    assert "antenna tcam_cell: pass" in output
    assert re.search(r"antenna nocell: FAIL, layout .*nocell\.gds is missing", output)


def test_committed_config_lists_every_signed_off_cell():
    kit, jobs = antenna.layouts(ROOT / "signoff" / "tcam.toml")
    assert kit == "ihp-sg13g2"
    cells = tomllib.loads((ROOT / "signoff" / "tcam.toml").read_text())["library"]["cells"]
    assert jobs == [(cell, ROOT / "build" / "gds" / f"{cell}.gds") for cell in cells]


def test_config_without_cells_fails(tmp_path):
    path = config(tmp_path, 'kit = "ihp-sg13g2"\n[library]\nlayout = "build/gds/{cell}.gds"\n')
    with pytest.raises(antenna.AntennaError, match=r"\[library\] lists no cells"):
        antenna.layouts(path)


def test_config_of_another_kit_fails(tmp_path, capsys):
    path = config(tmp_path, 'kit = "nokit"\n[library]\ncells = ["tcam_cell"]\nlayout = "build/gds/{cell}.gds"\n')
    assert antenna.main(["--config", str(path), "--runs", str(tmp_path)]) == 1
    assert "kit nokit has no antenna deck" in capsys.readouterr().err
