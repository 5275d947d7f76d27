# ------------------------------------------------------------------
# datasheet.py   filter datasheet from the sign-off runs
# ------------------------------------------------------------------

import argparse
import csv
import importlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker         # noqa: E402
import numpy as np               # noqa: E402

from lpf import LpfError                                  # noqa: E402
from lpf.noise import BAND_HZ, CLOCK_HZ, INSTANCES, SIGNAL_RMS_V, read_devices  # noqa: E402
from lpf.solver import DEFAULT_RELTOL, deck_reltol, solver_note, tolerance_text  # noqa: E402

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

ROOT            = Path(__file__).resolve().parent.parent
GENERATOR       = "lpf/datasheet.py"
EXTRACTED_MARK  = "* lpf_int1, extracted by the project"
VALUES_HEADER   = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCH     = "model"
STABILITY       = ("stab", "startup", "int1")

THD_DECKS       = {"tran": "run.sp", "twin": "run.sp", "model": "tone.sp"}
UNCONVERGED     = "The THD figures marked reltol 1e-3 were read at ngspice's default " \
                  "tolerance, which does not resolve the filter's distortion, so they are not " \
                  "converged and are not the circuit's THD."

RIPPLE_BAND_HZ  = (300.0, 3000.0)
REFERENCE_HZ    = 1e3
STOP_HZ         = 8e3
MOS_KIND        = "sky130_fd_pr__nfet_01v8"
MIM_KIND        = "sky130_fd_pr__cap_mim_m3_1"
MIM_FF_PER_UM2  = 2.0
MIM_DW_UM       = 0.15
PLOT_DPI        = 100

# Unit cells closer than twice this are one array outline, so the spaces
# between units count and the free corners beside short rows do not.
CLOSE_UM        = 1.0

RECORDS = {
    "response":    ("response_tt.csv",  ("freq_hz", "gain_db")),
    "linearity":   ("linearity_tt.csv", ("amplitude_vpp", "thd_db", "gain_db")),
    "temperature": ("temperature.csv",  ("temp_c", "gain_db")),
}
NOISE_KEYS = ("ktc", "ota1", "ota2", "ota3", "total")

PORTS = [
    ("VDD",   "supply",    "1.8 V (1.71 V to 1.89 V)"),
    ("VSS",   "supply",    "ground"),
    ("CLK",   "input",     "128 kHz clock, 50 % duty"),
    ("VIN",   "input",     "signal, 1.0 Vpp around VCM"),
    ("VOUT",  "output",    "filtered signal around VCM, 5 pF load"),
    ("IBIAS", "input",     "5 uA bias current into the cell"),
    ("VCM",   "reference", "VDD/2"),
    ("VVG",   "reference", "0.2 V, OTA virtual ground"),
    ("VL1",   "reference", "1.37 V, level of node 1"),
    ("VL2",   "reference", "1.37 V, level of node 2"),
]

BENCH_CONDITIONS = [
    ("Clock on CLK",        "128 kHz, 50 % duty, 2 ns edges", "through 50 ohm"),
    ("Bias current IBIAS",  "5 uA",                           "from VDD"),
    ("VCM",                 "VDD/2",                          "through 1 kohm"),
    ("VVG",                 "0.2 V",                          "through 1 kohm"),
    ("VL1 and VL2",         "1.37 V",                         "through 1 kohm"),
    ("Load on VOUT",        "5 pF",                           "49 MIM units of 7 um"),
    ("Signal source",       "1 kHz, 1.0 Vpp at VOUT",         "600 ohm"),
]

# Drawn arrays: GDS instance prefix, schematic file and its instances
DRAWN = [
    ("CIN",           "cin",    "lpf_scn1", ("xcin",)),
    ("C1 and D1",     "c1d1",   "lpf_scn1", ("xc1", "xd1")),
    ("K21",           "k21",    "lpf_scn1", ("xk21",)),
    ("Miller, OTA 1", "miller", "lpf_ota",  ("xccn", "xccp")),
]
UNDRAWN = [
    ("K12",           "lpf_scn2", ("xk12",),         1),
    ("C2",            "lpf_scn2", ("xc2",),          1),
    ("K32",           "lpf_scn2", ("xk32",),         1),
    ("K23",           "lpf_scn3", ("xk23",),         1),
    ("C3",            "lpf_scn3", ("xc3",),          1),
    ("D3",            "lpf_scn3", ("xd3",),          1),
    ("Miller, OTA 2 and OTA 3", "lpf_ota", ("xccn", "xccp"), 2),
]
SECTION_CELLS = ("lpf_scn1", "lpf_scn2", "lpf_scn3")

DESCRIPTION = """\
digit-lowpass is the voiceband anti-alias and reconstruction lowpass of a PCM
voice codec on a digital SKY130 chip. It is a third-order switched-capacitor
LDI ladder with a 0.2 dB Chebyshev response to 3.4 kHz, clocked at 128 kHz
from 1.8 V, and it is placed as the cell lpf_top.

Every internal integrating and coupling capacitor is an nfet_01v8 gate unit
with its channel at an OTA virtual ground and its gate at an OTA output. All
units on one output share one size and one bias, so they take the same charge
function of that node, their nonlinearities cancel and the transfer follows
from area ratios (charge mirrors). Only the capacitors on the input and output
nodes are cap_mim_m3_1, and the technique needs every gate unit in strong
inversion, which the overdrive row checks."""

# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------


