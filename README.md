<!-- ------------------------------------------------------------------
     README.md   digit-lowpass voiceband switched-capacitor lowpass
     ------------------------------------------------------------------ -->

# digit-lowpass

digit-lowpass is the voiceband anti-alias and reconstruction lowpass of a PCM
voice codec on an otherwise digital SKY130 chip. It is a third-order
switched-capacitor LDI ladder with a 0.2 dB Chebyshev response to 3.4 kHz,
clocked at 128 kHz from 1.8 V. Every internal integrating and coupling
capacitor is an nfet_01v8 gate capacitor with its channel at an OTA virtual
ground and its gate at an OTA output. All capacitors on one output share one
unit and one bias, so their nonlinearities cancel and the transfer follows from
area ratios (charge mirrors). Only the input and output capacitors are
cap_mim_m3_1.

## 1. Block diagram

```
 VIN -CIN->(J1)-[OTA1]-> V1 -K12->(J2)-[OTA2]-> V2 -K23->(J3)-[OTA3]-> VOUT
            ^  C1, D1              ^  C2          |        C3, D3        |
            +---------- K21 -------|--------------+                      |
                                   +--------------- K32 -----------------+

 CLK   --> lpf_clkgen --> P1, P2, early phases, complements --> lpf_tg switches
 IBIAS --> lpf_bias   --> IB1, IB2, IB3 --> OTA 1, 2, 3
```

C1, C2 and C3 integrate, D1 and D3 damp, and the K capacitors couple the
sections. CIN, C3, D3 and K32 are MIM; the others are MOS gate units.

The virtual grounds J1 to J3 sit at VVG (0.2 V). Nodes 1 and 2 sit at VL1 and
VL2 (1.37 V) and VOUT at VCM (VDD/2). VVG, VL1, VL2 and VCM come from the
bench through 1 kohm, IBIAS is 5 uA.

## 2. Ports

The ports of lpf_top are listed below.

| Port  | Direction | Function                                     |
|-------|-----------|----------------------------------------------|
| VDD   | supply    | 1.8 V (1.71 V to 1.89 V)                     |
| VSS   | supply    | ground                                       |
| CLK   | input     | 128 kHz clock, 50 % duty                     |
| VIN   | input     | signal, 1.0 Vpp around VCM                   |
| VOUT  | output    | filtered signal around VCM, 5 pF load        |
| IBIAS | input     | 5 uA bias current into the cell              |
| VCM   | reference | VDD/2                                        |
| VVG   | reference | 0.2 V, OTA virtual ground                    |
| VL1   | reference | 1.37 V, level of node 1                      |
| VL2   | reference | 1.37 V, level of node 2                      |

## 3. Results

The input section lpf_int1 (OTA 1, its switches, the node-1 units of C1 and
D1, the node-2 units of K21 and the CIN MIM units) is drawn. Every bench that
holds the whole filter or the input section (tran, stab, startup) runs the
merged extraction of that drawn section in place of its schematic, and each
run's cells.spice names it "lpf_int1, extracted by the project". The other
sections, the clock generator and the bias stay schematic. The last column
says which netlist each figure ran on: "extracted" for the filter with the
drawn lpf_int1, "schematic" for a bench of schematic cells alone.

The figures of the three corners come from the run
`signoff sim signoff/lpf.toml tran stab startup clkgen ota noise --corner
tt,ss_cold,ff_hot --samples 0 -j 4 --out build/final` of 2026-12-24 on this
revision (run "final"); the twin row from
`signoff sim signoff/lpf.toml twin --corner tt --samples 0` (run
"final_twin"). The limits are the specification's; the last four rows are
the project's own. Rows that are not met, and parts not built, are listed in
signoff/pending.

| Figure                        | Limit          | tt       | ss_cold  | ff_hot   | Bench   | Netlist    |
|-------------------------------|----------------|----------|----------|----------|---------|------------|
| Gain at 1 kHz (dB)            | -0.4 to +0.2   | 0.0678   | 0.0383   | 0.1013   | tran    | extracted  |
| THD at 1 kHz, 1.0 Vpp (dB)    | at most -60    | -89.32   | -87.05   | -84.86   | tran    | extracted  |
| Lowest gate overdrive (V)     | at least 0.3   | 0.4290   | 0.3248   | 0.5232   | tran    | extracted  |
| Power (uW)                    | at most 250    | 231.5    | 202.3    | 263.3    | tran    | extracted  |
| THD above all-MIM twin (dB)   | at most 3      | 1.26     |          |          | twin    | schematic  |
| Dynamic range (dB), estimate  | at least 76    | 79.25    | 81.57    | 77.13    | noise   | schematic  |
| Least phase margin (deg)      | at least 55    | 64.9     | 71.2     | 63.9     | stab    | extracted  |
| Start-up settling (ms)        | at most 2      | 0.79     | 0.79     | 0.80     | startup | extracted  |
| Clock non-overlap (ns)        | at least 10    | 26.98    | 32.03    | 23.28    | clkgen  | schematic  |
| Least gain margin (dB)        | at least 10    | 18.9     | 25.0     | 18.3     | stab    | extracted  |
| OTA level in the stab bench (mV) | at most 20  | 0.039    | 0.042    | 0.089    | stab    | extracted  |
| Least OTA gain (dB)           | at least 70    | 91.2     | 87.0     | 79.3     | ota     | schematic  |
| OTA systematic offset (mV)    | within 1       | -0.039   | -0.042   | -0.088   | ota     | schematic  |
| Ripple, 300 Hz to 3.0 kHz (dB) | at most 0.3   | 0.2273   | 0.2273   | 0.2266   | model   | model      |
| Attenuation at 8 kHz (dB)     | at least 18    | 19.658   | 19.658   | 19.658   | model   | model      |
| Model minus transistors, 1 kHz (dB) | within 0.1 | 0.0010 | 0.0001   | 0.0020   | model   | model, extracted |

