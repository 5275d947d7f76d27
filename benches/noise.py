#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise.py   in-band dynamic range from .noise and kT/C
# ------------------------------------------------------------------
"""Command bench: python3 benches/noise.py (run by signoff with SIGNOFF_* set).

Every net that a clocked switch joins to VVG and another to a summing
junction is found in the filter's netlist, and its capacitance is measured at
the corner with its switches open. Each OTA's noise is read at its junction by
.noise of the whole filter held in the phase of each sample, from that OTA's
own devices. It is an estimate, because ngspice has no periodic noise
analysis. Whole-filter runs with each OTA's offset forced check the
estimate's DC response.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lpf import LpfError                                          # noqa: E402
from lpf.bench import environment, run_deck                       # noqa: E402
from lpf.forced import forced_responses                           # noqa: E402
from lpf.ladder import (MOS_KIND, PHASES as PHASE_NETS, PLATES,   # noqa: E402
                        flatten, ladder_capacitors, subcircuits, switched_plates,
                        upper_levels)
from lpf.ladder import net as section_net                      # noqa: E402
from lpf.noise import (SAMPLES, SIGNAL_RMS_V, OtaNoise, Plate,    # noqa: E402
                       estimate, offset_responses, owned_psd, worst_error_pct)
from lpf.wave import read_raw                                     # noqa: E402

# ------------------------------------------------------------------
# Filter as the benches hold it
# ------------------------------------------------------------------

JUNCTIONS = ("j1", "j2", "j3")

SECTIONS = """\
xint1 vdd 0 vin v2 v1 {out1} j1 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 lpf_int1
xint2 vdd 0 v1 v3 v2 {out2} j2 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 lpf_int2
xint3 vdd 0 v2 v3 {out3} j3 vcm vvg vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib3 lpf_int3
"""

SUPPLIES = """\
vdd   vdd   0 {vdd}
vbsup bsup  0 {vdd}
ibias bsup  ibias 5u
rbias bsup  ibias 10meg
vcm   refcm 0 {vdd/2}
rcm   refcm vcm 1k
vvg   refvg 0 0.2
rvg   refvg vvg 1k
vl1   refl1 0 1.37
rl1   refl1 vl1 1k
vl2   refl2 0 1.37
rl2   refl2 vl2 1k
vsig  refin 0 {vdd/2}
rsig  refin vin 600
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias
"""

# held phase: gate-side switches of phase 1 or 2, channel-side switches as
# given (on in the same phase, or all open)
PHASES = """\
vp1   p1   0 {{vdd*({p1})}}
vp1b  p1b  0 {{vdd*(1-{p1})}}
vp1e  p1e  0 {{vdd*({p1e})}}
vp1eb p1eb 0 {{vdd*(1-{p1e})}}
vp2   p2   0 {{vdd*({p2})}}
vp2b  p2b  0 {{vdd*(1-{p2})}}
vp2e  p2e  0 {{vdd*({p2e})}}
vp2eb p2eb 0 {{vdd*(1-{p2e})}}
"""

# output level less VVG, which a DC path holds across each loop
LEVELS = {1: "1.17", 2: "1.17", 3: "{vdd/2-0.2}"}
LEVEL_LIMIT_V = 0.02

SWEEP = "dec 20 10 1g"
PROBE_HZ = 1e3


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        sys.exit(f"noise: {name} printed {len(found)} times, once expected")
    return float(found[0])


def sections(**outputs):
    names = {"out1": "v1", "out2": "v2", "out3": "v3"}
    names.update(outputs)
    return SECTIONS.format(**names)


def held_filter(title, header, netlist, phases, **outputs):
    return f"""{title}
.include {header}
.include {netlist}
.include filter.spice
.option num_threads=1
{SUPPLIES}
{phases}
{sections(**outputs)}"""

# ------------------------------------------------------------------
# Unit capacitances at the corner
# ------------------------------------------------------------------


def unit_caps(folder, header, netlist):
    text = run_deck("noise", folder, "units", f"""unit capacitances at bias
