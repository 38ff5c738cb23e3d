# ----------------------------------------------------------------------
# sizes.py  Reader of design/sizes.toml
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

from .layout.tech import TechError, technology

# Devices that each table must size
DEVICES = {
    "cell": ("pull_down", "pull_up", "access", "compare_data", "compare_search"),
    "word": ("precharge", "ml_reset", "ml_drain", "mlp_reset", "mlp_sink", "cmp_tail", "cmp_switch", "cmp_pair",
             "cmp_mirror", "cmp_reset", "cmp_gain_p", "cmp_gain_n", "trip_set", "trip_keep_p", "trip_keep_n",
             "trip_drive_p", "trip_drive_n", "logic_p", "logic_n", "sense_p", "sense_n", "strobe_set",
             "dummy_charge"),
    "bias": ("mirror", "core", "core_wide", "start_sense", "start_load", "start_kick", "sink_diode", "tail_sink", "tail_diode", "decap_n",
             "decap_p"),
    "resistor": ("core", "reference"),
    "column": ("logic_p", "logic_n", "pass_p", "pass_n", "clock_p", "clock_n", "latch_p", "latch_n", "nor_p", "nor_n",
               "pre_p", "pre_n", "drive_p", "drive_n", "write_p", "write_n"),
}

# Tables of rhigh resistors, checked against the resistor's range
RESISTOR_TABLES = ("resistor",)
RESISTOR_DEVICES = ("rhigh",)

# Counts of the array
ARRAY = ("words", "bits")


class SizesError(Exception):
    pass


def read(path="design/sizes.toml", kit="ihp-sg13g2"):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SizesError(f"{path} cannot be read: {problem}") from problem
    try:
        tech = technology(kit)
        limits = {key: tech.size_range(key) for key in ("w", "l")}
        resistor_limits = {key: tech.size_range(key, RESISTOR_DEVICES) for key in ("w", "l")}
    except TechError as problem:
        raise SizesError(f"{path} cannot be checked against the {kit} device limits: {problem}") from problem

    for name in sizes:
        if name != "array" and name not in DEVICES:
            raise SizesError(f"{path}: [{name}] is not a table of the sizes record")
    check_array(path, table(path, sizes, "array"))
    for name, devices in DEVICES.items():
        check_devices(path, name, table(path, sizes, name), devices,
                      resistor_limits if name in RESISTOR_TABLES else limits)
    return sizes


def table(path, sizes, name):
    if name not in sizes:
        raise SizesError(f"{path} has no [{name}] table")
    if not isinstance(sizes[name], dict):
        raise SizesError(f"{path}: [{name}] is not a table")
    return sizes[name]


def check_names(path, name, entries, expected, what):
    for key in entries:
        if key not in expected:
            raise SizesError(f"{path}: [{name}] {key} is not a {what}")
    for key in expected:
        if key not in entries:
            raise SizesError(f"{path}: [{name}] {key} is missing")


def check_array(path, array):
    check_names(path, "array", array, ARRAY, "key of the array")
    for key in ARRAY:
        value = array[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizesError(f"{path}: [array] {key} = {value!r} is not a positive integer")


def check_devices(path, name, entries, devices, limits):
    check_names(path, name, entries, devices, "device of the table")
    for device in devices:
        entry = entries[device]
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise SizesError(f"{path}: [{name}] {device} must be an inline table of exactly w and l")
        for key, (low, high) in limits.items():
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise SizesError(f"{path}: [{name}] {device}.{key} = {value!r} is not a size in um "
                                 f"from {low:g} to {high:g}")
