.. ------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ------------------------------------------------------------------

==============================
digit-lowpass design failures
==============================

Each note gives the failure as it was seen, its cause and the fix. Figures
name the run that showed them. Notes 3 to 5 are schematic figures from
`signoff sim signoff/lpf.toml BENCH --corner CORNER` (bench and corner named
in the text) of 2026-12-23 and 2026-12-24, except where a scratch deck outside
the project is named.

1. Switch dead band
===================

The first transmission gate used standard-threshold nfet_01v8 and pfet_01v8
devices of minimum length. In a 1 kHz run at tt, with an ideal amplifier in
place of the OTA, the filter read a THD of -77.7 dB, and the all-MIM twin read
the same, so the distortion came from the switches and not from the MOS
capacitors. The switches on VIN and VOUT pass 0.4 V to 1.4 V, and near
mid-supply both devices of a standard gate are barely on, more so at ss,
1.71 V, -40 C. The gate now uses nfet_01v8_lvt and pfet_01v8_lvt devices. The
same run then read -100.0 dB.

2. Leakage across the stability bench's DC path
===============================================

The stab bench first held each OTA output at its level with a 1 Gohm resistor
in series with a level source across the integrating capacitor. At tt, V1 sat
93 mV away from its level, because about 93 pA of junction leakage from the
switches and capacitor channels flows at the summing node and drops across the
resistor. The resistor was replaced by a 1e9 H inductor, which is a short at
DC and more than 1 Gohm above 0.16 Hz, so the level is exact and the loop is
still open to the signal.

3. OTA ringing above the crossover
==================================

The first OTA returned its 30 pF Miller capacitor to the source of the
right-hand NMOS cascode (indirect compensation), with the MIM bottom plate on
that node and the cascode and class-AB bias gates left undecoupled. The stab
bench read phase margins of 60 to 72 degrees at all three corners, yet the
1 kHz tran run at tt read a gain of -1.96 dB, a THD of -4.1 dB and 836 uW,
and a 0.1 ms run of the whole filter with a quiet input (scratch deck) drove
VOUT from rail to rail. Three causes were found with an open-loop AC run of
one OTA into 50 pF (scratch deck) and the closed-loop noise at the summing
junction (noise bench decks).

- The loop gain fell through 0 dB near 1 MHz and rose again to +19 dB at
  4.2 MHz. The gates vcasn, vabp and vabn are diode loads of a few
  microamps, so they carried the signal from one side of the folded stage to
  the other. Decoupled, the rise fell to -2 dB.
- What remained was the pole pair of the compensation itself. Its natural
  frequency is sqrt(gm_cas gm_out / (C_L C_gn)) and its damping factor
  (C_L + Cc) / (2 Cc) sqrt(gm_cas C_gn / (gm_out C_L)), about 0.03 with
  2 uA cascodes, so it rang near 6 MHz. The 1.5 pF bottom plate on the cascode
  source made it worse, and the junction noise carried a 330 nV/rtHz peak
  there.
- The stab bench judged the phase margin at the first crossover alone.

The Miller capacitor is now split into two 15 pF halves returned to the output
gates through triode nulling resistors of about 8 kohm, the output stage runs
at 12 uA, the three bias gates carry 2 pF MOS capacitors, and the bottom
plates sit on OUT. The stab bench now also prints the gain margin wherever the
phase is past -180 degrees, held by the loop_gain_margin row: the first OTA
reads -18.6 dB there at tt (stab bench). With the output PMOS at L = 1 as in
note 4, the gain margin is 38.5 dB at tt, 33.4 dB at ss_cold and 39.1 dB at
ff_hot, and the 1 kHz tran run at tt reads -0.1310 dB, -97.84 dB and 231.2 uW.

4. OTA gain at ff_hot
=====================

