# ------------------------------------------------------------------
# model.py   Icarus runs of the ladder model
# ------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lpf import LpfError
from lpf.measure import tone_figures
from lpf.noise import CLOCK_HZ

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

ROOT         = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "lpf_model.sv"
BENCH_SOURCE = ROOT / "model" / "lpf_model_tb.sv"
SOURCES      = [BENCH_SOURCE, MODEL_SOURCE]
PARAMS_NAME  = "params.svh"
PLAN_NAME    = "plan.txt"
OUT_NAME     = "tones.txt"
BINARY_NAME  = "lpf_model.vvp"
HEADER       = "tone index vsig vout"
DEFAULT_DIR  = ROOT / "build" / "model"

MIM_UNIT     = 102.2e-15
AMPLITUDE_V  = 0.507
PASSBAND_HZ  = 1e3
STOPBAND_HZ  = 8e3
RIPPLE_HZ    = np.arange(300.0, 3000.0 + 1, 50.0)
SETTLE       = 320
MIN_RECORD   = 128

LINE = re.compile(r"localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*(\S+?)\s*;")

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

PARAMETERS = {
    "T_CLOCK":      1 / CLOCK_HZ,
    "T_ON":         1 / CLOCK_HZ / 2 - 30e-9,
    "VDD":          1.8,
    "VVG":          0.2,
    "VL1":          1.37,
    "VL2":          1.37,
    "VCM":          0.9,
    "R_SOURCE":     600.0,
    "X0":           1.37 - 0.2,
    "N_C1":         236.0,
    "N_D1":         34.0,
    "N_K12":        31.0,
    "N_C2":         240.0,
    "N_K21":        38.0,
    "N_K23":        30.0,
    "CL_C1":        0.0,
    "CL_D1":        0.0,
    "CL_K12":       0.0,
    "CL_C2":        0.0,
    "CL_K21":       0.0,
    "CL_K23":       0.0,
    "C_CIN":        74 * MIM_UNIT,
    "C_C3":         201 * MIM_UNIT,
    "C_D3":         29 * MIM_UNIT,
    "C_K32":        34 * MIM_UNIT,
    "CP_J1":        0.0,
    "CP_J2":        0.0,
    "CP_J3":        0.0,
    "MOS_C0":       486e-15,
    "MOS_C1":       0.0,
    "MOS_C2":       0.0,
    "MOS_C3":       0.0,
    "OTA1_GAIN":    1e9,
    "OTA1_OFFSET":  0.0,
    "OTA1_VMIN":    0.0,
    "OTA1_VMAX":    1.8,
    "OTA1_LEVEL":   1.37,
    "OTA1_FU":      1e12,
    "OTA1_SR_RISE": 1e12,
    "OTA1_SR_FALL": 1e12,
    "OTA1_TAIL_RISE": 0.0,
    "OTA1_TAIL_FALL": 0.0,
    "OTA2_GAIN":    1e9,
    "OTA2_OFFSET":  0.0,
    "OTA2_VMIN":    0.0,
    "OTA2_VMAX":    1.8,
    "OTA2_LEVEL":   1.37,
    "OTA2_FU":      1e12,
    "OTA2_SR_RISE": 1e12,
    "OTA2_SR_FALL": 1e12,
    "OTA2_TAIL_RISE": 0.0,
    "OTA2_TAIL_FALL": 0.0,
    "OTA3_GAIN":    1e9,
    "OTA3_OFFSET":  0.0,
    "OTA3_VMIN":    0.0,
    "OTA3_VMAX":    1.8,
    "OTA3_LEVEL":   0.9,
    "OTA3_FU":      1e12,
    "OTA3_SR_RISE": 1e12,
    "OTA3_SR_FALL": 1e12,
    "OTA3_TAIL_RISE": 0.0,
    "OTA3_TAIL_FALL": 0.0,
    "TG_GN":        1e12,
    "TG_VN":        0.0,
    "TG_GP":        1e12,
    "TG_VP":        0.0,
}

