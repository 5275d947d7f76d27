# ------------------------------------------------------------------
# forced.py   DC response of VOUT to each OTA's forced offset
# ------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lpf import LpfError
from lpf.bench import held_start, ngspice
from lpf.ladder import upper_levels
from lpf.measure import sample, sample_edges
from lpf.wave import read_wave

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

OTAS        = (1, 2, 3)
CASES       = (None, *OTAS)
SECTIONS    = {f"lpf_int{index}": index for index in OTAS}
INPUT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

VVG = 0.20
VL  = 1.37

CLOCK_PERIOD = 7.8125e-6
HOLD         = 20e-6
HELD_AT      = HOLD - 1e-6

# Run and solver settings. No THD is read here, so the loose tolerance and
# the 500 ns step cap are kept for the CPU time. The deck's .option line
# follows the header, so it overrides any tolerance that signoff puts there.
# Every run starts with its integrating capacitors held at their levels,
# whatever the offset, so the forced response settles from zero with the
# ladder's slowest time constant (about 0.12 ms), and 0.8 ms leaves about
# 0.1 % of it.
OFFSET_V = 2e-3
CLOCKED  = 0.8e-3
STEP     = 500e-9
RELTOL   = 3e-3
KLU      = True

# last whole periods averaged, and the distance back to the settling window
AVERAGED        = 4
SETTLE_PERIODS  = 13
SETTLE_FRACTION = 0.01

# the forced J node against the nominal run's, and any J node against VVG
SHIFT_TOL = 0.10
START_V   = 0.02

# ------------------------------------------------------------------
# Rewiring
# ------------------------------------------------------------------


def input_field(fields):
    """Index of the field that carries the OTA's INP net on VVG, or None.
    A schematic section holds the OTA as an lpf_ota instance and an extracted
    one holds its input device, whose ends Magic may write in either order."""
    names = [name for name in fields if "=" not in name]
    if not names or names[0][0] not in "xX":
        return None
    lowered = [name.lower() for name in names]
    if len(names) == 8 and lowered[7] == "lpf_ota" and lowered[3] == "vvg":
        return 3
    if (len(names) == 6 and lowered[5] == INPUT_MODEL and lowered[2] == "vvg"
            and "xota_tail" in (lowered[1], lowered[3])):
        return 2
    return None


