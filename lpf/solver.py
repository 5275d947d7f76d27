# ------------------------------------------------------------------
# solver.py   solver tolerance of a run's deck
# ------------------------------------------------------------------

import re
from pathlib import Path

from lpf import LpfError

# ngspice accepts a time point within reltol of each node's voltage, and its
# default of 1e-3 is coarser than the OTA errors that carry the distortion.
DEFAULT_RELTOL = 1e-3

SETTING = re.compile(r"(?im)^\s*\.?options?\b[^\n]*?\breltol\s*=\s*(\S+)")
INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?([^\s\"]+)")


def deck_reltol(folder, deck):
    """reltol of a run's deck, else of the files beside it that it includes, else the default."""
    folder = Path(folder).resolve()
    path = folder / deck
    if not path.is_file():
        raise LpfError(f"{path} is missing, so the solver tolerance of its THD is unknown")
    text = path.read_text()
    found = SETTING.findall(text)

    # signoff hands a command bench its options in the header beside its decks
    if not found:
        for name in INCLUDE.findall(text):
            included = (folder / name).resolve()
            if included.parent == folder and included.is_file():
                found += SETTING.findall(included.read_text())
    if not found:
        return DEFAULT_RELTOL
    try:
        return float(found[-1])
    except ValueError:
        raise LpfError(f"{path}: reltol={found[-1]} is not a number") from None


def tolerance_text(reltol):
    mantissa, exponent = f"{reltol:.1e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def solver_note(reltol):
    if reltol is None:
        return None
    if reltol >= DEFAULT_RELTOL:
        return f"reltol {tolerance_text(reltol)}, not converged"
    return f"reltol {tolerance_text(reltol)}"
