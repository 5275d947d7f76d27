* ------------------------------------------------------------------
* fixture.spice   supplies, references, clock and load of the filter
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and bias current
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbsup bsup  0 {vdd}
ibias bsup  ibias 5u
rbias bsup  ibias 10meg

* ------------------------------------------------------------------
* References through 1 kohm
* ------------------------------------------------------------------
vcm  refcm 0 {vdd/2}
rcm  refcm vcm 1k
vvg  refvg 0 0.2
rvg  refvg vvg 1k
vl1  refl1 0 1.37
rl1  refl1 vl1 1k
vl2  refl2 0 1.37
rl2  refl2 vl2 1k

* ------------------------------------------------------------------
* Clock, 128 kHz through 50 ohm with 2 ns edges, low until hold
* ------------------------------------------------------------------
vclk refclk 0 pulse(0 {vdd} {hold} 2n 2n 3.9043u 7.8125u)
rclk refclk clk 50

* ------------------------------------------------------------------
* Output load, 5 pF of MIM
* ------------------------------------------------------------------
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=49 m=49

* ------------------------------------------------------------------
* Replica units for the overdrive and the start state
* ------------------------------------------------------------------
xrep  repch repg repch 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepm repch 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vrepg repg  0 1.37
vrepc repch 0 0.2
