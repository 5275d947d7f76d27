#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py   behavioural model against the transistors
# ------------------------------------------------------------------
"""Command bench: python3 benches/model.py (run by signoff with SIGNOFF_* set).

Characterises the blocks at the corner, writes the model's parameters
(params.svh), runs the SystemVerilog model in Icarus for the frequency
response and the 1 kHz tone, and runs its own transistor 1 kHz tone for the
gain alone, with the extracted lpf_int1 wherever the netlist holds it.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lpf import LpfError, measure                        # noqa: E402
from lpf import model                                    # noqa: E402
from lpf.bench import LOOPS, MIM_F, environment, held_start, run_deck   # noqa: E402
from lpf.characterise import (slew_rates, switch_conductance, switch_law,   # noqa: E402
                              tail_time_constants, unit_polynomial, unity_gain_hz)
from lpf.ladder import ladder_capacitors, upper_levels   # noqa: E402
from lpf.wave import read_wave                           # noqa: E402

# ------------------------------------------------------------------
# Bench levels
# ------------------------------------------------------------------

VVG        = 0.20
VL         = 1.37
AMPLITUDE  = 0.507
STEP_V     = 0.12
PULSE_US   = 8
UNIT_GATES = np.round(np.arange(0.70, 1.7501, 0.05), 2)

# the fixture's clock; about 30 ns of each half period is the phases' gap
CLOCK_PERIOD = 7.8125e-6
NONOVERLAP   = 30e-9
T_ON         = CLOCK_PERIOD / 2 - NONOVERLAP

# edges of the pulse in the loop deck
RISE_AT = 110e-9
FALL_AT = PULSE_US * 1e-6 + 10e-9

# Junction capacitance to ground besides the switched capacitors: the
# integrating unit's channel-to-body depletion and the OTA input. Estimates,
# used only for each loop's feedback factor in the settling.
JUNCTION_F = {1: 22e-12, 2: 19e-12, 3: 1.4e-12}

# The transistor tone is held for 20 us with its integrating capacitors
# bridged, as in the tran bench, then records one period of 1 kHz after
# 0.6 ms of clocking. Its gain and THD are both compared with the model.
TONE_HOLD    = 20e-6
TONE_PREROLL = 0.6e-3


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        sys.exit(f"model: {name} printed {len(found)} times, once expected")
    return float(found[0])

# ------------------------------------------------------------------
# MOS unit, MIM unit and switch
# ------------------------------------------------------------------


def units_deck(header, netlist, vdd):
    gates = " ".join(f"{gate:.2f}" for gate in UNIT_GATES)
    return f"""model bench, unit capacitances and switch resistance
.include {header}
.include {netlist}
.option num_threads=1
.param vgate={VL} vpass=0.9
xmos  ch gate ch 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vgate gate 0 {{vgate}} ac 1
vch   ch 0 {VVG}
xmim  top 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vtop  top 0 0.9 ac 1
vdd   vdd 0 {{vdd}}
* switch closed, 1 mV across it at each level
xtg   a b vdd 0 vdd 0 lpf_tg
va    a 0 {{vpass}}
eb    b1 0 a 0 1
vdiff b b1 1m
.control
set wr_singlescale
set wr_vecnames
shell rm -f mos_unit.txt
echo gate cgg > mos_unit.txt
foreach level {gates}
  alterparam vgate = $level
  reset
  ac lin 1 100k 100k
  let cgg = imag(-i(vgate)) / (2 * pi * 100k)
  echo $level $&cgg >> mos_unit.txt
  destroy all
end
ac lin 1 100k 100k
let mim_unit_f = imag(-i(vtop)) / (2 * pi * 100k)
print mim_unit_f
dc va 0.1 {vdd - 0.1:.2f} 0.05
let resistance = 1m / i(vdiff)
wrdata switch.txt resistance
.endc
.end
"""

# ------------------------------------------------------------------
# OTAs under their integrating-phase loads
# ------------------------------------------------------------------


SUPPLY = f"""vdd   vdd   0 {{vdd}}
vbsup bsup  0 {{vdd}}
ibias bsup  ibias 5u
rbias bsup  ibias 10meg
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias"""


def ota_static_deck(header, netlist, vdd):
    """Open loop at DC through 1e9 H, as in the ota bench: at 0.1 Hz the 1 F
    capacitor holds INM at the AC source, so OUT over INM is the gain at the level."""
    otas = []
    for index in LOOPS:
        otas.append(f"""xota{index} vdd 0 inp inm{index} out{index} ib{index} lpf_ota
