import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cdac = load("cdac")
sampler_sch = load("sampler_sch")
dac_nodes = load("dac_nodes")


def units_per_node(text):
    counts = {}
    for top, bottom in re.findall(r"^XC\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mf=1$", text, re.M):
        counts[(top, bottom)] = counts.get((top, bottom), 0) + 1
    return counts


def test_committed_outputs_match_their_scripts():
    assert (ROOT / "cells" / "cdac.spice").read_text() == cdac.netlist()
    assert (ROOT / "tb" / "dac_nodes.sp").read_text() == dac_nodes.deck()
    assert (ROOT / "xschem" / "sampler.sch").read_text() == sampler_sch.schematic()


def test_every_node_holds_its_units():
    counts = units_per_node(cdac.netlist())
    for side in "pn":
        expected = {17: 128, 10: 1, 9: 128, 2: 1, 1: 1, 0: 1, 16: 64, 8: 64}
        for index, units in expected.items():
            assert counts[(f"top{side}", f"bot{side}_{index}")] == units
        assert sum(v for (top, _), v in counts.items() if top == f"top{side}") == 512


def test_no_multiplier_on_units():
    text = cdac.netlist()
    assert " m=" not in text
    assert not re.search(r"mult=[2-9]", text)


def test_port_order():
    first = next(line for line in cdac.netlist().splitlines() if line.startswith(".subckt")).split()
    assert first[:8] == [".subckt", "cdac", "topp", "topn", "vref", "avdd", "avss", "botp_17"]
    assert first[first.index("botp_0") + 1] == "botn_17"
    assert first[-1] == "down_n_0"
    assert first.index("up_b_p_17") < first.index("down_p_17") < first.index("up_b_n_17") < first.index("down_n_17")


def test_pull_ups_scale_with_units():
    assert cdac.pull_up_width(128) == 8
    assert cdac.pull_up_width(64) == 4
    assert cdac.pull_up_width(1) == 0.42
    assert cdac.pull_down_width(128) == 1


def test_sampler_legs():
    assert sampler_sch.legs(17) == 8
    assert sampler_sch.legs(9) == 8
    assert sampler_sch.legs(14) == 1
    assert sampler_sch.legs(13) == 1
    assert sampler_sch.legs(0) == 1


def test_bench_switches_the_right_halves():
    changes = dac_nodes.edges()
    bit8 = dac_nodes.SAMPLE + dac_nodes.PERIOD
    # D9 = 1 raises the low half of bit 8 on p and lowers the high half on n
    assert (bit8, 0) in changes["up_b_p_9"]
    assert (bit8, 0) in changes["down_p_9"]
    assert (bit8, 1) in changes["down_n_17"]
    assert (bit8, 1) in changes["up_b_n_17"]
    assert "up_b_p_17" in changes and (bit8, 1) not in changes["up_b_p_17"]
    # D8 = 0 mirrors it for bit 7
    bit7 = bit8 + dac_nodes.PERIOD
    assert (bit7, 0) in changes["up_b_n_8"]
    assert (bit7, 1) in changes["down_p_16"]
