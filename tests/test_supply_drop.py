# ----------------------------------------------------------------------
# test_supply_drop.py  Supply drop at the drivers and peripheries
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from abbmatch import sizes
from abbmatch.measure import supply_drop
from abbmatch.measure.supply_drop import DropError, Grid, Peaks
from abbmatch.model import corners, store
from abbmatch.model.spice import Run, run_all
from abbmatch.sizer import bench

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "supply_drop"
COMB    = CASES / "comb.spice"
LADDER  = CASES / "ladder.spice"
COLUMNS = 16
WORDS   = 4
VDD     = 1.2
LIMIT   = supply_drop.LIMIT_SHARE * VDD
# comb currents under which its worst drop is 15.55 mV on VDD (w3) and half that on VSS
QUIET   = Peaks({"VDD": 0.2e-3, "VSS": 0.2e-3}, {"VDD": 0.05e-3, "VSS": 0.05e-3})
EXCEEDS = "a word's VSS differs from the bias block's by more than 10 mV"


def comb(tmp_path, *replacements):
    """The comb netlist with each (old line, new line) replaced, written to tmp_path."""
    text = COMB.read_text()
    for old, new in replacements:
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n" if new else "")
    path = tmp_path / "tcam_slice4.spice"
    path.write_text(text)
    return path


def rehung(tmp_path, *added, **trunks):
    """The comb with each named VSS branch hung from another trunk node, and the lines added at its end."""
    lines = {line.split()[0]: line for line in COMB.read_text().splitlines() if line.startswith(("R", "X"))}
    replaced = [(lines[name], " ".join([name, f"VSS__label377{trunk}", *lines[name].split()[2:]]))
                for name, trunk in trunks.items()]
    if added:
        replaced.append((lines["X206"], "\n".join([lines["X206"], *added])))
    return comb(tmp_path, *replaced)


def rows_of(path, peaks=QUIET):
    grid = Grid.read(path, COLUMNS, WORDS)
    return grid.rows(grid.solve(peaks))


def grounds_of(path, peaks=QUIET):
    grid = Grid.read(path, COLUMNS, WORDS)
    return grid.grounds(grid.solve(peaks))


def row(rows, load, net):
    return next(entry for entry in rows if entry.load == load and entry.net == net)


def scaled(peaks, factor, net):
    """Peaks with the currents of one net multiplied by factor."""
    return Peaks({**peaks.column, net: peaks.column[net] * factor}, {**peaks.word, net: peaks.word[net] * factor})


# ----------------------------------------------------------------------
# Solver against hand figures
# ----------------------------------------------------------------------

def test_ladder_drops_match_the_hand_calculation():
    # 1 mA at n1 splits into 0.7 mA through 10 + 20 ohm and 0.3 mA through 40 + 30 ohm. Of 2 mA at n0,
    # 0.2 mA takes the 90 ohm path beside the 10 ohm one. The drops of the two currents add.
    extraction = supply_drop.read_extraction(LADDER)
    network = supply_drop.Network("VDD", supply_drop.supply_mesh(extraction, "VDD"), extraction.resistors)

    drops = network.voltages({"VDD__label378xn1": 1e-3, "VDD__label378xn0": 2e-3})

    assert drops["VDD__label378xn0"] == pytest.approx(25e-3, rel=0.01)
    assert drops["VDD__label378xn1"] == pytest.approx(35e-3, rel=0.01)
    assert drops["VDD__label378xn2"] == pytest.approx(20e-3, rel=0.01)
    assert drops["VDD"] == 0.0


def test_comb_drops_and_shared_resistance_match_the_hand_figures():
    grid = Grid.read(COMB, COLUMNS, WORDS)
    rows = grid.rows(grid.solve(QUIET))

    # 0.5 ohm straps carry 30.9 mA in sum to the last trunk node, and 2 ohm carries w3's 0.05 mA
    assert row(rows, "w3", "VDD").drop == pytest.approx(15.55e-3, rel=0.01)
    assert row(rows, "c00", "VDD").resistance == pytest.approx(1.5, rel=0.01)
    assert grid.shared("VDD") == pytest.approx(0.5, rel=0.01)
    assert grid.shared("VSS") == pytest.approx(0.25, rel=0.01)


