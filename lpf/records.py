# ------------------------------------------------------------------
# records.py   long records of the behavioural model
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lpf import LpfError
from lpf import model

# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

RESPONSE_POINTS = 60
RESPONSE_HZ     = (10.0, 63e3)
LINEARITY_VPP   = np.round(np.arange(0.1, 2.01, 0.1), 2)
TONE_HZ         = 1e3
TEMPERATURE_RUN = re.compile(r"^tt_temp_(-?[0-9.]+)$")


def response_grid():
    """Log grid snapped to 10 Hz below 1 kHz and 100 Hz above, so every tone
    has a whole number of periods in at most 12,800 clocks, plus the ripple band."""
    grid = np.geomspace(*RESPONSE_HZ, RESPONSE_POINTS)
    snapped = np.where(grid < 1e3, np.round(grid, -1), np.round(grid, -2))
    return np.unique(np.concatenate((snapped, model.RIPPLE_HZ, [model.STOPBAND_HZ])))


def header(kind, source):
    return [f"# {kind} of the behavioural model, written by python3 -m lpf.records",
            f"# from {source}; do not edit"]


def response(params, folder):
    freqs = response_grid()
    plan = [(freq, model.AMPLITUDE_V, model.SETTLE, model.record_clocks(freq)) for freq in freqs]
    records = model.run(folder, params, plan)
    return [(freq, model.tone_gain_thd(record)[0]) for freq, record in zip(freqs, records)]


def linearity(params, folder):
    """THD and gain at 1 kHz against output amplitude. A tone that the model
    cannot run is recorded as failed, with its reason, and the sweep goes on."""
    gain_db = model.figures(Path(folder) / "gain", params)["gain_db"]
    rows, failed = [], []
    for vpp in LINEARITY_VPP:
        amplitude = vpp / 2 / 10 ** (gain_db / 20)
        plan = [(TONE_HZ, amplitude, model.SETTLE, model.record_clocks(TONE_HZ))]
        try:
            record, = model.run(Path(folder) / f"vpp_{vpp:.1f}", params, plan)
            tone_gain, thd = model.tone_gain_thd(record)
        except LpfError as error:
            failed.append(f"{vpp:.1f} Vpp: {str(error).splitlines()[0]}")
            continue
        rows.append((vpp, thd, tone_gain))
    return rows, failed


def temperature(runs):
    """Model gain at 1 kHz from the model bench's runs at tt over temperature."""
    rows = []
    for run in sorted(Path(runs).iterdir()):
        found = TEMPERATURE_RUN.match(run.name)
        if not found:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise LpfError(f"{log}: no such file")
        gain = re.findall(r"(?m)^gain_db\s*=\s*(\S+)$", log.read_text())
        if len(gain) != 1:
            raise LpfError(f"{log}: gain_db printed {len(gain)} times")
        rows.append((float(found[1]), float(gain[0])))
    if len(rows) < 2:
        raise LpfError(f"{runs}: fewer than two tt_temp_* runs of the model bench")
    return sorted(rows)

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lpf.records",
                                     description="Write a long record of the model.")
    parser.add_argument("record", choices=("response", "linearity", "temperature"))
    parser.add_argument("--params", help="params.svh of a model bench run")
    parser.add_argument("--runs", help="spec/model folder of a temperature sweep")
    parser.add_argument("--folder", default="build/records/icarus", help="Icarus work folder")
    parser.add_argument("--out", required=True, help="CSV file to write")
    args = parser.parse_args(argv)

    try:
        if args.record == "temperature":
            if not args.runs:
                raise LpfError("temperature needs --runs")
            lines = header("Gain against temperature at tt", args.runs) + ["temp_c,gain_db"]
            lines += [f"{temp:g},{gain:.4f}" for temp, gain in temperature(args.runs)]
        else:
            if not args.params:
                raise LpfError(f"{args.record} needs --params")
            params = model.read_parameters(args.params)
            if args.record == "response":
                lines = header("Frequency response at 1.014 Vpp input", args.params)
                lines += ["freq_hz,gain_db"]
                lines += [f"{freq:g},{gain:.4f}" for freq, gain in response(params, args.folder)]
            else:
                rows, failed = linearity(params, args.folder)
                lines = header("THD at 1 kHz against output amplitude", args.params)
                lines += [f"# failed: {reason}" for reason in failed]
                lines += ["amplitude_vpp,thd_db,gain_db"]
                lines += [f"{vpp:.1f},{thd:.2f},{gain:.4f}" for vpp, thd, gain in rows]
    except LpfError as error:
        print(f"lpf.records: {error}", file=sys.stderr)
        return 1

    write(args.out, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
