import array
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402


def write_raw(path, columns, points=None, flags="real"):
    names = list(columns)
    count = len(next(iter(columns.values())))
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    values = array.array("d", [columns[name][point] for point in range(count) for name in names])
    if sys.byteorder != "little":
        values.byteswap()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


def test_vectors_come_back_by_name_and_in_order(tmp_path):
    raw = write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-6, 2e-6], "v(pd)": [1.8, 0.0, 0.0],
                                           "v(xadc.vcm)": [0.0, 0.5, 0.95]})
    vectors = datasheet_plots.read_raw(raw)
    assert vectors["time"] == [0.0, 1e-6, 2e-6]
    assert vectors["v(pd)"] == [1.8, 0.0, 0.0]
    assert vectors["v(xadc.vcm)"] == [0.0, 0.5, 0.95]


def test_window_cuts_at_the_end_and_scales_time(tmp_path):
    vectors = {"time": [0.0, 1e-6, 2e-6, 4e-6], "v(pd)": [1.8, 0.0, 0.0, 0.0]}
    shown = datasheet_plots.window(vectors, 3e-6)
    assert shown["time"] == pytest.approx([0.0, 1.0, 2.0])
    assert shown["v(pd)"] == [1.8, 0.0, 0.0]


def test_short_file_fails(tmp_path):
    raw = write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-6], "v(pd)": [1.8, 0.0]}, points=5)
    with pytest.raises(datasheet_plots.RunError, match="2 of 5 points"):
        datasheet_plots.read_raw(raw)


def test_text_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("time v(pd)\n0 1.8\n")
    with pytest.raises(datasheet_plots.RunError, match="not a binary raw"):
        datasheet_plots.read_raw(path)


def test_complex_data_fails(tmp_path):
    raw = write_raw(tmp_path / "run.raw", {"frequency": [1.0, 2.0], "v(out)": [0.5, 0.25]}, flags="complex")
    with pytest.raises(datasheet_plots.RunError, match="complex"):
        datasheet_plots.read_raw(raw)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.RunError, match="cannot read"):
        datasheet_plots.read_raw(tmp_path / "absent.raw")


def test_run_too_short_fails():
    with pytest.raises(datasheet_plots.RunError, match="ends before"):
        datasheet_plots.window({"time": [1e-6, 2e-6]}, 0.5e-6)


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def sine_codes(cycles=datasheet_plots.model_bench.CYCLES):
    return [round(511.5 + 506 * math.sin(2 * math.pi * cycles * index / 4096)) for index in range(4096)]


def test_spectrum_of_a_known_record(tmp_path):
    codes = write_lines(tmp_path / "codes.txt", sine_codes())
    frequencies, relative, sndr = datasheet_plots.spectrum_points(codes)
    assert len(frequencies) == len(relative) == 2048
    assert frequencies[0] == pytest.approx(1e3 / 4096)
    assert frequencies[-1] == pytest.approx(500)

    signal = datasheet_plots.model_bench.CYCLES - 1
    assert frequencies[signal] == pytest.approx(497.8, abs=0.05)
    assert relative[signal] == pytest.approx(0)
    assert max(relative[:signal] + relative[signal + 1:]) < -80
    assert sndr == pytest.approx(61.9, abs=0.3)


@pytest.mark.parametrize("lines, message", [
    (sine_codes()[:4095], "4095 codes"),
    (sine_codes()[:9] + ["5l2"] + sine_codes()[10:], "not a whole code"),
    (sine_codes(cycles=100), "larger than the signal bin"),
], ids=["short", "garbled", "wrong tone"])
def test_bad_codes_fail(tmp_path, lines, message):
    codes = write_lines(tmp_path / "codes.txt", lines)
    with pytest.raises(datasheet_plots.RunError, match=message):
        datasheet_plots.spectrum_points(codes)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.RunError, match="cannot read"):
        datasheet_plots.spectrum_points(tmp_path / "codes.txt")


def known_levels():
    """Transitions one LSB apart except code 100, which is 1.6 LSB wide."""
    levels = [0.5]
    for code in range(1, 1023):
        levels.append(levels[-1] + (1.6 if code == 100 else 1.0))
    return levels


def test_linearity_of_a_known_file(tmp_path):
    dnl, inl = datasheet_plots.linearity_points(write_lines(tmp_path / "transitions.txt", known_levels()))
    assert list(dnl) == list(range(1, 1023))
    assert list(inl) == list(range(1, 1024))
    assert dnl[100] == pytest.approx(1.6 / (1022.6 / 1022) - 1)
    assert dnl[101] == pytest.approx(1 / (1022.6 / 1022) - 1)
    assert [inl[1], inl[1023]] == pytest.approx([0, 0], abs=1e-9)
    assert max(inl.values()) == pytest.approx(inl[101])


@pytest.mark.parametrize("lines, message", [
    (known_levels()[:-1], "1022 levels"),
    (known_levels()[:9] + ["9.5.1"] + known_levels()[10:], "not a number"),
    (known_levels()[:9] + ["nan"] + known_levels()[10:], "not finite"),
], ids=["short", "garbled", "nan"])
def test_bad_transitions_fail(tmp_path, lines, message):
    levels = write_lines(tmp_path / "transitions.txt", lines)
    with pytest.raises(datasheet_plots.RunError, match=message):
        datasheet_plots.linearity_points(levels)


def test_missing_transitions_file_fails(tmp_path):
    with pytest.raises(datasheet_plots.RunError, match="cannot read"):
        datasheet_plots.linearity_points(tmp_path / "transitions.txt")
