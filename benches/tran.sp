digit-lowpass transient, 1 kHz and 4 kHz tones
* ------------------------------------------------------------------
* tran.sp   whole filter, gain, THD, power and overdrive
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/lpf_tg.spice
.include cells/lpf_clkgen.spice
.include cells/lpf_ota.spice
.include cells/lpf_bias.spice
.include cells/lpf_top.spice
.include benches/fixture.spice
.include benches/steady.spice

.option num_threads=1
.param fsig=1k
.param asig=0.507
.param hold=20u

* ------------------------------------------------------------------
* Signal, 600 ohm source
* ------------------------------------------------------------------
vsig vsig 0 sin({vdd/2} {asig} {fsig} {hold})
rsig vsig vin 600

* ------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------
xdut vdd 0 clk vin vout ibias vcm vvg vl1 vl2 lpf_top

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------
* The clock is held low and the tone held at mid-supply for the first
* 20 us. Meanwhile each integrating capacitor is bridged by a level source
* through a switch, so every J node settles at VVG plus its own OTA's offset
* and every output at the linear ladder's steady state on the tone,
* mismatch samples included. The bridges open 1 us before the first clock
* edge. Settling in the transient, not in the operating point, is used
* because Newton misses the bridged operating point in some mismatch
* samples and ngspice then silently falls back to a transient one.
* Nodes 1 and 2 scale with the MIM-to-MOS unit ratio, which the control
* block measures first.
*
* An OTA offset also moves the clocked ladder's DC levels, which the held
* state does not see (a 2 mV offset on OTA 1 moves VOUT by 14 mV). The
* control block therefore reads each J node's held offset first and shifts
* the bridges by the ladder's DC response to it.
.param mimratio  = 0.21
.param shift1    = 0
.param shift2    = 0
.param shift3    = 0
.param tone_v1   = {fsig > 2k ? start_v1_4k   : start_v1_1k}
.param tone_v2   = {fsig > 2k ? start_v2_4k   : start_v2_1k}
.param tone_vout = {fsig > 2k ? start_vout_4k : start_vout_1k}
vbr1 xdut.v1 br1     {1.37 + asig*mimratio*tone_v1 - 0.2 + shift1}
sbr1 br1     xdut.j1 bridged 0 bridge
vbr2 xdut.v2 br2     {1.37 + asig*mimratio*tone_v2 - 0.2 + shift2}
sbr2 br2     xdut.j2 bridged 0 bridge
vbr3 vout    br3     {vdd/2 + asig*tone_vout - 0.2 + shift3}
sbr3 br3     xdut.j3 bridged 0 bridge
vbridged bridged 0 pwl(0 1 {hold-1u} 1 {hold-1u+10n} 0)
.model bridge sw vt=0.5 vh=0.1 ron=1k roff=1e12

* mismatch sample flag, from the kit's switch
vsampled sampled 0 {MC_MM_SWITCH}
rsampled sampled 0 1meg

.control
save v(vsig) v(vout) v(xdut.v1) v(xdut.v2) v(xdut.j1) v(xdut.j2) v(xdut.j3) v(vvg)
save v(xdut.p1) v(xdut.p2) v(vdd) i(vdd) i(vbsup) @m.xrep.msky130_fd_pr__nfet_01v8[vth]
save @m.xrep.msky130_fd_pr__nfet_01v8[cgg] v(sampled)
set wr_singlescale
set wr_vecnames

* MIM-to-MOS unit ratio and held offsets
* The replica's cgg reads zero at the first time point, so the last is used.
tran 20n 19.5u
let mos_unit = @m.xrep.msky130_fd_pr__nfet_01v8[cgg]
let mim_unit = @c.xrepm.c1[capacitance]
let ratio = mim_unit / mos_unit[length(mos_unit) - 1]
echo MIM-to-MOS unit ratio $&ratio
let sampled = v(sampled)[0]
set sampled = $&sampled
meas tran j1_probe find v(xdut.j1) at=19u
meas tran j2_probe find v(xdut.j2) at=19u
meas tran j3_probe find v(xdut.j3) at=19u
meas tran vg_probe find v(vvg) at=19u
let offset1 = j1_probe - vg_probe
let offset2 = j2_probe - vg_probe
let offset3 = j3_probe - vg_probe

* DC response of the ladder to the three offsets, in volts a volt, from tt
* runs with 2 mV forced on each OTA in turn
let shift1 = 0.616*offset1 - 0.767*offset2 + 0.854*offset3
let shift2 = 1.423*offset1 - 0.313*offset2 - 0.765*offset3
let shift3 = 7.049*offset1 + 3.403*offset2 + 2.729*offset3
echo bridge shifts $&shift1 $&shift2 $&shift3 V
alterparam mimratio = $&ratio
alterparam shift1 = $&shift1
alterparam shift2 = $&shift2
alterparam shift3 = $&shift3
reset

* 1 kHz, 128 samples after 0.6 ms of clocking: one whole period of the
* tone, so the record is coherent and the harmonics fall on bins 2 to 10.
* The record column marks the rows after the hold and the pre-roll.
tran 20n 1.62m
meas tran j1_held find v(xdut.j1) at=19u
meas tran j2_held find v(xdut.j2) at=19u
meas tran j3_held find v(xdut.j3) at=19u
meas tran vg_held find v(vvg) at=19u
let worst = max(abs(j1_held - vg_held), max(abs(j2_held - vg_held), abs(j3_held - vg_held)))
echo 1 kHz run holds its J nodes at most $&worst V from VVG before the clock starts
if worst > 0.02
  echo start state failed, no record written
  quit
end
let record = time ge 0.62m
let vout = v(vout)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let j1 = v(xdut.j1)
let j2 = v(xdut.j2)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let vdd = v(vdd)
let idd = -i(vdd)
let ibias = -i(vbsup)
let vth = @m.xrep.msky130_fd_pr__nfet_01v8[vth]
let sampled = v(sampled)
wrdata tran1k.txt vsig vout v1 v2 j1 j2 p1 p2 vdd idd ibias vth sampled record
rusage totaltime

* 4 kHz, where nodes 1 and 2 swing most, for the overdrive only: one period
* of the tone after 0.3 ms from its own steady state. No mismatch row reads
* the overdrive, so a sample skips it.
if $sampled = 0
  alterparam fsig=4k
  reset
  tran 20n 0.57m
  meas tran j1_held find v(xdut.j1) at=19u
  meas tran j2_held find v(xdut.j2) at=19u
  meas tran j3_held find v(xdut.j3) at=19u
  meas tran vg_held find v(vvg) at=19u
  let worst = max(abs(j1_held - vg_held), max(abs(j2_held - vg_held), abs(j3_held - vg_held)))
  echo 4 kHz run holds its J nodes at most $&worst V from VVG before the clock starts
  if worst > 0.02
    echo start state failed, no record written
    quit
  end
  let record = time ge 0.32m
  let vout = v(vout)
  let v1 = v(xdut.v1)
  let v2 = v(xdut.v2)
  let j1 = v(xdut.j1)
  let j2 = v(xdut.j2)
  let p1 = v(xdut.p1)
  let p2 = v(xdut.p2)
  let vdd = v(vdd)
  let idd = -i(vdd)
  let ibias = -i(vbsup)
  let vth = @m.xrep.msky130_fd_pr__nfet_01v8[vth]
  wrdata tran4k.txt vsig vout v1 v2 j1 j2 p1 p2 vdd idd ibias vth record
  rusage totaltime
end
.endc
.end
