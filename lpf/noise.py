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
SWITCHED   = {1: ("CIN", "D1", "K21"),
              2: ("K12", "K32"),
              3: ("K23", "D3")}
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


def charge_transfers(caps, freq):
    inverse = np.linalg.inv(ladder_matrix(caps, freq))
    return {junction: inverse[..., 2, junction - 1] for junction in SWITCHED}


def input_transfer(caps, freq):
    half = np.sqrt(np.exp(2j * np.pi * np.asarray(freq, dtype=float) / CLOCK_HZ))
    return caps["CIN"] / half * charge_transfers(caps, freq)[1]

# ------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------


@dataclass
class OtaNoise:
    """Closed-loop noise PSD at one summing junction (V^2/Hz), and the loop's
    closed-loop bandwidth."""
    freq: np.ndarray
    psd: np.ndarray
    f_cl: float


def band_integral(values):
    return np.trapezoid(values, BAND_HZ)


def white_psd(variance):
    return 2 * variance / CLOCK_HZ


def ktc_power(cap, temp_c, gain2):
    variance = 2 * BOLTZMANN * (temp_c + 273.15) * cap
    return band_integral(white_psd(variance) * gain2)


def check_ota(ota):
    freq, psd = np.asarray(ota.freq, dtype=float), np.asarray(ota.psd, dtype=float)
    if freq.shape != psd.shape or freq.size < 2:
        raise LpfError("OTA noise needs matching frequency and PSD arrays")
    if np.any(np.diff(freq) <= 0) or np.any(psd <= 0):
        raise LpfError("OTA noise frequencies must increase and its PSD must be positive")
    if freq[0] > BAND_HZ[0]:
        raise LpfError(f"OTA noise starts at {freq[0]:g} Hz, above the band")

    # Stop short of the closed-loop roll-off and the folded part is cut off unseen.
    if freq[-1] < 10 * ota.f_cl:
        raise LpfError(f"OTA noise ends at {freq[-1]:g} Hz, below ten times "
                       f"f_cl = {ota.f_cl:g} Hz")
    if psd[-1] > psd[freq > NYQUIST_HZ].max() * 10 ** (-END_DROP_DB / 10):
        raise LpfError(f"junction noise at {freq[-1]:g} Hz is less than {END_DROP_DB:g} dB "
                       f"below its peak, so the folded part is cut off")
    return freq, psd


def psd_at(freq, psd, points):
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(psd)))


def folded_variance(ota):
    """Junction noise above the Nyquist frequency, which sampling folds into 0 to 64 kHz.
    The PSD is the closed-loop noise at the summing junction, so it carries its own roll-off."""
    freq, psd = check_ota(ota)
    above = freq > NYQUIST_HZ
    band = np.concatenate(([NYQUIST_HZ], freq[above]))
    density = np.concatenate((psd_at(freq, psd, [NYQUIST_HZ]), psd[above]))
    return np.trapezoid(density, band)


def ota_power(ota, switched_cap, gain2):
    freq, psd = check_ota(ota)
    inband = band_integral(psd_at(freq, psd, BAND_HZ) * switched_cap ** 2 * gain2)
    folded = band_integral(white_psd(folded_variance(ota)) * switched_cap ** 2 * gain2)
    return inband, folded

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------


@dataclass
class NoiseBudget:
    ktc: dict
    ota_inband: dict
    ota_folded: dict
    total: float
    dr_db: float


def estimate(caps, temp_c, otas):
    missing = [name for name in CAPACITORS if name not in caps]
    if missing:
        raise LpfError(f"missing capacitors: {', '.join(missing)}")
    absent = [junction for junction in SWITCHED if junction not in otas]
    if absent:
        raise LpfError(f"missing OTA noise for junctions: {absent}")

    gain2 = {junction: np.abs(transfer) ** 2
             for junction, transfer in charge_transfers(caps, BAND_HZ).items()}

    ktc = {}
    ota_inband = {}
    ota_folded = {}
    for junction, names in SWITCHED.items():
        for name in names:
            ktc[name] = float(ktc_power(caps[name], temp_c, gain2[junction]))
        switched_cap = sum(caps[name] for name in names)
        inband, folded = ota_power(otas[junction], switched_cap, gain2[junction])
        ota_inband[junction], ota_folded[junction] = float(inband), float(folded)

    total = sum(ktc.values()) + sum(ota_inband.values()) + sum(ota_folded.values())
    dr_db = float(20 * np.log10(SIGNAL_RMS_V / np.sqrt(total)))
    return NoiseBudget(ktc, ota_inband, ota_folded, total, dr_db)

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
