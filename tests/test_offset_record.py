import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_record  # noqa: E402


def write_sample(runs, corner, seed, offset, latch=0.0, attenuation=0.76, sign_ok="1", extra=""):
    folder = runs / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} \n.temp 27\n")
    (folder / "run.log").write_text(
        f"offset_mv = {offset}\nlatch_offset_mv = {latch}\nattenuation = {attenuation}\nsign_ok = {sign_ok}\n{extra}")


def three_corners(runs, offsets):
    for corner, values in zip(offset_record.CORNERS, offsets):
        for seed, value in enumerate(values, start=1):
            write_sample(runs, corner, seed, value, latch=10 * value)


def test_mean_and_sample_sigma(tmp_path):
    three_corners(tmp_path, [[1.0, -1.0, 3.0], [0.5, 0.5, 0.5], [2.0, 4.0, 6.0]])
    record = offset_record.collect(tmp_path)
    mean, sigma = offset_record.statistics([values["offset_mv"] for _, values in record["tt"]])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.0)
    mean, sigma = offset_record.statistics([values["offset_mv"] for _, values in record["ff_hot"]])
    assert (mean, sigma) == (pytest.approx(4.0), pytest.approx(2.0))


def test_largest_magnitude_either_sign(tmp_path):
    three_corners(tmp_path, [[-3.0, 1.0], [1.0, -3.0], [3.0, -1.0]])
    text = offset_record.document(offset_record.collect(tmp_path))
    row = text.split("offset at the converter input, largest magnitude (mV)")[1].split("* -")[0]
    assert row.split() == ["-", "3.000", "-", "3.000", "-", "3.000"]


def test_table_keeps_seeds_and_corners_apart(tmp_path):
    three_corners(tmp_path, [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    text = offset_record.document(offset_record.collect(tmp_path))
    second = text.split("   * - 2\n")[1].split("   * -")[0].split()
    assert second == ["-", "2.000", "-", "4.000", "-", "6.000", "-", "20.000", "-", "40.000", "-", "60.000"]


@pytest.mark.parametrize("fault", ["missing", "garbled", "twice", "outside"])
def test_bad_sample_fails(tmp_path, fault):
    three_corners(tmp_path, [[1.0, 2.0], [1.0, 2.0], [1.0, 2.0]])
    if fault == "missing":
        (tmp_path / "tt_sample_3").mkdir()
        (tmp_path / "tt_sample_3" / "run.sp").write_text(".option seed=3\n")
    elif fault == "garbled":
        write_sample(tmp_path, "tt", 3, "1.2.3")
    elif fault == "twice":
        write_sample(tmp_path, "tt", 3, 1.0, extra="offset_mv = 2.0\n")
    else:
        write_sample(tmp_path, "tt", 3, 8.0, sign_ok="0")
    with pytest.raises(offset_record.RecordError):
        offset_record.collect(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.0)
    write_sample(tmp_path, "tt", 2, 2.0)
    with pytest.raises(offset_record.RecordError):
        offset_record.collect(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(offset_record.RecordError):
        offset_record.statistics([1.0])