def test_drivers_and_periphery_are_found_and_other_devices_left_out():
    grid = Grid.read(COMB, COLUMNS, WORDS)

    for net in supply_drop.NETS:
        loads = {load.name: load for load in grid.loads[net]}
        assert list(loads) == [f"c{c:02d}" for c in range(COLUMNS)] + [f"w{w}" for w in range(WORDS)]
        assert all(len(loads[f"c{c:02d}"].terminals) == 4 for c in range(COLUMNS))
        assert all(len(loads[f"w{w}"].terminals) == {"VDD": 2, "VSS": 4}[net] for w in range(WORDS))
    assert sorted(loads["c03"].weights().values()) == pytest.approx([0.5, 0.5])


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def test_narrowed_strap_fails_where_the_comb_passes(tmp_path):
    narrowed = comb(tmp_path, ("Rw4 VDD__label378xn3 VDD__label378xn4 0.5", "Rw4 VDD__label378xn3 VDD__label378xn4 10"))

    assert supply_drop.passed(rows_of(COMB), VDD)
    assert not supply_drop.passed(rows_of(narrowed), VDD)
    assert supply_drop.worst(rows_of(narrowed), "VDD").drop > LIMIT


@pytest.mark.parametrize("net", supply_drop.NETS)
@pytest.mark.parametrize("share, held", [(0.999, True), (1.001, False)], ids=["just_under", "just_past"])
def test_drop_at_the_limit(net, share, held):
    worst = supply_drop.worst(rows_of(COMB), net).drop
    rows = rows_of(COMB, scaled(QUIET, share * LIMIT / worst, net))

    assert supply_drop.worst(rows, net).drop == pytest.approx(share * LIMIT, rel=1e-9)
    assert supply_drop.passed(rows, VDD) is held


@pytest.mark.parametrize("raised, other", [("xt10", "xt11"), ("xt11", "xt10")])
def test_worst_node_of_a_column_in_both_orders(tmp_path, raised, other):
    branches = {"xt10": "Rw30", "xt11": "Rw31"}
    path = comb(tmp_path, *[(f"{branches[tap]} VDD__label378xn5 VDD__label378{tap} 2.0",
                             f"{branches[tap]} VDD__label378xn5 VDD__label378{tap} {ohms}")
                            for tap, ohms in ((raised, 100), (other, 80))])
    rows = rows_of(path)

    assert row(rows, "c05", "VDD").node == f"VDD__label378{raised}"
    assert supply_drop.worst(rows, "VDD").load == "c05"


@pytest.mark.parametrize("first, second, expected", [(300, 200, "c02"), (200, 300, "c09")])
def test_worst_load_in_both_orders(tmp_path, first, second, expected):
    path = comb(tmp_path, ("Rw24 VDD__label378xn2 VDD__label378xt4 2.0", f"Rw24 VDD__label378xn2 VDD__label378xt4 {first}"),
                ("Rw38 VDD__label378xn9 VDD__label378xt18 2.0", f"Rw38 VDD__label378xn9 VDD__label378xt18 {second}"))

    assert supply_drop.worst(rows_of(path), "VDD").load == expected


def test_judge_prints_every_load_and_fails_past_the_limit():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    chosen = corners.corners(table)
    grid = Grid.read(COMB, COLUMNS, WORDS)
    peaks = {corner.name: QUIET for corner in chosen}

    failures, lines = supply_drop.judge(grid, chosen, peaks)
    assert failures == []
    assert lines[0] == "shared resistance between c00 and c15: VDD 0.50 ohm, VSS 0.25 ohm"
    assert lines[1] == ("bias VSS is the mean of the VSS terminals of Xb's 5 sg13_lv_nmos devices "
                        "(X179, X182, X184, X186, X189)")
    assert sum(line.startswith("  c07 ") for line in lines) == len(chosen)
    assert lines.count("  word 1: sink VSS 7.7 mV, mirror VSS 7.7 mV, bias VSS 1.2 mV, difference 6.6 mV "
                       "against 10 mV: held") == len(chosen)

    peaks["ss_cold"] = scaled(QUIET, 5.0, "VSS")
    failures, lines = supply_drop.judge(grid, chosen, peaks)
    assert failures == ["a drop exceeds 3 % of VDD", EXCEEDS]
    assert sum(line.startswith("  worst ") and line.endswith("EXCEEDED") for line in lines) == 1
    assert sum(line.startswith("  word ") and line.endswith("EXCEEDED") for line in lines) == WORDS


