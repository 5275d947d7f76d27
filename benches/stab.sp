digit-lowpass OTA loop gain in each held phase
* ------------------------------------------------------------------
* stab.sp   phase margin of the three integrator loops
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
* One copy of the filter with its clocks held and one loop broken
* ------------------------------------------------------------------
* Each copy has its own supply and references, so the injected signal
* of one case cannot reach another through a shared 1 kohm source.
.subckt stab_case phase=1 broken=1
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

* sections as wired in lpf_top, a probe between each OTA output (aN)
* and the node that it drives
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias
xint1 vdd 0 vin v2 v1 a1 j1 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib1 lpf_int1
xint2 vdd 0 v1 v3 v2 a2 j2 vcm vvg vl1 vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib2 lpf_int2
xint3 vdd 0 v2 v3 a3 j3 vcm vvg vl2 p1 p1b p1e p1eb p2 p2b p2e p2eb ib3 lpf_int3
vi1   a1 v1 dc 0 ac {vinj*(broken==1)}
vi2   a2 v2 dc 0 ac {vinj*(broken==2)}
vi3   a3 v3 dc 0 ac {vinj*(broken==3)}
ii1   0 v1 dc 0 ac {iinj*(broken==1)}
ii2   0 v2 dc 0 ac {iinj*(broken==2)}
ii3   0 v3 dc 0 ac {iinj*(broken==3)}
cwv1  v1 0 40f
cwv2  v2 0 40f
cwv3  v3 0 40f
xload v3 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=49 m=49

* DC paths across the integrating capacitors hold each output at its
* level; a plain resistor would make the OTA a follower at VVG. The series
* element is 1e9 H rather than 1 Gohm, because junction leakage at the
* summing node (about 0.1 nA at tt, far more hot) would drop volts across
* a resistor. Its impedance exceeds 1 Gohm above 0.16 Hz.
vop1  v1 op1 1.17
lop1  op1 j1 1e9
vop2  v2 op2 1.17
lop2  op2 j2 1e9
vop3  v3 op3 {vdd/2-0.2}
lop3  op3 j3 1e9

.ends stab_case

xota1_ph1 stab_case phase=1 broken=1
xota1_ph2 stab_case phase=2 broken=1
xota2_ph1 stab_case phase=1 broken=2
xota2_ph2 stab_case phase=2 broken=2
xota3_ph1 stab_case phase=1 broken=3
xota3_ph2 stab_case phase=2 broken=3

.control
* ------------------------------------------------------------------
* Output levels before the AC runs
* ------------------------------------------------------------------
op
let worst = 0
foreach case ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota3_ph1 ota3_ph2
  let level1 = v(x{$case}.v1)
  let level2 = v(x{$case}.v2)
  let level3 = v(x{$case}.v3)
  echo "levels {$case}: $&level1 $&level2 $&level3"
  let worst = max(worst, abs(level1 - 1.37))
  let worst = max(worst, abs(level2 - 1.37))
  let worst = max(worst, abs(level3 - v(x{$case}.vcm)))
end
let level_error_mv = worst * 1000
print level_error_mv

* ------------------------------------------------------------------
* Voltage injection, then current injection
* ------------------------------------------------------------------
ac dec 40 10 100meg
foreach k 1 2 3
  foreach ph 1 2
    let vb_{$k}_{$ph} = v(xota{$k}_ph{$ph}.v{$k})
    let ib_{$k}_{$ph} = i(v.xota{$k}_ph{$ph}.vi{$k})
  end
end
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 100meg

* ------------------------------------------------------------------
* Loop gain from both injections, then the margins
* ------------------------------------------------------------------
* The gain margin is taken at every frequency where the phase has fallen
* past -180 degrees, so a resonance above the crossover is caught too.
let worst_margin = 1000
foreach k 1 2 3
  foreach ph 1 2
    let vb1 = ac1.vb_{$k}_{$ph}
    let ib1 = ac1.ib_{$k}_{$ph}
    let vb2 = v(xota{$k}_ph{$ph}.v{$k})
    let ib2 = i(v.xota{$k}_ph{$ph}.vi{$k})
    let ya = ib2 * vb1 / vb2 - ib1
    let yb = ib1 / vb1
    let loopgain = -(ib2 / vb2 + ya) / (ya + yb)
    let gain = mag(loopgain)
    let phase = cph(loopgain) * 180 / pi
    meas ac crossover when gain=1 fall=1
    meas ac phase_at find phase at=crossover
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    let beyond = gain * (phase le -180)
    let gain_margin = -20 * log10(max(vecmax(beyond), 1e-6))
    let worst_margin = min(worst_margin, gain_margin)
    echo "pm_ota{$k}_ph{$ph}_deg = $&margin"
    echo "fc_ota{$k}_ph{$ph}_mhz = $&crossover_mhz"
    echo "gm_ota{$k}_ph{$ph}_db = $&gain_margin"
  end
end
let gain_margin_db = worst_margin
print gain_margin_db
.endc
.end
