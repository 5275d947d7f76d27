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


def deck_reltol(folder, deck):
    """reltol of a run's deck, else of the .spiceinit of its signoff run, else the default."""
    path = Path(folder) / deck
    if not path.is_file():
        raise LpfError(f"{path} is missing, so the solver tolerance of its THD is unknown")
    found = SETTING.findall(path.read_text())

    # signoff keeps its options in RUN/spice/.spiceinit, three levels above a bench folder
    parents = Path(folder).resolve().parents
    spiceinit = parents[2] / "spice" / ".spiceinit" if len(parents) > 2 else None
    if not found and spiceinit and spiceinit.is_file():
        found = SETTING.findall(spiceinit.read_text())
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
