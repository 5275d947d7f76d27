# ------------------------------------------------------------------
# bench.py   deck runner and loop loads of the command benches
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys

from lpf import LpfError

# ------------------------------------------------------------------
# Loop loads
# ------------------------------------------------------------------

MIM_F = 102.2e-15

# integrating-phase feedback (Cf) and junction (Cj) capacitance of each loop
LOOPS = {1: (131.6e-12, 48e-12),
         2: (117.0e-12, 38e-12),
         3: (23.6e-12, 19e-12)}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# ngspice reports a stopped transient without an "Error" prefix
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|too small|aborted")


def environment(bench, name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def ngspice(folder, name, body, timeout=1800):
    """Writes and runs one deck in folder, and returns its standard output.
    Raises LpfError if ngspice fails or reports a failure."""
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if FAILED.search(line)]
    if done.returncode or errors:
        raise LpfError(f"{name}.sp failed: {errors[:2] or done.returncode}; "
                       f"see {folder / name}.log")
    return done.stdout


def run_deck(bench, folder, name, body, timeout=1800):
    try:
        return ngspice(folder, name, body, timeout)
    except LpfError as error:
        sys.exit(f"{bench}: {error}")

# ------------------------------------------------------------------
# Held start of a whole-filter run
# ------------------------------------------------------------------


def held_start(level1, level2, level3, hold):
    """Bridges that hold each integrating capacitor of lpf_top (instance xdut) at a
    level, V1, V2 and VOUT less their J nodes, and open 1 us before the first
    clock edge at hold."""
    return f"""vbr1 xdut.v1 br1     {level1}
sbr1 br1     xdut.j1 bridged 0 bridge
vbr2 xdut.v2 br2     {level2}
sbr2 br2     xdut.j2 bridged 0 bridge
vbr3 vout    br3     {level3}
sbr3 br3     xdut.j3 bridged 0 bridge
vbridged bridged 0 pwl(0 1 {hold - 1e-6:g} 1 {hold - 1e-6 + 10e-9:g} 0)
.model bridge sw vt=0.5 vh=0.1 ron=1k roff=1e12
"""
