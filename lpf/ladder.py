# ------------------------------------------------------------------
# ladder.py   ladder capacitors and upper levels from a netlist
# ------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from lpf import LpfError
from lpf.noise import logical_lines

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

MOS_UNIT = ("sky130_fd_pr__nfet_01v8", 8.0, 8.0)
MIM_UNIT = ("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0)
SECTIONS = ("lpf_int1", "lpf_scn1", "lpf_scn2", "lpf_scn3")

# capacitor: device, plate on the node side, plate on the junction side
PLATES = {"CIN": ("mim", "tcin", "bcin"),
          "C1":  ("mos", "v1",   "j1"),
          "D1":  ("mos", "gd1",  "sd1"),
          "K21": ("mos", "gk21", "sk21"),
          "K12": ("mos", "gk12", "sk12"),
          "C2":  ("mos", "v2",   "j2"),
          "K32": ("mim", "tk32", "bk32"),
          "K23": ("mos", "gk23", "sk23"),
          "C3":  ("mim", "v3",   "j3"),
          "D3":  ("mim", "td3",  "bd3")}

# lpf_top joins each OTA output to the node that it drives
JOINED = {"out1": "v1", "out2": "v2", "out3": "v3"}

SUBCIRCUIT = re.compile(r"(?i)^\.subckt\s+(\S+)")
INCLUDE    = re.compile(r"(?i)^\.include\s+(\S+)")
NUMBER     = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# ------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        opened = SUBCIRCUIT.match(line)
        if opened:
            if current:
                raise LpfError(f"subcircuit {opened[1]} opens inside {current}")
            current = opened[1].lower()
            block = [line]
        elif current:
            block.append(line)
            if line.lower().startswith(".ends"):
                # signoff repeats a shared child beside each cell that uses it
                if found.get(current, block) != block:
                    raise LpfError(f"subcircuit {current} is defined twice, differently")
                found[current] = block
                current = None
    if current:
        raise LpfError(f"subcircuit {current} has no .ends")
    return found


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise LpfError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def net(name):
    name = name.lower()
    if name.startswith("xscn_"):
        name = name[len("xscn_"):]
    return JOINED.get(name, name)

# ------------------------------------------------------------------
# Ladder capacitors
# ------------------------------------------------------------------


@dataclass
class Capacitor:
    kind: str
    units: int
    coupling_f: float


def device_units(tokens, where):
    params = {}
    for token in tokens:
        if "=" in token:
            key, text = token.split("=", 1)
            params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise LpfError(f"{where}: w or l missing")
    count = value(params.get("m", "1"), where)
    if "mult" in params and value(params["mult"], where) != count:
        raise LpfError(f"{where}: mult and m differ")
    if count != int(count) or count < 1:
        raise LpfError(f"{where}: m is not a positive integer")
    return value(params["w"], where), value(params["l"], where), int(count)


def ladder_capacitors(text):
    """Unit count of every ladder capacitor, and the coupling capacitance that
    an extraction puts between its two plates, which acts as part of it."""
    sections = subcircuits(text)
    wanted = {(PLATES[name][1], PLATES[name][2]): name for name in PLATES}
    found = {}
    for section in SECTIONS:
        for line in sections.get(section, [])[1:-1]:
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            where = f"{section}: {tokens[0]}"
            model = next((token.lower() for token in tokens if token.lower() in
                          (MOS_UNIT[0], MIM_UNIT[0])), None)

            if tokens[0][0] in "cC" and model is None:
                if len(tokens) < 4:
                    raise LpfError(f"{where}: capacitor without a value")
                pair = {net(tokens[1]), net(tokens[2])}
                for plates, name in wanted.items():
                    if pair == set(plates):
                        found.setdefault(name, Capacitor("", 0, 0.0)).coupling_f += \
                            value(tokens[3], where)
                continue
            if model is None or tokens[0][0] not in "xX":
                continue

            w, l, count = device_units(tokens, where)
            if model == MOS_UNIT[0]:
                drain, gate, source = (net(tokens[index]) for index in (1, 2, 3))
                if drain != source:
                    continue
                plates, kind, unit = (gate, drain), "mos", MOS_UNIT
            else:
                plates, kind, unit = (net(tokens[1]), net(tokens[2])), "mim", MIM_UNIT
            name = wanted.get(plates)
            if name is None:
                continue
            if (w, l) != unit[1:]:
                raise LpfError(f"{where}: {name} unit is {w:g} x {l:g}, not {unit[1]:g} x {unit[2]:g}")
            if PLATES[name][0] != kind:
                raise LpfError(f"{where}: {name} is a {kind} device")
            capacitor = found.setdefault(name, Capacitor("", 0, 0.0))
            if capacitor.kind:
                raise LpfError(f"{where}: {name} appears twice")
            capacitor.kind, capacitor.units = kind, count

    missing = [name for name in PLATES if name not in found or not found[name].kind]
    if missing:
        raise LpfError(f"netlist has no {', '.join(missing)}")
    return found

# ------------------------------------------------------------------
# Levels above the netlist
# ------------------------------------------------------------------


def include_tree(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise LpfError(f"{path}: no such file")
    parts = []
    for raw in path.read_text().splitlines():
        included = INCLUDE.match(raw.strip())
        if included:
            parts.append(include_tree(path.parent / included[1], seen))
        else:
            parts.append(raw)
    return "\n".join(parts)


def upper_levels(top, netlist_text):
    """Subcircuits of the top cell and its includes that the netlist does not
    define, so that both can be included in one deck."""
    given = set(subcircuits(netlist_text))
    kept = [lines for name, lines in subcircuits(include_tree(top)).items()
            if name not in given]
    if not kept:
        raise LpfError(f"{top}: every subcircuit is already in the netlist")
    return "\n\n".join("\n".join(lines) for lines in kept) + "\n"

# ------------------------------------------------------------------
# Switched plates by net
# ------------------------------------------------------------------

PHASES   = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
MOS_KIND = re.compile(r"(?i)(^|_)[np]fet(_|$)")


def positional(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    return tokens[0].lower(), [token.lower() for token in tokens[1:] if "=" not in token]


def flatten(lines, circuits, prefix="", nets=None, depth=0):
    """Primitive devices under the instance lines, as (name, model, nets) with
    ngspice's flat names of the nets (xint1.xscn.sd1)."""
    if depth > 20:
        raise LpfError("subcircuits nest more than 20 deep")
    nets = nets or {}
    devices = []
    for line in lines:
        name, fields = positional(line)
        if name.startswith((".", "*")) or not fields:
            continue
        if name[0] != "x":
            devices.append((prefix + name, None, [nets.get(net, net) for net in fields[:2]]))
            continue
        model, pins = fields[-1], [nets.get(net, net) for net in fields[:-1]]
        if model not in circuits:
            devices.append((prefix + name, model, pins))
            continue
        block = circuits[model]
        ports = positional(block[0])[1][1:]
        if len(ports) != len(pins):
            raise LpfError(f"{prefix}{name}: {len(pins)} nets for {model}, which has {len(ports)} ports")
        inner = {port: pin for port, pin in zip(ports, pins)}
        for line_inner in block[1:-1]:
            for net in positional(line_inner)[1][:-1]:
                if net != "0":
                    inner.setdefault(net, f"{prefix}{name}.{net}")
        devices += flatten(block[1:-1], circuits, f"{prefix}{name}.", inner, depth + 1)
    return devices


def switched_plates(devices, junctions, reference="vvg"):
    """Nets that a clocked switch joins to the reference and another to a
    junction, for each junction."""
    reach = {}
    for name, model, pins in devices:
        if model is None or not MOS_KIND.search(model) or len(pins) != 4:
            continue
        drain, gate, source = pins[:3]
        if gate not in PHASES or drain == source:
            continue
        reach.setdefault(drain, set()).add(source)
        reach.setdefault(source, set()).add(drain)
    plates = {}
    for junction in junctions:
        plates[junction] = sorted(net for net, ends in reach.items()
                                  if reference in ends and junction in ends)
    counted = [net for found in plates.values() for net in found]
    shared = sorted({net for net in counted if counted.count(net) > 1})
    if shared:
        raise LpfError(f"nets switched to more than one junction: {', '.join(shared)}")
    return plates