def test_a_corner_without_peaks_fails():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    chosen = corners.corners(table)
    peaks = {corner.name: QUIET for corner in chosen[:-1]}

    with pytest.raises(DropError, match=f"corner {chosen[-1].name} has no simulated peak currents"):
        supply_drop.judge(Grid.read(COMB, COLUMNS, WORDS), chosen, peaks)


# ----------------------------------------------------------------------
# Word and bias grounds
# ----------------------------------------------------------------------

def test_bias_block_sinks_and_mirrors_are_found(design):
    grid = Grid.read(COMB, COLUMNS, WORDS)

    assert len(grid.bias.devices) == 16
    assert [name for _, name in grid.bias.terminals] == ["X179", "X182", "X184", "X186", "X189"]
    assert [[name for _, name in entry.sinks] for entry in grid.word_grounds] == [[f"X{n}"] for n in range(195, 199)]
    assert sorted(name for _, name in grid.word_grounds[0].mirrors) == ["X162", "X199", "X200"]
    supply_drop.check_bias(grid, design[1])


def test_comb_grounds_match_the_hand_figures():
    # Nothing is drawn at the bias block or the sinks, so each terminal sits at the drop of its trunk node.
    # The bias block has three terminals at xn0 (0.85 mV) and two at xn1 (1.65 mV), and word 0 its sink at
    # xn16 (7.65 mV) and its mirror 1 ohm further on with 0.05 mA.
    grounds = grounds_of(COMB)

    assert grounds[0].bias == pytest.approx(1.17e-3, rel=1e-6)
    assert grounds[0].sink == pytest.approx(7.65e-3, rel=1e-6)
    assert grounds[0].mirror == pytest.approx(7.70e-3, rel=1e-6)
    assert grounds[0].difference == pytest.approx(6.53e-3, rel=1e-6)
    assert grounds[3].difference == pytest.approx(6.605e-3, rel=1e-6)


@pytest.mark.parametrize("share, held", [(0.999, True), (1.001, False)], ids=["just_under", "just_past"])
def test_ground_difference_at_the_limit(share, held):
    widest = max(ground.difference for ground in grounds_of(COMB))
    grounds = grounds_of(COMB, scaled(QUIET, share * supply_drop.GROUND_GAP / widest, "VSS"))

    assert max(ground.difference for ground in grounds) == pytest.approx(share * supply_drop.GROUND_GAP, rel=1e-9)
    assert supply_drop.grounded(grounds) is held


def test_judge_fails_on_the_ground_alone():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    chosen = corners.corners(table)
    widest = max(ground.difference for ground in grounds_of(COMB))
    peaks = {corner.name: QUIET for corner in chosen}
    peaks["tt"] = scaled(QUIET, 1.001 * supply_drop.GROUND_GAP / widest, "VSS")

    failures, lines = supply_drop.judge(Grid.read(COMB, COLUMNS, WORDS), chosen, peaks)

    assert failures == [EXCEEDS]
    assert [line[:9] for line in lines if line.endswith("EXCEEDED")] == ["  word 3:"]


@pytest.mark.parametrize("trunk, node, difference", [
    ("xn16", "VSS__label377xt32", 6.53e-3), ("xn19", "VSS__label377xt38", 6.555e-3),
], ids=["mirror_farther", "sink_farther"])
def test_farther_of_sink_and_mirror_in_both_orders(tmp_path, trunk, node, difference):
    ground = grounds_of(rehung(tmp_path, Rw146=trunk))[0]

    assert ground.node == node
    assert ground.difference == pytest.approx(difference, rel=1e-6)


def test_word_below_the_bias_block_counts_by_size(tmp_path):
    # with the bias block at xn19 (7.725 mV), word 0's sink lies 0.075 mV and its mirror 0.025 mV below it
    ground = grounds_of(rehung(tmp_path, Rw144="xn19", Rw145="xn19"))[0]

    assert ground.node == "VSS__label377xt38"
    assert ground.difference == pytest.approx(0.075e-3, rel=1e-6)