OTAS = (1, 2, 3)

# OTAk_LEVEL only shapes a finite gain and MOS_C0 sizes the ladder, so both
# keep their given values in every run.
GROUPS = {
    "ota_gain":     [f"OTA{k}_{name}" for k in OTAS for name in ("GAIN", "OFFSET", "VMIN", "VMAX")],
    "ota_settling": [f"OTA{k}_{name}" for k in OTAS
                     for name in ("FU", "SR_RISE", "SR_FALL", "TAIL_RISE", "TAIL_FALL")]
                    + ["CP_J1", "CP_J2", "CP_J3"],
    "switches":     ["TG_GN", "TG_VN", "TG_GP", "TG_VP"],
    "mos_cv":       ["MOS_C1", "MOS_C2", "MOS_C3"],
}
IDEAL = {group: {name: PARAMETERS[name] for name in names} for group, names in GROUPS.items()}


def check_names(names):
    unknown = [name for name in names if name not in PARAMETERS]
    missing = [name for name in PARAMETERS if name not in names]
    if unknown:
        raise LpfError(f"unknown parameters: {', '.join(unknown)}")
    if missing:
        raise LpfError(f"missing parameters: {', '.join(missing)}")


def updated(params, overrides):
    check_names(params)
    unknown = [name for name in overrides if name not in PARAMETERS]
    if unknown:
        raise LpfError(f"unknown parameters: {', '.join(unknown)}")
    return {**params, **overrides}


def real_value(name, value):
    if isinstance(value, bool):
        raise LpfError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LpfError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LpfError(f"{name} = {value!r} is not finite")
    return number


