import array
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
