#!/usr/bin/env python3
# ------------------------------------------------------------------
# offset.py   forced OTA 1 offset on the extracted section
# ------------------------------------------------------------------
"""Usage: offset.py NOMINAL_RUN OFFSET_RUN VOLTS

NOMINAL_RUN is the tt folder of a tran run of signoff/lpf.toml. Its deck
and cells are copied to OFFSET_RUN, a source of VOLTS is put in series with
the INP gate of OTA 1 in the extracted lpf_int1, and the copy is run with
the nominal run's ngspice settings, once as the bench runs and once with
1 ms more pre-roll. The two must read within 1 dB.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MARK       = "* forced offset of OTA 1"
THD_TOL_DB = 1.0
SHIFT_TOL  = 0.25


def fail(message):
    sys.exit(f"offset: {message}")


# Magic may write either end of the channel first
def input_device(line):
    fields = line.split()
    return (len(fields) > 5 and fields[0].lower().startswith("x") and fields[2] == "VVG"
            and "xota_tail" in (fields[1], fields[3])
            and fields[5] == "sky130_fd_pr__pfet_01v8_lvt")


def force_offset(cells, volts):
    lines = cells.read_text().splitlines()
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt lpf_int1 ")]
    if len(start) != 1:
        fail(f"{cells}: {len(start)} subcircuits lpf_int1, one expected")
    end = next(index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends"))
    found = [index for index in range(start[0], end) if input_device(lines[index])]
    if len(found) != 1:
        fail(f"{cells}: {len(found)} devices on OTA 1's INP side, one expected")

    # the source sits between VVG and the INP gate, so J1 settles VOLTS above VVG
    index = found[0]
    fields = lines[index].split()
    fields[2] = "offset_inp"
    lines[index] = " ".join(fields)
    lines[index + 1:index + 1] = [f"{MARK}: {volts} V on INP", f"voffset offset_inp VVG {volts}"]
    cells.write_text("\n".join(lines) + "\n")


def figures(folder, log):
    text = (folder / log).read_text()
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text))
    try:
        return {name: float(found[name]) for name in ("gain_db", "thd_db")}
    except (KeyError, ValueError):
        fail(f"{folder / log}: no gain_db or thd_db")


def held_junction(folder):
    found = re.findall(r"(?m)^j1_held\s*=\s*(\S+)", (folder / "run.log").read_text())
    if not found:
        fail(f"{folder / 'run.log'}: no j1_held")
    return float(found[0])


def run(folder, init):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    with open(folder / "post.log", "w") as log:
        result = subprocess.run([sys.executable, "-m", "lpf.post", "tran", "--dir", str(folder)],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"lpf.post exited with {result.returncode}, see {folder / 'post.log'}")


def lengthen(deck):
    text = deck.read_text()
    for old, new in (("tran 20n 1.62m\n", "tran 20n 2.62m\n"),
                     ("let record = time ge 0.62m\n", "let record = time ge 1.62m\n")):
        if text.count(old) != 1:
            fail(f"{deck}: '{old.strip()}' found {text.count(old)} times, once expected")
        text = text.replace(old, new)
    deck.write_text(text)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    nominal, forced, volts = Path(argv[0]), Path(argv[1]), float(argv[2])
    init = nominal.parents[2] / "spice"
    if not (nominal / "run.sp").is_file() or not (init / ".spiceinit").is_file():
        fail(f"{nominal}: not the folder of a signoff tran run")

    # copy of the nominal run
    if forced.exists():
        shutil.rmtree(forced)
    shutil.copytree(nominal, forced, ignore=shutil.ignore_patterns("*.txt", "*.log", "*.cmd"))
    force_offset(forced / "cells.spice", argv[2])

    settled = forced.parent / (forced.name + "_settled")
    if settled.exists():
        shutil.rmtree(settled)
    shutil.copytree(forced, settled)
    lengthen(settled / "run.sp")
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(run, (forced, settled), (init, init)))

    # The offset must reach J1, and the record must read its own settled THD.
    # The nominal run is printed beside them, since the offset moves the
    # settled THD of the filter itself.
    before, after, late = (figures(folder, "post.log") for folder in (nominal, forced, settled))
    shift = held_junction(forced) - held_junction(nominal)
    change = after["thd_db"] - late["thd_db"]
    print(f"J1 held {1e3 * shift:.3f} mV above the nominal run, {1e3 * volts:.3f} mV forced")
    print(f"nominal         gain {before['gain_db']:.4f} dB, THD {before['thd_db']:.2f} dB")
    print(f"forced          gain {after['gain_db']:.4f} dB, THD {after['thd_db']:.2f} dB")
    print(f"forced, settled gain {late['gain_db']:.4f} dB, THD {late['thd_db']:.2f} dB")
    print(f"THD against its settled value {change:+.2f} dB, limit {THD_TOL_DB:.1f} dB")
    if abs(shift - volts) > SHIFT_TOL * abs(volts):
        fail("the forced offset did not reach J1")
    if abs(change) > THD_TOL_DB:
        fail("the forced run's THD is more than the limit from its settled value")


if __name__ == "__main__":
    main(sys.argv[1:])
