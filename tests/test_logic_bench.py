import subprocess
import sys

import pytest

from icarus import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

RTL = ROOT / "rtl/sar_logic.sv"
MODEL = ROOT / "model/sar_model.sv"
BENCH = ROOT / "tests/cases/logic_bench.sv"
RESET = ROOT / "tests/cases/reset_test.sv"


def bench_counts(netlist, tmp_path):
    log = logic_bench.simulate("logic_bench", [netlist, MODEL, BENCH], tmp_path, "bench")
    return logic_bench.figures(log, ["failures", "codes_checked"])


def edited(tmp_path, *changes):
    text = RTL.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    copy = tmp_path / "sar_logic.sv"
    copy.write_text(text)
    return copy


def test_figures_known_answer():
    text = "FAIL at 3 ns: code 41, not 42\nfailures = 3\ncodes_checked = 15\ndone\n"
    assert logic_bench.figures(text, ["failures", "codes_checked"]) == {"failures": 3, "codes_checked": 15}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "codes_checked = 15\ndone\n",
    "failures = 0\nfailures = 1\ndone\n",
    "failures = -1\ndone\n",
    "failures = x\ndone\n",
    "failures = 0.5\ndone\n",
])
def test_figures_refuse_an_unfinished_or_garbled_run(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(text, ["failures"])


@pytest.mark.parametrize("netlist", [RTL, ROOT / "build/logic/sar_logic.v"])
def test_bench_passes_both_views(netlist, tmp_path):
    counts = bench_counts(netlist, tmp_path)
    assert counts == {"failures": 0, "codes_checked": 15}


def test_bench_catches_the_short_decision_window(tmp_path):
    patch = ROOT / "tests/faults/decision_count_short.patch"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl/sar_logic.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    assert bench_counts(copy / "rtl/sar_logic.sv", tmp_path)["failures"] > 0


def test_bench_catches_p_low_halves_on_the_wrong_decision(tmp_path):
    copy = edited(tmp_path, ("up_b_p[k + 1] = ~(conv & decision[k]);", "up_b_p[k + 1] = ~(conv & rejected[k]);"),
                  ("down_p[k + 1] = idle | (conv & ~decision[k]);", "down_p[k + 1] = idle | (conv & ~rejected[k]);"))
    assert bench_counts(copy, tmp_path)["failures"] > 0


def test_model_stops_on_a_contended_node(tmp_path):
    copy = edited(tmp_path, ("    down_p[0] = idle;", "    down_p[0] = 1'b1;"))
    with pytest.raises(logic_bench.BenchError):
        bench_counts(copy, tmp_path)


def test_reset_test_catches_a_register_without_clear(tmp_path):
    copy = edited(tmp_path, ("    if (!clear_b) data <= '0;\n    else if", "    if (1'b0) data <= '0;\n    else if"))
    log = logic_bench.simulate("reset_test", [copy, RESET], tmp_path, "reset")
    counts = logic_bench.figures(log, ["unknown_at_start", "unknown_outputs"])
    assert counts["unknown_at_start"] == 87
    assert counts["unknown_outputs"] == 10


def test_command_prints_figures(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "scripts/logic_bench.py"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "failures = 0" in done.stdout.split("\n")
    assert "unknown_outputs = 0" in done.stdout.split("\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate("reset_test", [tmp_path / "absent.v", RESET], tmp_path, "reset")
