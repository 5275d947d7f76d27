.. ------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ------------------------------------------------------------------

=============================
digit-lowpass design review
=============================

1. Findings on the plan
=======================

The plan was reviewed by hand calculation before any circuit was drawn, and a
second reading added two cases. Each finding below is listed with the failing
case, its severity, what was done about it and the test or run that covers
it. A run named "not built" has no result yet and stands on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - Damping capacitors D1 and D3 wired delayed put the ladder's poles at
       abs(z) = 1.0002 near 2.9 kHz, so the filter oscillates.
     - fatal
     - The phase table is binding. D1 and D3 are inverting and undelayed in
       lpf_scn1 and lpf_scn3.
     - function_tt and gain_1k (tran bench); the planted fault
       tests/faults/d3_delayed.patch, which wires D3 delayed in lpf_scn3,
       must fail function_tt (it reads a gain of 6.92 dB at tt, tran bench,
       schematic). The model's frequency response (``make response``,
       doc/records/response_tt.csv) and the ripple and atten_8k rows of the
       model bench, at every corner.
   * - R2
     - A plain resistor across C1 in the stability bench makes OTA 1 a
       follower at VVG, leaves C1 out of inversion and measures the wrong
       loop.
     - serious
     - Each integrating capacitor carries a level source in series with
       1e9 H, which exceeds 1 Gohm above 0.16 Hz. A 1 Gohm resistor was tried
       first and moved V1 by 93 mV at tt (stab bench, schematic), because about 0.1 nA of junction
       leakage flows at each summing node (design failure notes, item 2).
     - The stab bench prints level_error_mv and raises an error beyond
       20 mV. The noise bench and the ota bench use the same arrangement.
   * - R3
     - At ss_cold the MIM-to-MOS ratio of 1.18 lets nodes 1 and 2 swing 0.39
       of the output, so the gate overdrive falls to 0.32 V.
     - serious
     - Nodes 1 and 2 are scaled to 0.32 of the output, with VL1 = VL2 =
       1.37 V.
     - overdrive row, every corner.
   * - R4
     - With the first capacitor sizes the range at ff_hot is 76.1 dB, too
       close to the 76 dB row.
     - serious
     - Capacitors 1.57 times larger. The noise bench measures the MOS and
       MIM unit capacitance at the corner before it sums kT/C.
     - dr_inband row, every corner.
   * - R5
     - OTA 3, with a feedback factor of 0.55, does not settle to 0.05% in a
       phase at 0.6 MHz.
     - serious
     - With the rebalanced OTA (finding W3), loops 1 and 2 cross over at
       0.31 MHz to 0.45 MHz, and OTA 3 crosses over at about 0.23 MHz in its
       integrating phase (phase 2) at every corner (stab bench,
       fc_ota3_ph2_mhz), short of the 0.8 MHz aim. The settling that the
       filter needs is judged by the tran rows, which hold gain and THD at
       every corner with that crossover (finding W10), and it costs the twin
       row (finding W3a).
     - The stab bench prints each loop's crossover (fc_*_mhz) and the model
       bench each OTA's unity-gain frequency under its integrating-phase
       load (ota*_fu_mhz); thd_1k at ss_cold and ff_hot.
   * - R6
     - Noise-sized Miller capacitors push three equal OTAs to 244 uW.
     - serious
     - Miller capacitance sized first, each OTA biased for its own load,
       220 uW budget. The output stage needed 12 uA for a stable loop, so
       the filter draws 231.2 uW at tt (tran bench, schematic), over the
       budget and under the row.
     - power_tt row; ``make budget`` prints the OTA noise at each junction
       against its Miller capacitance.
   * - R7
     - A 6 ms run with separate MOS units takes about 12 minutes, so CI
       would need 300 CPU-minutes.
     - serious
     - Runs start from the linear ladder's steady state on each tone (.ic),
       so 0.6 ms of pre-roll precedes a 1 ms record of one period at 1 kHz,
       and 0.3 ms precedes one period at 4 kHz. One kit device with m for
       each capacitor, mismatch on the gain row only, faults on short
       benches.
     - CPU time of one tran run and the CI wall time, recorded with each
       change. One tran run (1 kHz and 4 kHz) took 478 s of CPU at tt on
       the schematic with 1.6 ms of pre-roll from the levels, and takes
       308 s with the extracted section, the steady start and the
       one-period records (``make typical``). .ci/run on a clean clone took
       1821 s on 8 cores before the start state; the closing note of each
       change gives the current time.
   * - R8
     - Harmonics of the MOS residual and of the twin can add in phase, so a
       -75 dB residual on a -72 dB twin reads 4.6 dB of excess.
     - serious
     - MOS residual budgeted at -80 dB.
     - thd_vs_mim row (twin bench).
   * - R9
     - OTA offsets reach VOUT multiplied by up to 10.7, so at 1.71 V the
       output bottom can leave the OTA's range.
     - serious
     - OTA output range 0.25 V to 1.56 V, random offset at most 1.5 mV and
       systematic offset at most 1 mV.
     - The project's rows ota_gain, ota_offset and ota_offset_random (ota
       bench, 10 mismatch samples). Outside CI, the tran bench ran ten
       mismatch samples at ss_cold with the extracted section and 1.6 ms of
       pre-roll from the steady state (finding T4), in a scratch copy of
       this revision with that one change. The worst-offset sample, whose
       VOUT sits 11.0 mV below the nominal run's and whose J2 sits 1.5 mV
       low, reads a THD of -86.03 dB and a gain of 0.0395 dB. The worst
       THD of the ten is -82.18 dB, against -87.39 dB for the nominal run,
       so the plan's measures hold there.
   * - R10
     - References at 1.37 V on an unpowered chip forward-bias the switch
       n-wells, and a 30 mV window fails a filter that starts correctly.
     - minor
     - References ramp with VDD. Settling is judged as a drift of 2 mV
       against the end of a 3 ms run, with a 0.15 V window that catches a
       stuck filter.
     - startup row.
   * - R11
     - The budget values give -0.18 dB at 1 kHz, not -0.12 dB.
     - minor
     - The count of CIN was chosen last, on the transistor filter.
     - function_tt row.
   * - S1
     - The gain and THD rows bind on extracted transistors, but the only
       configuration is of kind models and judges schematics. Wiring that
       adds 0.3 pF across CIN would raise the gain by 0.34 dB unseen.
     - serious
     - lpf_int1 is drawn (layout/lpf_int1.tcl) and signoff/lpf.toml gives
       it its layout key with ``extracted =`` the merged extraction that
       ``make netlist`` writes, so the tran, stab and startup benches of
       every corner and mismatch sample run the drawn section; each run's
       cells.spice names "lpf_int1, extracted by the project".
       signoff/lpf_int1.toml, of kind analog, holds its DRC, LVS, the int1
       bench and the layout fault (an input-pair unit swapped, caught by
       LVS). The case held: the first drawn section read +0.304 dB at tt,
       above the +0.2 dB limit, where the schematic reads -0.131 dB (design
       failure notes, item 6).
     - gain_1k, gain_1k_mismatch and thd_1k rows of signoff/lpf.toml;
       drc, lvs and int1_pm of signoff/lpf_int1.toml.
   * - S2
     - The overdrive row read at 1 kHz sees nodes 1 and 2 swing 0.22 of the
       output, against 0.32 near 4 kHz, so a design 0.06 V short of the
       0.3 V floor would pass.
     - serious
     - The tran bench also runs a 1.014 Vpp tone at 4 kHz and reports the
       lowest overdrive of both runs. The case held: in the tran bench at
       ss_cold (schematic) the 1 kHz run reads 0.388 V and the 4 kHz run
       0.328 V (0.485 V and 0.432 V at tt).
     - overdrive row.

