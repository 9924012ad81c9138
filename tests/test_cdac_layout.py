import os
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLACEMENT = ROOT / "build" / "layout" / "cdac_placement.txt"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def units(node):
    return 1 << (node - 10) if node >= 10 else 1 << (node - 2) if node >= 2 else 1


@pytest.fixture(scope="module")
def placement():
    if not PLACEMENT.exists():
        pytest.fail(f"{PLACEMENT} is missing: run make all")
    cells = {}
    for line in PLACEMENT.read_text().split("\n"):
        if line:
            column, row, side, node = line.split()
            cells[int(column), int(row)] = (side, int(node))
    return cells


def groups(placement):
    found = defaultdict(set)
    for (column, row), key in placement.items():
        found[key].add((column, row))
    return found


def test_every_node_holds_its_units(placement):
    assert len(placement) == 1024
    for (side, node), cells in groups(placement).items():
        assert len(cells) == units(node), (side, node)
    assert len(groups(placement)) == 36


def test_columns_interleave_in_mirrored_pairs(placement):
    sides = "".join(placement[column, 0][0] for column in range(32))
    assert sides == "pnnp" * 8


def test_groups_of_four_or_more_mirror_both_ways(placement):
    for (side, node), cells in groups(placement).items():
        if len(cells) >= 4:
            assert {(31 - column, row) for column, row in cells} == cells, (side, node)
            assert {(column, 31 - row) for column, row in cells} == cells, (side, node)


def test_small_groups_sit_at_the_centre(placement):
    for (side, node), cells in groups(placement).items():
        if len(cells) == 2:
            assert {(31 - column, 31 - row) for column, row in cells} == cells, (side, node)
        if len(cells) <= 16:
            assert all(14 <= row <= 17 for _, row in cells), (side, node)


def test_larger_halves_fill_whole_rows_evenly(placement):
    for (side, node), cells in groups(placement).items():
        if len(cells) >= 32:
            rows = {row for _, row in cells}
            assert len(cells) == 16 * len(rows), (side, node)
            assert sum(row < 16 for row in rows) == len(rows) // 2, (side, node)


def run_modified(tmp_path, old, new):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    text = (ROOT / "layout" / "cdac.tcl").read_text()
    assert text.count(old) == 1
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "cdac.tcl").write_text(text.replace(old, new))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/cdac.tcl"],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def test_unit_of_other_size_is_refused(tmp_path):
    # the generator's raised minimum, 2.0 um, on the units of the top row
    old = "    rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]\n    rect m3 [expr {$x - 0.14}] [expr {$y - 0.405}] [expr {$x + 1.14}] [expr {$y + 1.14}]\n    rect mimcc [expr {$x + 0.34}]"
    new = ("    set size [expr {$r == 31 ? 2.0 : 1.0}]\n"
           "    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]\n"
           "    rect m3 [expr {$x - 0.14}] [expr {$y - 0.405}] [expr {$x + $size + 0.14}] [expr {$y + $size + 0.14}]\n"
           "    rect mimcc [expr {$x + 0.34}]")
    result = run_modified(tmp_path, old, new)
    assert result.returncode == 1
    assert "unit not 1.0 um square" in result.stderr


def test_missing_unit_is_refused(tmp_path):
    result = run_modified(tmp_path, "            unit $c $r\n", "            if {$c != 5 || $r != 5} {unit $c $r}\n")
    assert result.returncode == 1
    assert "extracted 1155 units" in result.stderr
