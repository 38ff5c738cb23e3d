# ----------------------------------------------------------------------
# test_sizes.py  Reader of the sizes record
# ----------------------------------------------------------------------

import json
import re

import pytest

from abbmatch import netlist, sizes
from abbmatch.layout.tcam_cell import PORTS
from abbmatch.layout.tech import technology


def valid():
    record = {"array": {"words": 16, "bits": 16}}
    for table, devices in sizes.DEVICES.items():
        size = {"w": 0.5, "l": 10.0} if table in sizes.RESISTOR_TABLES else {"w": 0.3, "l": 0.13}
        record[table] = {device: dict(size) for device in devices}
    return record


def text(record):
    lines = []
    for name, entries in record.items():
        lines.append(f"[{name}]")
        for key, value in entries.items():
            if isinstance(value, dict):
                value = "{ " + ", ".join(f"{k} = {json.dumps(v)}" for k, v in value.items()) + " }"
            else:
                value = json.dumps(value)
            lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write(tmp_path, content):
    path = tmp_path / "sizes.toml"
    path.write_text(content if isinstance(content, str) else text(content))
    return path


def fails(tmp_path, content, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.read(write(tmp_path, content))


# ----------------------------------------------------------------------
# Records that pass
# ----------------------------------------------------------------------

def test_committed_record_reads():
    table = sizes.read("design/sizes.toml")
    assert table["array"]["bits"] >= 1
    for name, devices in sizes.DEVICES.items():
        assert set(table[name]) == set(devices)


def test_sizes_exactly_at_the_kit_limits_pass(tmp_path):
    tech = technology("ihp-sg13g2")
    (w_low, w_high), (l_low, l_high) = tech.size_range("w"), tech.size_range("l")
    record = valid()
    record["cell"]["access"] = {"w": w_low, "l": l_low}
    record["word"]["precharge"] = {"w": w_high, "l": l_high}
    table = sizes.read(write(tmp_path, record))
    assert table["cell"]["access"] == {"w": 0.15, "l": 0.13}


# ----------------------------------------------------------------------
# Records that fail
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot be read"):
        sizes.read(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    fails(tmp_path, "[cell\npull_down = {w = 0.3", "cannot be read")


@pytest.mark.parametrize("table", ["array", "cell", "word", "bias"])
def test_garbled_table_fails(tmp_path, table):
    record = valid()
    record.pop(table)
    fails(tmp_path, f"{table} = 3\n" + text(record), rf"\[{table}\] is not a table")


@pytest.mark.parametrize("entry", ["0.3", "{ w = 0.3 }", "{ w = 0.3, l = 0.13, m = 2 }", '{ w = "0.3u", l = 0.13 }',
                                   "{ w = true, l = 0.13 }"])
def test_garbled_device_fails(tmp_path, entry):
    content = re.sub(r"^trip_set = .*$", f"trip_set = {entry}", text(valid()), flags=re.M)
    fails(tmp_path, content, r"\[word\] trip_set")


@pytest.mark.parametrize("table", ["array", "cell", "word", "bias"])
def test_missing_table_fails(tmp_path, table):
    record = valid()
    record.pop(table)
    fails(tmp_path, record, rf"has no \[{table}\] table")


@pytest.mark.parametrize("table", ["cell", "word", "bias"])
def test_missing_device_fails(tmp_path, table):
    record = valid()
    device = sizes.DEVICES[table][-1]
    record[table].pop(device)
    fails(tmp_path, record, rf"\[{table}\] {device} is missing")


def test_size_in_metres_fails(tmp_path):
    record = valid()
    record["word"]["precharge"]["w"] = 3e-7
    fails(tmp_path, record, r"sizes\.toml: \[word\] precharge\.w = 3e-07 is not a size in um")


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("bound", [0, 1], ids=["under_minimum", "over_maximum"])
def test_size_just_past_a_kit_limit_fails(tmp_path, key, bound):
    tech = technology("ihp-sg13g2")
    limit = tech.size_range(key)[bound]
    step = tech.rule("grid")
    record = valid()
    record["bias"]["core"][key] = round(limit - step if bound == 0 else limit + step, 3)
    fails(tmp_path, record, rf"\[bias\] core\.{key} = ")


def test_unknown_device_fails(tmp_path):
    record = valid()
    record["word"]["precharg"] = {"w": 1.0, "l": 0.13}
    fails(tmp_path, record, r"\[word\] precharg is not a device")


def test_unknown_table_fails(tmp_path):
    record = valid()
    record["cells"] = {}
    fails(tmp_path, record, r"\[cells\] is not a table of the sizes record")


@pytest.mark.parametrize("key", ["bits", "words"])
@pytest.mark.parametrize("value", [0, -16, 16.0, 16.5, "16", True])
def test_array_count_that_is_not_a_positive_integer_fails(tmp_path, key, value):
    record = valid()
    record["array"][key] = value
    fails(tmp_path, record, rf"\[array\] {key} = .* is not a positive integer")


def test_missing_array_count_fails(tmp_path):
    record = valid()
    record["array"].pop("bits")
    fails(tmp_path, record, r"\[array\] bits is missing")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="nokit"):
        sizes.read(write(tmp_path, valid()), kit="nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    technology.cache_clear()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizes.SizesError, match="PDK_ROOT"):
        sizes.read(write(tmp_path, valid()))
    technology.cache_clear()


# ----------------------------------------------------------------------
# The record against the templates
# ----------------------------------------------------------------------

@pytest.mark.parametrize("template", ["tcam_cell.sp.j2", "ep_periphery.sp.j2", "search_bias.sp.j2"])
def test_every_device_of_a_template_is_in_the_mapping(template):
    content = (netlist.TEMPLATES / template).read_text()
    aliases = re.findall(r"set (\w+) = sizes\.(\w+)", content)
    assert aliases
    for alias, table in aliases:
        used = set(re.findall(rf"\b{alias}\.(\w+)", content))
        assert used, alias
        assert table in sizes.DEVICES, table
        assert used <= set(sizes.DEVICES[table]), table


def test_every_cell_port_has_a_word_net():
    assert set(netlist.CELL_NETS) == set(PORTS)


def word_cells(record):
    rendered = netlist.render("tcam_word.sp.j2", record, bits=record["array"]["bits"])
    return [line.split() for line in rendered.splitlines() if line.startswith("Xc")]


@pytest.mark.parametrize("bits", [16, 4])
def test_word_has_a_cell_for_every_bit(tmp_path, bits):
    record = valid()
    record["array"]["bits"] = bits
    netlist.write(sizes.read(write(tmp_path, record)), tmp_path / "spice")
    lines = (tmp_path / "spice" / "tcam_word.spice").read_text().splitlines()
    assert [line.split()[0] for line in lines if line.startswith("Xc")] == [f"Xc{column}" for column in range(bits)]


def test_cell_instance_nets_follow_the_ports():
    cells = word_cells(sizes.read("design/sizes.toml"))
    assert cells
    for column, (name, *nets, subcircuit) in enumerate(cells):
        assert (name, subcircuit) == (f"Xc{column}", "tcam_cell")
        assert [re.sub(rf"_?{column}$", "", net).upper() for net in nets] == list(PORTS)


def test_cell_instance_nets_follow_a_new_port_order(monkeypatch):
    monkeypatch.setattr(netlist, "PORTS", PORTS[::-1])
    name, *nets, _ = word_cells(sizes.read("design/sizes.toml"))[3]
    assert [re.sub(r"_?3$", "", net).upper() for net in nets] == list(PORTS[::-1])


# ----------------------------------------------------------------------
# Resistors, checked against the rhigh range
# ----------------------------------------------------------------------

def test_resistor_range_is_the_kits():
    tech = technology("ihp-sg13g2")
    assert tech.size_range("w", sizes.RESISTOR_DEVICES) == (0.5, 1000.0)
    assert tech.size_range("l", sizes.RESISTOR_DEVICES) == (0.96, 1000.0)


@pytest.mark.parametrize("key, value, passes", [("w", 0.5, True), ("w", 0.495, False), ("l", 0.96, True),
                                                 ("l", 0.955, False), ("l", 25.0, True)])
def test_resistor_just_past_its_minimum_fails(tmp_path, key, value, passes):
    record = valid()
    record["resistor"]["core"][key] = value
    if passes:
        assert sizes.read(write(tmp_path, record))["resistor"]["core"][key] == value
    else:
        fails(tmp_path, record, rf"\[resistor\] core\.{key} = ")


def test_a_mos_table_keeps_the_mos_range_for_a_long_device(tmp_path):
    record = valid()
    record["bias"]["core"]["l"] = 25.0
    fails(tmp_path, record, r"\[bias\] core\.l = 25")


# ----------------------------------------------------------------------
# Reader of rendered subcircuits
# ----------------------------------------------------------------------

def test_instances_read_ports_nets_and_sizes():
    ports, found = netlist.instances(netlist.render("search_bias.sp.j2", sizes.read()), "search_bias")
    assert ports == ("VDD", "VSS", "VBN", "VBP", "VBT", "VREF")
    resistor = next(entry for entry in found if entry.name == "r2")
    assert (resistor.model, resistor.nets, resistor.w, resistor.l) == ("rhigh", ("VREF", "VSS", "VSS"), 0.5, 12.0)


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nXm d g s b sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt a X\n.ends\n.subckt a X\n.ends\n", "2 subcircuits named a"),
    (".subckt b X\n.ends\n", "0 subcircuits named a"),
    (".subckt a X\nXm d g s b sg13_lv_nmos w=1 l=1u\n.ends\n", "no w and l in um"),
    (".subckt a X\nRm d g 1k\n.ends\n", "no device instance"),
])
def test_a_garbled_subcircuit_fails(text, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.instances(text, "a")