@dataclass
class Row:
    config: str
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    low: float | None
    high: float | None
    corners: tuple
    samples: int
    statistic: str
    stretch: bool


@dataclass
class Config:
    name: str
    corners: dict
    rows: dict


def load_config(path, root):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    parts = []
    if "include" in data:
        included = Path(root) / data["include"]
        if not included.is_file():
            raise LpfError(f"{path}: included {included} is missing")
        parts.append(tomllib.loads(included.read_text()))
    parts.append(data)

    corners = {}
    specs = []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        specs += part.get("spec", [])
    if not corners:
        raise LpfError(f"{path}: no corners")

    rows = {}
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        for corner in spec.get("corners", []):
            if corner not in corners:
                raise LpfError(f"{path}: row {spec['name']} names unknown corner {corner}")
        rows[spec["name"]] = Row(
            config=path.stem, name=spec["name"], bench=bench, figure=spec["figure"],
            unit=spec["unit"],
            about=spec.get("about", spec["name"]), low=spec.get("min"), high=spec.get("max"),
            corners=tuple(spec.get("corners", corners)), samples=int(spec.get("samples", 0)),
            statistic=spec.get("statistic", ""), stretch=bool(spec.get("stretch", False)))
    return Config(path.stem, corners, rows)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no pending list")
    entries = []
    group = ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            heading = text.lstrip("#").strip()
            if heading and not set(heading) <= {"-"} and heading.split()[0] != path.name:
                group = heading
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise LpfError(f"{path}:{number}: entry without a note")
        entries.append((parts[0], group, parts[1]))
    return entries

# ------------------------------------------------------------------
# Run values and netlist tags
# ------------------------------------------------------------------


@dataclass
class Value:
    row: str
    where: str
    corner: str
    kind: str
    value: float
    unit: str
    run: Path
    tag: str
    reltol: float | None = None


def parse_where(where):
    """Corner, kind and bench sub-folders of a values.csv place."""
    found = re.fullmatch(r"(\w+)", where)
    if found:
        return found[1], "nominal", [found[1]]
    found = re.fullmatch(r"(\w+) sample (\d+)", where)
    if found:
        return found[1], "sample", [f"{found[1]}_sample_{found[2]}"]
    found = re.fullmatch(r"(\w+), (\w+) of (\d+) samples", where)
    if found:
        count = int(found[3])
        return found[1], found[2], [f"{found[1]}_sample_{index}" for index in range(1, count + 1)]
    raise LpfError(f"place '{where}' is not understood")


