"""kT/C sizing of the capacitor DAC and the figures of merit."""

import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a whole number of at least 1, not {bits!r}")
    return bits


def sampling_capacitance(bits, full_scale, kelvin):
    """C_s = 12 kT 2^(2N) / V_FS^2, in farad."""
    bits = _bits(bits)
    full_scale = _number("full_scale", full_scale)
    kelvin = _number("kelvin", kelvin)
    return 12 * BOLTZMANN * kelvin * 2 ** (2 * bits) / full_scale**2


def sampling_power(bits, rate, kelvin):
    """P_s = 12 kT fs 2^(2N), in watt."""
    bits = _bits(bits)
    rate = _number("rate", rate)
    kelvin = _number("kelvin", kelvin)
    return 12 * BOLTZMANN * kelvin * rate * 2 ** (2 * bits)


def enob(sndr_db):
    """ENOB = (SNDR - 1.76) / 6.02."""
    return (_number("sndr_db", sndr_db, positive=False) - 1.76) / 6.02


def figure_of_merit(power, rate, enob_bits):
    """FoM = P / (fs 2^ENOB), in joule per conversion step."""
    power = _number("power", power)
    rate = _number("rate", rate)
    enob_bits = _number("enob_bits", enob_bits, positive=False)
    return power / (rate * 2**enob_bits)


def tracking_bound(capacitance, frequency, hd3_dbc):
    """Even part of the sampler's on-resistance over the input range that gives this HD3.

    A tracking error R(v) C dv/dt with R = R0 + dR (v/A)^2 on a full-scale sine
    puts dR C w / 4 into the third harmonic.
    """
    capacitance = _number("capacitance", capacitance)
    frequency = _number("frequency", frequency)
    ratio = 10 ** (_number("hd3_dbc", hd3_dbc, positive=False) / 20)
    return 4 * ratio / (capacitance * 2 * math.pi * frequency)


# sky130 cap_mim_m3_1: area capacitance, edge bias and Pelgrom factor of the kit's model
MIM_AREA_CAPACITANCE = 2e-15
MIM_EDGE_BIAS = 0.15
MIM_MISMATCH = 0.47e-2


def mim_unit(side_um):
    drawn = _number("side_um", side_um)
    area = (drawn + MIM_EDGE_BIAS) ** 2
    return MIM_AREA_CAPACITANCE * area, MIM_MISMATCH / math.sqrt(area)


def dac_plan(bits=10, reference=1.2, hot_celsius=105.0, dnl_lsb=0.7, sigmas=4.0, unit_um=1.0, rate=1e6):
    """The capacitor DAC's numbers, from kT/C up to the drawn unit."""
    full_scale = 2 * _number("reference", reference)
    kelvin = _number("hot_celsius", hot_celsius, positive=False) + ZERO_CELSIUS
    per_side_ktc = 2 * sampling_capacitance(bits, full_scale, kelvin)
    units = 2 ** (_bits(bits) - 1)

    # mid-scale code: bit 8 step less every lower step, over both sides
    independent = units - 1
    sigma_unit_max = _number("dnl_lsb", dnl_lsb) / _number("sigmas", sigmas) / math.sqrt(independent)
    area_min = (MIM_MISMATCH / sigma_unit_max) ** 2
    per_side_matching = units * MIM_AREA_CAPACITANCE * area_min
    unit, sigma_unit = mim_unit(unit_um)
    per_side = units * unit

    # reset: both sides charged to half of vref; switching adds at most as much again
    reset_energy = 2 * 0.5 * per_side * reference**2
    energy = reset_energy + 0.5 * reset_energy
    return {
        "ktc_per_side": per_side_ktc,
        "sigma_unit_max": sigma_unit_max,
        "matching_factor": per_side_matching / per_side_ktc,
        "minimum_mim_factor": per_side / per_side_matching,
        "unit": unit,
        "sigma_unit": sigma_unit,
        "per_side": per_side,
        "total_factor": per_side / per_side_ktc,
        "tracking_bound_ohm": tracking_bound(per_side, rate / 2, -70),
        "reference_energy": energy,
        "reference_power": energy * _number("rate", rate),
    }


if __name__ == "__main__":
    plan = dac_plan()
    print(f"kT/C per side at 105 C   {plan['ktc_per_side'] * 1e15:8.1f} fF")
    print(f"factor from matching     {plan['matching_factor']:8.1f}")
    print(f"factor from minimum MIM  {plan['minimum_mim_factor']:8.1f}")
    print(f"unit capacitor           {plan['unit'] * 1e15:8.2f} fF")
    print(f"total per side           {plan['per_side'] * 1e12:8.3f} pF")
    print(f"sampler even-part bound  {plan['tracking_bound_ohm']:8.0f} ohm")
    print(f"reference energy         {plan['reference_energy'] * 1e12:8.2f} pJ per conversion")