lfb{index}  out{index} fb{index} 1e9
vsh{index}  fb{index} inm{index} {{lvl{index}-{VVG}}}
cac{index}  inm{index} ac 1
""")
    sets = "\n".join(f"alterparam lvl{index} = {{level}}" for index in LOOPS)
    return f"""model bench, OTA gain, offset and output limits
.include {header}
.include {netlist}
.option num_threads=1
.param lvl1={VL} lvl2={VL} lvl3={{vdd/2}}
{SUPPLY}
vinp  inp 0 {VVG}
vac   ac 0 dc 0 ac 1

{chr(10).join(otas)}
.control
op
{chr(10).join(f"let level{i} = v(out{i})" for i in LOOPS)}
{chr(10).join(f"let offset{i} = v(inp) - v(inm{i})" for i in LOOPS)}
print {" ".join(f"level{i}" for i in LOOPS)} {" ".join(f"offset{i}" for i in LOOPS)}
ac lin 1 0.1 0.1
{chr(10).join(f"let gain{i} = mag(v(out{i}) / v(inm{i}))" for i in LOOPS)}
print {" ".join(f"gain{i}" for i in LOOPS)}

* outputs driven to the rails
{sets.replace("{level}", f"{vdd + 0.4:.2f}")}
reset
op
{chr(10).join(f"let vmax{i} = v(out{i})" for i in LOOPS)}
print {" ".join(f"vmax{i}" for i in LOOPS)}
{sets.replace("{level}", "-0.4")}
reset
op
{chr(10).join(f"let vmin{i} = v(out{i})" for i in LOOPS)}
print {" ".join(f"vmin{i}" for i in LOOPS)}
.endc
.end
"""


def ota_loop_deck(header, netlist):
    """Each OTA closed by its integrating-phase feedback and junction capacitance,
    for the unity-gain frequency under that load and a pulse for the slew."""
    loops = []
    for index, (feedback, junction) in LOOPS.items():
        loops.append(f"""xota{index} vdd 0 inp inm{index} out{index} ib{index} lpf_ota
rfb{index}  out{index} fb{index} 1g
vsh{index}  fb{index} inm{index} {{lvl{index}-{VVG}}}
xcf{index}  out{index} inm{index} sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult={round(feedback / MIM_F)} m={round(feedback / MIM_F)}
xcj{index}  inm{index} 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult={round(junction / MIM_F)} m={round(junction / MIM_F)}
""")
    return f"""model bench, OTA unity-gain frequency and slew under load
.include {header}
.include {netlist}
.option num_threads=1
.param lvl1={VL} lvl2={VL} lvl3={{vdd/2}} step=0
{SUPPLY}
vinp  inp 0 dc {VVG} ac 1 pwl(0 {VVG} 100n {VVG} 110n {{{VVG}+step}} {PULSE_US}u {{{VVG}+step}} {PULSE_US + 0.01}u {VVG})

