# ------------------------------------------------------------------
# budget.py   noise, distortion and gain-error budgets of a run
# ------------------------------------------------------------------

import argparse
import importlib
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lpf import LpfError
from lpf.noise import (BAND_HZ, BOLTZMANN, SIGNAL_RMS_V, OtaNoise, band_integral,
                       capacitor_values, folded_variance, input_transfer, read_devices)
from lpf.wave import read_wave

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

ROOT            = Path(__file__).resolve().parent.parent
DEFAULT_RUN     = "build/signoff/lpf"
NETWORKS        = ["cells/lpf_scn1.spice", "cells/lpf_scn2.spice", "cells/lpf_scn3.spice"]
MOS_UNIT        = ("sky130_fd_pr__nfet_01v8", 8.0, 8.0)
MIM_UNIT        = ("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0)
MIM_KIND        = MIM_UNIT[0]

NOISE_FILE      = "vout_noise.txt"
JUNCTION_FILE   = "junction_noise.txt"
DR_TOLERANCE_DB = 0.01
MILLER          = ("xccn", "xccp")

TONE_HZ         = 1e3
STEP            = 1e-4
SHARES          = ("ota_gain", "ota_settling", "switches", "mos_cv", "all")

MIM_ARRAYS      = ("CIN", "C3", "D3", "K32")
MIM_DW_UM       = 0.15

# One MIM instance draws all its m units together, with a relative sigma of
# sw_mm_cmim (0.47 %) over the square root of its whole area in um2, as the
# SKY130 SPICE models apply it in their section "MIM Capacitor Model".
MIM_MISMATCH    = 0.47e-2

# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise LpfError(f"{folder}: no such run folder")
    return folder


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such file")
    return path.read_text()


def read_figures(path):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise LpfError(f"{path}:{number}: not a 'name = value' line")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LpfError(f"{path}:{number}: {name} = {text} is not a number") from None
        if not np.isfinite(value):
            raise LpfError(f"{path}:{number}: {name} = {text} is not finite")
        if name in figures:
            raise LpfError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise LpfError(f"{path}: {name} was not printed")
    return figures[name]


def read_temperature(path):
    found = re.findall(r"(?mi)^\s*\.temp\s+(\S+)\s*$", read_text(path))
    if len(found) != 1:
        raise LpfError(f"{path}: expected one .temp line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise LpfError(f"{path}: .temp {found[0]} is not a number") from None


def unit_caps(figures, path):
    return {MOS_UNIT: figure(figures, "mos_unit_ff", path) * 1e-15,
            MIM_UNIT: figure(figures, "mim_unit_ff", path) * 1e-15}


def ladder_devices():
    return read_devices("\n".join(read_text(ROOT / path) for path in NETWORKS))


def device_cap(devices, instance, units, source):
    if instance not in devices:
        raise LpfError(f"{source}: no instance {instance}")
    device = devices[instance]
    unit = (device.kind, device.w, device.l)
    if unit not in units:
        raise LpfError(f"{source}: {instance}: no unit capacitance for {unit}")
    return device.m * units[unit]


def miller_cap(path, units):
    found = re.search(r"(?ims)^\s*\.subckt\s+lpf_ota\b.*?^\s*\.ends\b", read_text(path))
    if not found:
        raise LpfError(f"{path}: no subcircuit lpf_ota")
    devices = read_devices(found[0])
    return sum(device_cap(devices, instance, units, path) for instance in MILLER)

# ------------------------------------------------------------------
# Noise at VOUT
# ------------------------------------------------------------------


def noise_at_vout(folder):
    """PSDs at VOUT (V^2/Hz) that the noise bench run in folder wrote, from 300 Hz
    to 64 kHz, with each OTA's in-band and folded parts added."""
    wave = read_wave(Path(folder) / NOISE_FILE, scale="frequency")
    spectra = {"freq": wave["frequency"],
               "ktc": sum(wave[f"ktc{index}"] for index in (1, 2, 3))}
    for index in (1, 2, 3):
        spectra[f"ota{index}"] = wave[f"ota{index}_inband"] + wave[f"ota{index}_folded"]
    spectra["total"] = wave["total"]
    parts = spectra["ktc"] + sum(spectra[f"ota{index}"] for index in (1, 2, 3))
    if not np.allclose(parts, spectra["total"], rtol=1e-4, atol=0):
        raise LpfError(f"{Path(folder) / NOISE_FILE}: the parts do not add up to the total")
    return spectra


@dataclass
class MillerCheck:
    c_miller: float
    formula: float
    folded: float


@dataclass
class NoiseSection:
    sources: dict
    total: float
    dr_db: float
    bench_dr_db: float
    switched: dict
    miller: dict


def miller_checks(folder, figures, log):
    """Each OTA's folded noise at its junction in its transfer phase, beside the
    kT/C of its Miller capacitance, which a feedback factor and the OTA's excess
    noise multiply."""
    temp_c = read_temperature(folder / "header.spice")
    c_miller = miller_cap(folder / "cells.spice", unit_caps(figures, log))
    wave = read_wave(folder / JUNCTION_FILE, scale="frequency")
    formula = BOLTZMANN * (temp_c + 273.15) / c_miller
    checks = {}
    for index in (1, 2, 3):
        ota = OtaNoise(wave["frequency"], {"transfer": wave[f"e{index}"]})
        checks[index] = MillerCheck(c_miller, formula, float(folded_variance(ota, "transfer")))
    return checks


def noise_section(folder):
    log = folder / "command.log"
    figures = read_figures(log)
    bench_dr_db = figure(figures, "dr_db", log)
    wave = read_wave(folder / NOISE_FILE, scale="frequency")
    freq = wave["frequency"]
    if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[-1]:
        raise LpfError(f"{folder / NOISE_FILE} does not cover 300 Hz to 3.4 kHz")

    sources = {}
    for index in (1, 2, 3):
        for column, name in ((f"ktc{index}", "kT/C"), (f"ota{index}_inband", f"OTA {index} in-band"),
                             (f"ota{index}_folded", f"OTA {index} folded")):
            sources[(index, name)] = float(band_integral(np.interp(BAND_HZ, freq, wave[column])))
    total = sum(sources.values())
    dr_db = float(20 * np.log10(SIGNAL_RMS_V / np.sqrt(total)))
    if abs(dr_db - bench_dr_db) > DR_TOLERANCE_DB:
        raise LpfError(f"recomputed dynamic range {dr_db:.3f} dB differs from dr_db = "
                       f"{bench_dr_db:.2f} in {log} by more than {DR_TOLERANCE_DB} dB")

    switched = {index: (figure(figures, f"named_j{index}_pf", log),
                        figure(figures, f"switched_j{index}_pf", log)) for index in (1, 2, 3)}
    return NoiseSection(sources, total, dr_db, bench_dr_db, switched,
                        miller_checks(folder, figures, log))

# ------------------------------------------------------------------
# Distortion shares
# ------------------------------------------------------------------


def distortion_section(folder):
    params_path = folder / "params.svh"
    if not params_path.is_file():
        raise LpfError(f"{params_path}: no such file")
    try:
        model = importlib.import_module("lpf.model")
    except ImportError as error:
        raise LpfError(f"lpf.model cannot be imported ({error})") from None

    try:
        params = model.read_parameters(params_path)
        with tempfile.TemporaryDirectory(prefix="lpf_budget_") as work:
            shares = model.distortion_shares(Path(work), params)
    except OSError as error:
        raise LpfError(f"behavioural model: {error}") from None

    missing = [name for name in SHARES if name not in shares]
    if missing:
        raise LpfError(f"distortion_shares returned no {', '.join(missing)}")
    result = {}
    for name in SHARES:
        value = shares[name]
        # A THD of 0 dB or above is a failed model run, never a share.
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value >= 0:
            raise LpfError(f"distortion_shares returned {name} = {value!r}")
        result[name] = float(value)
    return result

# ------------------------------------------------------------------
# Gain error from MIM mismatch
# ------------------------------------------------------------------


@dataclass
class ArrayShare:
    units: int
    area_um2: float
    sigma: float
    sensitivity: float
    share_db: float


@dataclass
class GainSection:
    gain_db: float
    arrays: dict
    rss_db: float


def gain_db(caps, freq=TONE_HZ):
    return float(20 * np.log10(np.abs(input_transfer(caps, [freq])[0])))


def sensitivity(caps, name, freq=TONE_HZ):
    """Gain change in dB per unit relative change of one capacitor."""
    up, down = dict(caps), dict(caps)
    up[name] *= 1 + STEP
    down[name] *= 1 - STEP
    return (gain_db(up, freq) - gain_db(down, freq)) / (2 * STEP)


def mim_sigma(units, w, l):
    return MIM_MISMATCH / np.sqrt(units * (w + MIM_DW_UM) * (l + MIM_DW_UM))


def gain_section(noise_folder):
    log = noise_folder / "command.log"
    devices = ladder_devices()
    caps = capacitor_values(devices, unit_caps(read_figures(log), log))

    arrays = {}
    for name in MIM_ARRAYS:
        device = devices["x" + name.lower()]
        if device.kind != MIM_KIND:
            raise LpfError(f"{name} is a {device.kind}, not a MIM array")
        area = device.m * (device.w + MIM_DW_UM) * (device.l + MIM_DW_UM)
        sigma = mim_sigma(device.m, device.w, device.l)
        slope = sensitivity(caps, name)
        arrays[name] = ArrayShare(device.m, area, sigma, slope, abs(slope) * sigma)

    rss = float(np.sqrt(sum(share.share_db ** 2 for share in arrays.values())))
    return GainSection(gain_db(caps), arrays, rss)

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------


def largest(values):
    return max(values, key=values.get)


def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    numeric = [all(re.fullmatch(r"[-+]?[\d.]+", row[index]) for row in rows)
               for index in range(len(header))]
    lines = []
    for row in cells:
        fields = [text.rjust(width) if right else text.ljust(width)
                  for text, width, right in zip(row, widths, numeric)]
        lines.append("  ".join(fields).rstrip())
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def noise_lines(section, source):
    rows = [[str(junction), name, f"{np.sqrt(power) * 1e6:.2f}",
             f"{100 * power / section.total:.1f}", source]
            for (junction, name), power in section.sources.items()]
    rows.append(["", "total", f"{np.sqrt(section.total) * 1e6:.2f}", "100.0", source])
    lines = ["1. Noise at VOUT, 300 Hz to 3.4 kHz", ""]
    lines += table(["Junction", "Source", "Noise (uV rms)", "Share (%)", "Run"], rows)

    junction, name = largest(section.sources)
    lines += ["",
              f"Largest source: {name} at junction {junction} ({source})",
              f"Dynamic range:  {section.dr_db:.2f} dB for 1.0 Vpp, recomputed ({source})",
              f"Bench dr_db:    {section.bench_dr_db:.2f} dB ({source}, command.log)", ""]

    rows = [[str(junction), f"{named:.3f}", f"{counted:.3f}", f"{counted / named:.3f}", source]
            for junction, (named, counted) in section.switched.items()]
    lines += ["Capacitance that takes each OTA's transfer-phase error, named capacitors",
              "against every capacitance switched at the junction, by net:", ""]
    lines += table(["Junction", "Named (pF)", "Counted (pF)", "Ratio", "Run"], rows)

    rows = [[str(index), f"{check.c_miller * 1e12:.2f}", f"{np.sqrt(check.formula) * 1e6:.2f}",
             f"{np.sqrt(check.folded) * 1e6:.2f}", f"{check.folded / check.formula:.2f}", source]
            for index, check in section.miller.items()]
    lines += ["", "Folded OTA noise at each junction in its transfer phase, against the",
              "kT/C of the Miller capacitance (their ratio is the feedback factor times",
              "the OTA's excess noise):", ""]
    lines += table(["OTA", "Miller (pF)", "kT/C (uV rms)", "Folded (uV rms)",
                    "Ratio (power)", "Run"], rows)
    return lines


def distortion_lines(shares, source):
    rows = [[name, f"{value:.2f}", source] for name, value in shares.items()]
    single = {name: value for name, value in shares.items() if name != "all"}
    lines = ["2. Distortion at 1 kHz, behavioural model, one nonideality at a time", ""]
    lines += table(["Share", "THD (dB)", "Run"], rows)
    lines += ["", f"Largest share: {largest(single)} ({source})"]
    return lines


def gain_lines(section, source):
    rows = [[name, str(share.units), f"{share.area_um2:.0f}", f"{share.sigma * 1e6:.1f}",
             f"{share.sensitivity:+.3f}", f"{share.share_db * 1e3:.3f}", source]
            for name, share in section.arrays.items()]
    shares = {name: share.share_db for name, share in section.arrays.items()}
    lines = [f"3. Gain error at 1 kHz from MIM mismatch, ladder gain {section.gain_db:.4f} dB", ""]
    lines += table(["Array", "Units", "Area (um2)", "Sigma (ppm)", "dB per dC/C",
                    "Share (mdB)", "Run"], rows)
    lines += ["",
              f"Largest share: {largest(shares)} ({source})",
              f"RSS, 1 sigma:  {section.rss_db * 1e3:.3f} mdB ({source})",
              f"RSS, 3 sigma:  {3 * section.rss_db * 1e3:.3f} mdB ({source})",
              "Sigma is 0.47 % over the square root of the array area in um2, the",
              "MIM mismatch of the SKY130 SPICE models. Arrays are independent."]
    return lines

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lpf.budget",
                                     description="Print the noise, distortion and gain-error "
                                                 "budgets of a sign-off run.")
    parser.add_argument("--run", help=f"sign-off run folder, {DEFAULT_RUN} by default")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    label = args.run or DEFAULT_RUN
    run = Path(args.run) if args.run else ROOT / DEFAULT_RUN
    if not run.is_dir():
        print(f"lpf.budget: {label}: no such run folder", file=sys.stderr)
        return 1

    # A failed section is named on its own line, and the others still print.
    sections = [("noise", "noise", noise_section, noise_lines),
                ("distortion", "model", distortion_section, distortion_lines),
                ("gain error", "noise", gain_section, gain_lines)]
    output = [f"Budgets of digit-lowpass at {args.corner}, run {label}"]
    failures = []
    for title, bench, compute, render in sections:
        try:
            result = compute(bench_folder(run, bench, args.corner))
        except LpfError as error:
            failures.append(f"lpf.budget: {title}: {error}")
            continue
        output += [""] + render(result, f"{label} {bench} {args.corner}")

    if len(output) > 1:
        print("\n".join(output))
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
