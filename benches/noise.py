#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise.py   in-band dynamic range from .noise and kT/C
# ------------------------------------------------------------------
"""Command bench: python3 benches/noise.py (run by signoff with SIGNOFF_* set).

The estimate takes the capacitor values of the filter's netlist at the
corner, the noise of each OTA from .noise at its own bias and each loop's
closed-loop bandwidth from .ac. The OTA noise is taken at the summing
junction with the loop closed, because that node is what the switched
capacitors sample, so a resonance above the crossover counts in full. It is
an estimate, because ngspice has no periodic noise analysis.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lpf import LpfError                      # noqa: E402
from lpf.bench import LOOPS, MIM_F, environment, run_deck   # noqa: E402
from lpf.noise import (OtaNoise, capacitor_values, estimate,   # noqa: E402
                       read_devices)
from lpf.wave import read_wave                # noqa: E402

NETWORKS = ["cells/lpf_scn1.spice", "cells/lpf_scn2.spice", "cells/lpf_scn3.spice"]
MOS_UNIT = ("sky130_fd_pr__nfet_01v8", 8.0, 8.0)
MIM_UNIT = ("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0)

# output level less VVG, which the DC path holds across each loop
LEVELS = {1: "1.17", 2: "1.17", 3: "{vdd/2-0.2}"}


def printed(text, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"noise: {name} was not printed")
    return float(found[1])


# ------------------------------------------------------------------
# Unit capacitances at the corner
# ------------------------------------------------------------------
def unit_caps(folder, header, netlist):
    text = run_deck("noise", folder, "units", f"""unit capacitances at bias
.include {header}
.include {netlist}
.option num_threads=1
xmos ch gate ch 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=0 as=0 pd=0 ps=0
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
    return {MOS_UNIT: printed(text, "mos_unit_f"), MIM_UNIT: printed(text, "mim_unit_f")}


# ------------------------------------------------------------------
# OTA noise at the junction and closed-loop bandwidth
# ------------------------------------------------------------------
def ota_noise(folder, header, netlist, junction):
    feedback, junction_cap = LOOPS[junction]
    level = LEVELS[junction]
    text = run_deck("noise", folder, f"ota{junction}", f"""OTA {junction} noise at the summing junction
.include {header}
.include {netlist}
.option num_threads=1
vdd   vdd   0 {{vdd}}
vbsup bsup  0 {{vdd}}
ibias bsup  ibias 5u
rbias bsup  ibias 10meg
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias
xota  vdd 0 inp inm out ib{junction} lpf_ota
vinp  inp 0 0.2 ac 1
xcf   out inm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult={round(feedback / MIM_F)} m={round(feedback / MIM_F)}
xcj   inm 0   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult={round(junction_cap / MIM_F)} m={round(junction_cap / MIM_F)}
* level source and 1e9 H hold the output at its level, and add no noise
vop   out op {level}
lop   op inm 1e9
.control
ac dec 20 10 100meg
let closed = mag(v(out))
meas ac midband find closed at=10k
let edge = midband / sqrt(2)
meas ac f_cl when closed=edge fall=1
print f_cl
noise v(inm) vinp dec 20 10 100meg
setplot noise1
let freq = frequency
let psd = onoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata ota{junction}_noise.txt psd
.endc
.end
""")
    try:
        wave = read_wave(folder / f"ota{junction}_noise.txt", scale="frequency")
    except LpfError as error:
        sys.exit(f"noise: {error}")
    return OtaNoise(wave["frequency"], wave["psd"], printed(text, "f_cl"))


def main():
    folder = Path(environment("noise", "SIGNOFF_DIR"))
    header = environment("noise", "SIGNOFF_HEADER")
    netlist = environment("noise", "SIGNOFF_NETLIST")
    temp = float(environment("noise", "SIGNOFF_TEMP"))

    units = unit_caps(folder, header, netlist)
    devices = read_devices("\n".join((ROOT / path).read_text() for path in NETWORKS))
    caps = capacitor_values(devices, units)
    otas = {junction: ota_noise(folder, header, netlist, junction) for junction in LOOPS}

    try:
        budget = estimate(caps, temp, otas)
    except LpfError as error:
        sys.exit(f"noise: {error}")

    ktc = sum(budget.ktc.values())
    ota = sum(budget.ota_inband.values()) + sum(budget.ota_folded.values())
    signal = 0.5 ** 2 / 2
    print(f"mos_unit_ff = {units[MOS_UNIT] * 1e15:.2f}")
    print(f"mim_unit_ff = {units[MIM_UNIT] * 1e15:.2f}")
    for junction, ota_case in otas.items():
        print(f"f_cl_ota{junction}_mhz = {ota_case.f_cl / 1e6:.3f}")
    for junction in otas:
        print(f"ota{junction}_inband_uv = {np.sqrt(budget.ota_inband[junction]) * 1e6:.2f}")
        print(f"ota{junction}_folded_uv = {np.sqrt(budget.ota_folded[junction]) * 1e6:.2f}")
    print(f"ktc_uv = {np.sqrt(ktc) * 1e6:.2f}")
    print(f"ota_uv = {np.sqrt(ota) * 1e6:.2f}")
    print(f"dr_ktc_db = {10 * np.log10(signal / ktc):.2f}")
    print(f"dr_ota_db = {10 * np.log10(signal / ota):.2f}")
    print(f"dr_db = {budget.dr_db:.2f}")


if __name__ == "__main__":
    main()