{chr(10).join(loops)}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
{chr(10).join(f"let loaded{i} = mag(v(out{i}) / (v(inp) - v(inm{i})))" for i in LOOPS)}
wrdata ota_ac.txt {" ".join(f"loaded{i}" for i in LOOPS)}
alterparam step = {STEP_V}
reset
tran 2n {2 * PULSE_US}u
wrdata ota_step.txt {" ".join(f"v(out{i})" for i in LOOPS)}
.endc
.end
"""


def ota_parameters(folder, static):
    response = read_wave(folder / "ota_ac.txt", scale="frequency")
    step = read_wave(folder / "ota_step.txt")
    params = {}
    for index, (feedback, junction) in LOOPS.items():
        level = printed(static, f"level{index}")
        rise, fall = slew_rates(step["time"], step[f"v(out{index})"], level,
                                level + STEP_V * (1 + junction / feedback))

        # tails over the second half of an integrating phase after each edge
        time, output = step["time"], step[f"v(out{index})"]
        low, high = (np.interp(moment, time, output) for moment in (RISE_AT - 10e-9, FALL_AT - 10e-9))
        tail_rise, tail_fall = tail_time_constants(time, output, low, high, RISE_AT, FALL_AT,
                                                   T_ON / 2, T_ON)
        params.update({f"OTA{index}_GAIN":    printed(static, f"gain{index}"),
                       f"OTA{index}_OFFSET":  printed(static, f"offset{index}"),
                       f"OTA{index}_LEVEL":   level,
                       f"OTA{index}_VMAX":    printed(static, f"vmax{index}"),
                       f"OTA{index}_VMIN":    printed(static, f"vmin{index}"),
                       f"OTA{index}_FU":      unity_gain_hz(response["frequency"],
                                                            response[f"loaded{index}"]),
                       f"OTA{index}_SR_RISE": rise,
                       f"OTA{index}_SR_FALL": fall,
                       f"OTA{index}_TAIL_RISE": tail_rise,
                       f"OTA{index}_TAIL_FALL": tail_fall})
    return params


# ------------------------------------------------------------------
# Transistor 1 kHz tone
# ------------------------------------------------------------------


def tone_deck(header, netlist, ratio):
    hold = TONE_HOLD
    return f"""model bench, transistor 1 kHz tone
.include {header}
.include {netlist}
.include filter.spice
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/steady.spice
.option num_threads=1
.param asig={AMPLITUDE} mimratio={ratio:.6f} hold={hold:g}
vsig vsig 0 sin({{vdd/2}} {{asig}} 1k {{hold}})
rsig vsig vin 600
xdut vdd 0 clk vin vout ibias vcm vvg vl1 vl2 lpf_top
{held_start(f"{{{VL - VVG:.2f} + asig*mimratio*start_v1_1k}}",
            f"{{{VL - VVG:.2f} + asig*mimratio*start_v2_1k}}",
            f"{{vdd/2 - {VVG} + asig*start_vout_1k}}", hold)}.control
save v(vsig) v(vout) v(xdut.p1) v(vdd) v(xdut.j1) v(xdut.j2) v(xdut.j3) v(vvg)
set wr_singlescale
set wr_vecnames
tran 20n {hold + TONE_PREROLL + 1e-3:g}
meas tran j1_held find v(xdut.j1) at={hold - 1e-6:g}
meas tran j2_held find v(xdut.j2) at={hold - 1e-6:g}
meas tran j3_held find v(xdut.j3) at={hold - 1e-6:g}
meas tran vg_held find v(vvg) at={hold - 1e-6:g}
let worst = max(abs(j1_held - vg_held), max(abs(j2_held - vg_held), abs(j3_held - vg_held)))
if worst > 0.02
  echo start state failed, no record written
  quit