2. Findings from simulation
===========================

These cases were not in the plan and were found on the transistor filter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - T1
     - Phase margin at the first crossover passed while the loop gain rose
       again to +19 dB at 4.2 MHz, and the filter rang from rail to rail.
     - fatal
     - Miller capacitors to the output gates through triode nulling
       resistors, decoupled bias gates (design failure notes, item 3).
     - loop_gain_margin row (stab bench), at least 10 dB.
   * - T2
     - The first noise estimate referred the OTA noise to its input and
       rolled it off with one pole, so a resonance above the crossover was
       only partly counted.
     - serious
     - The noise bench takes the closed-loop noise at the summing junction,
       which is the node that is sampled, and fails when that noise has not
       fallen 30 dB by the end of its sweep.
     - dr_inband row; tests/test_noise.py.
   * - T3
     - Started from the linear ladder's steady state, a tran run still
       carries a residue that decays with the slowest pole, because the
       start state leaves out the harmonics and the level offsets. With
       0.4 ms of pre-roll the THD at ff_hot read -90.01 dB against
       -94.55 dB after 1.6 ms from the levels.
     - serious
     - The tran and twin benches keep 0.6 ms of pre-roll. At tt, ss_cold
       and ff_hot that holds the gain within 0.0001 dB, the THD within
       0.7 dB, the overdrive within 0.1 mV and the power within 0.1 uW of
       the runs with 1.6 ms from the levels.
       The 1 kHz record was then cut to one period of the tone (128
       samples, 1 ms) and the 4 kHz record to one period after 0.3 ms.
       Against the 2 ms record, the gain held within 0.0004 dB and the
       overdrive within 0.1 mV; the THD read -89.32 dB against -89.90 dB
       at tt and -84.86 dB against -85.37 dB at ff_hot with the extracted
       section, and -92.06 dB against -91.73 dB at tt and -91.64 dB
       against -90.75 dB at ss_cold on the schematic.
     - thd_1k row; the comparison runs are ``signoff sim signoff/lpf.toml
       tran --corner CORNER --samples 0``, one a corner and record, in
       scratch copies of this revision.
   * - T4
     - In ten mismatch samples at ss_cold with the extracted section, the
       tran bench's THD read -58.2 dB to -74.7 dB against -87.05 dB for the
       nominal run. The harmonics 2 to 5 stood at nearly one level and a
       slow drift fitted most of the residue, so the sample was still
       settling from its start state in its one-period record. The start
       state holds the nominal levels, not the sample's offsets, which is
       the likely cause; it was not tested further.
     - minor
     - No row reads THD in mismatch (the specification binds it at the
       corners only), so the bench keeps its record and the README says
       that the THD it prints for a sample is not a settled THD. The same
       ten samples with 1.6 ms of pre-roll in place of 0.6 ms (the same
       levels in every sample, to 0.1 mV) read -82.18 dB to -90.47 dB, and
       their gain moved by at most 0.0005 dB.
     - gain_1k_mismatch row (the gain is not moved); the settled THD of
       the mismatch samples is finding R9.
   * - T5
     - The filter with the extracted lpf_int1 reads a THD 2 to 9 dB above
       the schematic filter: -89.90 dB, -86.71 dB and -85.37 dB at tt,
       ss_cold and ff_hot against -91.73 dB, -90.75 dB and -94.55 dB (2 ms
       records). The wiring capacitance of 0.9 pF from J1 to V1 and OUT1,
       in parallel with C1 only, was the first suspect, because a linear
       part on one capacitor of node 1 breaks the charge mirror.
     - minor
     - None; the cause is not found. With those two capacitances taken out
       of the merged extraction the ff_hot run read -85.40 dB against
       -84.86 dB, so they are not the cause. The THD keeps 24.9 dB of
       margin to the -60 dB row and 18.9 dB to the -66 dB stretch row.
     - thd_1k row on the extracted section; the test run is ``signoff sim
       signoff/lpf.toml tran --corner ff_hot --samples 0`` in a scratch
       copy with the two capacitances commented out.
   * - V1
     - The in-band dynamic range at ff_hot read 74.29 dB against 76 dB. The
       folded-stage sinks of OTA 1 had a drain noise 2.5 times that of a
       pair device, and more Miller capacitance alone cost 12 to 16 dB of
       THD.
     - serious
     - Degenerated lvt sinks, the class-AB replica and the input pair
       resized, 2 x 22.5 pF Miller capacitors (design failure notes,
       item 5). The noise bench (schematic OTA) reads 77.13 dB at ff_hot,
       79.25 dB at tt and 81.57 dB at ss_cold in run "final" of the README,
       and the filter draws 231.5 uW at tt there (tran bench, extracted);
       the schematic filter drew 231.4 uW.
     - dr_inband row, every corner.
   * - V2
     - ``make typical`` ran the ten mismatch samples of the tran bench as
       well, so eleven whole-filter runs, and ``make corners`` forty-four.
     - serious
     - Both targets pass ``--samples 0`` where one run is meant, and
       ``make corners`` runs the ten samples once, at tt.
     - The CPU time of ``make typical`` in the README.
   * - V3
     - A clean clone took 33 minutes on 8 cores and 159 CPU-minutes of CI,
       before the extracted section and the model were added.
     - serious
     - The tran and twin benches start from the ladder's steady state
       (T3) and record one period of each tone; the extracted section is
       merged to one device with m for each unit array (P1);
       ``make typical`` and ``make corners`` pass ``--samples 0``. One tran
       run at tt with the extracted section now takes 308 s of CPU
       (``/usr/bin/time make typical``, 5 min 11 s wall), against 478 s
       on the schematic before. The 18 bench runs of the three corners
       (tran, stab, startup, clkgen, ota, noise) took 2427 s of CPU and
       13 minutes on 4 jobs.
     - The wall and CPU time of ``/usr/bin/time .ci/run`` on a clean
       clone, given in the closing note of each change: at most 30
       minutes on 8 cores and 150 CPU-minutes.
   * - V4
     - The stab bench printed an error when an OTA output sat more than
       20 mV from its level, but no row read it.
     - minor
     - The bench prints level_error_mv as a figure.
     - The project's row stab_levels, at most 20 mV.
   * - V5
     - In the tt tran run the VDD current alternated between about 40 and
       200 uA at every time step, the trapezoidal rule ringing on an ideal
       supply, so the power figure could depend on the integration.
     - minor
     - None needed. At tt with the extracted section the power reads
       231.5 uW with the trapezoidal rule, 231.4 uW with gear integration
       (``.options method=gear``) and 231.5 uW with 1 ohm in series with
       the supply. Gear integration reads a THD of -82.91 dB against
       -89.32 dB, so the benches keep the trapezoidal rule, whose floor on
       the linear ladder is -117.8 dB (``make floor``).
     - power_tt row; the runs are ``signoff sim signoff/lpf.toml tran
       --corner tt --samples 0`` in scratch copies with the one change
       each.
   * - V6
     - Built output (lpf.egg-info) was tracked.
     - minor
     - Removed and ignored.
     - git status on a clean clone after ``make check``.

