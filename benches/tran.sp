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

* ------------------------------------------------------------------
* Signal, 600 ohm source
* ------------------------------------------------------------------
vsig vsig 0 sin({vdd/2} {asig} {fsig})
rsig vsig vin 600

* ------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------
xdut vdd 0 clk vin vout ibias vcm vvg vl1 vl2 lpf_top

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------
* Each run starts from the linear ladder's steady state on its tone, so only
* the transistors' residue has to settle. Nodes 1 and 2 scale with the
* MIM-to-MOS unit ratio, which the control block measures first. The residue
* still reads in the THD at ff_hot after 0.4 ms, so the pre-roll is 0.6 ms.
.param mimratio  = 0.21
.param tone_v1   = {fsig > 2k ? start_v1_4k   : start_v1_1k}
.param tone_v2   = {fsig > 2k ? start_v2_4k   : start_v2_1k}
.param tone_vout = {fsig > 2k ? start_vout_4k : start_vout_1k}
.ic v(xdut.v1)={1.37 + asig*mimratio*tone_v1} v(xdut.v2)={1.37 + asig*mimratio*tone_v2}
.ic v(vout)={vdd/2 + asig*tone_vout}
.ic v(xdut.j1)=0.2 v(xdut.j2)=0.2 v(xdut.j3)=0.2

.control
save v(vsig) v(vout) v(xdut.v1) v(xdut.v2) v(xdut.j1) v(xdut.j2)
save v(xdut.p1) v(xdut.p2) v(vdd) i(vdd) i(vbsup) @m.xrep.msky130_fd_pr__nfet_01v8[vth]
save @m.xrep.msky130_fd_pr__nfet_01v8[cgg]
set wr_singlescale
set wr_vecnames

* MIM-to-MOS unit ratio
* The replica's cgg reads zero at the first time point, so the last is used.
tran 20n 20n
let mos_unit = @m.xrep.msky130_fd_pr__nfet_01v8[cgg]
let mim_unit = @c.xrepm.c1[capacitance]
let ratio = mim_unit / mos_unit[length(mos_unit) - 1]
echo MIM-to-MOS unit ratio $&ratio
alterparam mimratio = $&ratio
reset

* 1 kHz, 128 samples after 0.6 ms: one whole period of the tone, so the
* record is coherent and the harmonics fall on bins 2 to 10
tran 20n 1.6m 0.6m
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
wrdata tran1k.txt vsig vout v1 v2 j1 j2 p1 p2 vdd idd ibias vth
rusage totaltime

* 4 kHz, where nodes 1 and 2 swing most, for the overdrive only: one period
* of the tone after 0.3 ms from its own steady state
alterparam fsig=4k
reset
tran 20n 0.55m 0.3m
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
wrdata tran4k.txt vsig vout v1 v2 j1 j2 p1 p2 vdd idd ibias vth
rusage totaltime
.endc
.end
