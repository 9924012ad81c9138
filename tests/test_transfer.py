import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import transfer  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "transfer.py"


def levels(widths=None, first=0.5):
    """Transition levels from the widths of codes 1 to 1022, one LSB where none is given."""
    widths = widths or {}
    found = [first]
    for code in range(1, transfer.TRANSITIONS):
        found.append(found[-1] + widths.get(code, 1.0))
    return found


def run(tmp_path, lines):
    (tmp_path / "levels.txt").write_text("".join(f"{line}\n" for line in lines))
    return subprocess.run([sys.executable, str(SCRIPT), "levels.txt"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_ideal_curve():
    assert transfer.summary(levels()) == pytest.approx((0, 0, 0), abs=1e-9)


def test_signed_pattern():
    dnl, inl, _ = transfer.nonlinearity(levels({100: 1.6, 200: 0.7, 300: 0.7}))
    assert dnl[99] == pytest.approx(0.6)
    assert dnl[199] == pytest.approx(-0.3)
    assert inl[100] == pytest.approx(0.6)
    assert inl[200] == pytest.approx(0.3)
    assert inl[300] == pytest.approx(0.0, abs=1e-9)

    dnl, inl, _ = transfer.nonlinearity(levels({100: 0.8, 700: 1.5, 900: 0.7}))
    assert dnl[699] == pytest.approx(0.5)
    assert inl[500] == pytest.approx(-0.2)
    assert inl[800] == pytest.approx(0.3)


def test_gain_error_is_not_nonlinearity():
    assert transfer.summary([1.02 * level for level in levels()]) == pytest.approx((0, 0, 0), abs=1e-9)


@pytest.mark.parametrize("widths, worst", [
    ({100: 1.6, 200: 0.7, 300: 0.7}, (0.6, 0.6)),
    ({100: 0.7, 200: 0.7, 300: 1.6}, (0.6, 0.6)),
    ({100: 1.2, 200: 0.4, 300: 1.4}, (0.6, 0.4)),
    ({100: 0.6, 200: 1.2, 300: 1.2}, (0.4, 0.4)),
])
def test_worst_in_both_orders(widths, worst):
    dnl, inl, missing = transfer.summary(levels(widths))
    assert (dnl, inl) == pytest.approx(worst)
    assert missing == 0


def test_missing_codes_counted():
    assert transfer.summary(levels({500: 0.0, 501: 2.0}))[2] == 1
    assert transfer.summary(levels({500: -0.3, 501: 1.3, 700: 0.0, 701: 2.0}))[2] == 2


def test_script_prints_figures(tmp_path):
    done = run(tmp_path, levels({100: 0.0, 101: 2.0}))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["dnl_lsb = 1.0000", "inl_lsb = 1.0000", "missing_codes = 1"]


@pytest.mark.parametrize("lines", [
    levels()[:-1],
    levels() + [1023.5],
    levels()[:10] + ["1O.5"] + levels()[11:],
], ids=["short", "long", "garbled"])
def test_bad_file_fails(tmp_path, lines):
    done = run(tmp_path, lines)
    assert done.returncode != 0
    assert "transfer.py:" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "absent.txt"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "cannot read" in done.stderr
