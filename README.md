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

The figures come from the CI run of commit 2aa734d (`bash .ci/run` on a
clean clone with an empty HOME, `signoff run signoff/lpf.toml`, whose table
is build/signoff/lpf/spec/table.md), except the forced-offset row, which
comes from the CI run of 19c3648, where the forced runs start at the levels.
Every other figure of that run equals 2aa734d's. The limits are the specification's; the
rows below the double line are the project's own. Rows that are not met,
and parts not built, are listed in signoff/pending, which holds thd_vs_mim,
dr_inband and model_thd.

| Figure                        | Limit          | tt       | ss_cold  | ff_hot   | Bench   | Netlist    |
|-------------------------------|----------------|----------|----------|----------|---------|------------|
| Gain at 1 kHz (dB)            | -0.4 to +0.2   | 0.0673   | 0.0381   | 0.1029   | tran    | extracted  |
| Gain in mismatch, 10 samples (dB) | -0.4 to +0.2 | 0.0659 to 0.0698 |  |     | tran    | extracted  |
| THD at 1 kHz, 1.0 Vpp (dB)    | at most -60    | -94.47 (reltol 1e-3, not converged) | -83.09 (reltol 1e-3, not converged) | -91.73 (reltol 1e-3, not converged) | tran | extracted |
| Lowest gate overdrive (V)     | at least 0.3   | 0.4290   | 0.3247   | 0.5232   | tran    | extracted  |
| Power (uW)                    | at most 250    | 232.5    |          |          | tran    | extracted  |
| THD above all-MIM twin (dB)   | at most 3      | 6.22, not met (reltol 1e-3, not converged) | | | twin | schematic |
| Dynamic range (dB), estimate  | at least 76    | 77.34    | 79.68    | 75.00, not met | noise | extracted |
| Least phase margin (deg)      | at least 55    | 67.5     | 78.7     | 62.8     | stab    | extracted  |
| Start-up settling (ms)        | at most 2      | 0.79     | 0.78     | 0.80     | startup | extracted  |
| Clock non-overlap (ns)        | at least 10    | 26.98    | 32.03    | 23.28    | clkgen  | schematic  |
| Ripple, 300 Hz to 3.0 kHz (dB) | at most 0.3   | 0.2278   | 0.2323   | 0.2273   | model   | model      |
| Attenuation at 8 kHz (dB)     | at least 18    | 19.669   | 19.716   | 19.664   | model   | model      |
| Model minus transistors, 1 kHz gain (dB) | within 0.1 | 0.0010 | -0.0010 | 0.0013 | model | model, extracted |
| ============================= | ============== | ======== | ======== | ======== | ======= | ========== |
| Least gain margin (dB)        | at least 10    | 18.3     | 23.3     | 15.3     | stab    | extracted  |
| OTA level in the stab bench (mV) | at most 20  | 0.044    | 0.048    | 0.089    | stab    | extracted  |
| Least OTA gain (dB)           | at least 70    | 86.0     | 80.1     | 81.9     | ota     | schematic  |
| OTA systematic offset (mV)    | within 1       | -0.044   | -0.048   | -0.088   | ota     | schematic  |
| OTA 1 random offset, sigma of 10 samples (mV) | at most 1.5 | 0.62 |  |      | ota     | schematic  |
| Bias current error, worst of three (%) | at most 10 | 2.57 | 2.20     | 3.01     | ota     | schematic  |
| Output quiescent current against 5 x IB (%) | -20 to +40 | +11.9 | -6.7 | +25.4 | ota   | schematic  |
| THD in mismatch, 10 samples (dB) | at most -60 | -100.15 to -89.25 (reltol 1e-3, not converged) | | | tran | extracted |
| Noise estimate against forced offsets, DC response (%) | at most 5 | 0.19 | 0.20 | 0.17 | noise | extracted |
| Least falling-over-rising slew ratio | at least 0.5 | 0.588 | 0.687   | 0.550    | model   | schematic OTA |
| Model minus transistors, 1 kHz THD (dB) | within 6 | +1.10 (reltol 1e-3, not converged) | +6.66, not met (reltol 1e-3, not converged) | -6.13, not met (reltol 1e-3, not converged) | model | model, extracted |

The THD figures were read at ngspice's default tolerance (reltol 1e-3),
which does not resolve the filter's distortion, so they are not converged and
are not the circuit's THD. No deck of the project sets a tolerance, so this
holds for every THD of the twin bench and of the model bench's transistor
tone too, and the model's THD row is judged against such a figure.

The budget and datasheet in doc/datasheet.rst come from the same run
(`make budget`, `make datasheet`).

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
constant by step direction. In the CI run of 2aa734d its 1 kHz THD reads
-93.74 dB at tt against -94.84 dB on the transistors (extracted lpf_int1,
read at reltol 1e-3 and not converged), and +6.66 dB and -6.13 dB from them
at ss_cold and ff_hot, so the model_thd row stands in signoff/pending
(design review, W11). The planted fault
tests/faults/c3_count_swapped.patch types C3's count as 102 for 201 in
lpf_scn3; the model then read 14.843 dB of attenuation at 8 kHz in the CI
run of d25e0c4, and the atten_8k row caught the fault again in run "ci".

