from icarus import ROOT, run

SOURCES = [ROOT / "build/logic/sar_logic.v", ROOT / "build/logic/sar_logic_cosim.v", ROOT / "tests/cases/cosim_flag_tb.sv"]


def test_clean_run_leaves_flag_clear():
    figures, log = run("cosim_flag_tb", SOURCES)
    assert figures["unknowns"] == 0, log
    assert "FAIL" not in log


def test_unknown_decision_sets_flag():
    figures, log = run("cosim_flag_tb", SOURCES, "+inject")
    assert figures["unknowns"] == 1, log
    assert "FAIL" not in log