end
let record = time ge {hold + TONE_PREROLL:g}
let vout = v(vout)
let p1 = v(xdut.p1)
let vdd = v(vdd)
wrdata tone.txt vsig vout p1 vdd record
.endc
.end
"""

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------


def main():
    folder = Path(environment("model", "SIGNOFF_DIR"))
    header = environment("model", "SIGNOFF_HEADER")
    netlist = environment("model", "SIGNOFF_NETLIST")
    vdd = float(environment("model", "SIGNOFF_VDD"))
    netlist_text = Path(netlist).read_text()

    try:
        capacitors = ladder_capacitors(netlist_text)
        (folder / "filter.spice").write_text(upper_levels(ROOT / "cells" / "lpf_top.spice",
                                                          netlist_text))
    except LpfError as error:
        sys.exit(f"model: {error}")

    # units and switch
    text = run_deck("model", folder, "units", units_deck(header, netlist, vdd))
    mim_unit = printed(text, "mim_unit_f")
    try:
        unit = read_wave(folder / "mos_unit.txt", scale="gate")
        coefficients = unit_polynomial(unit["gate"], unit["cgg"], VVG, VL, (1.0, vdd - 0.05))
        switch = read_wave(folder / "switch.txt", scale="v-sweep")
        switch = switch_law(switch["v-sweep"], switch["resistance"], vdd)
    except LpfError as error:
        sys.exit(f"model: {error}")
    mos_unit = coefficients[0]

    # OTAs
    static = run_deck("model", folder, "ota_static", ota_static_deck(header, netlist, vdd))
    run_deck("model", folder, "ota_loop", ota_loop_deck(header, netlist))
    try:
        otas = ota_parameters(folder, static)
    except LpfError as error:
        sys.exit(f"model: {error}")

    # parameters
    params = {"T_CLOCK": CLOCK_PERIOD, "T_ON": T_ON, "R_SOURCE": 600.0,
              "VDD": vdd, "VVG": VVG, "VL1": VL, "VL2": VL, "VCM": vdd / 2, "X0": VL - VVG,
              "MOS_C0": coefficients[0], "MOS_C1": coefficients[1],
              "MOS_C2": coefficients[2], "MOS_C3": coefficients[3],
              "TG_GN": switch[0], "TG_VN": switch[1], "TG_GP": switch[2], "TG_VP": switch[3],
              "CP_J1": JUNCTION_F[1], "CP_J2": JUNCTION_F[2], "CP_J3": JUNCTION_F[3]}
    for name, capacitor in capacitors.items():
        if capacitor.kind == "mos":
            params[f"N_{name}"] = capacitor.units
            params[f"CL_{name}"] = capacitor.coupling_f
        else:
            params[f"C_{name}"] = capacitor.units * mim_unit + capacitor.coupling_f
    params.update(otas)

    try:
        model.write_parameters(folder / "params.svh", params)
        figures = model.figures(folder / "icarus", model.read_parameters(folder / "params.svh"))
    except LpfError as error:
        sys.exit(f"model: {error}")

    # transistors
    run_deck("model", folder, "tone", tone_deck(header, netlist, mim_unit / mos_unit),
             timeout=3600)
    try:
        tran_gain_db, tran_thd_db = measure.gain_thd(read_wave(folder / "tone.txt"))
    except LpfError as error:
        sys.exit(f"model: {error}")
    slew_ratio = min(otas[f"OTA{index}_SR_FALL"] / otas[f"OTA{index}_SR_RISE"] for index in LOOPS)

    print(f"mos_unit_ff = {mos_unit * 1e15:.2f}")
    print(f"mim_unit_ff = {mim_unit * 1e15:.2f}")
    print(f"switch_ohm = {1 / switch_conductance(vdd, vdd / 2, *switch):.1f}")
    for index in LOOPS:
        print(f"ota{index}_gain_db = {20 * np.log10(otas[f'OTA{index}_GAIN']):.2f}")
        print(f"ota{index}_fu_mhz = {otas[f'OTA{index}_FU'] / 1e6:.3f}")
        print(f"ota{index}_slew_rise_v_us = {otas[f'OTA{index}_SR_RISE'] / 1e6:.3f}")
        print(f"ota{index}_slew_fall_v_us = {otas[f'OTA{index}_SR_FALL'] / 1e6:.3f}")
    print(f"slew_ratio = {slew_ratio:.3f}")
    print(f"model_thd_db = {figures['thd_db']:.2f}")
    print(f"tran_thd_db = {tran_thd_db:.2f}")
    print(f"thd_error_db = {figures['thd_db'] - tran_thd_db:.2f}")
    print(f"tran_gain_db = {tran_gain_db:.4f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"ripple_db = {figures['ripple_db']:.4f}")
    print(f"atten_8k_db = {figures['atten_8k_db']:.3f}")
    print(f"gain_error_db = {figures['gain_db'] - tran_gain_db:.4f}")


if __name__ == "__main__":
    main()
