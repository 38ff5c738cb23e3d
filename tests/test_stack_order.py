# ----------------------------------------------------------------------
# test_stack_order.py  Matched word's MLp in the slice, both stack orders
# ----------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from abbmatch import sizes
from abbmatch.model import composite, corners, store
from abbmatch.sizer import bench, hand

ROOT   = Path(__file__).resolve().parents[1]
PATCH  = ROOT / "tests" / "faults" / "search_device_next_to_mlp.patch"
COPIED = ("abbmatch", "benches", "design", "signoff")
CORNER = "ss_cold"
SET    = "a"


def copy_project(folder, patch=None):
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "--quiet", "--forward", "-i", str(patch)], cwd=folder, check=True)
    return folder


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The schematic slice at ss_cold with its own column drivers, searched in a copy of the project and in a
    copy with the old stack order, both at once with one ngspice process each."""
    base = tmp_path_factory.mktemp("stack_order")
    copies = {"product": copy_project(base / "product"), "old": copy_project(base / "old", PATCH)}
    started = {name: subprocess.Popen([sys.executable, "benches/slice/search.py", "--corners", CORNER, "--sets", SET,
                                       "--jobs", "1"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True)
               for name, folder in copies.items()}
    # a guard against a hung run; the runs themselves are bounded by their simulated time
    finished = {name: (process.communicate(timeout=3600)[0], process.returncode) for name, process in started.items()}
    return {name: (copies[name], *finished[name]) for name in copies}


def figures(search, folder):
    run = folder / "build" / "slice" / f"schematic-{SET}-{CORNER}"
    return bench.printed(search.check_log(run))


def judged(search, folder):
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    record = sizes.read(ROOT / "design" / "sizes.toml")
    timeline = bench.Timeline.from_timing(bench.read_timing(ROOT / "design" / "timing.toml"))
    found = figures(search, folder)
    chosen = search.SETS[SET]
    correct, rows = search.report(corners.corner(table, CORNER), record, chosen, found, timeline, 0.0)
    return correct, rows, search.lift_check(found, record["array"]["bits"], chosen)


def test_the_patch_puts_the_search_device_next_to_mlp(runs):
    cell = "abbmatch/netlist/templates/tcam_cell.sp.j2"
    product, old = (runs[name][0] / cell for name in ("product", "old"))
    assert 'nmos("cd1", "n1", "Q1", "MLP"' in product.read_text()
    assert 'nmos("cs1", "n1", "SLB", "MLP"' in old.read_text()


def test_the_matched_words_hold_their_mlp_at_ss_cold(search, runs):
    folder, output, code = runs["product"]
    correct, rows, (name, lift, bound) = judged(search, folder)
    assert code == 0, output[-3000:]
    assert correct, "\n".join(rows)
    assert lift <= bound, f"{name}: MLp {1e3 * lift:.1f} mV over its reset level against {1e3 * bound:.1f} mV"


def test_the_old_stack_order_lifts_mlp_past_the_bound(search, runs):
    folder, output, code = runs["old"]
    correct, rows, (name, lift, bound) = judged(search, folder)
    assert code != 0, output[-3000:]
    assert lift > bound, f"{name}: MLp {1e3 * lift:.1f} mV over its reset level against {1e3 * bound:.1f} mV"


def injected_step(corner):
    """Hand figure (V) of the old order's MLp step: every matched column's search device turns on with its data
    device off, so its channel charge, Cgg (VDD - Vt), is drawn from MLp and the inner node. Nothing is taken
    off by the reset or the sink, so the step is an upper bound of the measured lift."""
    record = sizes.read(ROOT / "design" / "sizes.toml")
    search = composite.Search.from_sizes(record)
    quantities = composite.Corner(store.read(ROOT / "design" / "model.toml"), corner.name, corner.vdd)
    periphery = hand.node_capacitance(hand.periphery_devices(record), quantities, "MLP")
    capacitance = quantities.mlp_capacitance(search, periphery)
    width, length = search.search_w, search.search_l
    charge = quantities.nmos.gate_cap(width, length) * (corner.vdd - quantities.nmos.vt(0.0, width, length))
    return search.bits * charge / capacitance


HAND_STEP_MISS = "unmet:slice:old_order_hand_step"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason=f"{HAND_STEP_MISS}: at the searched sizes the reset, released 120 ps after the edge, takes "
                          "more than half of the hand step before the release")
def test_the_old_orders_lift_lies_within_its_injected_charge(search, runs):
    """The reset and the sink take part of the step off before and after the release, so the lift lies
    between half of the hand step and all of it at ss_cold, where they take the least."""
    table = corners.read_table(ROOT / "signoff" / "tcam.limits.toml")
    step = injected_step(corners.corner(table, CORNER))
    _, _, (name, lift, _) = judged(search, runs["old"][0])
    assert 0.5 * step <= lift <= step, f"{name}: lift {1e3 * lift:.1f} mV, hand step {1e3 * step:.1f} mV"


def test_the_hand_step_miss_stands_in_the_pending_list():
    from abbmatch import pending
    assert HAND_STEP_MISS in pending.read(ROOT / "signoff" / "pending")