@pytest.mark.parametrize("first, second, node", [
    ("xn19", "xn16", "VSS__label377xt38"), ("xn16", "xn19", "VSS__label377xt42"),
], ids=["first_farther", "second_farther"])
def test_farthest_of_two_sinks_in_both_orders(tmp_path, first, second, node):
    path = rehung(tmp_path, f"Rw151 VSS__label377{second} VSS__label377xt42 1.0",
                  "X207 MLP0 VBN VSS__label377xt42 VSS__label377xt42 sg13_lv_nmos w=0.4u l=2u", Rw146=first)
    ground = grounds_of(path)[0]

    assert ground.node == node
    assert ground.sink == pytest.approx(7.725e-3, rel=1e-6)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_extraction_fails(tmp_path):
    with pytest.raises(DropError, match="is missing; run `signoff run signoff/tcam.toml`"):
        Grid.read(tmp_path / "tcam_slice4.spice", COLUMNS, WORDS)


@pytest.mark.parametrize("line", ["Rw7 VDD__label378xn6 VDD__label378xn7", "Rw7 VDD__label378xn6 VDD__label378xn7 0.5x",
                                  "Rw7 VDD__label378xn6 VDD__label378xn7 -0.5", "Rw7 VDD__label378xn6 VDD__label378xn7 0.5 0.5"])
def test_garbled_resistor_line_fails(tmp_path, line):
    path = comb(tmp_path, ("Rw7 VDD__label378xn6 VDD__label378xn7 0.5", line))

    with pytest.raises(DropError, match=r"tcam_slice4.spice:\d+: "):
        Grid.read(path, COLUMNS, WORDS)


@pytest.mark.parametrize("port", supply_drop.NETS)
def test_missing_port_fails(tmp_path, port):
    header = COMB.read_text().splitlines()[1]
    path = comb(tmp_path, (header, header.replace(f" {port} ", " ")))

    with pytest.raises(DropError, match=f"tcam_slice4 has no port {port}"):
        Grid.read(path, COLUMNS, WORDS)


def test_unconnected_driver_terminal_fails(tmp_path):
    old = ("X31 VDD__label378xt6 xc3_sb SL3 VDD__label378xt6 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=4.82u "
           "l=0.13u pre_layout=0")
    path = comb(tmp_path, (old, old.replace("X31 VDD__label378xt6", "X31 VDD__label378xt99")))

    with pytest.raises(DropError, match="terminal VDD__label378xt99 of X31 is not joined to port VDD"):
        Grid.read(path, COLUMNS, WORDS)


def test_empty_mesh_fails(tmp_path):
    path = comb(tmp_path, ("Rw0 VDD VDD__label378xn0 0.5", None))

    with pytest.raises(DropError, match="no resistor touches port VDD, so its mesh is empty"):
        Grid.read(path, COLUMNS, WORDS)


def test_resistor_into_another_net_fails(tmp_path):
    path = comb(tmp_path, ("Rfloat0 net_0_cell 0 1e15", "Rfloat0 net_0_cell VSS__label377xn4 1e15"))

    with pytest.raises(DropError, match="Rfloat0 joins the VSS mesh to node net_0_cell"):
        Grid.read(path, COLUMNS, WORDS)


def test_column_without_a_line_driver_fails(tmp_path):
    removed = [line for line in COMB.read_text().splitlines() if line.startswith("X") and "xc7_tb" in line
               and "sg13_lv_nmos" in line]
    path = comb(tmp_path, *[(line, None) for line in removed])

    with pytest.raises(DropError, match="column 7 has no final sg13_lv_nmos from VSS on both SL and SLB"):
        Grid.read(path, COLUMNS, WORDS)


def test_missing_word_fails(tmp_path):
    removed = [line for line in COMB.read_text().splitlines() if line.startswith("X") and " xp2_" in line]
    path = comb(tmp_path, *[(line, None) for line in removed])

    with pytest.raises(DropError, match="word 2 has no periphery device on VDD"):
        Grid.read(path, COLUMNS, WORDS)


@pytest.mark.parametrize("old, new, message", [
    (".ends tcam_slice4", None, "has no .ends, so the file was cut"),
    ("Cw0 SL0__label0xt0 SLB0__label1xt0 3.63e-18", "+ SLB0__label1xt0 3.63e-18", "cannot read the line"),
    ("X164 xp1_pch RST VDD__label378xt33 VDD__label378xt33 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u "
     "pre_layout=0", "X164 xp1_pch RST VDD__label378xt33 VDD__label378xt33 sg13_lv_pmos ad=0.1p l=0.13u",
     "needs four terminals and a width"),
    ("X164 xp1_pch RST VDD__label378xt33 VDD__label378xt33 sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u "
     "pre_layout=0", "X164 xp1_pch RST VDD__label378xt33 VDD__label378xt33 sg13_lv_pmos w=0.5q l=0.13u",
     "cannot read the length"),
], ids=["cut", "continuation", "no_width", "bad_width"])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(DropError, match=message):
        Grid.read(comb(tmp_path, (old, new)), COLUMNS, WORDS)