The long records are make targets outside CI, written to doc/records/ from a
model bench run at tt (`make records`, run "records" in build/records), and
every figure in this paragraph is the model's unless it says transistors
(extracted lpf_int1). They come from the model of the earlier revision,
before the OTA rebalance and the distortion terms above, and were not
rerun. The model's 1 kHz gain still comes within 0.0015 dB of the
transistors' at every corner (run "ci"), and the THD figures describe that
earlier model only. The response reads 0.1954 dB at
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
bench (benches/noise.py) estimates the dynamic range on the filter with the
extracted lpf_int1. It finds every net that a clocked switch joins to VVG
and to a summing junction, measures its capacitance at the corner with its
switches open, and adds 2kT C a clock period for each. Each OTA's noise is
read at its junction by .noise of the whole filter held in each phase, from
that OTA's own devices, and every sample of it (in the phase in which the
OTA transfers and in the one in which it holds) is carried to VOUT along
each path that reads it, with the part above 64 kHz folded white. Whole-filter
runs with 2 mV forced on each OTA in turn check the estimate's DC response
(noise_offset_match, a row of the project's own). Both halves of the twin run
are schematic (cells/lpf_top_mos.spice and cells/lpf_top_mim.spice, written
by cells/make_twin.py), because the twin row compares schematic transistors;
in the CI run of 2aa734d the MOS filter reads -98.88 dB and its all-MIM
twin -105.11 dB, 6.22 dB apart against the 3 dB row, which stands in
signoff/pending since the OTA rebalance (design review, W3a). Both figures
were read at reltol 1e-3 and are not converged. The dynamic range row is
missed at ff_hot and the 82 dB stretch row at every corner, and both stand
in signoff/pending with their figures (design failure notes, note 17).

Each tran run settles its own start state: the clock and the tone are held
for 20 us while each integrating capacitor is bridged to its start level
through a switch, each J node's held offset is read, and the bridges are
shifted by the ladder's DC response to the three offsets before the run
proper. In ten mismatch samples at tt with the extracted lpf_int1 (CI run
of 2aa734d) the THD reads -89.25 dB to -100.15 dB (reltol 1e-3, not
converged) and the gain 0.0659 dB to 0.0698 dB. Before the output NMOS
change, run "mm2" found no VOUT trend above 2.8 uV over a record. The
OTA's random offset is 0.71 mV (one sigma of ten mismatch samples at tt, ota
bench, run "final_ota_mc" of the earlier OTA).
On a linear ladder with ideal parts the transient settings leave a THD floor
of -117.8 dB (`make floor`). That floor is no bound on the figures above. A
solver's error in a linear network stays linear and makes no harmonics, so a
linear ladder cannot show the solver's error in the nonlinear filter.

The extracted section reads 0.2 dB more gain than the schematic (-0.131 dB
at tt on the schematic), mostly from the 2.7 % that Magic adds to CIN, and a
THD 2 to 9 dB above the schematic's, whose cause is not found (design review,
finding T5; design failure notes, item 6). Both THD figures of that
comparison were read at reltol 1e-3 and are not converged.

The tran, twin and model tone decks start each tone from the linear ladder's
steady state (benches/steady.spice, written by `make steady` from the unit
counts), with nodes 1 and 2 scaled by the MIM-to-MOS unit ratio that the
bench measures at its corner. After the 20 us hold and 0.6 ms of clocking
the bench records one period of the 1 kHz tone (128 samples), then, in a
nominal run only, one period of a 4 kHz tone after 0.3 ms for the overdrive.
A mismatch sample skips the 4 kHz run, which no sampled row reads. The
operating point at the start of each run converges only through ngspice's
transient fallback, which signoff notes for the tran and twin benches; the
held 20 us settles the start state regardless, and each run stops without a
record if a J node is more than 20 mV from VVG before the clock starts.
`make offset` forces 2 mV on OTA 1 of the extraction and compares the
bench's record with the same run after 1 ms more pre-roll (-101.30 against
-102.14 dB in run "offset", extracted lpf_int1, both at reltol 1e-3 and not
converged). That run and the timing of `make typical` below were made on the
circuit before the output NMOS change of design failure note 17 and were not
repeated. `make typical` on a fresh clone with an empty HOME builds the
layout and the extraction, then runs the tt tran: 3 min 49 s of wall time and
231 s of CPU (`/usr/bin/time make typical`). CI on a clean
clone of 2aa734d (`/usr/bin/time -v bash .ci/run`, empty HOME) took 28 min 13 s
on 8 cores and 135.7 CPU-minutes, and on 19c3648 26 min 16 s and
126.6 CPU-minutes. Without the noise bench's new runs, two
CI runs of one earlier revision took 124.9 and 148.3 CPU-minutes on this
host, so the host's speed moves the figure by more than the change. It is above
the aim of 15 minutes and 70 CPU-minutes, because the time step and run
length of the long decks have not been chosen by a study yet.

The sampled VOUT spectrum of the tt run is drawn below (doc/spectrum_1k_tt.png,
generated by `make datasheet` from the tran1k.txt of the CI run of 2aa734d at
tt, extracted lpf_int1). It was read at reltol 1e-3, so its harmonics are not
converged.

![VOUT spectrum at tt](doc/spectrum_1k_tt.png)

### Layout of lpf_int1

layout/lpf_int1.tcl draws the input section in Magic from the kit's device
generators: the C1 and D1 units in one common-centroid array and the K21
units in their own, each ringed by dummies; CIN's MIM units in a matched
array; OTA 1 in rows with its input pair interdigitated and its mirrors
matched, each row in its own guard ring; the 440 Miller MIM units above the
MOS arrays. It measures 132,513 um2 (`signoff run signoff/lpf_int1.toml`
in the CI run of 2aa734d). `signoff run signoff/lpf_int1.toml` judges its
DRC, its LVS against the netlist that layout/lvs_netlist.py writes from the
simulated cells, the extraction, the int1 bench (the section alone with both
phases held, with the real lpf_int2 and lpf_int3 as its neighbours, least phase margin
67.46 degrees at tt, 78.74 at ss_cold and 62.77 at ff_hot in the same run) and a planted layout fault (an input-pair unit swapped, caught by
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
