# ------------------------------------------------------------------
# post.py   figures from the bench waveform files
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from lpf import LpfError
from lpf import measure
from lpf.wave import read_wave


def tran_figures(folder):
    run_1k = read_wave(folder / "tran1k.txt")
    gain_db, thd_db = measure.gain_thd(run_1k)
    figures = [("gain_db",  f"{gain_db:.4f}"),
               ("thd_db",   f"{thd_db:.4f}"),
               ("power_uw", f"{measure.power_uw(run_1k):.1f}")]

    # a mismatch sample skips the 4 kHz run, and no sampled row reads the overdrive
    if measure.mismatch_sample(run_1k):
        return figures
    run_4k = read_wave(folder / "tran4k.txt")
    return figures + [("overdrive_v", f"{measure.overdrive_v([run_1k, run_4k]):.4f}")]


def twin_figures(folder):
    thd_mos_db, thd_mim_db, thd_excess_db = measure.twin_thd(read_wave(folder / "twin.txt"))
    return [("thd_mos_db",    f"{thd_mos_db:.4f}"),
            ("thd_mim_db",    f"{thd_mim_db:.4f}"),
            ("thd_excess_db", f"{thd_excess_db:.4f}")]


def floor_figures(folder):
    gain_db, thd_db = measure.gain_thd(read_wave(folder / "floor.txt"))
    return [("gain_db", f"{gain_db:.4f}"), ("thd_db", f"{thd_db:.4f}")]


def startup_figures(folder):
    return [("settle_ms", f"{measure.settle_ms(read_wave(folder / 'startup.txt')):.4f}")]


def ota_figures(folder):
    gains, gain_db = measure.ota_gain_db(read_wave(folder / "ota_gain.txt", "level"))
    return ([("gain_min_db", f"{gain_db:.3f}")] +
            [(f"gain{index}_db", f"{gain:.3f}") for index, gain in gains.items()])


BENCHES = {"tran": tran_figures, "twin": twin_figures, "startup": startup_figures,
           "floor": floor_figures, "ota": ota_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lpf.post",
                                     description="Print the figures of one filter bench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lpf.post: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[args.bench](Path(folder))
    except LpfError as error:
        print(f"lpf.post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
