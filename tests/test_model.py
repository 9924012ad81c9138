import math
import subprocess
import sys

import pytest

from icarus import ROOT

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import blocks  # noqa: E402
import spectrum  # noqa: E402
import transfer  # noqa: E402

UNIT = 2.6e-15
VREF = 1.2
LSB = 2 * VREF / 1024
LEVELS = (42, 149, 259, 426, 597, 764, 874, 981)


def units(index):
    if index <= 1:
        return 1
    return 1 << (index - 2) if index <= 9 else 1 << (index - 10)


def ideal_dac(parasitic=0.0, extra=None):
    """Top plates with 512 units each, no coupling, and parasitic F to avss on each."""
    rows = {}
    extra = extra or {}
    for side in blocks.SIDES:
        for index in range(blocks.NODES):
            name = blocks.node_name(side, index)
            value = (units(index) + extra.get(name, 0)) * UNIT
            rows[name] = (value, value if side == "p" else 0.0, value if side == "n" else 0.0)
    for top, side in (("topp", "p"), ("topn", "n")):
        total = sum(rows[blocks.node_name(side, index)][0] for index in range(blocks.NODES)) + parasitic
        rows[top] = (total, total, 0.0)
    return rows


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def convert(folder, levels):
    (folder / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
    blocks.run_model(folder, "+mode=levels", f"+vref={VREF}", "+inputs=levels.txt", "+out=codes.txt")
    return [int(word) for word in (folder / "codes.txt").read_text().split()]


def centres(codes):
    return [(code + 0.5 - 512) * LSB for code in codes]


def test_ideal_dac_reads_every_level(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac(parasitic=200e-15))
    assert convert(folder, centres(LEVELS)) == list(LEVELS)


def test_beyond_full_scale_saturates(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac())
    assert convert(folder, [-1.3, 1.3, -2.4, 2.4]) == [0, 1023, 0, 1023]


def test_offset_moves_codes_down_by_its_size(folder):
    # 3 LSB at the converter input, through an attenuation of 0.8 that the input capacitance sets
    dac = ideal_dac()
    side = dac["topp"][0]
    blocks.parameters(folder / "model.txt", dac_rows=dac, preamp_figures=(side / 4, 0.0),
                      offset_figures=(3 * LSB, 0.8))
    assert convert(folder, centres(LEVELS)) == [code - 3 for code in LEVELS]


def test_ideal_transitions(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac(parasitic=100e-15))
    blocks.run_model(folder, "+mode=transitions", f"+vref={VREF}", "+out=transitions.txt")
    levels = transfer.read_levels(folder / "transitions.txt")
    assert all(abs(level - k) < 1e-3 for k, level in enumerate(levels, start=1))


def test_wide_mid_code(folder):
    # two more units on every bit-8 half make the bit-8 step 260 LSB against the 256 of the bits
    # below it, so the codes at the bit-8 transitions are 4 LSB too wide
    dac = ideal_dac(extra={"botp_9": 2.0, "botn_9": 2.0, "botp_17": 2.0, "botn_17": 2.0})
    blocks.parameters(folder / "model.txt", dac_rows=dac)
    blocks.run_model(folder, "+mode=transitions", f"+vref={VREF}", "+out=transitions.txt")
    dnl, _, missing = transfer.summary(transfer.read_levels(folder / "transitions.txt"))
    assert 3.7 < dnl < 4.3
    assert missing == 0


def test_ideal_sine(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac())
    blocks.run_model(folder, "+mode=sine", f"+vref={VREF}", "+samples=4096", "+cycles=2039",
                     f"+amplitude={0.99 * VREF}", "+out=codes.txt")
    sndr, enob, _ = spectrum.figures(spectrum.read_codes(folder / "codes.txt"), 2039)
    assert 61.3 < sndr < 62.3
    assert 9.9 < enob < 10.1


def test_slow_sampler_distorts(folder):
    # 20 kohm on the 128-unit node at 1.2 V against 200 ohm at 0 V
    ron = [(0.0, 200.0, 1600.0), (0.6, 600.0, 4800.0), (1.2, 20000.0, 160000.0)]
    dac = ideal_dac()
    for name, values in dac.items():
        dac[name] = (values[0] * 2, values[1], values[2]) if name.startswith("bot") else values
    blocks.parameters(folder / "model.txt", dac_rows=dac, ron=ron)
    blocks.run_model(folder, "+mode=sine", f"+vref={VREF}", "+samples=4096", "+cycles=2039",
                     f"+amplitude={0.99 * VREF}", "+out=codes.txt")
    sndr, _, _ = spectrum.figures(spectrum.read_codes(folder / "codes.txt"), 2039)
    assert sndr < 50


def test_open_sampler_holds_the_last_state(folder):
    # every gate open: each conversion starts from the plates that the one before left
    ron = [(0.0, blocks.OPEN, blocks.OPEN), (1.2, blocks.OPEN, blocks.OPEN)]
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac(), ron=ron)
    codes = convert(folder, centres(LEVELS))
    assert codes != list(LEVELS)


def test_on_resistance_table(tmp_path):
    table = tmp_path / "ron.txt"
    table.write_text(" 0.0 130.0 0.0 1030.0\n 0.6 216.0 0.6 1730.0\n 1.2 -5.0 1.2 nan\n")
    rows = blocks.read_ron(table)
    assert rows[1] == (0.6, 216.0, 1730.0)
    assert rows[2] == (1.2, blocks.OPEN, blocks.OPEN)
    table.write_text(" 0.0 130.0 0.0\n 0.6 216.0 0.6 1730.0\n")
    with pytest.raises(blocks.RunError):
        blocks.read_ron(table)
    table.write_text(" 0.6 130.0 0.6 1030.0\n 0.0 216.0 0.0 1730.0\n")
    with pytest.raises(blocks.RunError):
        blocks.read_ron(table)


def test_missing_capacitance_fails(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac())
    lines = (folder / "model.txt").read_text().splitlines(keepends=True)
    (folder / "model.txt").write_text("".join(line for line in lines if not line.startswith("c_top_n 20 ")))
    with pytest.raises(blocks.RunError):
        convert(folder, [0.0])


def test_garbled_parameter_fails(folder):
    blocks.parameters(folder / "model.txt", dac_rows=ideal_dac())
    (folder / "model.txt").write_text((folder / "model.txt").read_text() + "vref zero 1.2\n")
    with pytest.raises(blocks.RunError):
        convert(folder, [0.0])


def test_figure_parsing():
    log = "noise_uv = 193.8\nsomething else\noffset_mv = -0.25\n"
    assert blocks.figure(log, "noise_uv") == pytest.approx(193.8)
    assert blocks.figure(log, "offset_mv") == pytest.approx(-0.25)
    with pytest.raises(blocks.RunError):
        blocks.figure(log, "cin_ff")
    with pytest.raises(blocks.RunError):
        blocks.figure("cin_ff = nan\n", "cin_ff")


def test_inline_drops_corner_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = blocks.inline(".param vdd=1.8 dvdd=1.8 vref=1.2 fullscale=0\n.include $ROOT/benches/converter.inc\n")
    assert ".param fullscale=0" in text
    assert "vdd=1.8" not in text
    assert "vclk clk_source" in text
    assert "$ROOT" not in text


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model_bench.py"), "dynamic"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
