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
the project is named. The project's decks set no solver tolerance, so every
THD that they gave in these notes was read at ngspice's default (reltol 1e-3),
which does not resolve the filter's distortion, and is not converged.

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
read THD in mismatch then and the gain moved by at most 0.0005 dB, so CI
kept 0.6 ms (design review, T4 and R9). Note 11 gives the start state that
replaced the nominal one.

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

9. Falling slew of the OTA
==========================

The OTA's top sources carried 1 x IB against a tail of 11 x IB, so a falling
step at the output slewed at about IB over the 45 pF load (0.046 V/us for
OTA 1 at tt, against 0.262 V/us rising). The tail is now 7.5 x IB and each top
source 2.75 x IB. The split was chosen with the model bench's OTA loop decks
(slew, schematic OTA) beside the noise bench at ff_hot, in scratch runs of
this revision:

.. list-table::
   :header-rows: 1

   * - Tail / top (x IB)
     - Least fall/rise, ss_cold
     - Least fall/rise, tt
     - Least fall/rise, ff_hot
     - Dynamic range at ff_hot (dB)
   * - 11 / 1
     - 0.189
     - 0.163
     - not run
     - 77.13
   * - 8.5 / 2.25
     - 0.551
     - not run
     - not run
     - 76.35
   * - 8 / 2.5
     - 0.617
     - 0.515
     - 0.474
     - 76.25
   * - 7.5 / 2.75
     - 0.692
     - 0.590
     - 0.545
     - 76.14

The first choice, 8 / 2.5, was taken on ss_cold alone and misses at ff_hot,
where the folded stage passes about 73 % of the tail in a rising step against
45 % at ss_cold. Only 7.5 / 2.75 holds 0.5 at every corner, and it left
0.14 dB of the 76 dB dynamic-range row at ff_hot by the noise bench of that
time, which counted the named capacitors alone (note 17). The lower tail also lowers
the loops' crossovers (note 13).

Moving the output PMOS to L = 2 cost it headroom at the top of the output
range. At ff, 85 C, 1.71 V the least OTA gain is now 66.06 dB at a 1.56 V
output (ota bench of benches/crossings.toml), where the output PMOS has only
25 mV above its weak-inversion saturation voltage (signoff/pending,
crossing-ota-gain). Editing the mirror-map comment in layout/lpf_ota.tcl
also broke the context of the planted pair-swap patch, which was rebuilt.

10. Class-AB replicas
=====================

The NMOS replica stack carried 1.02 uA against 0.71 uA in the PMOS stack,
because its sink had two units against three in the stack, and the output
quiescent current read 11.5, 8.5 and 14.6 uA (tt, ss_cold, ff_hot) against
the 12 uA of its comment. Each stack now carries 0.5 x IB from its own
mirror (1.05 and 1.02 uA in OTA 1 at tt), and the class-AB and replica
devices share one current density. The output quiescent current is 5 x IB
by design and reads +11.5 %, -7.1 % and +24.9 % of it at tt, ss_cold and
ff_hot (ota bench), because the output devices run in weak inversion, where
their higher drain voltage lowers their threshold by about 4 mV against the
diode replicas. Lengthening the output NMOS and its replica to L = 1 moved
OTA 1 at ff_hot only from 12.64 to 12.53 uA in a scratch copy, so it was
not kept, and the ota_quiescent row bounds the spread instead.

11. Start state of a mismatch sample
====================================

The tran bench started every run from the nominal levels, with the J nodes
at 0.2 V, so a mismatch sample spent its pre-roll settling from its own
offsets (note 7). An operating point with the integrating capacitors
bridged by a level source in series with 1e9 H was tried first. Newton
missed it in three of ten samples at tt even with 1e10 ohm on every node,
and ngspice then fell back silently to a transient operating point with J1
near 0.37 V, which read -41.02 dB in one sample. Inductors of 1e9 H also
stopped the first time step, and 1e7 H let the bridge current move VOUT by
41 uV over the record (-87.27 dB against -89.63 dB).