def device_lines(*names):
    lines = {line.split()[0]: line for line in COMB.read_text().splitlines() if line.startswith("X")}
    return [lines[name] for name in names]


@pytest.mark.parametrize("removed, message", [
    ([f"X{number}" for number in range(177, 195)], "no device of the bias block Xb is found"),
    (["X179", "X182", "X184", "X186", "X189"], "the bias block Xb has no sg13_lv_nmos with a terminal on VSS"),
    (["X197"], "word 2 has no MLp sink"),
    (["X166", "X201", "X202"], "word 1 has no comparator mirror"),
], ids=["no_bias_block", "no_bias_terminal", "no_sink", "no_mirror"])
def test_missing_bias_block_sink_or_mirror_fails(tmp_path, removed, message):
    path = comb(tmp_path, *[(line, None) for line in device_lines(*removed)])

    with pytest.raises(DropError, match=message):
        Grid.read(path, COLUMNS, WORDS)


@pytest.mark.parametrize("old, new, message", [
    ("MLP2 VBN", "MLP2 MRST", "word 2 has no MLp sink"),
    ("MLP3 VBN", "MLP4 VBN", "X198 belongs to word 4, but the slice has 4 words"),
], ids=["sink_off_vbn", "sink_past_the_slice"])
def test_misplaced_sink_fails(tmp_path, old, new, message):
    line, = [line for line in device_lines("X195", "X196", "X197", "X198") if old in line]
    path = comb(tmp_path, (line, line.replace(old, new)))

    with pytest.raises(DropError, match=message):
        Grid.read(path, COLUMNS, WORDS)


@pytest.mark.parametrize("removed, added, message", [
    (["X190"], None, "has 7 sg13_lv_nmos and 8 sg13_lv_pmos, but the schematic of search_bias has 7 sg13_lv_nmos "
                     "and 9 sg13_lv_pmos"),
    ([], "X207 VSS__label377xt36 VBN VBT VSS__label377xt36 sg13_lv_nmos w=0.6u l=2u",
     "has 8 sg13_lv_nmos and 9 sg13_lv_pmos, but the schematic"),
], ids=["short", "extra"])
def test_bias_block_unlike_its_schematic_fails(tmp_path, design, removed, added, message):
    if removed:
        path = comb(tmp_path, *[(line, None) for line in device_lines(*removed)])
    else:
        path = rehung(tmp_path, added)
    grid = Grid.read(path, COLUMNS, WORDS)

    with pytest.raises(DropError, match=message):
        supply_drop.check_bias(grid, design[1])


def test_sizes_record_without_the_bias_fails(design):
    record = {key: value for key, value in design[1].items() if key != "bias"}

    with pytest.raises(DropError, match="the sizes record cannot render search_bias"):
        supply_drop.check_bias(Grid.read(COMB, COLUMNS, WORDS), record)


def test_check_without_extraction_fails_before_any_run(tmp_path, capsys):
    status = supply_drop.main(["--extracted", str(tmp_path / "tcam_slice4.spice"), "--folder", str(tmp_path / "runs")])

    assert status == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_check_with_a_bias_block_unlike_its_schematic_fails_before_any_run(tmp_path, capsys):
    path = comb(tmp_path, *[(line, None) for line in device_lines("X190")])

    status = supply_drop.main(["--extracted", str(path), "--folder", str(tmp_path / "runs")])

    assert status == 1
    assert "but the schematic of search_bias has" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_check_without_extracted_column_fails_before_any_run(tmp_path, capsys):
    status = supply_drop.main(["--extracted", str(COMB), "--column", str(tmp_path / "tcam_column.spice"),
                               "--folder", str(tmp_path / "runs")])

    assert status == 1
    assert "tcam_column.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_wrong_kit_fails_before_any_run(tmp_path, capsys):
    limits = tmp_path / "tcam.limits.toml"
    limits.write_text((ROOT / "signoff" / "tcam.limits.toml").read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))

    status = supply_drop.main(["--extracted", str(COMB), "--limits", str(limits), "--folder", str(tmp_path / "runs")])

    assert status == 1
    assert "kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


