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

Every figure below is from the schematic with transistors throughout (no
layout is drawn yet), from `signoff sim signoff/lpf.toml BENCH --corner
CORNER` runs of 2026-12-24 on this revision. The limits are the
specification's; the last three rows are the project's own. Rows that are not
met, and parts not built, are listed in signoff/pending.

| Figure                        | Limit          | tt       | ss_cold  | ff_hot   | Bench   |
|-------------------------------|----------------|----------|----------|----------|---------|
| Gain at 1 kHz (dB)            | -0.4 to +0.2   | -0.1310  | -0.1303  | -0.1347  | tran    |
| THD at 1 kHz, 1.0 Vpp (dB)    | at most -60    | -97.84   | -95.93   | -98.33   | tran    |
| Lowest gate overdrive (V)     | at least 0.3   | 0.4323   | 0.3281   | 0.5261   | tran    |
| Power (uW)                    | at most 250    | 231.2    | 202.0    | 262.7    | tran    |
| THD above all-MIM twin (dB)   | at most 3      | 2.29     |          |          | twin    |
| Dynamic range (dB), estimate  | at least 76    | 76.53    | 78.10    | 74.29    | noise   |
| Least phase margin (deg)      | at least 55    | 65.5     | 78.9     | 60.6     | stab    |
| Start-up settling (ms)        | at most 2      | 0.78     | 0.78     | 0.79     | startup |
| Clock non-overlap (ns)        | at least 10    | 26.98    | 32.03    | 23.28    | clkgen  |
| Least gain margin (dB)        | at least 10    | 38.5     | 33.4     | 39.1     | stab    |
| Least OTA gain (dB)           | at least 70    | 90.8     | 86.8     | 79.0     | ota     |
| OTA systematic offset (mV)    | within 1       | -0.076   | -0.053   | -0.529   | ota     |

Power is limited at tt only, and the twin is compared at tt only. The
dynamic range at ff_hot misses its row and stands in signoff/pending with its
attempts. In the twin run the MOS filter reads -99.15 dB and its all-MIM twin
-101.44 dB. The OTA's random offset is 0.90 mV (one sigma of ten mismatch
samples at tt, ota bench). The THD floor of the transient settings, on a
linear ladder with ideal parts, is -117.8 dB (`make floor`).

The tran and twin benches start each tone from the linear ladder's steady
state (benches/steady.spice, written by `make steady` from the unit counts),
with nodes 1 and 2 scaled by the MIM-to-MOS unit ratio that the bench
measures at its corner. The record then follows 0.6 ms of pre-roll in place
of 1.6 ms from the levels. One tran run (1 kHz for 2.6 ms, then 4 kHz for
1.2 ms) takes 538 s of CPU at tt.

The sampled VOUT spectrum of the tt run is drawn below (doc/spectrum_1k_tt.png,
generated by lpf/plots.py from that run's tran1k.txt).

![VOUT spectrum at tt](doc/spectrum_1k_tt.png)

## 4. Use

The project needs the `signoff` command on the path, besides ngspice, the
SKY130 kit under $PDK_ROOT and Python 3 with pip. Only a run that ends
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in signoff/pending.

```
make typical    # whole filter at tt with a 1 kHz tone, prints gain and THD
make corners    # the same at tt, ss_cold and ff_hot, and ten mismatch samples at tt
make floor      # THD floor of the transient settings on a linear ideal ladder
make steady     # start state of the tran and twin benches from the unit counts
make check      # install, pytest, then signoff run on every configuration
```

Both `make typical` and `make check` install the Python package and its
dependencies (numpy, scipy, matplotlib, pytest) first.

## 5. Files

| Path            | Contents                                                    |
|-----------------|-------------------------------------------------------------|
| cells/          | subcircuits, one block a file; the all-MIM twin and its generator |
| benches/        | ngspice decks and the noise command bench                   |
| lpf/            | measurement code and noise estimate                         |
| tests/          | pytest cases and the planted faults                         |
| signoff/        | configuration, locked limits, pending list                  |
| doc/            | design review table and design failure notes                |