3. Findings on the changed plan
===============================

After the first filter landed, a reading of the changed plan found the five
cases below. Each is listed with what was done and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - P1
     - An extraction of lpf_int1 that keeps every unit as its own device has
       about ten times the devices of its schematic, so the whole filter's
       tran would cost several times as much and CI would exceed its time.
     - fatal on 2 cores
     - The filter is signed off on an extraction whose unit arrays are
       merged into one device with m each (layout/merge_units.py), and the
       tran bench starts from the ladder's steady state.
     - CI wall and CPU time, at most 30 minutes on 8 cores and 150
       CPU-minutes.
   * - P2
     - With the OTA output and the capacitor gates on one net, no bench can
       break the loop of the extracted section, and the stab bench never
       sees the layout.
     - fatal
     - Each section brings its OTA output out as its own port (OUT1 beside
       V1), lpf_top joins them, and the int1 and stab benches probe between
       them.
     - int1_pm (signoff/lpf_int1.toml), the pm rows of signoff/lpf.toml.
   * - P3
     - A layout key in a configuration of kind models might leave the
       benches on the schematic.
     - serious
     - Read from a stab run at tt with a layout key on lpf_scn1: the run's
       cells.spice held "lpf_scn1, extracted by Magic", and with
       ``extracted =`` set it held "lpf_scn1, extracted by the project"
       with the merged netlist, at the same phase margins within 0.001
       degrees.
     - The README names the netlist each figure ran on.
   * - P4
     - The planted D1 fault patches lpf_scn1, which the extraction no longer
       reads.
     - serious
     - The circuit fault wires D3 delayed in lpf_scn3, which stays
       schematic. The model's fault types C3's unit count in lpf_scn3 as
       102 for 201, which the model reads from the bench's netlist.
     - Faults check of signoff/lpf.toml (function_tt for D3, atten_8k for
       C3).
   * - P5
     - Estimated wire loads are ideal capacitors, which fail LVS.
     - minor
     - The simulated schematics keep their estimates; layout/lvs_netlist.py
       writes the LVS netlist of lpf_int1 without them.
     - lvs of signoff/lpf_int1.toml.