# ----------------------------------------------------------------------
# Decks and run figures
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def design():
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    wiring = store.read(ROOT / "design" / "model.toml").wiring
    return corners.corner(table, "tt"), record, timeline, wiring


def test_column_deck_has_its_own_supplies_and_one_thread(design):
    corner, record, _, wiring = design
    lines = supply_drop.column_deck(corner, record, wiring, supply=736.0).splitlines()

    assert "set num_threads=1" in lines
    assert "Xc VDDC VSSC SRCH KEY 0 0 0 SL SLB bl1 bl1b bl0 bl0b tcam_column" in lines
    assert "Rsupply VDDS VDDC 736" in lines and "Rground VSSS VSSC 1e-6" in lines
    assert sum(line.startswith("XgSL") and not line.startswith("XgSLB") for line in lines) == record["array"]["words"]


def test_word_deck_puts_the_word_on_its_own_ground(design, tmp_path):
    corner, record, timeline, wiring = design
    case, run = supply_drop.word_run(tmp_path / "word", corner, record, timeline, wiring)
    lines = run.deck.splitlines()

    assert case.name == "miss_c00"
    assert "Vssw VSSW 0 0" in lines and "Vss VSS 0 0" in lines
    assert [line.split()[:3] for line in lines if line.startswith("Xw ")] == [["Xw", "VDD", "VSSW"]]
    measured = lines.index(next(line for line in lines if line.startswith("meas tran word_vdd_peak_a")))
    assert lines.index("run") < measured < lines.index(next(line for line in lines if line.startswith("dc vforce")))


def test_word_deck_without_its_anchor_fails():
    with pytest.raises(DropError, match="'Vss VSS 0 0' 0 times"):
        supply_drop.word_deck("Vdd VDD 0 1.2\nXw VDD VSS WL tcam_word\n.control\nrun\n.endc\n", (0.0, 1e-9))


def column_log(folder, **changes):
    figures = {"vdd_peak_a": 1.0e-3, "vss_peak_a": 1.1e-3, "vdd_drop_v": 1e-9, "vss_drop_v": 1e-9, "sl_end_v": 1.2,
               "slb_end_v": 1e-6, "sl_back_v": 1e-6, "slb_back_v": 1.2, **changes}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()
                                                if value is not None) + "MODEL RUN FINISHED\n")
    return folder


def test_column_figures_of_a_clean_run(tmp_path):
    found = supply_drop.column_figures(column_log(tmp_path), VDD)

    assert found["vss_peak_a"] == pytest.approx(1.1e-3)


@pytest.mark.parametrize("name, level, switched", [
    ("sl_end_v", supply_drop.SWITCHED * (1 + 1e-4), True), ("sl_end_v", supply_drop.SWITCHED * (1 - 1e-4), False),
    ("slb_end_v", (1 - supply_drop.SWITCHED) * (1 - 1e-4), True), ("slb_end_v", (1 - supply_drop.SWITCHED) * (1 + 1e-4), False),
], ids=["sl_just_above", "sl_just_below", "slb_just_below", "slb_just_above"])
def test_line_levels_at_the_end_of_the_column_run(tmp_path, name, level, switched):
    folder = column_log(tmp_path, **{name: level * VDD})

    if switched:
        assert supply_drop.column_figures(folder, VDD)[name] == pytest.approx(level * VDD)
    else:
        with pytest.raises(DropError, match="did not both switch"):
            supply_drop.column_figures(folder, VDD)


@pytest.mark.parametrize("name, level, switched", [
    ("slb_back_v", supply_drop.SWITCHED * (1 + 1e-4), True), ("slb_back_v", supply_drop.SWITCHED * (1 - 1e-4), False),
    ("sl_back_v", (1 - supply_drop.SWITCHED) * (1 - 1e-4), True), ("sl_back_v", (1 - supply_drop.SWITCHED) * (1 + 1e-4), False),
], ids=["slb_just_above", "slb_just_below", "sl_just_below", "sl_just_above"])
def test_line_levels_after_the_key_falls(tmp_path, name, level, switched):
    folder = column_log(tmp_path, **{name: level * VDD})

    if switched:
        assert supply_drop.column_figures(folder, VDD)[name] == pytest.approx(level * VDD)
    else:
        with pytest.raises(DropError, match="did not both switch back"):
            supply_drop.column_figures(folder, VDD)


