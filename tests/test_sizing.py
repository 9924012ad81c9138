import math

import pytest

from model import sizing


def test_sampling_capacitance_10_bits():
    assert sizing.sampling_capacitance(10, 1.0, 300) == pytest.approx(52e-15, rel=0.02)


def test_sampling_capacitance_12_bits():
    assert sizing.sampling_capacitance(12, 1.0, 300) == pytest.approx(0.83e-12, rel=0.02)


def test_sampling_power_10_bits_at_10_msps():
    assert sizing.sampling_power(10, 10e6, 300) == pytest.approx(0.52e-6, rel=0.02)


def test_capacitance_falls_with_full_scale_squared():
    assert sizing.sampling_capacitance(10, 2.0, 300) == pytest.approx(13e-15, rel=0.02)


def test_enob_and_figure_of_merit():
    assert sizing.enob(56.0) == pytest.approx(9.01, abs=0.01)
    assert sizing.enob(1.76) == 0
    assert sizing.figure_of_merit(180e-6, 1e6, 9.0) == pytest.approx(351.6e-15, rel=1e-3)


def test_dac_plan():
    plan = sizing.dac_plan()
    assert plan["ktc_per_side"] == pytest.approx(22.8e-15, rel=0.01)
    assert plan["matching_factor"] == pytest.approx(17, rel=0.05)
    assert plan["minimum_mim_factor"] == pytest.approx(3.5, rel=0.05)
    assert plan["unit"] == pytest.approx(2.645e-15, rel=0.01)
    assert plan["per_side"] == pytest.approx(1.354e-12, rel=0.01)
    assert plan["total_factor"] == pytest.approx(59, rel=0.02)
    assert plan["tracking_bound_ohm"] == pytest.approx(300, rel=0.02)
    assert plan["reference_energy"] == pytest.approx(2.9e-12, rel=0.05)


def test_tracking_bound_scales_inversely_with_capacitance():
    one = sizing.tracking_bound(1.35e-12, 500e3, -70)
    assert sizing.tracking_bound(2.7e-12, 500e3, -70) == pytest.approx(one / 2)
    assert sizing.tracking_bound(1.35e-12, 500e3, -64) == pytest.approx(one * 10 ** 0.3)


@pytest.mark.parametrize("bad", [None, "1.0", "abc", math.nan, math.inf, True])
def test_garbled_input_fails(bad):
    with pytest.raises((TypeError, ValueError)):
        sizing.sampling_capacitance(10, bad, 300)


@pytest.mark.parametrize("bad", [0, -1.0])
def test_non_positive_input_fails(bad):
    with pytest.raises(ValueError):
        sizing.sampling_power(10, bad, 300)


@pytest.mark.parametrize("bits", [0, 10.0, "10", None])
def test_bad_resolution_fails(bits):
    with pytest.raises(ValueError):
        sizing.sampling_capacitance(bits, 1.0, 300)


def test_missing_input_fails():
    with pytest.raises(TypeError):
        sizing.sampling_capacitance(10, 1.0)
