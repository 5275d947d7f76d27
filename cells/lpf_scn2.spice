* ------------------------------------------------------------------
* lpf_scn2.spice   middle integrator capacitors and switches
* ------------------------------------------------------------------
.subckt lpf_scn2 J2 V2 V1 V3 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS

* ------------------------------------------------------------------
* Node-2 units: nfet_01v8 W=8 L=8, gate on node 2, channel on J2
* ------------------------------------------------------------------
* 240 units, 116.9 pF at 1.17 V
xc2   J2   V2   J2   VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=240 m=240

* ------------------------------------------------------------------
* Node-1 units
* ------------------------------------------------------------------
* 31 units, coupling from node 1
xk12  SK12 GK12 SK12 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=31 m=31

* ------------------------------------------------------------------
* Output feedback, MIM W=7 L=7
* ------------------------------------------------------------------
* 34 units
xk32  TK32 BK32 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=34 m=34

* ------------------------------------------------------------------
* Switches, phase table
* ------------------------------------------------------------------
* K12: phase 1 gate VL1, channel J2; phase 2 gate V1, channel VVG
xsk12a GK12 VL1 P1  P1B  VDD VSS lpf_tg
xsk12b SK12 J2  P1E P1EB VDD VSS lpf_tg
xsk12c GK12 V1  P2  P2B  VDD VSS lpf_tg
xsk12d SK12 VVG P2E P2EB VDD VSS lpf_tg

* K32: phase 1 top V3, bottom J2; phase 2 top VCM, bottom VVG
xsk32a TK32 V3  P1  P1B  VDD VSS lpf_tg
xsk32b BK32 J2  P1E P1EB VDD VSS lpf_tg
xsk32c TK32 VCM P2  P2B  VDD VSS lpf_tg
xsk32d BK32 VVG P2E P2EB VDD VSS lpf_tg

* ------------------------------------------------------------------
* Parasitic estimates
* ------------------------------------------------------------------
* MIM bottom plate to substrate, about 2.5 fF a unit
cpk32  BK32 VSS 85f
* Wiring, per unit as lpf_int1 extracts: 3.9 fF a C1 unit on J1 and 25 fF a
* D1 unit on each plate node, all of it put on VSS
cwj2   J2   VSS 940f
cwk12g GK12 VSS 775f
cwk12s SK12 VSS 770f
cwk32t TK32 VSS 34f
.ends lpf_scn2
