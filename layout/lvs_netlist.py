#!/usr/bin/env python3
# ------------------------------------------------------------------
# lvs_netlist.py   layout-versus-schematic netlist of a drawn cell
# ------------------------------------------------------------------
"""Write the netlist that a drawn cell is compared against.

The simulated schematics carry estimated wire and bottom-plate loads as
ideal capacitors, which have no counterpart in a layout. This copies the
cell and every subcircuit that it uses from cells/, drops those loads and
the comments, and writes one file.

Usage: python3 layout/lvs_netlist.py CELL OUTPUT
"""

import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
SUBCIRCUIT = re.compile(r"(?i)^\.subckt\s+(\S+)")
INSTANCE = re.compile(r"(?i)^x\S*\s")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map each .subckt name to its lines, .subckt and .ends included."""
    found, current = {}, None
    for line in logical_lines(text):
        opened = SUBCIRCUIT.match(line)
        if opened:
            if current:
                raise NetlistError(f"{opened[1]} opens inside {current}")
            current = opened[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if line.lower().startswith(".ends"):
                current = None
    if current:
        raise NetlistError(f"{current} has no .ends")
    return found


def strip_loads(lines):
    return [line for line in lines if line[0] not in "cC"]


def collect(cell, folder=CELLS, done=None):
    """The cell and the project's subcircuits below it, leaves first."""
    done = {} if done is None else done
    path = folder / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell")
    found = subcircuits(path.read_text())
    if cell not in found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    body = strip_loads(found[cell])
    for line in body[1:-1]:
        if not INSTANCE.match(line):
            continue
        words = [word for word in line.split() if "=" not in word]
        child = words[-1]
        if child.startswith("sky130_fd_pr__") or child in done:
            continue
        collect(child, folder, done)
    done[cell] = body
    return done


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cell, output = argv
    try:
        cells = collect(cell)
    except NetlistError as error:
        print(f"lvs_netlist: {error}", file=sys.stderr)
        return 1
    text = [f"* {cell} for layout-versus-schematic, written by layout/lvs_netlist.py "
            f"from cells/; estimated loads left out"]
    for lines in cells.values():
        text += [""] + lines
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