With the output PMOS at W = 3, L = 0.5 (lvt), the ota bench read a lowest
open-loop gain of 64.4 dB and a systematic offset of -1.08 mV at ff_hot,
against 83.5 dB and -0.09 mV at tt. At 85 C the PMOS needed only 0.15 V of
gate drive, so its gate sat 1.74 V above ground and the top current source
ptopr had 0.15 V across it, against a saturation voltage of 0.13 V. Its output
resistance fell from 5.3 Mohm to 0.36 Mohm. A standard-threshold output PMOS
gave 98 dB (ota bench on a scratch copy of the cell) but left 4 uA of
quiescent current and 52 degrees of phase margin at ss_cold (stab bench). The output PMOS and its replica now use L = 1 at twice the width
count, which reads 79.0 dB and -0.53 mV at ff_hot, 90.8 dB at tt and 86.8 dB at
ss_cold (ota bench).

5. Dynamic range at ff_hot
==========================

With the OTA of note 4, the noise bench read an in-band dynamic range of
74.29 dB at ff_hot against the 76 dB row (76.53 dB at tt, 78.10 dB at
ss_cold). The OTA noise sampled at the summing junctions was 59.7 uV at VOUT
against 33.1 uV of kT/C. The noise of OTA 1 at its summing junction was split
by device in a scratch copy of the noise bench's OTA 1 deck at ff_hot, with
each device's contribution written out. The folded-stage NMOS sinks (nfet_01v8
W32 L16, two per side) gave 41 % of the power that the sampling folds in and
41 % of the in-band part. The kit's nfet_01v8 has a thermal noise factor of
2.3 at L = 16 (single-device .noise, ff_hot), and each sink had a drain
noise of 4kT x 299 uS against 4kT x 120 uS for a pair device. Their 16 pF of
gate capacitance also put the mirror pole near 1.4 MHz, above which the noise
of the tail and the top current sources no longer cancels.

Three attempts on the sink size alone (noise bench, ff_hot) read 73.87 dB
(W32 L16), 74.56 dB (W12 L16) and 74.78 dB (W8 L16, 0.08 V from the edge of
saturation at ss_cold), and a 5 pF decoupling capacitor on IB with W12 read
74.66 dB. Doubling the Miller capacitance (2 x 294 units, scratch copy) read
75.59 dB at ff_hot, but the 1 kHz THD fell from -97.8 dB to -85.7 dB at tt
and from -95.9 dB to -79.5 dB at ss_cold (tran bench).

The redesign went to the cause, in two steps.

- The sinks are now nfet_01v8_lvt W8 L4 (six per side) over a 10 kohm
  res_high_po degeneration resistor, which drops 0.14 V at ff_hot and 0.17 V
  at ss_cold. One sink's drain noise falls to 4kT x 75 uS and its 1 kHz
  current noise from 4.7 to 1.8 pA/rtHz (single-device .noise, ff_hot). The
  noise bench read 76.25 dB at ff_hot, and the stab bench 67.5 degrees
  (ff_hot) to 83.5 degrees (ss_cold) of least phase margin.
- At ff_hot the left class-AB replica put nearly all of ptopl's current in
  pabl, so ptopl sat 27 mV from the edge of saturation and the flicker noise
  of the class-AB stack reached the output through it. pabl is now two
  units. The input pair went from m = 8 to m = 20 (W40 L1) for flicker, the
  Miller capacitors to 2 x 22.5 pF and the nulling resistors to two devices
  each (about 5 and 4 kohm).

Scratch variants were tried on the first step at ff_hot (noise bench on a
scratch copy of the cell), and the table below gives each one's dynamic range.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Variant
     - dr_db
     - OTA 1 crossover (MHz)
   * - nulling resistors halved
     - 76.27
     - 1.269
   * - output stage NMOS W2 L1
     - 76.42
     - 0.998
   * - Miller capacitance x 1.5
     - 76.65
     - 0.561
   * - pabl two units, input pair m = 20
     - 76.55
     - 1.018
   * - the same, Miller x 1.5
     - 76.96
     - 0.591
   * - the same, nulling resistors halved (kept)
     - 77.10
     - 0.809
   * - the same, Miller x 2
     - 77.17
     - 0.412
   * - kept, tail current 12 x IB
     - 77.13
     - 0.890

