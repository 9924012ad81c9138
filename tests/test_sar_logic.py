import pytest

from icarus import ROOT, run

BENCH = ROOT / "tests/cases/sar_logic_tb.sv"


@pytest.mark.parametrize("netlist", ["rtl/sar_logic.sv", "build/logic/sar_logic.v"])
def test_sequence_and_dac_control(netlist):
    figures, log = run("sar_logic_tb", [ROOT / netlist, BENCH])
    assert figures["failures"] == 0, log
    assert figures["first_valid_edge"] == 33
    assert figures["pulse_valid_edge"] == 33


def test_bench_catches_swapped_halves(tmp_path):
    swapped = tmp_path / "sar_logic.sv"
    text = (ROOT / "rtl/sar_logic.sv").read_text()
    line = "up_b_p[k + 9] = ~(conv & ~rejected[k]);"
    assert line in text
    swapped.write_text(text.replace(line, "up_b_p[k + 9] = ~(conv & ~decision[k]);"))
    figures, _ = run("sar_logic_tb", [swapped, BENCH])
    assert figures["failures"] > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError):
        run("sar_logic_tb", [tmp_path / "absent.v", BENCH])
