import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dac_steps  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dac_steps.py"


def log(gains, extra=""):
    lines = ["charge_reset_fc = 1077.9"]
    for name, gain in gains.items():
        lines += [f"step_{name}_mv = 1.0", f"gain_{name} = {gain}", f"settle_{name}_ns = 2.0"]
    return "\n".join(lines) + "\n" + extra


def uniform(gain=0.9):
    return {name: gain for name in dac_steps.WEIGHTS}


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "run.log"], cwd=tmp_path, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_uniform_attenuation_is_no_error():
    errors = dac_steps.step_errors(uniform(0.88))
    assert all(abs(error) < 1e-12 for error in errors.values())


def test_mis_weighted_bit_by_one_unit():
    # one unit of 64 moved away from a bit-7 half: its step is 1/128 short, about one LSB
    gains = uniform(0.9)
    gains["b7"] = 0.9 * (1 - 1 / 128)
    errors = dac_steps.step_errors(gains)
    assert errors["b7"] == pytest.approx(-1 * (1 - 128 / 511), rel=0.01)
    assert dac_steps.worst(errors) == errors["b7"]


def test_double_weight_is_caught():
    gains = uniform(0.9)
    gains["b4"] = 1.8
    error = dac_steps.worst(dac_steps.step_errors(gains))
    assert error == pytest.approx(16 * (2 / (1 + 16 / 511) - 1), rel=1e-6)
    assert error > 14


def test_reversed_bit_is_negative():
    gains = uniform(0.9)
    gains["b3"] = -0.9
    errors = dac_steps.step_errors(gains)
    assert errors["b3"] == pytest.approx(8 * (-1 / (1 - 16 / 511) - 1), rel=1e-6)
    assert dac_steps.worst(errors) < -16


def test_dead_bit():
    gains = uniform(0.9)
    gains["b1"] = 0.0
    assert dac_steps.worst(dac_steps.step_errors(gains)) == pytest.approx(-2, rel=0.01)


def test_dead_dac_takes_the_whole_range():
    gains = uniform(0.0)
    assert dac_steps.worst(dac_steps.step_errors(gains)) == -511


def test_worst_keeps_sign_in_both_orders():
    assert dac_steps.worst({"b8": 0.05, "b7": -0.08}) == -0.08
    assert dac_steps.worst({"b8": -0.08, "b7": 0.05}) == -0.08
    assert dac_steps.worst({"b8": 0.08, "b7": -0.05}) == 0.08
    assert dac_steps.worst({"b8": -0.05, "b7": 0.08}) == 0.08


def test_script_prints_the_figure(tmp_path):
    gains = uniform(0.9)
    gains["b6"] = 0.9 * 1.001
    result = run(tmp_path, log(gains))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_error_lsb"]) == pytest.approx(64 * (1.001 / (1 + 0.064 / 511) - 1), abs=1e-4)
    assert float(figures["step_error_b8_lsb"]) < 0


def test_missing_gain_fails(tmp_path):
    gains = uniform()
    del gains["lsb"]
    result = run(tmp_path, log(gains))
    assert result.returncode != 0
    assert "lsb" in result.stderr


def test_garbled_gain_fails(tmp_path):
    result = run(tmp_path, log(uniform()).replace("gain_b5 = 0.9", "gain_b5 = nan"))
    assert result.returncode != 0
    result = run(tmp_path, log(uniform()).replace("gain_b5 = 0.9", "gain_b5 = 0.9x"))
    assert result.returncode != 0


def test_repeated_gain_fails(tmp_path):
    result = run(tmp_path, log(uniform(), "gain_b2 = 0.9\n"))
    assert result.returncode != 0


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "run.log"], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