4. Findings on the model
========================

These cases came up while the behavioural model and its bench were built.
The runs named are ``signoff sim signoff/lpf.toml model --samples 0`` at the
corner given, with the extracted lpf_int1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - M1
     - The linear ladder of the unit counts alone reads -0.1296 dB at 1 kHz
       against +0.0678 dB for the transistors with the extracted section,
       0.2 dB apart against the 0.1 dB model_gain row, because the
       extraction adds 217 fF between CIN's plates and 0.90 pF between J1
       and V1.
     - serious
     - The model bench reads every ladder capacitor from its netlist by its
       plate nets and adds any capacitance that the extraction puts between
       the two plates. The model then reads +0.0687 dB at tt.
     - model_gain row at every corner (gain_error_db 0.001 dB at tt, run
       "model_tt").
   * - M2
     - The first OTA deck hung the loaded loop and its open-loop copy on
       one bias output, so each OTA ran at half its current and read a
       unity-gain frequency of 0.38 MHz against 0.69 MHz.
     - serious
     - One OTA per bias output, the open-loop copies in a deck of their own.
     - Model bench, ota1_fu_mhz 0.689 at tt (run "model_tt").
   * - M3
     - A quadratic in the passed level fitted the transmission gate's
       on-resistance to within 76 % only, and the triode law, fitted on
       conductance, to within 38.6 % at ss_cold, where both devices are
       nearly off at mid-supply.
     - minor
     - The switch is modelled as its NMOS and PMOS in triode, fitted on
       relative error, within 14 % at ss_cold and at -40 C. The switch
       time constants are below 20 ns against a 3.9 us phase, so the model's
       figures do not depend on it.
     - The model bench fails when the fit is off by more than 20 %.
   * - M4
     - The model reads a 1 kHz THD of -113.3 dB at tt against -89.32 dB for
       the transistors, so the distortion mechanism of the transistor
       filter is not among the model's nonidealities (design review, T5).
     - minor
     - None. No row reads the model's THD; its THD records are the model's
       own and say so.
     - model_thd_db printed by the model bench; make budget prints the
       model's distortion shares.
   * - M5
     - The OTA's falling slew rate under its load is about one sixth of its
       rising one (0.046 V/us against 0.262 V/us for OTA 1 at tt), so large
       falling steps at the output settle late in the phase.
     - minor
     - None in this revision. The model carries both rates, and the 1 kHz
       and 4 kHz tran runs hold gain, THD and overdrive.
     - Model bench, ota*_slew_fall_v_us at every corner.

