import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codes  # noqa: E402

SUPPLY = 1.8
STEP = 1e-9


def write_table(path, words_codes, release=100e-9, period=1e-6, first=2e-6, supply=SUPPLY):
    """A run in which data loads at the rising edge of valid, pulsed 62.5 ns once per period."""
    names = ["time", "v(dvdd)", "v(pd)", "v(valid)"] + [f"v(data_{bit})" for bit in range(10)]
    rows = [" ".join(names)]
    end = first + period * len(words_codes) + 200e-9
    count = int(end / STEP)
    for index in range(count):
        time = index * STEP
        pd = supply if time < release else 0.0
        loaded = [code for number, code in enumerate(words_codes) if time >= first + number * period]
        code = loaded[-1] if loaded else 0
        since = (time - first) % period if time >= first else -1
        valid = supply if 0 <= since < 62.5e-9 and time < first + period * len(words_codes) else 0.0
        bits = [supply if code >> bit & 1 else 0.0 for bit in range(10)]
        rows.append(" ".join(f"{value:.6g}" for value in [time, supply, pd, valid, *bits]))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_codes_read_at_the_right_edge_and_bit_order(tmp_path):
    table = codes.read_table(write_table(tmp_path / "run.txt", [42, 981, 259]))
    found = codes.conversions(table)
    assert [code for _, code in found] == [42, 981, 259]
    assert found[0][0] == pytest.approx(2e-6, abs=2e-9)


def test_release_and_wake(tmp_path):
    table = codes.read_table(write_table(tmp_path / "run.txt", [40, 149], release=150e-9))
    found = codes.conversions(table)
    released = codes.release(table)
    assert released == pytest.approx(150e-9, abs=2e-9)
    error, wake = codes.judge(found, [42, 149], released)
    assert error == 2
    assert wake == pytest.approx(2e-6 - 150e-9, abs=3e-9)
    error, wake = codes.judge(found, [43, 149], released)
    assert error == 3
    assert wake == pytest.approx(3e-6 - 150e-9, abs=3e-9)


def test_worst_error_in_both_orders():
    assert codes.judge([(1e-6, 45), (2e-6, 150)], [42, 149], 0)[0] == 3
    assert codes.judge([(1e-6, 43), (2e-6, 146)], [42, 149], 0)[0] == 3
    assert codes.judge([(1e-6, 39), (2e-6, 149)], [42, 149], 0)[0] == 3


def test_no_good_code_never_wakes():
    error, wake = codes.judge([(1e-6, 0)], [981], 0)
    assert error == 981 and math.isinf(wake)


def test_count_mismatch_fails():
    with pytest.raises(codes.RunError):
        codes.judge([(1e-6, 42)], [42, 149], 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(codes.RunError):
        codes.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "run.txt", [42])
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(codes.RunError):
        codes.read_table(path)


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "run.txt", [42])
    text = path.read_text().replace("v(data_3)", "v(other)")
    path.write_text(text)
    with pytest.raises(codes.RunError):
        codes.conversions(codes.read_table(path))


def test_bad_levels_fail():
    for text in ["", "42,abc", "1024", "-1"]:
        with pytest.raises(codes.RunError):
            codes.parse_levels(text)


def test_command_prints_figures_and_fails_on_missing_input(tmp_path):
    write_table(tmp_path / "run.txt", [42, 150])
    script = Path(codes.__file__)
    done = subprocess.run([sys.executable, script, "run.txt", "42,149"], cwd=tmp_path, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "error_lsb = 1" in done.stdout
    assert "code_2 = 150" in done.stdout
    done = subprocess.run([sys.executable, script, "absent.txt", "42"], cwd=tmp_path, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