def write_parameters(path, params):
    check_names(params)
    width = max(len(name) for name in PARAMETERS)
    lines = ["// " + "-" * 66,
             f"// {PARAMS_NAME}   parameters of the ladder model",
             "// " + "-" * 66,
             "// Generated by lpf/model.py; do not edit.",
             ""]
    lines += [f"localparam real {name:<{width}} = {real_value(name, params[name])!r};"
              for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no parameter file")

    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise LpfError(f"{path}:{number}: garbled line: {raw}")
        name, text = match.groups()
        if name in params:
            raise LpfError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = real_value(name, float(text))
        except ValueError:
            raise LpfError(f"{path}:{number}: {name} = {text} is not a number") from None

    check_names(params)
    return params

# ------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------


@dataclass
class ToneRecord:
    freq: float
    amplitude: float
    vsig: np.ndarray
    vout: np.ndarray


def plan_lines(plan):
    lines = []
    for entry in plan:
        try:
            freq, amplitude, settle, record = entry
        except (TypeError, ValueError):
            raise LpfError(f"plan entry {entry!r} is not (freq, amplitude, settle, record)") from None
        freq = real_value("freq", freq)
        amplitude = real_value("amplitude", amplitude)
        if freq <= 0 or int(settle) != settle or int(record) != record or settle < 1 or record < 1:
            raise LpfError(f"plan entry {entry!r} is out of range")
        lines.append(f"{freq!r} {amplitude!r} {int(settle)} {int(record)}")
    if not lines:
        raise LpfError("plan holds no tone")
    return lines


def tool(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LpfError(f"{command[0]} not found") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LpfError(f"{what} failed with exit code {result.returncode}: {tail}")


def read_records(path, plan):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no model output")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER.split():
        raise LpfError(f"{path}: header is not '{HEADER}'")

    samples = [[] for _ in plan]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            tone, index = int(fields[0]), int(fields[1])
            vsig, vout = float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise LpfError(f"{path}:{number}: garbled line: {line}") from None
        if len(fields) != 4 or not 0 <= tone < len(plan) or index != len(samples[tone]):
            raise LpfError(f"{path}:{number}: unexpected line: {line}")
        if not (math.isfinite(vsig) and math.isfinite(vout)):
            raise LpfError(f"{path}:{number}: value not finite")
        samples[tone].append((vsig, vout))

    records = []
    for tone, (entry, values) in enumerate(zip(plan, samples)):
        freq, amplitude, _, record = entry
        if len(values) != record:
            raise LpfError(f"{path}: tone {tone} has {len(values)} samples, {record} expected")
        values = np.array(values)
        records.append(ToneRecord(float(freq), float(amplitude), values[:, 0], values[:, 1]))
    return records


def run(folder, params, plan):
    """Records of the plan's tones, plan entries being
    (freq, amplitude, settle_clocks, record_clocks)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = plan_lines(plan)
    write_parameters(folder / PARAMS_NAME, params)
    (folder / PLAN_NAME).write_text("\n".join(lines) + "\n")

    binary = folder / BINARY_NAME
    output = folder / OUT_NAME
    for stale in (binary, output):
        stale.unlink(missing_ok=True)

    tool(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] + [str(source) for source in SOURCES],
         "iverilog")
    if not binary.is_file():
        raise LpfError(f"{binary}: iverilog wrote no output")
    tool(["vvp", "-n", str(binary), f"+plan={folder / PLAN_NAME}", f"+out={output}"], "vvp")
    return read_records(output, plan)

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def record_clocks(freq):
    """Shortest whole number of tone periods, at least MIN_RECORD samples."""
    if freq != int(freq):
        raise LpfError(f"tone at {freq:g} Hz is not on a 1 Hz grid")
    clocks = int(CLOCK_HZ) // math.gcd(int(freq), int(CLOCK_HZ))
    return clocks * math.ceil(MIN_RECORD / clocks)


def tone_gain_thd(record):
    return tone_figures(record.vsig, record.vout)


def refined(gains, index):
    """Gain at the vertex of the parabola through a grid point and its neighbours."""
    if index == 0 or index == len(gains) - 1:
        return gains[index]
    low, middle, high = gains[index - 1:index + 2]
    curvature = high - 2 * middle + low
    if curvature == 0:
        return middle
    return middle - (high - low) ** 2 / (8 * curvature)


def figures(folder, params):
    tones = list(RIPPLE_HZ) + [STOPBAND_HZ]
    plan = [(freq, AMPLITUDE_V, SETTLE, record_clocks(freq)) for freq in tones]
    records = dict(zip(tones, run(folder, params, plan)))

    gains = np.array([tone_gain_thd(records[freq])[0] for freq in RIPPLE_HZ])
    gain_db, thd_db = tone_gain_thd(records[PASSBAND_HZ])
    ripple_db = refined(gains, np.argmax(gains)) - refined(gains, np.argmin(gains))
    atten_db = gain_db - tone_gain_thd(records[STOPBAND_HZ])[0]
    return {"gain_db": float(gain_db), "thd_db": float(thd_db),
            "ripple_db": float(ripple_db), "atten_8k_db": float(atten_db)}


def distortion_shares(folder, params):
    """THD at 1 kHz with one group of nonidealities at a time, and with all."""
    check_names(params)
    plan = [(PASSBAND_HZ, AMPLITUDE_V, SETTLE, record_clocks(PASSBAND_HZ))]
    trials = {}
    for group in IDEAL:
        trial = dict(params)
        for other, overrides in IDEAL.items():
            if other != group:
                trial.update(overrides)
        trials[group] = trial
    trials["all"] = params
    return {group: float(tone_gain_thd(run(Path(folder) / group, trial, plan)[0])[1])
            for group, trial in trials.items()}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lpf.model",
                                     description="Figures of the ladder model from a parameter file.")
    parser.add_argument("params", help="params.svh with every model parameter")
    parser.add_argument("--folder", default=str(DEFAULT_DIR), help="run folder")
    args = parser.parse_args(argv)

    try:
        results = figures(args.folder, read_parameters(args.params))
    except LpfError as error:
        print(f"lpf.model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name:<12} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