.include {header}
.include {netlist}
.option num_threads=1
xmos ch gate ch 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vgate gate 0 1.37 ac 1
vch ch 0 0.2
xmim top 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vtop top 0 0.9 ac 1
.control
ac lin 1 100k 100k
let mos_unit_f = imag(-i(vgate)) / (2 * pi * 100k)
let mim_unit_f = imag(-i(vtop)) / (2 * pi * 100k)
print mos_unit_f mim_unit_f
.endc
.end
""")
    return printed(text, "mos_unit_f"), printed(text, "mim_unit_f")


def named_values(netlist_text, mos_unit, mim_unit):
    values = {}
    for name, capacitor in ladder_capacitors(netlist_text).items():
        unit = mos_unit if capacitor.kind == "mos" else mim_unit
        values[name] = capacitor.units * unit + capacitor.coupling_f
    return values

# ------------------------------------------------------------------
# Switched plates, measured with their switches open
# ------------------------------------------------------------------


def find_plates(devices):
    plates = switched_plates(devices, JUNCTIONS)
    empty = [junction for junction, nets in plates.items() if not nets]
    if empty:
        sys.exit(f"noise: no switched plate found at {', '.join(empty)}")
    return plates


def plate_caps(folder, header, netlist, plates):
    lines, control = [], []
    index = 0
    for junction, nets in plates.items():
        for net in nets:
            index += 1
            lines.append(f"vplate{index} {net} 0 dc 0.2 ac 0")
            control += [f"alter @vplate{index}[acmag] = 1",
                        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                        f"let plate{index}_total = -imag(i(vplate{index})) / (2 * pi * {PROBE_HZ:g})",
                        f"let plate{index}_own = imag(i(v{junction})) / (2 * pi * {PROBE_HZ:g})",
                        f"print plate{index}_total plate{index}_own",
                        f"alter @vplate{index}[acmag] = 0"]
    phases = PHASES.format(p1=1, p1e=0, p2=0, p2e=0)
    deck = held_filter("switched plates with every switch to them open", header, netlist, phases,
                       out1="out1", out2="out2", out3="out3")
    text = run_deck("noise", folder, "plates", deck + """
* junctions and nodes held at their levels
vj1 j1 0 0.2
vj2 j2 0 0.2
vj3 j3 0 0.2
vv1 v1 0 1.37
vv2 v2 0 1.37
vv3 v3 0 {vdd/2}
""" + "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")

    found, index = {}, 0
    for junction, nets in plates.items():
        found[int(junction[1])] = []
        for net in nets:
            index += 1
            found[int(junction[1])].append(Plate(net, printed(text, f"plate{index}_total"),
                                                 printed(text, f"plate{index}_own")))
    return found

# ------------------------------------------------------------------
# OTA noise at the junctions of the held filter
# ------------------------------------------------------------------

# clock phase in which each sample is taken
HELD_IN = {"e1": 2, "e1h": 1, "e2": 1, "e2h": 2, "e3": 2, "e3h": 1}


def ota_devices(devices, index):
    """Instance paths of OTA index's own devices: section index less its
    switches and capacitor units. The bias mirror serves all three OTAs and
    is left out."""
    owners = []
    for name, model, pins in devices:
        if not name.startswith(f"xint{index}.") or model is None:
            continue
        mos = MOS_KIND.search(model)
        if mos and (pins[1] in PHASE_NETS or pins[0] == pins[2]):
            continue
        if mos or "res" in model:
            owners.append(name)
    if not owners:
        sys.exit(f"noise: no device of OTA {index} found")
    return owners


def ota_noise(folder, header, netlist, devices):
    owners = {index: ota_devices(devices, index) for index in (1, 2, 3)}
    junction = {index: {} for index in (1, 2, 3)}
    freq = None
    for held in (1, 2):
        cases = [(name, owner, stage) for name, (owner, stage, _) in SAMPLES.items()
                 if HELD_IN[name] == held]
        phases = PHASES.format(p1=int(held == 1), p1e=int(held == 1),
                               p2=int(held == 2), p2e=int(held == 2))
        control = []
        for number, (name, owner, _) in enumerate(cases):
            control += [f"noise v(j{owner}, vvg) vnoise {SWEEP} 1",
                        f"setplot noise{2 * number + 1}",
                        f"write {name}.raw"]
        deck = held_filter(f"filter held in phase {held}, OTA noise at the junctions", header,
                           netlist, phases)
        text = run_deck("noise", folder, f"held{held}", deck + f"""
