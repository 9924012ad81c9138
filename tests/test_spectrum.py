import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "spectrum.py"
CYCLES = 2039
MIDDLE = 511.5


def sine(amplitude=MIDDLE, harmonic=0.0, noise=0.0, seed=1):
    rng = random.Random(seed)
    codes = []
    for index in range(spectrum.SAMPLES):
        phase = 2 * math.pi * CYCLES * index / spectrum.SAMPLES
        value = MIDDLE + amplitude * math.sin(phase) + harmonic * math.sin(3 * phase) + rng.gauss(0, noise)
        codes.append(min(1023, max(0, round(value))))
    return codes


def run(tmp_path, lines, *options):
    (tmp_path / "codes.txt").write_text("".join(f"{line}\n" for line in lines))
    return subprocess.run([sys.executable, str(SCRIPT), "codes.txt", *options], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_ideal_quantiser():
    sndr, enob, _ = spectrum.figures(sine(), CYCLES)
    assert sndr == pytest.approx(61.96, abs=0.2)
    assert enob == pytest.approx((sndr - 1.76) / 6.02)


def test_third_harmonic_at_minus_40_dbc():
    sndr, _, sfdr = spectrum.figures(sine(amplitude=506, harmonic=5.06), CYCLES)
    assert sfdr == pytest.approx(40.0, abs=0.1)

    # harmonic at -40 dBc plus the quantiser's -61.96 dBc
    assert sndr == pytest.approx(-10 * math.log10(1e-4 + 10 ** -6.196), abs=0.3)


def test_added_noise():
    # 3 LSB rms of noise over the quantisation's 1/12 LSB^2
    sndr, _, _ = spectrum.figures(sine(amplitude=500, noise=3.0), CYCLES)
    assert sndr == pytest.approx(10 * math.log10(500**2 / 2 / (9 + 1 / 12)), abs=0.3)


def test_script_prints_figures(tmp_path):
    done = run(tmp_path, sine())
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"sndr_db", "enob_bits", "sfdr_db"}
    assert float(printed["enob_bits"]) == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("lines", [
    sine()[:-1],
    sine() + [512],
    sine()[:100] + ["51x"] + sine()[101:],
    sine()[:100] + ["1024"] + sine()[101:],
    sine()[:100] + ["-1"] + sine()[101:],
], ids=["short", "long", "garbled", "above", "below"])
def test_bad_record_fails(tmp_path, lines):
    done = run(tmp_path, lines)
    assert done.returncode != 0
    assert "spectrum.py:" in done.stderr


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "absent.txt"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_wrong_signal_bin_fails(tmp_path):
    done = run(tmp_path, sine(), "--cycles", "1000")
    assert done.returncode != 0
    assert "signal bin" in done.stderr
