# ----------------------------------------------------------------------
# test_comparator_stop.py  Word bench on a comparator that never stops
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = ROOT / "tests" / "faults" / "comparator_runs_whole_window.patch"
COPIED = ("abbmatch", "design", "signoff")


def test_a_comparator_that_runs_the_whole_window_fails_the_tail_check(tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "--forward", "-i", str(PATCH)], cwd=folder, check=True)
    template = (folder / "abbmatch" / "netlist" / "templates" / "ep_periphery.sp.j2").read_text()
    assert '"cn4"' not in template

    # the copy's package is imported ahead of the installed one
    done = subprocess.run([sys.executable, "-m", "abbmatch", "word", "--corners", "tt", "--cases", "miss_c00",
                           "--jobs", "1", "--runs", str(tmp_path / "runs")],
                          cwd=folder, env=dict(os.environ, PYTHONPATH=str(folder)), capture_output=True, text=True)
    assert done.returncode != 0
    assert "from the tail current over its on-time" in done.stderr, done.stderr[-2000:] + done.stdout[-2000:]
