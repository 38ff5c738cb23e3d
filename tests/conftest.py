# ----------------------------------------------------------------------
# conftest.py  Fixtures shared by the test modules
# ----------------------------------------------------------------------

import importlib.util
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from abbmatch.layout.tech import kit_folder, technology


@pytest.fixture(scope="module")
def tech():
    return technology("ihp-sg13g2")


@pytest.fixture(scope="module")
def kit_drc():
    """The kit's KLayout DRC deck on one layout, as (rule, values) of every item; no report fails."""
    def run(path, cell, folder):
        # density rules judge a whole chip, so they are left out on a cell
        deck = kit_folder("ihp-sg13g2") / "drc" / "run_drc.py"
        command = [sys.executable, str(deck), f"--path={path}", f"--topcell={cell}", "--no_density",
                   f"--run_dir={folder / 'drc'}"]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        reports = list((folder / "drc").glob("*_full.lyrdb"))
        assert len(reports) == 1, done.stdout[-2000:] + done.stderr[-2000:]
        assert "maximal" in done.stdout + done.stderr
        items = ElementTree.parse(reports[0]).getroot().find("items")
        assert items is not None
        return [(item.find("category").text.strip("'"), item.find("values")[0].text) for item in items]
    return run


@pytest.fixture(scope="module")
def search():
    """The slice bench, benches/slice/search.py, loaded as a module."""
    path = Path(__file__).resolve().parents[1] / "benches" / "slice" / "search.py"
    spec = importlib.util.spec_from_file_location("slice_search", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
