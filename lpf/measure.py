# ------------------------------------------------------------------
# measure.py   sampled figures of the filter benches
# ------------------------------------------------------------------

import numpy as np

from lpf import LpfError

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

SAMPLE_LEAD_S  = 20e-9
TONE_SAMPLES   = 128
HARMONICS      = range(2, 11)
COHERENCE_DB   = -100.0
RAMP_FRACTION  = 0.99
SETTLE_BAND_V  = 2e-3
STUCK_V        = 0.15
NODE_LEVELS     = {"v1": "vl1", "v2": "vl2", "vout": "vcm"}
OTA_RANGE_V     = (0.25, 1.56)
OTA_LEVEL_TOL_V = 10e-3
OTA_INDICES     = (1, 2, 3)

# ------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------


def falling_crossings(time, signal, threshold):
    level = signal - threshold
    edges = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    fraction = level[edges] / (level[edges] - level[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def sample_edges(wave, phase="p1"):
    time = wave["time"]
    line = wave[phase]

    # twin.txt carries no vdd column, so the top of the phase line stands in for the supply there.
    if "vdd" in wave:
        supply = wave["vdd"]
    else:
        supply = np.full_like(line, line.max())

    edges = falling_crossings(time, line, 0.5 * supply)
    edges = edges[edges - SAMPLE_LEAD_S >= time[0]]
    if edges.size == 0:
        raise LpfError(f"{wave.path}: no falling edge of {phase}")
    return edges


def sample(wave, names, edges):
    return {name: np.interp(edges - SAMPLE_LEAD_S, wave["time"], wave[name])
            for name in names}


def tone_edges(wave, phase="p1"):
    edges = sample_edges(wave, phase)
    if edges.size < TONE_SAMPLES:
        raise LpfError(f"{wave.path}: {edges.size} clock periods on {phase}, "
                       f"{TONE_SAMPLES} needed")
    return edges[:TONE_SAMPLES]

# ------------------------------------------------------------------
# Gain and THD
# ------------------------------------------------------------------


def folded_bin(index, count):
    index %= count
    return min(index, count - index)


def tone_figures(vsig, vout):
    count = len(vsig)
    source = np.fft.rfft(vsig - vsig.mean())
    output = np.fft.rfft(vout - vout.mean())

    tone = 1 + np.argmax(np.abs(source[1:]))
    tone_power = abs(source[tone]) ** 2
    leakage = np.sum(np.abs(source[1:]) ** 2) - tone_power
    if tone_power == 0:
        raise LpfError("vsig carries no tone")
    if leakage > tone_power * 10 ** (COHERENCE_DB / 10):
        raise LpfError(f"record is not coherent: vsig leakage at "
                       f"{10 * np.log10(leakage / tone_power):.1f} dB")

    fundamental = abs(output[tone]) ** 2
    harmonics = sum(abs(output[folded_bin(order * tone, count)]) ** 2 for order in HARMONICS)
    if fundamental == 0 or harmonics == 0:
        raise LpfError("output fundamental or harmonics are exactly zero")

    gain_db = 20 * np.log10(abs(output[tone]) / abs(source[tone]))
    thd_db = 10 * np.log10(harmonics / fundamental)
    return gain_db, thd_db


def gain_thd(wave, output="vout", phase="p1"):
    samples = sample(wave, ["vsig", output], tone_edges(wave, phase))
    try:
        return tone_figures(samples["vsig"], samples[output])
    except LpfError as error:
        raise LpfError(f"{wave.path}: {output}: {error}") from None

# ------------------------------------------------------------------
# Mismatch sample flag
# ------------------------------------------------------------------


def mismatch_sample(wave):
    """True where the record's sampled column is 1 throughout, False where
    it is 0 throughout or absent."""
    if "sampled" not in wave:
        return False
    flag = wave["sampled"]
    if np.all(flag == 1):
        return True
    if np.all(flag == 0):
        return False
    raise LpfError(f"{wave.path}: sampled column is neither 0 nor 1 throughout")

# ------------------------------------------------------------------
# Power and overdrive
# ------------------------------------------------------------------


def power_uw(wave):
    edges = tone_edges(wave)
    start, stop = edges[0], edges[-1]

    time = wave["time"]
    draw = wave["vdd"] * (wave["idd"] + wave["ibias"])
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, draw)], draw[inside],
                             [np.interp(stop, time, draw)]))

    return 1e6 * np.trapezoid(values, window) / (stop - start)


def overdrive_v(waves):
    worst = []
    for wave in waves:
        samples = sample(wave, ["v1", "j1", "v2", "j2", "vth"], sample_edges(wave))
        worst.append(np.min(samples["v1"] - samples["j1"] - samples["vth"]))
        worst.append(np.min(samples["v2"] - samples["j2"] - samples["vth"]))
    if not worst:
        raise LpfError("no waveform given for overdrive")
    return min(worst)

# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------


def first_reach(time, signal, target):
    above = np.flatnonzero(signal >= target)
    if above.size == 0:
        raise LpfError(f"signal never reaches {target:g}")
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (target - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def settle_ms(wave):
    time, vdd = wave["time"], wave["vdd"]
    if vdd[-1] <= 0:
        raise LpfError(f"{wave.path}: vdd ends at {vdd[-1]:g} V")
    ramp_end = first_reach(time, vdd, RAMP_FRACTION * vdd[-1])

    edges = sample_edges(wave)
    samples = sample(wave, list(NODE_LEVELS), edges)
    run_ms = 1e3 * (time[-1] - ramp_end)

    # stuck filter
    for node, level in NODE_LEVELS.items():
        if abs(samples[node][-1] - wave[level][-1]) > STUCK_V:
            return run_ms

    first_settled = 0
    for values in samples.values():
        outside = np.flatnonzero(np.abs(values - values[-1]) > SETTLE_BAND_V)
        if outside.size:
            first_settled = max(first_settled, outside[-1] + 1)

    settle_time = edges[first_settled] - SAMPLE_LEAD_S
    return max(0.0, 1e3 * (settle_time - ramp_end))

# ------------------------------------------------------------------
# MOS filter against its MIM twin
# ------------------------------------------------------------------


def twin_thd(wave):
    thd_mos_db = gain_thd(wave, "vout", "p1")[1]
    thd_mim_db = gain_thd(wave, "voutm", "p1m")[1]
    return thd_mos_db, thd_mim_db, thd_mos_db - thd_mim_db

# ------------------------------------------------------------------
# OTA open-loop gain over the output range
# ------------------------------------------------------------------


def ota_gain_db(wave):
    """Lowest open-loop gain of each OTA over the levels of the table
    (columns level, outN, gainN_db), and the lowest of all. A level that
    the range leaves out, or an output that misses its level, fails."""
    level = wave["level"]
    if level.min() > OTA_RANGE_V[0] or level.max() < OTA_RANGE_V[1]:
        raise LpfError(f"{wave.path}: levels span {level.min():g} V to {level.max():g} V, "
                       f"not {OTA_RANGE_V[0]} V to {OTA_RANGE_V[1]} V")
    gains = {}
    for index in OTA_INDICES:
        miss = np.abs(wave[f"out{index}"] - level)
        if miss.max() > OTA_LEVEL_TOL_V:
            worst = np.argmax(miss)
            raise LpfError(f"{wave.path}: out{index} sits at {wave[f'out{index}'][worst]:g} V "
                           f"for a level of {level[worst]:g} V")
        gains[index] = wave[f"gain{index}_db"].min()
    return gains, min(gains.values())