The last three rows come from the CI run of commit d25e0c4 (`bash .ci/run`
on a clean clone, run "ci"), whose budget and datasheet are in
doc/datasheet.rst (`make budget`, `make datasheet`).

### Behavioural model

model/lpf_model.sv is a real-number SystemVerilog model of the clocked
ladder, run in Icarus Verilog. It steps the charge equations of the phase
table once per phase. Each capacitor's charge comes from its node's unit
charge function (a cubic fit of the MOS unit's gate capacitance), each OTA
output solves its junction's charge balance through the OTA's static
transfer and settles within the phase at its slew rates and the time
constant of its unity-gain frequency, and CIN samples VIN through the source
and switch resistance. The model bench (benches/model.py) characterises the
OTAs under their integrating-phase loads, the MOS and MIM units and the
switch at the corner, reads every unit count and the extraction's
plate-to-plate capacitance from its netlist, runs the model, and runs its own
transistor 1 kHz tone for the gain and the THD. The model carries the
extraction's wiring beside the MOS units as a linear capacitance, which
leaves the charge mirror's residue that sets the transistors' second
harmonic at tt, and settles each OTA's last part with its own tail time
constant by step direction. In run "model" of this revision its 1 kHz THD
reads -93.05 dB at tt against -95.16 dB on the transistors, and +7.50 dB and
+9.22 dB from them at ss_cold and ff_hot, so the model_thd row stands in
signoff/pending (design review, W11). The planted fault
tests/faults/c3_count_swapped.patch types C3's count as 102 for 201 in
lpf_scn3; the model then reads about 14.8 dB of attenuation at 8 kHz and the
atten_8k row fails.

The long records are make targets outside CI, written to doc/records/ from a
model bench run at tt (`make records`, run "records" in build/records), and
every figure in this paragraph is the model's unless it says transistors
(extracted lpf_int1). They come from the model of the earlier revision,
before the OTA rebalance and the distortion terms above, and were not rerun;
the response still holds, and the THD figures describe that earlier model
only. The response reads 0.1954 dB at
10 Hz, -19.59 dB at 8 kHz and -63.37 dB at 63 kHz. The THD at 1 kHz is
-113.75 dB at 1.0 Vpp and -84.77 dB at 1.8 Vpp, and the model clips at
1.9 Vpp (-32.96 dB), where its OTA limits are the rails. Over -40 C to 85 C
at tt the model gain moves from 0.0692 dB to 0.0678 dB, and the model bench's
transistor tone from 0.0681 dB to 0.0657 dB.

### Logic

The IP has no synthesised logic. The clock generator is hand-written
transistor SPICE, so the logic, OpenROAD and logic-fault items of the
sign-off have nothing to judge.

Power is limited at tt only, and the twin is compared at tt only. The noise
bench estimates the dynamic range from the schematic OTAs and the schematic
unit counts; it does not read the extraction. Both halves of the twin run
are schematic (cells/lpf_top_mos.spice and cells/lpf_top_mim.spice, written
by cells/make_twin.py), because the twin row compares schematic transistors;
in run "twin" of this revision the MOS filter reads -99.29 dB and its
all-MIM twin -103.93 dB, 4.65 dB apart against the 3 dB row, which stands in
signoff/pending since the OTA rebalance (design review, W3a). The
82 dB stretch row of dynamic range is missed at every corner and stands in
signoff/pending.

Each tran run settles its own start state: the clock and the tone are held
for 20 us while each integrating capacitor is bridged to its start level
through a switch, each J node's held offset is read, and the bridges are
shifted by the ladder's DC response to the three offsets before the run
proper. In ten mismatch samples at tt (run "mm2", `signoff sim
signoff/lpf.toml tran --corner tt --samples 10`) the THD reads -87.41 dB to
-98.47 dB and the gain 0.0656 dB to 0.0698 dB, with no VOUT trend above
2.8 uV over a record. The OTA's random offset is 0.71 mV (one sigma of ten
mismatch samples at tt, ota bench, run "final_ota_mc" of the earlier OTA).
The THD floor of the transient settings, on a linear ladder with ideal
parts, is -117.8 dB (`make floor`).