cwv1  v1 0 40f
cwv2  v2 0 40f
cwv3  v3 0 40f
xload v3 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=49 m=49
vop1  v1 op1 {LEVELS[1]}
lop1  op1 j1 1e9
vop2  v2 op2 {LEVELS[2]}
lop2  op2 j2 1e9
vop3  v3 op3 {LEVELS[3]}
lop3  op3 j3 1e9
* .noise needs an input source, and this one reaches nothing
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1meg
.control
op
let level_error_v = max(abs(v(v1) - 1.37), max(abs(v(v2) - 1.37), abs(v(v3) - v(vcm))))
print level_error_v
set filetype=binary
""" + "\n".join(control) + "\n.endc\n.end\n")
        level_error = printed(text, "level_error_v")
        if level_error > LEVEL_LIMIT_V:
            sys.exit(f"noise: an OTA output sits {level_error * 1e3:.1f} mV from its level "
                     f"with phase {held} held, more than {LEVEL_LIMIT_V * 1e3:.0f} mV")
        for name, owner, stage in cases:
            try:
                wave = read_raw(folder / f"{name}.raw")
                junction[owner][stage] = owned_psd(wave, owners[owner])
            except LpfError as error:
                sys.exit(f"noise: {error}")
            if freq is None:
                freq = wave["frequency"]
            elif not np.array_equal(freq, wave["frequency"]):
                sys.exit("noise: the noise sweeps differ")
            (folder / f"{name}.raw").unlink()
    return {index: OtaNoise(freq, junction[index]) for index in (1, 2, 3)}


# ------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------


def write_columns(path, columns):
    rows = np.column_stack(list(columns.values()))
    body = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    path.write_text(" ".join(columns) + "\n" + body + "\n")


def write_plates(path, plates):
    lines = ["junction net total_ff to_junction_ff"]
    for index, found in plates.items():
        lines += [f"j{index} {plate.net} {plate.total * 1e15:.2f} {plate.to_junction * 1e15:.2f}"
                  for plate in found]
    path.write_text("\n".join(lines) + "\n")


def write_junctions(path, otas):
    columns = {"frequency": otas[1].freq}
    for name, (owner, stage, _) in SAMPLES.items():
        columns[name] = otas[owner].junction[stage]
    write_columns(path, columns)

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------


def main():
    folder = Path(environment("noise", "SIGNOFF_DIR"))
    header = environment("noise", "SIGNOFF_HEADER")
    netlist = environment("noise", "SIGNOFF_NETLIST")
    temp = float(environment("noise", "SIGNOFF_TEMP"))
    netlist_text = Path(netlist).read_text()

    try:
        filter_text = upper_levels(ROOT / "cells" / "lpf_top.spice", netlist_text)
        (folder / "filter.spice").write_text(filter_text)
        devices = flatten(sections().splitlines(),
                          subcircuits(netlist_text + "\n" + filter_text))
        nets = find_plates(devices)
    except LpfError as error:
        sys.exit(f"noise: {error}")

    mos_unit, mim_unit = unit_caps(folder, header, netlist)
    plates = plate_caps(folder, header, netlist, nets)
    otas = ota_noise(folder, header, netlist, devices)
    write_junctions(folder / "junction_noise.txt", otas)

    try:
        caps = named_values(netlist_text, mos_unit, mim_unit)
        across = {1: caps["D1"], 3: caps["D3"]}
        budget = estimate(caps, plates, across, temp, otas, np.linspace(300.0, 64e3, 6371))
        offsets = offset_responses(caps, plates, across)
        forced = forced_responses(folder, header, netlist).responses
    except LpfError as error:
        sys.exit(f"noise: {error}")
    density = dict(budget.density)
    write_columns(folder / "vout_noise.txt", {"frequency": density.pop("freq"), **density})

    print(f"mos_unit_ff = {mos_unit * 1e15:.2f}")
    print(f"mim_unit_ff = {mim_unit * 1e15:.2f}")
    write_plates(folder / "plates.txt", plates)
    for index, found in plates.items():
        local = {section_net(plate.net.split(".")[-1]) for plate in found}
        named = sum(caps[name] for name, (_, _, plate_net) in PLATES.items() if plate_net in local)
        print(f"named_j{index}_pf = {(named - across.get(index, 0.0)) * 1e12:.3f}")
        print(f"switched_j{index}_pf = {budget.switched[index] * 1e12:.3f}")
    for key, power in budget.parts.items():
        print(f"{key}_uv = {np.sqrt(power) * 1e6:.2f}")
    ktc = sum(power for key, power in budget.parts.items() if key.startswith("ktc"))
    ota = budget.total - ktc
    signal = SIGNAL_RMS_V ** 2
    print(f"ktc_uv = {np.sqrt(ktc) * 1e6:.2f}")
    print(f"ota_uv = {np.sqrt(ota) * 1e6:.2f}")
    print(f"total_uv = {np.sqrt(budget.total) * 1e6:.2f}")
    print(f"dr_ktc_db = {10 * np.log10(signal / ktc):.2f}")
    print(f"dr_ota_db = {10 * np.log10(signal / ota):.2f}")
    print(f"dr_db = {budget.dr_db:.2f}")

    for index in (1, 2, 3):
        print(f"offset{index}_estimate = {offsets[index]:.4f}")
        print(f"offset{index}_run = {forced[index]:.4f}")
    print(f"offset_error_pct = {worst_error_pct(offsets, forced):.2f}")


if __name__ == "__main__":
    main()
