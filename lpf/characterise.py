# ------------------------------------------------------------------
# characterise.py   model parameters from block simulations
# ------------------------------------------------------------------

import numpy as np
from scipy.optimize import curve_fit

from lpf import LpfError

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

UNIT_ORDER     = 3
UNIT_FIT_TOL   = 5e-3
SWITCH_FIT_TOL = 0.2
SLEW_FRACTION  = (0.2, 0.8)

# ------------------------------------------------------------------
# MOS unit
# ------------------------------------------------------------------


def unit_polynomial(gate_v, cgg_f, channel_v, level_v, span_v):
    """Cubic fit of the unit's gate capacitance against d = (gate - channel) - X0,
    X0 = level - channel, over the gates in span_v. Returns C0 ... C3 (F/V^k)."""
    gate_v, cgg_f = np.asarray(gate_v, dtype=float), np.asarray(cgg_f, dtype=float)
    if gate_v.shape != cgg_f.shape or gate_v.size < 2 * (UNIT_ORDER + 1):
        raise LpfError("unit capacitance needs matching gate and cgg points, at least eight")
    if np.any(cgg_f <= 0) or not np.all(np.isfinite(cgg_f)):
        raise LpfError("unit capacitance is not positive everywhere")

    inside = (gate_v >= span_v[0]) & (gate_v <= span_v[1])
    if inside.sum() < 2 * (UNIT_ORDER + 1):
        raise LpfError(f"fewer than eight unit points between {span_v[0]:g} V and {span_v[1]:g} V")
    d = gate_v[inside] - level_v
    coefficients = np.polynomial.polynomial.polyfit(d, cgg_f[inside], UNIT_ORDER)

    error = np.polynomial.polynomial.polyval(d, coefficients) / cgg_f[inside] - 1
    if np.max(np.abs(error)) > UNIT_FIT_TOL:
        raise LpfError(f"unit capacitance fit is off by {100 * np.max(np.abs(error)):.2f} %")
    return [float(value) for value in coefficients]

# ------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------


def switch_conductance(gate_v, pass_v, gn, vn, gp, vp):
    """On-conductance of the transmission gate at a passed level: its NMOS and
    PMOS in triode, each linear in its own gate overdrive."""
    pass_v = np.asarray(pass_v, dtype=float)
    return gn * np.maximum(gate_v - vn - pass_v, 0) + gp * np.maximum(pass_v - vp, 0)


def switch_law(pass_v, resistance, gate_v):
    """Fit of switch_conductance to the on-resistance, returned as GN, VN, GP, VP.
    The fit weighs relative error, so the peak near mid-supply counts fully."""
    pass_v = np.asarray(pass_v, dtype=float)
    resistance = np.abs(np.asarray(resistance, dtype=float))
    if pass_v.shape != resistance.shape or pass_v.size < 8:
        raise LpfError("switch resistance needs matching level and resistance points, at least eight")
    if not np.all(np.isfinite(resistance)) or np.any(resistance == 0):
        raise LpfError("switch resistance is zero or not finite")

    conductance = 1 / resistance
    guess = [conductance.max() / gate_v, 0.5, conductance.max() / gate_v / 2, 0.5]
    try:
        fitted, _ = curve_fit(lambda v, *law: switch_conductance(gate_v, v, *law),
                              pass_v, conductance, p0=guess, sigma=conductance,
                              maxfev=20000)
    except RuntimeError as error:
        raise LpfError(f"switch resistance fit failed: {error}") from None
    error = switch_conductance(gate_v, pass_v, *fitted) / conductance - 1
    if np.max(np.abs(error)) > SWITCH_FIT_TOL:
        raise LpfError(f"switch resistance fit is off by {100 * np.max(np.abs(error)):.1f} %")
    return [float(value) for value in fitted]

# ------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------


def unity_gain_hz(freq, gain):
    """First frequency at which the open-loop gain magnitude falls through 1."""
    freq, gain = np.asarray(freq, dtype=float), np.abs(np.asarray(gain)).astype(float)
    if freq.shape != gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise LpfError("gain needs increasing frequencies")
    crossing = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if crossing.size == 0:
        raise LpfError("open-loop gain never falls through 1")
    index = crossing[0]
    log_f = np.log(freq[index:index + 2])
    log_g = np.log(gain[index:index + 2])
    return float(np.exp(log_f[0] - log_g[0] * (log_f[1] - log_f[0]) / (log_g[1] - log_g[0])))


def crossing_time(time, output, level, rising, after):
    signed = (output - level) * (1 if rising else -1)
    found = np.flatnonzero((signed[:-1] < 0) & (signed[1:] >= 0) & (time[1:] > after))
    if found.size == 0:
        raise LpfError(f"output never {'rises' if rising else 'falls'} through {level:.4f} V")
    index = found[0]
    fraction = (level - output[index]) / (output[index + 1] - output[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def slew_rates(time, output, low_v, high_v):
    """Rise and fall slew rates of a pulse response from low_v up to high_v and
    back, each timed between 20 % and 80 % of the step."""
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 4:
        raise LpfError("pulse response needs matching time and output points")
    if high_v <= low_v:
        raise LpfError("pulse must step up from low_v to high_v")
    levels = [low_v + fraction * (high_v - low_v) for fraction in SLEW_FRACTION]
    span = levels[1] - levels[0]

    rise_start = crossing_time(time, output, levels[0], True, time[0])
    rise_end = crossing_time(time, output, levels[1], True, rise_start)
    fall_start = crossing_time(time, output, levels[1], False, rise_end)
    fall_end = crossing_time(time, output, levels[0], False, fall_start)
    return span / (rise_end - rise_start), span / (fall_end - fall_start)


def tail_time_constants(time, output, low_v, high_v, rise_at, fall_at, early, late):
    """Time constants of the last part of a pulse response, rise and fall, each
    from the residue to the settled level at early and late seconds after its edge."""
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 4:
        raise LpfError("pulse response needs matching time and output points")
    if not 0 < early < late:
        raise LpfError("tail needs 0 < early < late")
    constants = []
    for edge, settled in ((rise_at, high_v), (fall_at, low_v)):
        residue = [abs(np.interp(edge + delay, time, output) - settled) for delay in (early, late)]
        if residue[1] <= 0 or residue[1] >= residue[0]:
            raise LpfError(f"pulse response does not settle after {edge * 1e6:.2f} us")
        constants.append((late - early) / np.log(residue[0] / residue[1]))
    return tuple(float(value) for value in constants)
