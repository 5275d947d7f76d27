# ------------------------------------------------------------------
# test_characterise.py   fits of the block simulations
# ------------------------------------------------------------------

import numpy as np
import pytest

from lpf import LpfError
from lpf.characterise import (slew_rates, switch_conductance, switch_law,
                              tail_time_constants, unit_polynomial, unity_gain_hz)

# ------------------------------------------------------------------
# Bench grids
# ------------------------------------------------------------------

GATES   = np.round(np.arange(0.70, 1.7501, 0.05), 2)
CHANNEL = 0.20
LEVEL   = 1.37
SPAN    = (1.0, 1.75)
CUBIC   = (487e-15, 21e-15, -12e-15, 5e-15)

GATE_V  = 1.8
PASSED  = np.round(np.arange(0.10, 1.7001, 0.05), 2)

FREQ    = np.logspace(3, 8, 101)

TIME    = np.linspace(0, 16e-6, 8001)
LOW_V   = 1.37
STEP_V  = 0.164

# ------------------------------------------------------------------
# MOS unit
# ------------------------------------------------------------------


def unit_curve(coefficients):
    d = GATES - LEVEL
    cgg = sum(value * d ** power for power, value in enumerate(coefficients))
    # depletion below the span, which the fit must leave out
    return np.where(GATES < SPAN[0], 0.6 * cgg, cgg)


@pytest.mark.parametrize("slope", [21e-15, -21e-15])
def test_unit_cubic(slope):
    coefficients = (CUBIC[0], slope) + CUBIC[2:]
    fitted = unit_polynomial(GATES, unit_curve(coefficients), CHANNEL, LEVEL, SPAN)
    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad value
    assert fitted == pytest.approx(coefficients, rel=1e-6, abs=0)
    assert np.sign(fitted[1]) == np.sign(slope)

    # the fit is about the level, whatever the channel
    assert unit_polynomial(GATES, unit_curve(coefficients), 0.0, LEVEL, SPAN) == \
        pytest.approx(fitted, rel=1e-9, abs=0)


def test_unit_short_span_fails():
    with pytest.raises(LpfError, match="fewer than eight"):
        unit_polynomial(GATES, unit_curve(CUBIC), CHANNEL, LEVEL, (1.0, 1.3))


def test_unit_few_points_fails():
    with pytest.raises(LpfError, match="at least eight"):
        unit_polynomial(GATES[:7], unit_curve(CUBIC)[:7], CHANNEL, LEVEL, (0.5, 2.0))


@pytest.mark.parametrize("bad", [0.0, -487e-15, np.nan])
def test_unit_not_positive_fails(bad):
    cgg = unit_curve(CUBIC)
    cgg[12] = bad
    with pytest.raises(LpfError, match="not positive"):
        unit_polynomial(GATES, cgg, CHANNEL, LEVEL, SPAN)


def test_unit_kink_fails():
    cgg = CUBIC[0] * (1 + 0.2 * np.abs(GATES - LEVEL))
    with pytest.raises(LpfError, match="fit is off"):
        unit_polynomial(GATES, cgg, CHANNEL, LEVEL, SPAN)

# ------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------


def test_switch_conductance_known():
    law = (2e-3, 0.6, 1e-3, 0.5)
    conductance = switch_conductance(GATE_V, [0.2, 0.9, 1.5], *law)
    assert conductance == pytest.approx([2.0e-3, 1.0e-3, 1.0e-3], rel=1e-12, abs=0)


@pytest.mark.parametrize("law", [(2e-3, 0.6, 1e-3, 0.5),
                                 (1e-3, 0.5, 2.5e-3, 0.7)])
def test_switch_law_recovered(law):
    resistance = 1 / switch_conductance(GATE_V, PASSED, *law)
    assert switch_law(PASSED, resistance, GATE_V) == pytest.approx(law, rel=1e-2, abs=0)


@pytest.mark.parametrize("bad", [0.0, np.inf])
def test_switch_open_or_shorted_fails(bad):
    resistance = 1 / switch_conductance(GATE_V, PASSED, 2e-3, 0.6, 1e-3, 0.5)
    resistance[10] = bad
    with pytest.raises(LpfError, match="zero or not finite"):
        switch_law(PASSED, resistance, GATE_V)


