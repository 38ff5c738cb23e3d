# ----------------------------------------------------------------------
# test_sizes.py  Reader of the sizes record
# ----------------------------------------------------------------------

import pytest

from abbmatch import sizes


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_record_reads():
    table = sizes.read("design/sizes.toml")
    assert set(sizes.DEVICES) <= set(table["cell"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot be read"):
        sizes.read(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot be read"):
        sizes.read(write(tmp_path, "[cell\npull_down = {w = 0.3"))


def test_missing_device_fails(tmp_path):
    text = "\n".join(f"{device} = {{ w = 0.3, l = 0.13 }}" for device in sizes.DEVICES[:-1])
    with pytest.raises(sizes.SizesError, match="compare_search"):
        sizes.read(write(tmp_path, "[cell]\n" + text))


def test_size_in_metres_fails(tmp_path):
    text = "\n".join(f"{device} = {{ w = 0.3, l = 0.13 }}" for device in sizes.DEVICES)
    text = text.replace("w = 0.3", "w = 3e-7", 1)
    with pytest.raises(sizes.SizesError, match="not a size in um"):
        sizes.read(write(tmp_path, "[cell]\n" + text))