The bench now holds the clock low and the tone at mid-supply for 20 us and
bridges each integrating capacitor through a switch, which opens 1 us
before the first clock edge, so the start state settles in the transient.
A 2 mV offset forced on OTA 1 of the extraction then still read -93.27 dB
against -94.64 dB for the nominal run, 1.37 dB apart, while both read
-102.14 and -95.96 dB after 1.6 ms of pre-roll. The offset moves the clocked
ladder's DC levels, which the held state does not see (VOUT by 14.1 mV, V1
by 3.2 mV and V2 by 2.8 mV), and the residue was still settling. The bench
now reads each J node's held offset in a 19.5 us probe and shifts each
bridge by the ladder's DC response to the three offsets, taken from three tt
runs with 2 mV forced on each OTA in turn (scratch copies of run "tt" of
the tran bench). The coefficients hold at tt, the only corner that runs
mismatch samples, and belong in the generated benches/steady.spice once
lpf/steady.py derives them from the ladder. The forced offset then reads
-101.30 dB against -102.14 dB settled (``make offset``). It still reads
6.59 dB below the nominal run, because the offset moves the filter's settled
THD itself, so the test compares the record with its own settled value and
not with the nominal figure that the review named. The ten samples with this
start state are in the design review, finding W5.

12. Twin against the all-MIM filter after the OTA rebalance
===========================================================

With the rebalanced OTA the schematic MOS filter reads -99.29 dB at 1 kHz
and its all-MIM twin -103.93 dB, 4.65 dB apart against the 3 dB of the
thd_vs_mim row (twin bench at tt, run "twin"). Before the rebalance the two
read -93.21 and -94.47 dB. The lower tail cut the loops' crossovers to
0.31 MHz to 0.45 MHz, and OTA 3's in its integrating phase to 0.23 MHz (stab
bench, every corner), and the MOS filter, whose junctions also carry the
units' channel capacitance, settles less well than the twin. In scratch
copies of the same run, the plate-node wire loads of lpf_scn2 and lpf_scn3
at their first estimates (10 fF a plate node, 30 fF a junction) read
-101.00 against -101.63 dB (0.63 dB), and 10 % more bias current read
-100.62 against -101.98 dB (1.37 dB). This is the first recorded attempt, a
diagnosis only. The row stands in signoff/pending until the split, the
Miller capacitance, the power and the ff_hot noise are traded again.

13. Distortion mechanism of the model
=====================================

The model read -113.3 dB at 1 kHz at tt against -89.3 dB on the transistors.
Suspects were removed one at a time in scratch copies of the model bench's
transistor tone at tt (extracted lpf_int1, 1.6 ms of pre-roll):

.. list-table::
   :header-rows: 1

   * - Case
     - THD (dB)
     - H2 (dB)
     - H3 (dB)
   * - Old OTA, as built
     - -90.14
     - -90.19
     - -115.10
   * - Old OTA, three OTAs replaced by a symmetric-slew macro
     - -95.81
     - -96.65
     - -110.04
   * - Old OTA, macro with the falling slew a sixth of the rising one
     - -96.09
     - -97.05
     - -109.42
   * - Old OTA, MOS units replaced by linear capacitors
     - -92.72
     - -95.03
     - -101.03
   * - Old OTA, ideal switches
     - -88.01
     - -88.56
     - -98.66
   * - New OTA, as built
     - -95.95
     - -96.24
     - -108.56
   * - New OTA, MOS units replaced by linear capacitors
     - -100.87
     - -107.17
     - -106.56

On the rebalanced OTA the second harmonic at tt is set by the charge
mirror's residue. The extraction puts 0.905 pF of wiring beside C1's
116 pF of units (0.78 %), 111 fF beside D1 and 78.5 fF beside K21, where the
schematic K12 has none, so node 1's units no longer share one charge
function; a 0.78 % linear share predicts about -95.6 dB at VOUT against
-95.4 dB read. The model bench had added that wiring as more nonlinear
units, and compared the model with its own transistor tone after 0.3 ms of
pre-roll, which read -83.0 dB at tt against -90.14 dB settled on the old
OTA. The tone now settles its own start state, as the tran bench does, and
records after 0.6 ms. The first attempt models it as a linear capacitance beside the
units and read -3.93 dB from the transistors at tt, -16.49 dB at ss_cold and
-7.23 dB at ff_hot, because at ss_cold the OTAs do not finish settling
(OTA 1 leaves 7.6e-4 of a rising and 3.0e-3 of a falling step at the end of
its phase, with a tail time constant of about 0.65 us). The second attempt
settles each OTA's last part with its own tail time constant by step
direction, read from the loaded pulse response, and reads +2.11, +7.50 and
+9.22 dB (run "model"). Its test pulse of about 164 mV includes slewing,
which likely overstates the tail of the filter's smaller steps. The
model_thd row stands in signoff/pending with these figures.