The extracted section reads 0.2 dB more gain than the schematic (-0.131 dB
at tt on the schematic), mostly from the 2.7 % that Magic adds to CIN, and a
THD 2 to 9 dB above the schematic's, whose cause is not found (design review,
finding T5; design failure notes, item 6).

The tran, twin and model tone decks start each tone from the linear ladder's
steady state (benches/steady.spice, written by `make steady` from the unit
counts), with nodes 1 and 2 scaled by the MIM-to-MOS unit ratio that the
bench measures at its corner. After the 20 us hold and 0.6 ms of clocking
the bench records one period of the 1 kHz tone (128 samples), then, in a
nominal run only, one period of a 4 kHz tone after 0.3 ms for the overdrive.
A mismatch sample skips the 4 kHz run, which no sampled row reads.
`make offset` forces 2 mV on OTA 1 of the extraction and compares the
bench's record with the same run after 1 ms more pre-roll.

The sampled VOUT spectrum of the tt run is drawn below (doc/spectrum_1k_tt.png,
generated by `python3 -m lpf.plots` from run "final"'s tran1k.txt at tt).

![VOUT spectrum at tt](doc/spectrum_1k_tt.png)

### Layout of lpf_int1

layout/lpf_int1.tcl draws the input section in Magic from the kit's device
generators: the C1 and D1 units in one common-centroid array and the K21
units in their own, each ringed by dummies; CIN's MIM units in a matched
array; OTA 1 in rows with its input pair interdigitated and its mirrors
matched, each row in its own guard ring; the 440 Miller MIM units above the
MOS arrays. It measures 131,970 um2 (signoff run of signoff/lpf_int1.toml
on this revision). `signoff run signoff/lpf_int1.toml` judges its
DRC, its LVS against the netlist that layout/lvs_netlist.py writes from the
simulated cells, the extraction, the int1 bench (the section alone with both
phases held, with the real lpf_int2 and lpf_int3 as its neighbours, least phase margin
68.32 degrees at tt, 80.93 at ss_cold and 64.00 at ff_hot in
`signoff run signoff/lpf_int1.toml` on this revision) and a planted layout fault (an input-pair unit swapped, caught by
LVS). The picture below (doc/layout_lpf_int1.png) is written by
layout/plot_layout.py in `make layout`.

![Layout of lpf_int1](doc/layout_lpf_int1.png)

## 4. Use

The project needs the `signoff` command on the path, besides ngspice, the
SKY130 kit under $PDK_ROOT and Python 3 with pip. Only a run that ends
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in signoff/pending.

```
make typical    # whole filter at tt with a 1 kHz tone, prints gain and THD
make corners    # the same at tt, ss_cold and ff_hot, and ten mismatch samples at tt
make crossings  # blocks and tran bench at five crossings of corners, once, outside CI
make floor      # THD floor of the transient settings on a linear ideal ladder
make steady     # start state of the tran and twin benches from the unit counts
make twin       # all-MIM twin and the schematic MOS half of the twin bench
make layout     # Magic draws lpf_int1: GDS, the layout picture and the LVS netlist
make netlist    # make layout, then the extraction of lpf_int1 with its unit arrays merged
make extract    # the 1 kHz tran at tt with the extracted lpf_int1 in place
make check      # install, pytest, make netlist, then signoff run on every configuration
make budget     # noise, distortion and MIM-mismatch budget from the last sign-off run
make datasheet  # doc/datasheet.rst and its plots from the last sign-off run
make records    # long records of the model: response, linearity, temperature
```

`make netlist` must run after any change to the layout and before a sign-off
run, because signoff/lpf.toml and signoff/lpf_int1.toml simulate the merged
extraction that it writes under build/extract/.

Both `make typical` and `make check` install the Python package and its
dependencies (numpy, scipy, matplotlib, pytest) first.

## 5. Files

| Path            | Contents                                                    |
|-----------------|-------------------------------------------------------------|
| cells/          | subcircuits, one block a file; the all-MIM twin and its generator |
| layout/         | Magic Tcl scripts of lpf_int1, the LVS netlist writer, the unit merger, the layout picture |
| benches/        | ngspice decks and the noise command bench                   |
| lpf/            | measurement code and noise estimate                         |
| tests/          | pytest cases and the planted faults                         |
| signoff/        | configuration, locked limits, pending list                  |
| model/          | SystemVerilog model of the ladder and its Icarus testbench  |
| doc/            | datasheet, design review table, design failure notes, long records |
