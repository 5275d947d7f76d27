# ------------------------------------------------------------------
# noise.py   in-band noise estimate of the LDI ladder
# ------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from lpf import LpfError

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

BOLTZMANN    = 1.380649e-23
CLOCK_HZ     = 128e3
NYQUIST_HZ   = CLOCK_HZ / 2
BAND_HZ      = np.linspace(300.0, 3400.0, 3101)
SIGNAL_RMS_V = 0.5 / np.sqrt(2)

END_DROP_DB  = 30.0

CAPACITORS = ("CIN", "C1", "D1", "K12", "C2", "K21", "K23", "C3", "D3", "K32")
INSTANCES  = {name: "x" + name.lower() for name in CAPACITORS}
KINDS      = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1")

# ------------------------------------------------------------------
# Ladder transfers
# ------------------------------------------------------------------


def ladder_matrix(caps, freq):
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / CLOCK_HZ)
    half = np.sqrt(z)

    # unknowns u1, u2, v3; one row per summing junction
    matrix = np.zeros(z.shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = caps["C1"] + caps["D1"] - caps["C1"] / z
    matrix[..., 0, 1] = caps["K21"] / half
    matrix[..., 1, 0] = -caps["K12"]
    matrix[..., 1, 1] = caps["C2"] * (half - 1 / half)
    matrix[..., 1, 2] = caps["K32"]
    matrix[..., 2, 1] = -caps["K23"] / half
    matrix[..., 2, 2] = caps["C3"] + caps["D3"] - caps["C3"] / z
    return matrix


def input_transfer(caps, freq):
    half = np.sqrt(np.exp(2j * np.pi * np.asarray(freq, dtype=float) / CLOCK_HZ))
    inverse = np.linalg.inv(ladder_matrix(caps, freq))
    return caps["CIN"] / half * inverse[..., 2, 0]


def source_transfers(caps, switched, held, freq):
    """Transfer to VOUT, read at the end of phase 1, of each error sample and
    junction charge.

    e1, e2 and e3 are the OTAs' junction errors at the end of their transfer
    phases, e1h, e2h and e3h those at the end of the phase in which they
    hold. q1 to q3 are charges put on the junctions. switched[k] is the
    capacitance that carries junction k's transfer-phase error, held[k] the
    capacitance between its plates and the junction itself, which carries
    the error that the junction held while the plates sat on VVG. The ladder
    matrix holds u2 half a period late, so each right-hand side of its second
    row is multiplied by z."""
    z = np.exp(2j * np.pi * np.asarray(freq, dtype=float) / CLOCK_HZ)
    one = np.ones_like(z)
    zero = np.zeros_like(z)
    sides = {"e1":  (switched[1] * one, caps["K12"] * one, zero),
             "e1h": (held[1] * one, zero, zero),
             "e2":  (zero, switched[2] * z, caps["K23"] * one),
             "e2h": (-caps["K21"] * one, held[2] * one, zero),
             "e3":  (zero, zero, switched[3] * one),
             "e3h": (zero, -caps["K32"] * z, held[3] * one),
             "q1":  (one, zero, zero),
             "q2":  (zero, z, zero),
             "q3":  (zero, zero, one)}

    inverse = np.linalg.inv(ladder_matrix(caps, freq))
    transfers = {}
    for name, side in sides.items():
        u3 = sum(inverse[..., 2, row] * side[row] for row in range(3))
        transfers[name] = u3 / z + (1.0 if name == "e3h" else 0.0)
    return transfers

# ------------------------------------------------------------------
# Switched capacitance
# ------------------------------------------------------------------


@dataclass
class Plate:
    """A net switched between VVG and a summing junction, with its whole
    capacitance and the part of it that goes to that junction. That part
    has no voltage across it while the plate sits on the junction, so it
    carries the error that the junction held while the plate sat on VVG,
    and none of the transfer-phase error."""
    net: str
    total: float
    to_junction: float

    @property
    def switched(self):
        return self.total - self.to_junction


def switched_capacitance(plates, across):
    """Capacitance that takes an OTA's error charge at its junction. A damping
    capacitor lies across its integrator in the transfer phase with its gate
    on the OTA's own output, so its named part takes none."""
    return sum(plate.switched for plate in plates) - across


def held_capacitance(plates):
    return sum(plate.to_junction for plate in plates)


def sampled_charge(plates, temp_c):
    """kT/C charge variance put on the junction in one clock period (C^2): each
    plate is sampled twice, on its whole capacitance."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return sum(2 * kt * plate.total for plate in plates)

# ------------------------------------------------------------------
# OTA noise
# ------------------------------------------------------------------

# OTA, phase in which the sample is taken, and its time after the OTA's
# transfer-phase sample, in clock periods
SAMPLES = {"e1":  (1, "transfer", 0.0),
           "e1h": (1, "hold",    -0.5),
           "e2":  (2, "transfer", 0.0),
           "e2h": (2, "hold",     0.5),
           "e3":  (3, "transfer", 0.0),
           "e3h": (3, "hold",    -0.5)}


@dataclass
class OtaNoise:
    """Noise PSD (V^2/Hz) that one OTA's own devices put on its summing junction
    inside the filter, held in the phase in which it transfers and in the
    phase in which it holds."""
    freq: np.ndarray
    junction: dict


def band_integral(values):
    return np.trapezoid(values, BAND_HZ)


def white_psd(variance):
    return 2 * variance / CLOCK_HZ


def psd_at(freq, psd, points):
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(psd)))


def junction_psd(ota, phase):
    freq = np.asarray(ota.freq, dtype=float)
    if phase not in ota.junction:
        raise LpfError(f"OTA noise has no junction PSD in its {phase} phase")
    psd = np.asarray(ota.junction[phase], dtype=float)
    if freq.shape != psd.shape or freq.size < 2:
        raise LpfError("OTA noise needs matching frequency and PSD arrays")
    if np.any(np.diff(freq) <= 0) or np.any(psd <= 0):
        raise LpfError("OTA noise frequencies must increase and its PSD must be positive")
    if freq[0] > BAND_HZ[0]:
        raise LpfError(f"OTA noise starts at {freq[0]:g} Hz, above the band")
    above = freq > NYQUIST_HZ
    if not above.any():
        raise LpfError("OTA noise stops below the Nyquist frequency")

    # Stop short of the loop's roll-off and the folded part is cut off unseen.
    if psd[-1] > psd[above].max() * 10 ** (-END_DROP_DB / 10):
        raise LpfError(f"junction noise at {freq[-1]:g} Hz in the {phase} phase is less than "
                       f"{END_DROP_DB:g} dB below its peak, so the folded part is cut off")
    return freq, psd


def folded_variance(ota, phase):
    """Junction noise above the Nyquist frequency, which sampling folds into 0 to 64 kHz."""
    freq, psd = junction_psd(ota, phase)
    above = freq > NYQUIST_HZ
    band = np.concatenate(([NYQUIST_HZ], freq[above]))
    density = np.concatenate((psd_at(freq, psd, [NYQUIST_HZ]), psd[above]))
    return np.trapezoid(density, band)

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------


@dataclass
class NoiseBudget:
    parts: dict
    density: dict
    switched: dict
    total: float
    dr_db: float


def ota_densities(otas, transfers, freq):
    """PSDs at VOUT of each OTA. Below 64 kHz its noise is one process, read at
    every sample while the loops hold the junction to it, so those paths add
    as complex transfers. The folded part of each sample is a white sequence
    of its own."""
    inband, folded = {}, {}
    for index, ota in otas.items():
        path, folded[index] = 0, 0
        for name, (owner, phase, delay) in SAMPLES.items():
            if owner != index:
                continue
            turn = np.exp(2j * np.pi * freq / CLOCK_HZ * delay)
            path = path + transfers[name] * turn
            folded[index] = (folded[index] + white_psd(folded_variance(ota, phase))
                             * np.abs(transfers[name]) ** 2)
        inband_freq, inband_psd = junction_psd(ota, "transfer")
        inband[index] = psd_at(inband_freq, inband_psd, freq) * np.abs(path) ** 2
    return inband, folded


def switched_values(plates, across):
    missing = [index for index in (1, 2, 3) if index not in plates]
    if missing:
        raise LpfError(f"no switched plates for junctions {missing}")
    for index, found in plates.items():
        if not found:
            raise LpfError(f"junction {index} has no switched plate")
        for plate in found:
            # a few tenths of a fF either way is the AC solution's own error
            if not -1e-3 * plate.total <= plate.to_junction < plate.total:
                raise LpfError(f"{plate.net}: {plate.to_junction:g} F to its junction against "
                               f"{plate.total:g} F in all")
    switched = {index: switched_capacitance(plates[index], across.get(index, 0.0))
                for index in (1, 2, 3)}
    held = {index: held_capacitance(plates[index]) for index in (1, 2, 3)}
    return switched, held


def estimate(caps, plates, across, temp_c, otas, freq=BAND_HZ):
    """Noise at VOUT from kT/C and the OTAs. plates[k] lists the switched plates of
    junction k and across[k] the named capacitance across integrator k."""
    missing = [name for name in CAPACITORS if name not in caps]
    if missing:
        raise LpfError(f"missing capacitors: {', '.join(missing)}")
    absent = [index for index in (1, 2, 3) if index not in otas]
    if absent:
        raise LpfError(f"missing OTA noise for junctions: {absent}")
    freq = np.asarray(freq, dtype=float)
    if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[-1]:
        raise LpfError("the density must cover 300 Hz to 3.4 kHz")

    switched, held = switched_values(plates, across)
    transfers = source_transfers(caps, switched, held, freq)
    inband, folded = ota_densities(otas, transfers, freq)

    density = {"freq": freq}
    for index in (1, 2, 3):
        charge = sampled_charge(plates[index], temp_c)
        density[f"ktc{index}"] = white_psd(charge) * np.abs(transfers[f"q{index}"]) ** 2
        density[f"ota{index}_inband"] = inband[index]
        density[f"ota{index}_folded"] = folded[index]
    sources = [key for key in density if key != "freq"]
    density["total"] = sum(density[key] for key in sources)

    parts = {key: float(band_integral(np.interp(BAND_HZ, freq, density[key]))) for key in sources}
    total = sum(parts.values())
    dr_db = float(20 * np.log10(SIGNAL_RMS_V / np.sqrt(total)))
    return NoiseBudget(parts, density, switched, total, dr_db)


def worst_error_pct(estimates, runs):
    """Largest difference of an estimate from its run, in percent of the run."""
    missing = [index for index in estimates if index not in runs]
    if missing:
        raise LpfError(f"no run for OTA {', '.join(map(str, missing))}")
    return max(abs(100 * (estimates[index] / runs[index] - 1)) for index in estimates)


def offset_responses(caps, plates, across):
    """DC change of VOUT for one volt of input offset on each OTA."""
    switched, held = switched_values(plates, across)
    transfers = source_transfers(caps, switched, held, [0.0])
    return {1: float((transfers["e1"][0] + transfers["e1h"][0]).real),
            2: float((transfers["e2"][0] + transfers["e2h"][0]).real),
            3: float((transfers["e3"][0] + transfers["e3h"][0]).real)}

# ------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    m: int


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LpfError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text, name, instance):
    try:
        return float(text)
    except ValueError:
        raise LpfError(f"{instance}: {name}={text} is not a plain number") from None


def read_devices(text):
    devices = {}
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        instance = tokens[0].lower()
        kinds = [token for token in tokens if token.lower() in KINDS]
        if not instance.startswith("x") or not kinds:
            continue

        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if "w" not in params or "l" not in params:
            raise LpfError(f"{instance}: w or l missing")
        multiplier = number(params.get("m", "1"), "m", instance)
        if "mult" in params and number(params["mult"], "mult", instance) != multiplier:
            raise LpfError(f"{instance}: mult and m differ")
        if multiplier != int(multiplier) or multiplier < 1:
            raise LpfError(f"{instance}: m={params['m']} is not a positive integer")
        if instance in devices:
            raise LpfError(f"{instance}: instance appears twice")

        devices[instance] = Device(kinds[0].lower(), number(params["w"], "w", instance),
                                   number(params["l"], "l", instance), int(multiplier))
    return devices


def capacitor_values(devices, unit_caps):
    caps = {}
    for name, instance in INSTANCES.items():
        if instance not in devices:
            raise LpfError(f"netlist has no instance {instance}")
        device = devices[instance]
        unit = (device.kind, device.w, device.l)
        if unit not in unit_caps:
            raise LpfError(f"{instance}: no unit capacitance for {unit}")
        caps[name] = device.m * unit_caps[unit]
    return caps

# ------------------------------------------------------------------
# Device noise of a .noise summary
# ------------------------------------------------------------------


def device_totals(names):
    """Vectors of a .noise summary that each hold one device's whole noise
    (ngspice adds one vector for each of its parts)."""
    noise = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(noise)
    return [name for name in noise
            if not any(name[cut] in "._" and name[:cut] in known for cut in range(7, len(name)))]


def device_path(name):
    """Flat instance path of a device total (onoise.m.xint1.x2.msky... gives
    xint1.x2.msky...)."""
    rest = name[len("onoise"):]
    if not rest.startswith((".", "_")) or len(rest) < 2:
        raise LpfError(f"{name}: not a device noise vector")
    letter, dot, path = rest[1:].partition(".")
    # a device at the top level keeps its own name (onoise_rbias)
    return path if dot and len(letter) == 1 else rest[1:]


def owned_psd(wave, owners):
    """PSD at the output of the devices under the given instance paths, after
    checking that the device totals add up to the whole output noise."""
    totals = device_totals(list(wave))
    if not totals:
        raise LpfError(f"{wave.path}: no device noise vectors")
    whole = sum(wave[name] ** 2 for name in totals)
    spectrum = wave["onoise_spectrum"] ** 2
    if np.any(np.abs(whole - spectrum) > 1e-3 * spectrum):
        raise LpfError(f"{wave.path}: device noise does not add up to the output noise")
    prefixes = tuple(owner + "." for owner in owners)
    owned = [name for name in totals if device_path(name).startswith(prefixes)]
    if not owned:
        raise LpfError(f"{wave.path}: no noise from {', '.join(owners[:3])}")
    return sum(wave[name] ** 2 for name in owned)