14. Bias slip
=============

Tying the output cascode gates of lpf_bias to IBIAS cut the OTA currents by
about a third and passed every row, because no row read a bias current. The
ota bench now reads IB1 to IB3 through 0 V probes, and the bias_currents row
holds each within 10 % of 2.0, 1.8 and 1.6 uA at every corner. The planted
fault tests/faults/bias_cascode_gates.patch reads 34.50 % there at tt (ota
bench on a patched copy).

15. Main command on a fresh clone
=================================

``make typical`` in a new clone stopped after 6 s, because the simulation
targets depended only on the install while signoff/lpf.toml needs the LVS
netlist and the merged extraction of lpf_int1. Every target that runs
signoff now depends on the extraction, which ``make netlist`` builds.

16. Waveform reader and a cut file
==================================

A waveform file cut inside its last number was read with that number a tenth
of its value, and a file that is not UTF-8 stopped the reader with a trace.
Both now fail with a message that names the file and the line.

17. Dynamic range with every switched capacitance counted
=========================================================

The noise bench took each OTA's error sample only as charge left in its own
integrator and counted the named capacitors alone, and read 76.14 dB at
ff_hot. The channel side of each switched MOS unit carries 616 fF against
491 fF from its gate, and the MIM bottom plates, the switches and the plate
wiring are switched between VVG and the junction too, while the same error
sample is also read by the next stage on the OTA's output. The bench now
finds every net that a clocked switch joins to VVG and to a junction,
measures its capacitance with its switches open, and carries each error
along every path. It reads 74.52 dB at ff_hot on the earlier circuit, and
its DC response from each OTA's offset comes within 0.2 % of whole-filter
runs with the offset forced (scratch runs of `signoff sim signoff/lpf.toml
noise --corner ff_hot` on copies of this revision's bench, schematic
lpf_int1).

The first count took a plate's capacitance to its own junction as free of
charge. With the units in a p-well on the junction (the first attempt
below), the forced run on OTA 1 then read 21 % above the estimate. That part
has no voltage across it while the plate sits on the junction, so it
carries the error that the junction held while the plate sat on VVG, and the
estimate now counts it there.

Three attempts followed, all read by the same bench at ff_hot:

- The MOS units of each section in an isolated p-well tied to its junction
  (lpf_int1 drawn and extracted) read 74.15 dB. The channel-to-body
  capacitance of a switched unit then lies between its plate and the
  junction, which carries the held error as above, and C1 and C2 lost their
  channel-to-body load, so the loops' feedback factor and the folded OTA
  noise rose. The change was taken out. On the way, the kit's
  p-well-to-deep-n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn)
  left its node singular in ngspice 45: alone its operating point failed,
  and in the held filter it tied J1 to ground at AC, so OTA 1's input no
  longer reached J1. The drawn well's junction was carried as the 4.58 pF
  that Magic extracts instead.
- Each unit in a p-well tied to its own channel (schematic) cut the
  switched capacitance at J1 from 34.4 pF to 28.6 pF and the kT/C from
  37.0 uV to 34.9 uV, but the folded noise of OTA 1 and OTA 2 at VOUT rose
  from 35.0 and 35.5 uV to 37.9 and 42.3 uV, 74.04 dB in all. With the p-wells on the
  switched units alone the range read 75.06 dB, but then the units of one
  node sit at different body bias, which the charge mirror does not allow.
- About half of each OTA's folded noise came from the output stage and the
  class-AB bias: the flicker noise of the output NMOS at L = 0.5 and the
  stacks' noise reaching gn and gp below 1 MHz. The output NMOS and its
  replica are now W = 4, L = 2, and the class-AB gates take 8 pF each. The
  range reads 75.00 dB at ff_hot with lpf_int1 extracted, and an operating
  point of the three OTAs at tt draws 0.07 uA more.

The row stays missed, in signoff/pending, with 75.00 dB as its best figure.
