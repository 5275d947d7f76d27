# ------------------------------------------------------------------
# bench.py   deck runner and loop loads of the command benches
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys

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


def run_deck(bench, folder, name, body, timeout=1800):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if FAILED.search(line)]
    if done.returncode or errors:
        sys.exit(f"{bench}: {name}.sp failed: {errors[:2] or done.returncode}; "
                 f"see {folder / name}.log")
    return done.stdout
