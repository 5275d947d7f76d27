#!/usr/bin/env python3
# ------------------------------------------------------------------
# merge_units.py   parallel unit devices of an extraction into one line
# ------------------------------------------------------------------
"""Merge parallel copies of one device in a flat extracted netlist.

Devices of the same model with the same nets (drain and source of a MOS
taken as interchangeable) and the same parameters apart from junction
geometry are written as one line with mult=N and m=N. Both are needed,
because the kit's mismatch model divides by sqrt(l*w*mult) while m alone
would give the whole group one draw of a single unit's mismatch. The
junction areas and perimeters of a group are summed and written per unit,
so the simulated totals do not change. Every other line, parasitic
capacitors included, is kept as it is.

Usage: merge_units.py EXTRACTED OUTPUT
"""

import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
COUNTS = ("m", "mult")
MOS_MODEL = re.compile(r"(?i)(^|_)[np]fet(_|$)")
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
KEPT = re.compile(r"(?i)^(\*|\.subckt\s|\.ends\b|\.end\b|c\S*\s|r\S*\s)")


class NetlistError(Exception):
    pass


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def logical_lines(text):
    """Join '+' continuations; each entry is (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation before any statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


class Device:
    def __init__(self, number, line):
        where = f"line {number}"
        words = line.split()
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if plain != list(range(len(plain))) or len(plain) < 4:
            raise NetlistError(f"{where}: cannot read device {line!r}")
        self.name = words[0]
        self.model = words[len(plain) - 1]
        self.nets = words[1:len(plain) - 1]
        self.params = {}
        for word in words[len(plain):]:
            key, _, text = word.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: cannot read parameter {word!r}")
            self.params[key.lower()] = value(text, where)
        self.line = line
        self.units = self.params.get("m", self.params.get("mult", 1.0))
        self.mos = len(self.nets) == 4 and bool(MOS_MODEL.search(self.model))

    def key(self):
        nets = list(self.nets)
        if self.mos:
            nets[0], nets[2] = sorted((nets[0], nets[2]))
        shape = tuple(sorted((name, round(number, 15)) for name, number in self.params.items()
                             if name not in JUNCTION + COUNTS))
        return (self.model.lower(), tuple(nets), shape)

    def swapped_against(self, first):
        return self.mos and self.nets[0] != first.nets[0]


def merge(text):
    """Return the merged netlist text and (devices in, devices out)."""
    out, groups = [], {}
    devices_in = 0
    for number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or KEPT.match(stripped):
            out.append(line)
            continue
        if stripped[0] not in "xX":
            raise NetlistError(f"line {number}: cannot read {stripped!r}")
        device = Device(number, stripped)
        devices_in += 1
        key = device.key()
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    if not any(line.lower().startswith(".subckt") for line in out if isinstance(line, str)):
        raise NetlistError("no .subckt line")

    lines = [line if isinstance(line, str) else write_group(groups[line]) for line in out]
    return "\n".join(lines) + "\n", (devices_in, len(groups))


def write_group(devices):
    first = devices[0]
    if len(devices) == 1:
        return first.line
    units = sum(device.units for device in devices)
    totals = dict.fromkeys(JUNCTION, 0.0)
    for device in devices:
        swap = device.swapped_against(first)
        for name in JUNCTION:
            own = SWAPPED[name] if swap else name
            totals[name] += device.params.get(own, 0.0) * device.units
    params = [f"{name}={number:.10g}" for name, number in first.params.items()
              if name not in JUNCTION + COUNTS]
    if any(name in first.params for name in JUNCTION):
        params += [f"{name}={totals[name] / units:.10g}" for name in JUNCTION]
    count = f"{units:.6g}"
    return " ".join([first.name, *first.nets, first.model, *params, f"mult={count}", f"m={count}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        text, (before, after) = merge(source.read_text())
    except NetlistError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_units: {before} devices in {source}, {after} in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
