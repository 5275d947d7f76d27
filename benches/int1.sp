digit-lowpass input section, loop gain of OTA 1 in each held phase
* ------------------------------------------------------------------
* int1.sp   phase margin of the drawn input section
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/lpf_tg.spice
.include cells/lpf_ota.spice
.include cells/lpf_bias.spice
.include cells/lpf_scn1.spice
.include cells/lpf_scn2.spice
.include cells/lpf_scn3.spice
.include cells/lpf_int1.spice
.include cells/lpf_int2.spice
.include cells/lpf_int3.spice

.option num_threads=1
.param vinj=1 iinj=0

* ------------------------------------------------------------------
* Section with its clocks held and the loop broken after OTA 1
* ------------------------------------------------------------------
* The middle and output sections hold nodes 2 and 3 with their own OTAs,
* so OTA 1 sees the output impedance of the real OTA 2 through K21.
.subckt int1_case phase=1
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

* held phases
vp1   p1   0 {vdd*(2-phase)}
vp1e  p1e  0 {vdd*(2-phase)}
vp1b  p1b  0 {vdd*(phase-1)}
vp1eb p1eb 0 {vdd*(phase-1)}
vp2   p2   0 {vdd*(phase-1)}
vp2e  p2e  0 {vdd*(phase-1)}
vp2b  p2b  0 {vdd*(2-phase)}
vp2eb p2eb 0 {vdd*(2-phase)}

* sections as wired in lpf_top, the probe between OUT1 and V1
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias
xdut  vdd 0 vin v2 v1 out1 j1 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 lpf_int1
xint2 vdd 0 v1 v3 v2 v2 j2 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 lpf_int2
xint3 vdd 0 v2 v3 v3 j3 vcm vvg vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib3 lpf_int3
vi1   out1 v1 dc 0 ac {vinj}
ii1   0 v1 dc 0 ac {iinj}
cwv1  v1 0 40f
cwv2  v2 0 40f
cwv3  v3 0 40f
xload v3 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=49 m=49

* Level sources in series with 1e9 H hold each output at its level across
* its integrating capacitor without a DC drop from the junction leakage.
vop1  v1 op1 1.17
lop1  op1 j1 1e9
vop2  v2 op2 1.17
lop2  op2 j2 1e9
vop3  v3 op3 {vdd/2-0.2}
lop3  op3 j3 1e9
.ends int1_case

xph1 int1_case phase=1
xph2 int1_case phase=2

.control
* ------------------------------------------------------------------
* Output levels before the AC runs
* ------------------------------------------------------------------
op
let worst = 0
foreach ph 1 2
  let worst = max(worst, abs(v(xph{$ph}.v1) - 1.37))
  let worst = max(worst, abs(v(xph{$ph}.v2) - 1.37))
  let worst = max(worst, abs(v(xph{$ph}.v3) - v(xph{$ph}.vcm)))
end
let level_error_mv = 1000 * worst
print level_error_mv

* ------------------------------------------------------------------
* Voltage injection, then current injection
* ------------------------------------------------------------------
ac dec 40 10 100meg
foreach ph 1 2
  let vb_{$ph} = v(xph{$ph}.v1)
  let ib_{$ph} = i(v.xph{$ph}.vi1)
end
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 100meg

* ------------------------------------------------------------------
* Loop gain from both injections, least margin of the two phases
* ------------------------------------------------------------------
let pm_deg = 1000
foreach ph 1 2
  let vb1 = ac1.vb_{$ph}
  let ib1 = ac1.ib_{$ph}
  let vb2 = v(xph{$ph}.v1)
  let ib2 = i(v.xph{$ph}.vi1)
  let ya = ib2 * vb1 / vb2 - ib1
  let yb = ib1 / vb1
  let loopgain = -(ib2 / vb2 + ya) / (ya + yb)
  let gain = mag(loopgain)
  let phase = cph(loopgain) * 180 / pi
  meas ac crossover when gain=1 fall=1
  meas ac phase_at find phase at=crossover
  let margin = 180 + phase_at
  let crossover_mhz = crossover / 1e6
  let pm_deg = min(pm_deg, margin)
  echo "pm_ph{$ph}_deg = $&margin"
  echo "fc_ph{$ph}_mhz = $&crossover_mhz"
end
print pm_deg
.endc
.end