def folder_tag(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise LpfError(f"{cells} is missing, so the netlist of this run is unknown")
    lines = (line.strip() for line in cells.read_text().splitlines())
    return "extracted" if EXTRACTED_MARK in lines else "schematic"


def run_tag(run, row, folders):
    # The model bench runs no transistors, so it carries no cells.spice to read.
    if row.bench == MODEL_BENCH:
        return "model"
    tags = {folder_tag(Path(run) / "spec" / row.bench / folder) for folder in folders}
    if len(tags) != 1:
        raise LpfError(f"{run}: row {row.name} mixes netlists {sorted(tags)}")
    return tags.pop()


def is_thd(row):
    return "thd" in row.figure.split(".", 1)[1]


def run_reltol(run, row, folders):
    if not is_thd(row):
        return None
    if row.bench not in THD_DECKS:
        raise LpfError(f"row {row.name}: no deck of bench {row.bench} is known to hold its THD")
    tolerances = {deck_reltol(Path(run) / "spec" / row.bench / folder, THD_DECKS[row.bench])
                  for folder in folders}
    if len(tolerances) != 1:
        raise LpfError(f"{run}: row {row.name} mixes solver tolerances {sorted(tolerances)}")
    return tolerances.pop()


def read_values(run, config):
    run = Path(run)
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise LpfError(f"{path}: no values file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise LpfError(f"{path}: header must be {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise LpfError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        name, where, text, unit, _netlist = fields
        if name not in config.rows:
            raise LpfError(f"{path}:{number}: row {name} is not in {config.name}")
        row = config.rows[name]
        try:
            value = float(text)
        except ValueError:
            raise LpfError(f"{path}:{number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise LpfError(f"{path}:{number}: value '{text}' is not finite")
        if unit != row.unit:
            raise LpfError(f"{path}:{number}: unit {unit}, row {name} is in {row.unit}")
        try:
            corner, kind, folders = parse_where(where)
        except LpfError as error:
            raise LpfError(f"{path}:{number}: {error}") from None
        if corner not in config.corners:
            raise LpfError(f"{path}:{number}: unknown corner {corner}")
        values.append(Value(name, where, corner, kind, value, unit, run,
                            run_tag(run, row, folders), run_reltol(run, row, folders)))
    if not values:
        raise LpfError(f"{path}: no values")
    return values


def merge_values(runs, config):
    merged = {}
    for run in runs:
        for value in read_values(run, config):
            key = (value.row, value.where)
            if key in merged and merged[key].value != value.value:
                raise LpfError(f"row {value.row} at {value.where} reads {merged[key].value} in "
                               f"{merged[key].run} and {value.value} in {run}")
            merged.setdefault(key, value)
    return merged

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------


def number(value):
    return f"{value:.4g}"


def hertz(value):
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}"
    elif row.low is not None:
        text = f"at least {number(row.low)}"
    elif row.high is not None:
        text = f"at most {number(row.high)}"
    else:
        raise LpfError(f"row {row.name} has no limit")
    return text + " (stretch)" if row.stretch else text


def missed(row, value):
    return ((row.low is not None and value < row.low) or
            (row.high is not None and value > row.high))


def noted(text, *notes):
    notes = [note for note in notes if note]
    return text + (f" ({', '.join(notes)})" if notes else "")


def value_text(row, value, reltol=None):
    return noted(number(value), "missed" if missed(row, value) else None, solver_note(reltol))


def unconverged(values):
    return any(value.reltol is not None and value.reltol >= DEFAULT_RELTOL
               for value in values)


def pending_key(row):
    return f"{row.config}:spec:{row.name}"


def run_label(run):
    return Path(run).name


def nominal_rows(config, values, pending, include):
    """Table rows of limit, one value per corner, bench, netlist and run."""
    corners = list(config.corners)
    table = []
    for row in config.rows.values():
        if row.samples or not include(row):
            continue
        cells = []
        found = []
        for corner in corners:
            if corner not in row.corners:
                cells.append("")
                continue
            value = values.get((row.name, corner))
            if value is None:
                if pending_key(row) not in pending:
                    raise LpfError(f"row {row.name} has no value at {corner}")
                cells.append("pending")
                continue
            found.append(value)
            cells.append(value_text(row, value.value, value.reltol))
        tags = sorted({value.tag for value in found})
        if not tags:
            tags = ["model" if row.bench == MODEL_BENCH else ""]
        runs = sorted({run_label(value.run) for value in found})
        table.append([row.name, row.about[0].upper() + row.about[1:], limit_text(row)] + cells +
                     [row.unit, row.bench, ", ".join(tags), ", ".join(runs)])
    return table


def nominal_header(config):
    return (["Row", "Parameter", "Limit"] + list(config.corners) +
            ["Unit", "Bench", "Netlist", "Run"])


def mismatch_rows(config, values, pending):
    table = []
    for row in config.rows.values():
        if not row.samples:
            continue
        groups = {}
        for value in values.values():
            if value.row == row.name and value.kind != "nominal":
                groups.setdefault(value.corner, []).append(value)
        if not groups:
            if pending_key(row) not in pending:
                raise LpfError(f"row {row.name} has no mismatch sample")
            table.append([row.name, row.about[0].upper() + row.about[1:], limit_text(row),
                          "", "", "pending", row.unit, row.bench, "", ""])
            continue
        for corner in config.corners:
            if corner not in groups:
                continue
            group = groups[corner]
            numbers = [value.value for value in group]
            tolerances = {value.reltol for value in group}
            if len(tolerances) != 1:
                raise LpfError(f"row {row.name} mixes solver tolerances at {corner}")
            note = solver_note(tolerances.pop())
            if group[0].kind == "sample":
                count = str(len(group))
                reading = f"{value_text(row, min(numbers))} to {value_text(row, max(numbers))}"
            else:
                count = str(row.samples)
                reading = f"{value_text(row, numbers[0])} ({group[0].kind})"
            reading = noted(reading, note)
            table.append([row.name, row.about[0].upper() + row.about[1:], limit_text(row),
                          corner, count, reading, row.unit, row.bench,
                          ", ".join(sorted({value.tag for value in group})),
                          ", ".join(sorted({run_label(value.run) for value in group}))])
    return table

# ------------------------------------------------------------------
# Long records
# ------------------------------------------------------------------


def read_record(folder, key):
    name, columns = RECORDS[key]
    path = Path(folder) / name
    if not path.is_file():
        raise LpfError(f"record {path} is missing; the model's long records must be written first")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or [field.strip() for field in lines[0].split(",")] != list(columns):
        raise LpfError(f"{path}: header must be {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise LpfError(f"{path}: data line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LpfError(f"{path}: data line {number} holds a field that is not "
                           f"a number") from None
    if len(rows) < 2:
        raise LpfError(f"{path}: fewer than two data lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LpfError(f"{path}: a value is not finite")
    return {column: data[:, index] for index, column in enumerate(columns)}


def gain_at(freq, gain, points):
    return np.interp(np.log(points), np.log(freq), gain)


def response_figures(record):
    """Ripple over the band, and attenuation at STOP_HZ relative to REFERENCE_HZ."""
    freq, gain = record["freq_hz"], record["gain_db"]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LpfError("response record: frequencies must be positive and increasing")
    low, high = RIPPLE_BAND_HZ
    if freq[0] > low or freq[-1] < STOP_HZ:
        raise LpfError(f"response record covers {freq[0]:g} Hz to {freq[-1]:g} Hz, "
                       f"not {low:g} Hz to {STOP_HZ:g} Hz")
    inside = (freq > low) & (freq < high)
    band = np.concatenate((gain_at(freq, gain, [low, high]), gain[inside]))
    reference, stop = gain_at(freq, gain, [REFERENCE_HZ, STOP_HZ])
    return {"ripple_db": float(band.max() - band.min()),
            "peak_db": float(band.max()),
            "reference_db": float(reference),
            "atten_db": float(reference - stop)}

# ------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------


def budget_noise(folder):
    try:
        budget = importlib.import_module("lpf.budget")
    except ModuleNotFoundError:
        raise LpfError("lpf.budget is not available, so the noise density "
                       "cannot be drawn") from None
    return budget.noise_at_vout(folder)


def noise_density(source, folder):
    if not Path(folder).is_dir():
        raise LpfError(f"{folder}: no noise run")
    result = source(folder)
    missing = [key for key in ("freq",) + NOISE_KEYS if key not in result]
    if missing:
        raise LpfError(f"noise at VOUT lacks {', '.join(missing)}")
    freq = np.asarray(result["freq"], dtype=float)
    if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise LpfError("noise at VOUT: frequencies must increase")
    if freq[0] > BAND_HZ[0] or freq[-1] < BAND_HZ[-1]:
        raise LpfError("noise at VOUT does not cover 300 Hz to 3.4 kHz")
    density = {"freq": freq}
    for key in NOISE_KEYS:
        psd = np.asarray(result[key], dtype=float)
        if psd.shape != freq.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise LpfError(f"noise at VOUT: {key} must be finite, non-negative and match freq")
        density[key] = psd
    inband = np.trapezoid(np.interp(BAND_HZ, freq, density["total"]), BAND_HZ)
    density["inband_uv"] = float(np.sqrt(inband) * 1e6)
    return density

# ------------------------------------------------------------------
# Layout arrays
# ------------------------------------------------------------------


def measure_gds(gds, prefixes, cell="lpf_int1"):
    """Outline area, unit count and pitch of each named unit array."""
    gds = Path(gds)
    if not gds.is_file():
        raise LpfError(f"{gds}: no layout, run make layout")
    try:
        import klayout.db as db
    except ImportError:
        raise LpfError("the klayout module is needed to measure the drawn arrays") from None

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LpfError(f"{gds}: no cell {cell}")

    pattern = re.compile(rf"({'|'.join(map(re.escape, prefixes))})_-?\d+_-?\d+")
    regions = {prefix: db.Region() for prefix in prefixes}
    centres = {prefix: [] for prefix in prefixes}
    for iterator in top.begin_instances_rec():
        instance = iterator.current_inst_element().inst()
        found = pattern.fullmatch(str(instance.property(61)))
        if not found:
            continue
        box = instance.bbox().transformed(iterator.trans())
        regions[found[1]].insert(box)
        centres[found[1]].append((box.center().x * layout.dbu, box.center().y * layout.dbu))

    close = round(CLOSE_UM / layout.dbu)
    arrays = {}
    for prefix in prefixes:
        if not centres[prefix]:
            raise LpfError(f"{gds}: no unit of array {prefix}")
        outline = regions[prefix].sized(close).merged().sized(-close)
        xs = np.unique(np.round([x for x, _ in centres[prefix]], 3))
        ys = np.unique(np.round([y for _, y in centres[prefix]], 3))
        if xs.size < 2 or ys.size < 2:
            raise LpfError(f"{gds}: array {prefix} needs two rows and two columns for its pitch")
        arrays[prefix] = {"count": len(centres[prefix]),
                          "area_um2": outline.area() * layout.dbu ** 2,
                          "pitch_um": (float(np.diff(xs).min()), float(np.diff(ys).min()))}
    box = top.dbbox()
    return arrays, (box.width(), box.height())


def cell_devices(cells, name):
    path = Path(cells) / f"{name}.spice"
    if not path.is_file():
        raise LpfError(f"{path}: no such cell")
    return read_devices(path.read_text())


def unit_count(devices, instances, where):
    kinds = set()
    count = 0
    for instance in instances:
        if instance not in devices:
            raise LpfError(f"{where} has no instance {instance}")
        kinds.add(devices[instance].kind)
        count += devices[instance].m
    if len(kinds) != 1:
        raise LpfError(f"{where}: {', '.join(instances)} mix unit kinds")
    return kinds.pop(), count


def kind_text(kind):
    return {MOS_KIND: "nfet_01v8 gate", MIM_KIND: "cap_mim_m3_1"}.get(kind, kind)


def array_rows(arrays, cells):
    pitch = {}
    rows = []
    for label, prefix, cell, instances in DRAWN:
        kind, count = unit_count(cell_devices(cells, cell), instances, cell)
        drawn = arrays[prefix]
        pitch.setdefault(kind, drawn["pitch_um"])
        rows.append([label, kind_text(kind), str(count), str(drawn["count"]),
                     f"{drawn['area_um2']:,.0f}", "drawn, outline in the GDS"])
    for label, cell, instances, copies in UNDRAWN:
        kind, count = unit_count(cell_devices(cells, cell), instances, cell)
        if kind not in pitch:
            raise LpfError(f"no drawn array gives the pitch of a {kind} unit")
        width, height = pitch[kind]
        units = count * copies
        rows.append([label, kind_text(kind), str(units), "",
                     f"{units * width * height:,.0f}",
                     f"not drawn, {units} x {width:.2f} um x {height:.2f} um pitch"])
    return rows, pitch


def mos_units(cells):
    count = 0
    for name in SECTION_CELLS:
        devices = cell_devices(cells, name)
        count += sum(device.m for instance, device in devices.items()
                     if instance in INSTANCES.values() and device.kind == MOS_KIND)
    if not count:
        raise LpfError("no MOS capacitor unit in the sections")
    return count

# ------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------


def log_figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such log")
    found = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if not found:
        raise LpfError(f"{path}: no line '{name} = ...'")
    try:
        return float(found[1])
    except ValueError:
        raise LpfError(f"{path}: {name} = {found[1]} is not a number") from None


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LpfError(f"{path}: {error}") from None

# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------


def save_figure(figure, path, source):
    figure.text(0.99, 0.01, f"generated by {GENERATOR}", ha="right", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI,
                   metadata={"Software": GENERATOR,
                             "Description": f"Generated by {GENERATOR} from {source}. "
                                            f"Do not edit."})
    plt.close(figure)


def plot_response(record, figures, limits, path, source):
    freq, gain = record["freq_hz"], record["gain_db"]
    low, high = RIPPLE_BAND_HZ
    top = figures["peak_db"]
    floor = figures["reference_db"] - limits["atten_db"]

    figure, (whole, band) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=PLOT_DPI)
    for axes in (whole, band):
        axes.semilogx(freq, gain, linewidth=1.0)
        axes.fill_between([low, high], top - limits["ripple_db"], top, color="tab:green",
                          alpha=0.25, linewidth=0)
        axes.grid(linewidth=0.3, which="both")
        axes.set_xlabel("frequency (Hz)")
    whole.vlines(STOP_HZ, floor, max(gain.max(), top) + 3, color="tab:red", linewidth=2)
    whole.plot([STOP_HZ], [floor], marker="v", color="tab:red")
    whole.set_ylabel("gain (dB)")
    whole.set_xlim(freq[0], freq[-1])
    whole.set_title("model at tt", fontsize=9)

    inside = (freq >= low / 1.5) & (freq <= high * 1.2)
    band.set_xlim(low / 1.5, high * 1.2)
    band.xaxis.set_major_locator(matplotlib.ticker.FixedLocator([low, REFERENCE_HZ, high]))
    band.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda hz, _: hertz(hz)))
    band.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    margin = 0.2
    band.set_ylim(min(gain[inside].min(), top - limits["ripple_db"]) - margin, top + margin)
    band.set_title(f"ripple {figures['ripple_db']:.3f} dB, {hertz(STOP_HZ)} "
                   f"{figures['atten_db']:.1f} dB down", fontsize=9)
    save_figure(figure, path, source)


def plot_noise(density, path, source):
    freq = density["freq"]
    shown = freq > 0
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=PLOT_DPI)
    names = {"ktc": "kT/C", "ota1": "OTA 1", "ota2": "OTA 2", "ota3": "OTA 3", "total": "total"}
    for key in NOISE_KEYS:
        level = np.sqrt(density[key][shown]) * 1e9
        axes.loglog(freq[shown], np.maximum(level, 1e-3), label=names[key],
                    linewidth=1.4 if key == "total" else 0.8)
    axes.axvspan(BAND_HZ[0], BAND_HZ[-1], color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at VOUT (nV/sqrt(Hz))")
    axes.set_xlim(freq[shown][0], min(freq[-1], CLOCK_HZ / 2))
    total = np.sqrt(density["total"][shown]) * 1e9
    axes.set_ylim(max(total.min() / 1e3, 1e-3), total.max() * 3)
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=7, ncol=5, loc="lower left")
    axes.set_title(f"estimate, {density['inband_uv']:.1f} uV rms from 300 Hz to 3.4 kHz",
                   fontsize=9)
    save_figure(figure, path, source)

# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------


def heading(text, mark="="):
    return ["", text, mark * len(text), ""]


def paragraph(text):
    return [text.strip(), ""]


def list_table(intro, header, rows, widths=None):
    lines = [intro.strip(), "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append(lead + (str(cell) if str(cell) else " "))
    return lines + [""]


def figure(image, caption):
    return [f".. figure:: {image}", "", "   " + caption.strip(), ""]


def shown_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)

# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------


@dataclass
class Sources:
    lpf_runs: list
    int1_run: Path
    records: Path
    out: Path
    gds: Path
    root: Path = ROOT


def check_ports(cells):
    path = Path(cells) / "lpf_top.spice"
    if not path.is_file():
        raise LpfError(f"{path}: no such cell")
    found = re.search(r"(?im)^\.subckt\s+lpf_top\s+(.*)$", path.read_text())
    if not found:
        raise LpfError(f"{path}: no .subckt lpf_top")
    ports = found[1].split()
    if ports != [port for port, _, _ in PORTS]:
        raise LpfError(f"{path}: lpf_top ports {ports} differ from the datasheet's")


def bench_folder(value, bench, corner):
    folder = Path(value.run) / "spec" / bench / corner
    if not folder.is_dir():
        raise LpfError(f"{folder}: no such run folder")
    return folder


def generate(sources, noise_source=budget_noise):
    root = Path(sources.root)
    cells = root / "cells"
    lpf = load_config(root / "signoff" / "lpf.toml", root)
    int1 = load_config(root / "signoff" / "lpf_int1.toml", root)
    pending_entries = read_pending(root / "signoff" / "pending")
    pending = {key for key, _, _ in pending_entries}
    check_ports(cells)

    # runs and values
    if not sources.lpf_runs:
        raise LpfError("no run of signoff/lpf.toml")
    lpf_values = merge_values(sources.lpf_runs, lpf)
    if list(int1.corners) != list(lpf.corners):
        raise LpfError("signoff/lpf_int1.toml and signoff/lpf.toml differ in their corners")
    int1_values = merge_values([sources.int1_run], int1)
    int1_report = read_report(sources.int1_run)
    if int1_report is None:
        raise LpfError(f"{sources.int1_run}: no report.json, so the area of lpf_int1 is unknown")
    area = int1_report.get("figures", {}).get("lpf_int1.area_um2")
    if not isinstance(area, (int, float)):
        raise LpfError(f"{sources.int1_run}/report.json: no figure lpf_int1.area_um2")

    def need(config, values, row, corner):
        value = values.get((row, corner))
        if value is None:
            raise LpfError(f"row {row} has no value at {corner} in the runs of {config}")
        return value

    electrical = nominal_rows(lpf, lpf_values, pending,
                              lambda row: row.bench not in STABILITY)
    stability = (nominal_rows(lpf, lpf_values, pending, lambda row: row.bench in STABILITY) +
                 nominal_rows(int1, int1_values, pending, lambda row: True))
    mismatch = mismatch_rows(lpf, lpf_values, pending)

    # records
    records = {key: read_record(sources.records, key) for key in RECORDS}
    response = response_figures(records["response"])
    limits = {"ripple_db": lpf.rows["ripple"].high, "atten_db": lpf.rows["atten_8k"].low}

    # noise at tt
    typical = list(lpf.corners)[0]
    dr_value = need("lpf", lpf_values, "dr_inband", typical)
    noise_folder = bench_folder(dr_value, "noise", typical)
    density = noise_density(noise_source, noise_folder)
    mos_unit_ff = log_figure(noise_folder / "command.log", "mos_unit_ff")

    # twin
    twin_value = need("lpf", lpf_values, "thd_vs_mim", typical)
    twin_log = bench_folder(twin_value, "twin", typical) / "post.log"
    thd_mos = log_figure(twin_log, "thd_mos_db")
    thd_mim = log_figure(twin_log, "thd_mim_db")

    # spectrum and layout pictures
    tran_value = need("lpf", lpf_values, "gain_1k", typical)
    tran_record = bench_folder(tran_value, "tran", typical) / "tran1k.txt"
    if not tran_record.is_file():
        raise LpfError(f"{tran_record}: no 1 kHz record behind the spectrum")
    tran_reltol = deck_reltol(tran_record.parent, THD_DECKS["tran"])
    for picture in ("spectrum_1k_tt.png", "layout_lpf_int1.png"):
        if not (Path(sources.out) / picture).is_file():
            raise LpfError(f"{Path(sources.out) / picture} is missing")

    # layout
    arrays, (width, height) = measure_gds(sources.gds, [prefix for _, prefix, _, _ in DRAWN])
    layout_rows, _ = array_rows(arrays, cells)
    mos_count = mos_units(cells)
    mos_gate_um2 = 8.0 * 8.0
    mim_plate_um2 = mos_unit_ff / MIM_FF_PER_UM2
    mim_side_um = math.sqrt(mim_plate_um2) - MIM_DW_UM

    # plots
    out = Path(sources.out)
    out.mkdir(parents=True, exist_ok=True)
    response_source = shown_path(Path(sources.records) / RECORDS["response"][0])
    noise_source_text = f"{shown_path(noise_folder)} (noise bench, {typical})"
    plot_response(records["response"], response, limits, out / "response.png", response_source)
    plot_noise(density, out / "noise_density.png", noise_source_text)

    # runs table
    run_rows = []
    labels = set()
    for run, config in [(run, "signoff/lpf.toml") for run in sources.lpf_runs] + \
                       [(sources.int1_run, "signoff/lpf_int1.toml")]:
        if run_label(run) in labels:
            raise LpfError(f"two runs are named {run_label(run)}")
        labels.add(run_label(run))
        report = read_report(run)
        verdict = report.get("verdict", "") if report else "no report, a signoff sim run"
        run_rows.append([run_label(run), shown_path(run), config, verdict])

    text = render({
        "lpf": lpf, "typical": typical, "sources": sources, "run_rows": run_rows,
        "electrical": electrical, "mismatch": mismatch, "stability": stability,
        "records": records, "response": response, "limits": limits,
        "density": density, "noise_folder": noise_folder, "mos_unit_ff": mos_unit_ff,
        "dr_value": dr_value, "unconverged": unconverged(lpf_values.values()),
        "model_unconverged": unconverged(value for value in lpf_values.values()
                                         if value.row == "model_thd"),
        "tran_record": tran_record, "tran_value": tran_value, "tran_reltol": tran_reltol,
        "twin_log": twin_log, "twin_value": twin_value, "thd_mos": thd_mos, "thd_mim": thd_mim,
        "width": width, "height": height, "area": area, "layout_rows": layout_rows,
        "mos_count": mos_count, "mos_gate_um2": mos_gate_um2,
        "mim_plate_um2": mim_plate_um2, "mim_side_um": mim_side_um,
        "pending_entries": pending_entries})
    (out / "datasheet.rst").write_text(text)
    return text


def render(data):
    lpf = data["lpf"]
    corners = list(lpf.corners)
    typical = data["typical"]
    sources = data["sources"]
    run_list = ", ".join(row[1] for row in data["run_rows"])

    lines = [".. " + "-" * 66,
             ".. datasheet.rst   digit-lowpass datasheet",
             ".. " + "-" * 66,
             f".. Generated by {GENERATOR}; do not edit.",
             "",
             "=======================",
             "digit-lowpass datasheet",
             "=======================",
             "",
             f"This datasheet is generated by {GENERATOR} from the runs {run_list} and the "
             f"long records in {shown_path(sources.records)}. Do not edit it.",
             "",
             ".. sectnum::",
             ""]

    lines += heading("Description")
    lines += [block for part in DESCRIPTION.split("\n\n") for block in paragraph(part)]

    lines += heading("Ports")
    lines += list_table("The ports of lpf_top are listed below.",
                        ["Port", "Direction", "Function"], [list(port) for port in PORTS],
                        [12, 14, 50])

    lines += heading("Operating conditions")
    corner_rows = [[name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                    corner.get("res", "typical"), corner.get("cap", "typical")]
                   for name, corner in lpf.corners.items()]
    lines += list_table("Every row is judged at the corners below.",
                        ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors",
                         "Capacitors"], corner_rows)
    lines += list_table("The testbenches drive the filter as follows.",
                        ["Quantity", "Value", "Source"], [list(row) for row in BENCH_CONDITIONS])

    lines += heading("Runs")
    lines += list_table("The figures of this datasheet come from the runs below. A run of "
                        "signoff sim has no verdict.",
                        ["Run", "Folder", "Configuration", "Verdict"], data["run_rows"])
    lines += paragraph(
        "The Netlist column of every table is read from the cells.spice of the run folder that "
        "gave the figure. A run whose cells.spice holds the extracted lpf_int1 is tagged "
        "extracted, a run of schematic cells alone is tagged schematic, and the model bench is "
        "tagged model. A value that misses its limit is marked (missed), and a row on the "
        "pending list without a value reads pending.")

    lines += heading("Electrical characteristics")
    lines += list_table(f"The filter and its blocks read as follows at {', '.join(corners[:-1])} "
                        f"and {corners[-1]}. A "
                        "blank cell is a corner at which the row does not apply.",
                        nominal_header(lpf), data["electrical"])
    lines += paragraph(
        "The model_gain row compares the model with the transistors at the same corner, and "
        "those transistors run with the extracted lpf_int1 in the tran bench. The dynamic range "
        "is an estimate from .noise and sampled kT/C, because ngspice has no periodic noise "
        "analysis.")
    if data["unconverged"]:
        text = UNCONVERGED
        if data["model_unconverged"]:
            text += (" The model_thd row compares the model with such a transistor figure, so it "
                     "is not converged either.")
        lines += paragraph(text)

    lines += heading("Mismatch")
    lines += list_table("Mismatch rows read as follows, over the samples of each corner.",
                        ["Row", "Parameter", "Limit", "Corner", "Samples", "Value", "Unit",
                         "Bench", "Netlist", "Run"], data["mismatch"])

    lines += heading("Stability and start-up")
    lines += list_table("The held-phase loops of the three OTAs, the start-up and the drawn "
                        "section alone (int1 bench) read as follows.",
                        nominal_header(lpf), data["stability"])

    response = data["response"]
    records = shown_path(sources.records)
    lines += heading("Frequency response")
    lines += paragraph(
        f"The frequency response of the model at tt is the record "
        f"{records}/{RECORDS['response'][0]}. It reads a ripple of "
        f"{response['ripple_db']:.3f} dB peak to peak from {hertz(RIPPLE_BAND_HZ[0])} to "
        f"{hertz(RIPPLE_BAND_HZ[1])} and {response['atten_db']:.2f} dB of attenuation at "
        f"{hertz(STOP_HZ)} relative to {hertz(REFERENCE_HZ)}. The shaded window is "
        f"{data['limits']['ripple_db']:g} dB high, with its top at the highest gain in the band, "
        f"and the red bar starts {data['limits']['atten_db']:g} dB below the gain at "
        f"{hertz(REFERENCE_HZ)}, so the curve must pass under it.")
    lines += figure("response.png", f"Model gain at tt, from {records}/{RECORDS['response'][0]} "
                                    f"(model).")

    density = data["density"]
    noise_folder = shown_path(data["noise_folder"])
    dynamic_range = 20 * math.log10(SIGNAL_RMS_V / (density["inband_uv"] * 1e-6))
    lines += heading("Noise")
    lines += paragraph(
        f"The noise density at VOUT is estimated from the {typical} run of the noise bench in "
        f"{noise_folder}. Every capacitance that a switch joins to VVG and to a summing junction "
        f"is found by net in the filter's netlist and measured at the corner, and each OTA's "
        f"noise is taken at its junction from .noise of its own devices in the filter held in "
        f"each phase, along every path that reads it. The total integrates to "
        f"{density['inband_uv']:.1f} uV rms from 300 Hz to "
        f"3.4 kHz (shaded), which is {dynamic_range:.2f} dB below a 1.0 Vpp tone. The "
        f"dr_inband row of the same run reads {number(data['dr_value'].value)} dB.")
    lines += figure("noise_density.png", f"Noise density at VOUT, noise bench, {typical}, "
                                         f"{noise_folder} (lpf_int1 extracted).")

    tran_folder = shown_path(data["tran_record"].parent)
    tran_tag = data["tran_value"].tag
    lines += heading("Output spectrum")
    text = (f"The sampled VOUT spectrum of the 1 kHz, 1.0 Vpp tone is drawn by lpf/plots.py from "
            f"the tran bench's record at {typical} ({tran_folder}/tran1k.txt, {tran_tag}).")
    if data["tran_reltol"] >= DEFAULT_RELTOL:
        text += (f" The record was read at reltol {tolerance_text(data['tran_reltol'])}, "
                 f"which does not resolve the filter's distortion, so its harmonics are not "
                 f"converged.")
    lines += paragraph(text)
    lines += figure("spectrum_1k_tt.png", f"VOUT spectrum, tran bench, {typical}, "
                                          f"{tran_folder} ({tran_tag}).")

    lines += heading("Long records")
    linearity = data["records"]["linearity"]
    lines += list_table(
        f"The model's THD and gain at 1 kHz against the output amplitude at tt are recorded in "
        f"{records}/{RECORDS['linearity'][0]}.",
        ["Amplitude (Vpp)", "THD (dB)", "Gain (dB)"],
        [[f"{a:.3g}", f"{t:.2f}", f"{g:.3f}"] for a, t, g in
         zip(linearity["amplitude_vpp"], linearity["thd_db"], linearity["gain_db"])])
    temperature = data["records"]["temperature"]
    lines += list_table(
        f"The model's gain at 1 kHz against temperature is recorded in "
        f"{records}/{RECORDS['temperature'][0]}.",
        ["Temperature (C)", "Gain (dB)"],
        [[f"{t:g}", f"{g:.3f}"] for t, g in zip(temperature["temp_c"], temperature["gain_db"])])

    lines += heading("Layout of lpf_int1")
    gds = shown_path(sources.gds)
    lines += paragraph(
        f"The input section lpf_int1 is drawn in Magic from the PDK's device generators. Its GDS "
        f"({gds}) measures {data['width']:.1f} um by {data['height']:.1f} um, and the "
        f"lpf_int1 sign-off report ({shown_path(sources.int1_run)}) gives an area of "
        f"{data['area']:,.0f} um2.")
    lines += list_table(
        "The capacitor arrays take the areas below. A drawn array is measured in the GDS as the "
        f"outline of its unit cells and the spaces between them, dummies included. An array "
        f"that is not drawn is given as its unit count times the unit pitch of the drawn array "
        f"of the same kind, without dummies or tap ring. The Miller units of OTA 1 are placed "
        f"over the MOS arrays, so their area overlaps.",
        ["Array", "Unit", "Units used", "Units drawn", "Area (um2)", "Basis"],
        data["layout_rows"], [18, 16, 10, 10, 12, 34])
    lines += figure("layout_lpf_int1.png", f"lpf_int1, drawn by layout/plot_layout.py from {gds} "
                                           f"in make layout.")

    lines += heading("MOS filter against its all-MIM twin")
    twin_folder = shown_path(data["twin_log"].parent)
    twin_value = data["twin_value"]
    twin_note = solver_note(twin_value.reltol)
    lines += list_table(
        f"The twin bench runs the MOS filter and its all-MIM twin side by side at {typical}, "
        f"both as schematics ({twin_folder}, {twin_value.tag}).",
        ["Filter", "THD at 1 kHz, 1.0 Vpp (dB)"],
        [["MOS gate capacitors", noted(f"{data['thd_mos']:.2f}", twin_note)],
         ["All-MIM twin", noted(f"{data['thd_mim']:.2f}", twin_note)],
         [f"Excess, {limit_text(lpf.rows['thd_vs_mim'])} dB",
          value_text(lpf.rows["thd_vs_mim"], twin_value.value, twin_value.reltol)]])
    mos_count = data["mos_count"]
    lines += list_table(
        f"A MOS unit holds {data['mos_unit_ff']:.1f} fF on an 8 um by 8 um gate (noise bench, "
        f"{typical}, {noise_folder}). A MIM capacitor of the same value at "
        f"{MIM_FF_PER_UM2:g} fF/um2 over (w + {MIM_DW_UM:g}) (l + {MIM_DW_UM:g}) is "
        f"{data['mim_side_um']:.2f} um square. The {mos_count} MOS units of the filter "
        f"then take the areas below.",
        ["Capacitor", "Unit area (um2)", "Filter (um2)"],
        [["nfet_01v8 gate, 8 um by 8 um", f"{data['mos_gate_um2']:.1f}",
          f"{mos_count * data['mos_gate_um2']:,.0f}"],
         [f"cap_mim_m3_1 of equal capacitance", f"{data['mim_plate_um2']:.1f}",
          f"{mos_count * data['mim_plate_um2']:,.0f}"]])

    lines += heading("Open rows and parts not built")
    lines += list_table("The pending list of the sign-off holds the items below, and no release "
                        "is cut while one stands.",
                        ["Item", "Group", "Note"],
                        [list(entry) for entry in data["pending_entries"]],
                        [18, 18, 64])

    return "\n".join(lines).rstrip() + "\n"

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def main(argv=None, noise_source=budget_noise):
    parser = argparse.ArgumentParser(prog="python3 -m lpf.datasheet",
                                     description="Write doc/datasheet.rst and its plots.")
    parser.add_argument("--run-dir", default="build/signoff",
                        help="folder holding the sign-off runs lpf and lpf_int1")
    parser.add_argument("--lpf-run", action="append",
                        help="run of signoff/lpf.toml in place of RUN_DIR/lpf, may be repeated")
    parser.add_argument("--int1-run", help="run of signoff/lpf_int1.toml in place of "
                                           "RUN_DIR/lpf_int1")
    parser.add_argument("--records", default="doc/records", help="folder of the long records")
    parser.add_argument("--out", default="doc", help="folder of the datasheet and its plots")
    parser.add_argument("--gds", default="build/layout/lpf_int1.gds", help="GDS of lpf_int1")
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir)
    sources = Sources(lpf_runs=[Path(run) for run in args.lpf_run or [run_dir / "lpf"]],
                      int1_run=Path(args.int1_run or run_dir / "lpf_int1"),
                      records=Path(args.records), out=Path(args.out), gds=Path(args.gds))
    try:
        generate(sources, noise_source)
    except LpfError as error:
        print(f"lpf.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"lpf.datasheet: wrote {sources.out / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
