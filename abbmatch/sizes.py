# ----------------------------------------------------------------------
# sizes.py  Reader of design/sizes.toml
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

DEVICES = ("pull_down", "pull_up", "access", "compare_data", "compare_search")


class SizesError(Exception):
    pass


def read(path="design/sizes.toml"):
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SizesError(f"{path} cannot be read: {problem}") from problem
    cell = sizes.get("cell")
    if not isinstance(cell, dict):
        raise SizesError(f"{path} has no [cell] table")
    for device in DEVICES:
        entry = cell.get(device)
        if not isinstance(entry, dict) or not {"w", "l"} <= set(entry):
            raise SizesError(f"{path}: cell.{device} needs w and l")
        for key in ("w", "l"):
            value = entry[key]
            if not isinstance(value, (int, float)) or not 0.05 <= value <= 50:
                raise SizesError(f"{path}: cell.{device}.{key} = {value!r} is not a size in um")
    return sizes