def test_switch_few_points_fails():
    resistance = 1 / switch_conductance(GATE_V, PASSED[:7], 2e-3, 0.6, 1e-3, 0.5)
    with pytest.raises(LpfError, match="at least eight"):
        switch_law(PASSED[:7], resistance, GATE_V)

# ------------------------------------------------------------------
# OTA unity-gain frequency
# ------------------------------------------------------------------


def one_pole(dc_gain, pole_hz, freq=FREQ):
    return dc_gain / (1 + 1j * freq / pole_hz)


@pytest.mark.parametrize("dc_gain, pole_hz", [(3000, 2e3), (800, 25e3)])
def test_unity_gain(dc_gain, pole_hz):
    gain = np.abs(one_pole(dc_gain, pole_hz))
    assert unity_gain_hz(FREQ, gain) == pytest.approx(dc_gain * pole_hz, rel=1e-2)


# a complex gain must count by its magnitude, not its real part
def test_unity_gain_complex():
    assert unity_gain_hz(FREQ, one_pole(3000, 2e3)) == pytest.approx(6e6, rel=1e-2)


@pytest.mark.parametrize("dc_gain, pole_hz", [(3000, 1e5), (0.5, 1e3)])
def test_no_crossing_fails(dc_gain, pole_hz):
    with pytest.raises(LpfError, match="never falls through 1"):
        unity_gain_hz(FREQ, np.abs(one_pole(dc_gain, pole_hz)))


@pytest.mark.parametrize("freq", [FREQ[::-1], np.insert(FREQ, 50, FREQ[50])])
def test_unordered_frequency_fails(freq):
    with pytest.raises(LpfError, match="increasing"):
        unity_gain_hz(freq, np.abs(one_pole(3000, 2e3, freq)))

# ------------------------------------------------------------------
# OTA slew
# ------------------------------------------------------------------


def edge(start, rate):
    # slewing to 85 % of the step, then settling with a matching slope
    corner = 0.85 * STEP_V
    tau = (STEP_V - corner) / rate
    elapsed = np.maximum(TIME - start, 0)
    settling = STEP_V - (STEP_V - corner) * np.exp(-(elapsed - corner / rate) / tau)
    return np.where(elapsed * rate < corner, elapsed * rate, settling)


def pulse(rise, fall):
    down = edge(8.01e-6, fall) if fall else 0
    return LOW_V + edge(0.11e-6, rise) - down


@pytest.mark.parametrize("rise, fall", [(5e6, 2e6), (2e6, 5e6)])
def test_slew_rates(rise, fall):
    rates = slew_rates(TIME, pulse(rise, fall), LOW_V, LOW_V + STEP_V)
    assert rates == pytest.approx((rise, fall), rel=1e-2)


def test_pulse_never_returns_fails():
    with pytest.raises(LpfError, match="never falls"):
        slew_rates(TIME, pulse(5e6, 0.0), LOW_V, LOW_V + STEP_V)


def test_pulse_short_of_step_fails():
    with pytest.raises(LpfError, match="never rises"):
        slew_rates(TIME, pulse(5e6, 2e6), LOW_V, LOW_V + 2 * STEP_V)


# ------------------------------------------------------------------
# OTA tail
# ------------------------------------------------------------------


def tail_pulse(rise_tau, fall_tau):
    up = np.where(TIME > 0.11e-6, 1 - np.exp(-(TIME - 0.11e-6) / rise_tau), 0)
    down = np.where(TIME > 8.01e-6, 1 - np.exp(-(TIME - 8.01e-6) / fall_tau), 0)
    return LOW_V + STEP_V * (up - down)


@pytest.mark.parametrize("rise_tau, fall_tau", [(0.4e-6, 0.7e-6), (0.7e-6, 0.4e-6)])
def test_tail_time_constants(rise_tau, fall_tau):
    tails = tail_time_constants(TIME, tail_pulse(rise_tau, fall_tau), LOW_V, LOW_V + STEP_V,
                                0.11e-6, 8.01e-6, 1.9e-6, 3.8e-6)
    assert tails == pytest.approx((rise_tau, fall_tau), rel=1e-2)


def test_tail_that_never_settles_fails():
    output = tail_pulse(0.4e-6, 0.7e-6)
    output[TIME > 9e-6] = LOW_V + 0.5 * STEP_V
    with pytest.raises(LpfError, match="does not settle"):
        tail_time_constants(TIME, output, LOW_V, LOW_V + STEP_V, 0.11e-6, 8.01e-6, 1.9e-6, 3.8e-6)
