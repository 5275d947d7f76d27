digit-lowpass MOS filter against its all-MIM twin
* ------------------------------------------------------------------
* twin.sp   THD of both filters in one run
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/lpf_tg.spice
.include cells/lpf_clkgen.spice
.include cells/lpf_ota.spice
.include cells/lpf_bias.spice
.include cells/lpf_top_mos.spice
.include cells/lpf_top_mim.spice
.include benches/fixture.spice
.include benches/steady.spice

.option num_threads=1
.param hold=20u

* ------------------------------------------------------------------
* One tone, a 600 ohm source for each filter
* ------------------------------------------------------------------
vsig  vsig 0 sin({vdd/2} 0.507 1k {hold})
rsig  vsig vin  600
rsigm vsig vinm 600

* ------------------------------------------------------------------
* MOS filter on the shared fixture
* ------------------------------------------------------------------
* lpf_top_mos is the schematic, because the twin row compares schematics
xdut vdd 0 clk vin vout ibias vcm vvg vl1 vl2 lpf_top_mos

* ------------------------------------------------------------------
* All-MIM twin on a fixture of its own
* ------------------------------------------------------------------
xmim   vddm 0 clkm vinm voutm ibiasm vcmm vvgm vl1m vl2m lpf_top_mim
vddm   vddm   0 {vdd}
vbsupm bsupm  0 {vdd}
ibiasm bsupm  ibiasm 5u
rbiasm bsupm  ibiasm 10meg
vcmm   refcmm 0 {vdd/2}
rcmm   refcmm vcmm 1k
vvgm   refvgm 0 0.2
rvgm   refvgm vvgm 1k
vl1m   refl1m 0 1.37
rl1m   refl1m vl1m 1k
vl2m   refl2m 0 1.37
rl2m   refl2m vl2m 1k
vclkm  refclkm 0 pulse(0 {vdd} {hold} 2n 2n 3.9043u 7.8125u)
rclkm  refclkm clkm 50
xloadm voutm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=49 m=49

* ------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------
* Both filters start from the linear ladder's steady state on the tone, as
* in the tran bench. Both clocks and the tone are held for 20 us while each
* integrating capacitor is bridged by a level source through a switch, so
* every J node settles at VVG plus its own OTA's offset. The MOS filter's
* nodes 1 and 2 scale with the MIM-to-MOS unit ratio, which the control
* block measures first, and the twin's follow from plate areas. The pre-roll
* is that of the tran bench.
.param mimratio = 0.21
vbr1  xdut.v1 br1     {1.37 + 0.507*mimratio*start_v1_1k - 0.2}
sbr1  br1     xdut.j1 bridged 0 bridge
vbr2  xdut.v2 br2     {1.37 + 0.507*mimratio*start_v2_1k - 0.2}
sbr2  br2     xdut.j2 bridged 0 bridge
vbr3  vout    br3     {vdd/2 + 0.507*start_vout_1k - 0.2}
sbr3  br3     xdut.j3 bridged 0 bridge
vbr1m xmim.v1 br1m    {1.37 + 0.507*twin_v1_1k - 0.2}
sbr1m br1m    xmim.j1 bridged 0 bridge
vbr2m xmim.v2 br2m    {1.37 + 0.507*twin_v2_1k - 0.2}
sbr2m br2m    xmim.j2 bridged 0 bridge
vbr3m voutm   br3m    {vdd/2 + 0.507*twin_vout_1k - 0.2}
sbr3m br3m    xmim.j3 bridged 0 bridge
vbridged bridged 0 pwl(0 1 {hold-1u} 1 {hold-1u+10n} 0)
.model bridge sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
save v(vsig) v(xdut.p1) v(vout) v(xmim.p1) v(voutm)
save v(xdut.j1) v(xdut.j2) v(xdut.j3) v(vvg) v(xmim.j1) v(xmim.j2) v(xmim.j3) v(vvgm)
save @m.xrep.msky130_fd_pr__nfet_01v8[cgg]

* MIM-to-MOS unit ratio
* The replica's cgg reads zero at the first time point, so the last is used.
tran 20n 20n
let mos_unit = @m.xrep.msky130_fd_pr__nfet_01v8[cgg]
let mim_unit = @c.xrepm.c1[capacitance]
let ratio = mim_unit / mos_unit[length(mos_unit) - 1]
echo MIM-to-MOS unit ratio $&ratio

alterparam mimratio = $&ratio
reset

* 1 kHz, 128 samples after 0.6 ms of clocking, one whole period of the
* tone. The record column marks the rows after the hold and the pre-roll.
tran 20n 1.62m
meas tran j1_held find v(xdut.j1) at=19u
meas tran j2_held find v(xdut.j2) at=19u
meas tran j3_held find v(xdut.j3) at=19u
meas tran vg_held find v(vvg) at=19u
meas tran j1m_held find v(xmim.j1) at=19u
meas tran j2m_held find v(xmim.j2) at=19u
meas tran j3m_held find v(xmim.j3) at=19u
meas tran vgm_held find v(vvgm) at=19u
let worst = max(abs(j1_held - vg_held), max(abs(j2_held - vg_held), abs(j3_held - vg_held)))
let worst = max(worst, max(abs(j1m_held - vgm_held), max(abs(j2m_held - vgm_held), abs(j3m_held - vgm_held))))
echo J nodes held at most $&worst V from VVG before the clocks start
if worst > 0.02
  echo start state failed, no record written
  quit
end
let record = time ge 0.62m
let p1 = v(xdut.p1)
let p1m = v(xmim.p1)
let vout = v(vout)
let voutm = v(voutm)
set wr_singlescale
set wr_vecnames
wrdata twin.txt vsig p1 vout p1m voutm record
rusage totaltime
.endc
.end