5. Crossings
============

The blocks' shortest benches and the tran bench were run once, outside CI,
at five crossings of process, supply, temperature and passives
(``make crossings``, benches/crossings.toml, schematic throughout, with the
redesigned OTA). The table below gives each row's figure there.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - ss, -40 C, 1.71 V, passives low
     - ff, 85 C, 1.71 V, passives high
     - ss, 85 C, 1.71 V
     - tt, passives high
     - tt, passives low
   * - Gain at 1 kHz (dB)
     - -0.1305
     - -0.1345
     - -0.1309
     - -0.1304
     - -0.1309
   * - THD at 1 kHz (dB)
     - -94.35
     - -92.04
     - -87.20
     - -89.01
     - -97.80
   * - Lowest gate overdrive (V)
     - 0.3729
     - 0.4808
     - 0.4740
     - 0.4087
     - 0.4540
   * - Power (uW)
     - 202.0
     - 231.0
     - 217.6
     - 231.5
     - 231.3
   * - Least phase margin (deg)
     - 65.6
     - 71.0
     - 69.2
     - 67.4
     - 62.2
   * - Least gain margin (dB)
     - 28.0
     - 23.8
     - 28.3
     - 19.0
     - 18.8
   * - Lowest crossover (MHz)
     - 0.377
     - 0.268
     - 0.297
     - 0.299
     - 0.348
   * - Start-up settling (ms)
     - 0.80
     - 0.78
     - 0.79
     - 0.78
     - 0.79
   * - Clock non-overlap (ns)
     - 32.02
     - 27.55
     - 36.84
     - 26.97
     - 26.97
   * - Least OTA gain (dB)
     - 87.0
     - 68.4
     - 81.6
     - 91.1
     - 91.2
   * - OTA systematic offset (mV)
     - -0.029
     - -0.171
     - -0.061
     - -0.047
     - -0.031