Doubling the output-stage current did not lower the noise above the
crossover (OTA 1 deck, 22.2 uV to 25.5 uV), and an lvt output NMOS left the
sinks in triode at ff_hot. With the kept OTA, the noise bench reads 77.13 dB
at ff_hot, 79.25 dB at tt and 81.57 dB at ss_cold, and the 1 kHz tran run
reads a THD of -91.73 dB at tt, -90.75 dB at ss_cold and -94.55 dB at ff_hot
at 231.4 uW (tt, schematic).

6. Gain of the extracted section
================================

The first drawn lpf_int1 read a 1 kHz gain of +0.304 dB at tt (the 1 kHz
tran with the merged extraction in place), above the +0.2 dB limit, against
-0.131 dB on the schematic. Magic extracts the overlap of metal 4 and metal 3
under every MIM top pad as a capacitance through the capm, which in silicon
screens it: 4.86 fF a unit with the generator's full top pad, on top of the
kit's own plate and perimeter capacitance. CIN came out 5.4 % high and the
Miller capacitors 4.5 % high. Every active MIM unit now uses the least top
pad that still holds one via (``ccov 18`` in the generator), and the unit
counts are unchanged. The same run then read +0.068 dB at tt, and scratch
decks with the corner headers read +0.038 dB at ss_cold and +0.101 dB at
ff_hot. The remaining rise of about 0.2 dB over the schematic is mostly the
2.7 % of CIN that Magic still adds (217 fF between TCIN and BCIN).

7. THD of mismatch samples in the one-period record
===================================================

With the steady start and the one-period 1 kHz record, ten mismatch samples
at ss_cold with the extracted section printed a THD of -58.2 dB to -74.7 dB
against -87.05 dB for the nominal run (run "offset_ss_cold" of the README,
``signoff sim signoff/lpf.toml tran --corner ss_cold --samples 10``). The
harmonics stood at nearly one level and a slow drift fitted most of the
residue: a sample still settles from the start state, which holds the
nominal levels, during its record. The same samples with 1.6 ms of pre-roll
read -82.18 dB to -90.47 dB, in a scratch copy with that one change. No row
reads THD in mismatch and the gain moves by at most 0.0005 dB, so CI keeps
0.6 ms; the README says that the THD printed for a sample is not a settled
THD (design review, T4 and R9).

8. Block characterisation of the model bench
============================================

The first OTA deck of the model bench closed each OTA in its
integrating-phase loop through a 1e9 H inductor, as the noise bench does in
.noise. In the transient for the slew the run stopped with "Timestep too
small" at node xota1.tail, 3.8 us into the step, and the bench did not see
it, because it only looked for lines that start with "Error". The loop is
now closed at DC through 1 Gohm, and a deck log that holds "too small" or
"aborted" fails the bench.

The same deck hung each loaded OTA and its open-loop copy on one bias output,
so both ran at half their current. OTA 1 read a unity-gain frequency of
0.38 MHz and a falling slew rate of 0.023 V/us, against 0.69 MHz and
0.046 V/us with its own bias. The open-loop copies now sit in a deck of their
own.

A quadratic in the passed level fitted the switch's on-resistance to within
76 % only (191 ohm at 0.1 V, 785 ohm at 1.1 V, 424 ohm at 1.7 V, tt). The
switch is now its NMOS and PMOS in triode, each linear in its own overdrive.
Fitted on conductance this missed by 38.6 % at ss_cold, where both devices
are nearly off at mid-supply (1.74 kohm at 0.9 V), and fitted on relative
error it is within 14 % at every corner and at -40 C. The bench fails above
20 %.

The two deck failures showed in scratch runs of the bench's decks at tt with
the corner header of run "final", which were not kept. The switch fit failed
in the model bench runs ``signoff sim signoff/lpf.toml model --corner
ss_cold,ff_hot --samples 0`` (run "model_corners", 38.6 % at ss_cold) and
``make temperature`` (26.8 % at -40 C), and passed after the change in run
"model_ss" and in the CI run of d25e0c4 at every corner.