def test_column_deck_runs_the_key_both_ways(design):
    corner, record, _, wiring = design
    lines = supply_drop.column_deck(corner, record, wiring).splitlines()

    assert any(line.startswith("Vkey KEY 0 PWL(") and line.rstrip(")").endswith(" 0") and "4.05n" in line for line in lines)
    assert sum(line.startswith("meas tran") and "_back_v" in line for line in lines) == 2


@pytest.mark.parametrize("changes, message", [
    ({"sl_end_v": 0.5}, "did not both switch"),
    ({"slb_end_v": 0.2}, "did not both switch"),
    ({"vss_peak_a": None}, "printed no vss_peak_a"),
    ({"vdd_peak_a": -1e-6}, "drew no current"),
], ids=["sl_stuck", "slb_stuck", "no_peak", "negative_peak"])
def test_column_figures_that_leave_the_peaks_undecided_fail(tmp_path, changes, message):
    with pytest.raises((DropError, supply_drop.SpiceError), match=message):
        supply_drop.column_figures(column_log(tmp_path, **changes), VDD)


# ----------------------------------------------------------------------
# Comparison with a transient of the extracted column
# ----------------------------------------------------------------------

# The 16 columns switch together, so on a shared resistance R each one sees the drop of 16 times its own
# current. One column on 16 R carries exactly that drop by symmetry, and so stands for 16 copies on R.
# Besides the extraction's own shared resistance, the column runs on the resistance that the check
# would put exactly at the limit, where its verdict is decided.

def resisted_run(folder, name, corner, record, wiring, net, ohms):
    supply = {"supply": ohms} if net == "VDD" else {"ground": ohms}
    return Run(f"{corner.name} column on {ohms:.1f} ohm of {net}", folder / f"{name}-{net.lower()}",
               supply_drop.column_deck(corner, record, wiring, **supply))


@pytest.fixture(scope="module")
def compared(design, tmp_path_factory):
    corner, record, _, wiring = design
    extracted = ROOT / supply_drop.EXTRACTED
    column = extracted.with_name("tcam_column.spice")
    for path in (extracted, column):
        assert path.is_file(), f"{path} is missing; run signoff on signoff/tcam.toml before this comparison"
    grid = Grid.read(extracted, record["array"]["bits"], supply_drop.netlist.SLICE_WORDS)
    folder = tmp_path_factory.mktemp("supply_drop_compare")

    def run(runs):
        for entry in runs:
            entry.folder.mkdir(parents=True)
            (entry.folder / "cells.spice").write_text(column.read_text())
        run_all(runs, jobs=1, progress=False)
        return [supply_drop.column_figures(entry.folder, corner.vdd) for entry in runs]

    ideal, = run([Run(f"{corner.name} column", folder / "ideal", supply_drop.column_deck(corner, record, wiring))])
    planned = {}
    for net in supply_drop.NETS:
        peak = ideal[f"{net.lower()}_peak_a"]
        planned[("shared", net)] = grid.columns * grid.shared(net)
        planned[("limit", net)] = supply_drop.LIMIT_SHARE * corner.vdd / peak
    figures = run([resisted_run(folder, case, corner, record, wiring, net, ohms) for (case, net), ohms in planned.items()])
    found = {}
    for ((case, net), ohms), simulated in zip(planned.items(), figures):
        peak = ideal[f"{net.lower()}_peak_a"]
        found[(case, net)] = (ohms, peak, ohms * peak, simulated[f"{net.lower()}_drop_v"])
    return found


@pytest.mark.extraction
@pytest.mark.parametrize("net", supply_drop.NETS)
@pytest.mark.parametrize("case", ["shared", "limit"])
def test_computed_drop_agrees_with_the_column_transient(compared, case, net):
    ohms, peak, computed, simulated = compared[(case, net)]
    print(f"{case} {net}: column peak {1e3 * peak:.3f} mA on {ohms:.1f} ohm (shared {ohms / COLUMNS:.2f} ohm), "
          f"computed {1e3 * computed:.1f} mV, transient {1e3 * simulated:.1f} mV, ratio {computed / simulated:.2f}")

    assert computed == pytest.approx(simulated, rel=0.30)