Every row of signoff/lpf.toml holds at the crossings except the project's
own ota_gain row at ff, 85 C, 1.71 V, where the least OTA gain is 68.4 dB
against 70 dB. There the output PMOS gate sits close to VDD and the top
current source leaves saturation (design failure notes, item 4). The filter
still reads -0.1345 dB and -92.04 dB there, so the case stays listed in
signoff/pending (crossing-ota-gain). The lowest crossovers, 0.27 MHz to
0.38 MHz at OTA 3 in phase 2, lie below the plan's 0.45 MHz aim, which is not
a row; the tran runs at the same crossings show gain and THD held. The noise
bench was not run at the crossings.

6. Findings on the drawn section and the benches
================================================

These findings came from the review of the drawn input section, its
netlists and a CI run's waveforms, with the plan review's B3 and B7. Unless a
row says otherwise, figures come from ``signoff sim signoff/lpf.toml BENCH
--samples 0`` on this revision with the extracted lpf_int1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - W3
     - The OTA's falling slew was a sixth of its rising one (top sources 1 x IB
       against a tail of 11 x IB), so falling steps on VOUT slewed late in the
       phase and VOUT's distortion was second-harmonic at every corner.
     - serious
     - Tail 7.5 x IB and top sources 2.75 x IB, chosen with the slew at ss_cold
       and the noise at ff_hot side by side (design failure notes, item 9). The
       least falling-over-rising ratio is 0.590, 0.691 and 0.545 at tt, ss_cold
       and ff_hot, and the tt THD moved from -89.3 dB to -94.7 dB. The lower
       tail cost the twin row (W3a below).
     - ota_slew_ratio row at every corner (model bench, run "model"); dr_inband
       at ff_hot, missed once counted by net (W22).
   * - W3a
     - After the rebalance the MOS filter reads 4.65 dB above its all-MIM twin
       at tt (-99.29 against -103.93 dB, twin bench, run "twin"), against 3 dB,
       because the loops now cross over at 0.31 MHz to 0.45 MHz and OTA 3 at
       0.23 MHz in its integrating phase.
     - serious
     - Not fixed in this revision. Scratch copies read 0.63 dB with the first
       plate-node wire estimates and 1.37 dB with 10 % more bias (design
       failure notes, item 12). The thd_vs_mim row stands in signoff/pending.
     - thd_vs_mim row at tt.
   * - W4
     - The class-AB replica stacks were unbalanced (0.71 against 1.02 uA), and
       the output quiescent current was 11.5, 8.5 and 14.6 uA against the 12 uA
       of its comment.
     - serious
     - Each stack carries 0.5 x IB from its own mirror, the class-AB and
       replica devices share one current density, and every size comment states
       its operating point. The output quiescent current reads +11.5 %, -7.1 %
       and +24.9 % of 5 x IB (tt, ss_cold, ff_hot), from weak inversion in the
       output devices (design failure notes, item 10). At ff, 85 C, 1.71 V the
       least OTA gain fell to 66.06 dB (signoff/pending, crossing-ota-gain).
     - ota bench prints iq1_ua to iq3_ua; ota_quiescent row (-20 % to +40 %) at
       every corner.
   * - W5
     - The THD of a mismatch sample was not valid: the start state held the J
       nodes at 0.2 V against each sample's own offsets, and sample 4 of a CI
       run read -56.84 dB with VOUT drifting 1.7 mV over the record.
     - serious
     - The tran bench holds the clock and the tone for 20 us with each
       integrating capacitor bridged through a switch, reads each J node's held
       offset and shifts the bridges by the ladder's DC response to it (design
       failure notes, item 11). Ten samples at tt then read -87.41 dB to -98.47
       dB with VOUT trends of at most 2.8 uV over the record and every bin from
       11 to 63 below -119 dB (run "mm2"). A 2 mV offset forced on OTA 1 of the
       extraction reads -101.30 dB against -102.14 dB for the same run after 1
       ms more pre-roll, 0.84 dB apart (``make offset``). The offset moves the
       settled THD of the filter itself (-95.96 to -102.14 dB with 1.6 ms of
       pre-roll), so the nominal figure is no reference for it.
     - thd_1k_mismatch row (10 samples at tt); ``make offset`` outside CI.
   * - W6
     - The int1 bench held node 2 with an ideal source through 100 ohm in place
       of OTA 2.
     - serious
     - The bench loads the drawn section with the real lpf_int2 and lpf_int3,
       both phases held and each output held at its level through a 1e9 H
       bridge. With the rebalanced OTA the least phase margin of OTA 1 reads
       68.32, 80.93 and 64.00 degrees at tt, ss_cold and ff_hot.
     - int1_pm row of signoff/lpf_int1.toml at every corner.
   * - W7
     - The strong-inversion margin was 25 mV at ss_cold and was checked on the
       nominal sample only, where a reference 1 % low takes half of it.
     - minor
     - None needed. At ss_cold the least overdrive reads 0.3223 V to 0.3260 V
       over ten mismatch samples (0.3248 V nominal) and 0.3108 V with VL1 and
       VL2 1 % low, in scratch copies of the tran bench on this OTA that keep
       the 4 kHz segment in every sample. Both hold 0.3 V. A sample with a low
       reference together was not run; the two shifts add to about 0.308 V.
     - Recorded run, once, outside CI; overdrive row at every corner.
   * - W8
     - The wire-load estimates of lpf_scn2 and lpf_scn3 (10 fF a plate node, 30
       fF a junction) were far below what lpf_int1 extracts.
     - minor
     - The estimates follow the extraction per unit (3.9 fF a unit on a
       junction, 25 fF a MOS unit on each plate node, 1 fF a MIM top plate).
     - tran rows at every corner.
   * - W9
     - The start-up bench ramped the references with VDD, so a late reference
       was not seen.
     - minor
     - None needed. With IBIAS, VCM, VVG, VL1 and VL2 held at 0 V for 100 us
       after VDD and then ramped, the filter starts and settles in 0.874 ms
       against 0.788 ms with the references on time (startup bench at tt,
       scratch copy). While the references are absent the outputs sit near 0.8
       V, V1 overshoots to 1.652 V and VOUT dips 9.6 mV below ground when they
       arrive.
     - Recorded run, once, outside CI.
   * - W10
     - Row R5 claimed crossovers of 0.45 MHz or more, and 0.8 MHz or more for
       OTA 3, which the stab bench contradicts.
     - minor
     - R5 states the crossovers that the bench reads; with the rebalanced OTA
       they are 0.31 MHz to 0.45 MHz for loops 1 and 2 and 0.23 MHz for OTA 3
       in phase 2. The tran rows judge the settling.
     - stab bench fc_*_mhz at every corner.
   * - W11
     - The model read -113.3 dB at 1 kHz at tt against -89.3 dB on the
       transistors, so its linearity record described the transistors at no
       amplitude.
     - serious
     - The mechanism at tt is the charge mirror's residue from the extracted
       wiring beside C1's units, and at ss_cold the OTAs' unfinished settling
       (design failure notes, item 13). The model carries both. Its THD comes
       within 6 dB at tt only (+2.11, +7.50 and +9.22 dB at tt, ss_cold and
       ff_hot, run "model"), after two recorded attempts, and the model_thd row
       stands in signoff/pending. The linearity record was not rerun.
     - model_thd row at every corner (model bench).
   * - W12
     - The waveform reader read a file cut inside its last number as a tenth of
       that number, and stopped with a trace on a file that is not UTF-8.
     - minor
     - Both fail with a message naming the file and the line.
     - tests/test_wave.py.
   * - W13
     - Tying the output cascode gates of lpf_bias to IBIAS cut the OTA currents
       by a third and passed every row.
     - serious
     - The ota bench reads IB1 to IB3 and the bias_currents row holds each
       within 10 % (2.57 %, 2.20 % and 3.01 % at tt, ss_cold and ff_hot). The
       planted fault reads 34.50 % at tt.
     - bias_currents row at every corner; fault
       tests/faults/bias_cascode_gates.patch.
   * - W14
     - ``make typical`` on a fresh clone stopped after 6 s, because the
       extraction that signoff/lpf.toml simulates was not built.
     - serious
     - Every target that runs signoff depends on the merged extraction.
     - ``make typical`` on a fresh clone with an empty HOME, in the closing
       note of this revision.
   * - B3
     - Dropping the .ic lines does not give a mismatch sample its own operating
       point.
     - serious
     - As W5. The bridged operating point alone failed to converge in three of
       ten samples, so the bench settles it in a held transient instead.
     - As W5.
   * - B7
     - Meeting a slew ratio of 0.5 needs a tail of at most 8.4 x IB, which
       costs noise at ff_hot.
     - minor
     - The split of W3 was kept. Counted by net (W22), the range reads
       75.00 dB at ff_hot, below the row, which stands in signoff/pending.
       The fully differential filter's figure is restated from that count.
     - dr_inband at every corner (noise bench).
   * - W21
     - THD figures read at ngspice's default tolerance (reltol 1e-3), which
       does not resolve the distortion, were given as the filter's.
     - minor
     - Each is marked not converged, and the datasheet reads the tolerance
       from the deck that ran.
     - tests/test_datasheet.py.
   * - W22
     - The noise bench counted named capacitors and each OTA's own integrator
       only, reading 76.14 dB at ff_hot.
     - serious
     - Every switched net and every path counted. 75.00 dB after three
       attempts, pending.
     - noise_offset_match, dr_inband (noise bench).