def force_inputs(text):
    """Netlist text with a source in series with each OTA's INP gate, of
    value {offset1}, {offset2} or {offset3}, all zero unless a deck sets one."""
    lines = text.splitlines()
    found = {index: [] for index in OTAS}
    section = None
    for number, raw in enumerate(lines):
        fields = re.split(r"[$;]", raw)[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            section = SECTIONS.get(fields[1].lower()) if len(fields) > 1 else None
        elif keyword == ".ends":
            section = None
        elif section and input_field(fields) is not None:
            found[section].append(number)

    for index, numbers in found.items():
        if len(numbers) != 1:
            raise LpfError(f"lpf_int{index}: {len(numbers)} OTA inputs on VVG found, one expected")

    # from the bottom up, so that the line numbers above stay valid
    for index, number in sorted(((index, numbers[0]) for index, numbers in found.items()),
                                key=lambda pair: -pair[1]):
        fields = re.split(r"[$;]", lines[number])[0].split()
        position = input_field(fields)
        net = fields[position]
        fields[position] = f"forced_inp{index}"
        lines[number] = " ".join(fields)
        after = number + 1
        while after < len(lines) and lines[after].lstrip().startswith("+"):
            after += 1
        lines[after:after] = [f"voffset{index} forced_inp{index} {net} {{offset{index}}}"]
    return "\n".join(lines) + "\n"

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------


def case_name(index):
    return "forced_nominal" if index is None else f"forced_ota{index}"


def forced_deck(header, fixture, index, volts, clocked, step, reltol, klu):
    offsets = " ".join(f"offset{ota}={volts if ota == index else 0:g}" for ota in OTAS)
    name = case_name(index)
    options = f"num_threads=1 reltol={reltol:g}" + (" klu" if klu else "")
    bridges = held_start(f"{VL - VVG:.2f}", f"{VL - VVG:.2f}", f"{{vdd/2 - {VVG}}}", HOLD)
    return f"""forced offset bench, {'no offset' if index is None else f'OTA {index} forced'}
.include {header}
.include forced_filter.spice
.include {fixture}
.option {options}
.param hold={HOLD:g} {offsets}
vsig vsig 0 {{vdd/2}}
rsig vsig vin 600
xdut vdd 0 clk vin vout ibias vcm vvg vl1 vl2 lpf_top
{bridges}.control
save v(vout) v(xdut.p1) v(vdd) v(xdut.j1) v(xdut.j2) v(xdut.j3) v(vvg)
set wr_singlescale
set wr_vecnames
tran {step:g} {HOLD + clocked:g}
let vout = v(vout)
let p1 = v(xdut.p1)
let vdd = v(vdd)
let j1 = v(xdut.j1)
let j2 = v(xdut.j2)
let j3 = v(xdut.j3)
let vvg = v(vvg)
wrdata {name}.txt vout p1 vdd j1 j2 j3 vvg
.endc
.end
"""

# ------------------------------------------------------------------
# Held offsets and response
# ------------------------------------------------------------------


def held_offset(wave, index):
    return float(np.interp(HELD_AT, wave["time"], wave[f"j{index}"]) -
                 np.interp(HELD_AT, wave["time"], wave["vvg"]))


def check_held(nominal, forced, index, volts):
    """The forced J node must sit near VVG plus the offset at the end of the
    hold, measured against the nominal run's own held offset."""
    offset = held_offset(forced, index)
    shift = offset - held_offset(nominal, index)
    if abs(offset - volts) > START_V or abs(shift - volts) > SHIFT_TOL * abs(volts):
        raise LpfError(f"{forced.path}: J{index} held {1e3 * shift:.3f} mV above the nominal "
                       f"run, {1e3 * volts:.3f} mV forced")


def sampled_output(wave):
    """VOUT at the end of each phase 1 after the hold."""
    edges = sample_edges(wave)
    edges = edges[edges > HOLD]
    return edges, sample(wave, ["vout"], edges)["vout"]


def response(nominal, forced, volts):
    """DC response of VOUT to the forced offset, in volts a volt, averaged
    over the last whole periods. The shift must have settled, so its average
    may have moved by at most SETTLE_FRACTION over the last SETTLE_PERIODS."""
    edges, before = sampled_output(nominal)
    forced_edges, after = sampled_output(forced)
    if (edges.size != forced_edges.size
            or np.max(np.abs(edges - forced_edges)) > 0.01 * CLOCK_PERIOD):
        raise LpfError(f"{forced.path}: its phase 1 edges differ from the nominal run's")
    if edges.size < AVERAGED + SETTLE_PERIODS:
        raise LpfError(f"{forced.path}: {edges.size} clock periods, "
                       f"{AVERAGED + SETTLE_PERIODS} needed")

    shift = after - before
    last = np.mean(shift[-AVERAGED:])
    earlier = np.mean(shift[-AVERAGED - SETTLE_PERIODS:-SETTLE_PERIODS])
    if abs(last - earlier) > SETTLE_FRACTION * abs(last):
        raise LpfError(f"{forced.path}: VOUT shift moved {1e3 * (last - earlier):+.4f} mV of "
                       f"{1e3 * last:.4f} mV over its last {SETTLE_PERIODS} periods, not settled")
    return float(last / volts), float(np.mean(before[-AVERAGED:]))

# ------------------------------------------------------------------
# Forced runs
# ------------------------------------------------------------------


@dataclass
class Forced:
    responses: dict
    nominal_v: float


def read_cases(folder, volts):
    """Responses and nominal VOUT from the four wave files of a run folder."""
    waves = {index: read_wave(Path(folder) / f"{case_name(index)}.txt") for index in CASES}
    for index in OTAS:
        check_held(waves[None], waves[index], index, volts)
    results = {index: response(waves[None], waves[index], volts) for index in OTAS}
    return Forced(responses={index: results[index][0] for index in OTAS},
                  nominal_v=results[OTAS[0]][1])


def forced_responses(folder, header, netlist_path, volts=OFFSET_V, *,
                     top=ROOT / "cells" / "lpf_top.spice",
                     fixture=ROOT / "benches" / "fixture.spice",
                     clocked=CLOCKED, step=STEP, reltol=RELTOL, klu=KLU, workers=2):
    """Whole-filter runs with no offset and with volts forced on each OTA in
    turn, for the DC response dVOUT/dVos of each, at the header's corner and
    {vdd}. workers runs go at once. Raises LpfError where a run fails, an
    offset does not reach its J node or a shift has not settled."""
    folder = Path(folder)
    if volts == 0:
        raise LpfError("the forced offset must not be zero")
    netlist_text = Path(netlist_path).read_text()
    filter_text = netlist_text + "\n" + upper_levels(Path(top), netlist_text)
    (folder / "forced_filter.spice").write_text(force_inputs(filter_text))

    decks = [forced_deck(Path(header).resolve(), Path(fixture).resolve(), index, volts,
                         clocked, step, reltol, klu) for index in CASES]
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(ngspice, [folder] * len(CASES), map(case_name, CASES), decks))
    return read_cases(folder, volts)
