* ------------------------------------------------------------------
* lpf_scn3.spice   output integrator capacitors and switches
* ------------------------------------------------------------------
.subckt lpf_scn3 J3 V3 V2 VCM VVG VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS

* ------------------------------------------------------------------
* Output node, MIM W=7 L=7, bottom plates on the junction side
* ------------------------------------------------------------------
* 201 units, 20.6 pF
xc3   V3   J3   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=201 m=201
* 29 units, damping, undelayed
xd3   TD3  BD3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=29 m=29

* ------------------------------------------------------------------
* Node-2 units: nfet_01v8 W=8 L=8
* ------------------------------------------------------------------
* 30 units, coupling from node 2
xk23  SK23 GK23 SK23 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=30 m=30

* ------------------------------------------------------------------
* Switches, phase table
* ------------------------------------------------------------------
* K23: phase 1 gate V2, channel VVG; phase 2 gate VL2, channel J3
xsk23a GK23 V2  P1  P1B  VDD VSS lpf_tg
xsk23b SK23 VVG P1E P1EB VDD VSS lpf_tg
xsk23c GK23 VL2 P2  P2B  VDD VSS lpf_tg
xsk23d SK23 J3  P2E P2EB VDD VSS lpf_tg

* D3: phase 1 top VCM, bottom VVG; phase 2 top V3, bottom J3
xsd3a TD3  VCM  P1  P1B  VDD VSS lpf_tg
xsd3b BD3  VVG  P1E P1EB VDD VSS lpf_tg
xsd3c TD3  V3   P2  P2B  VDD VSS lpf_tg
xsd3d BD3  J3   P2E P2EB VDD VSS lpf_tg

* ------------------------------------------------------------------
* Parasitic estimates
* ------------------------------------------------------------------
* MIM bottom plates to substrate, about 2.5 fF a unit
cpc3   J3   VSS 503f
cpd3   BD3  VSS 73f
* Wiring, per unit as lpf_int1 extracts: 3.9 fF an integrating unit on the
* junction, 25 fF a MOS unit on each plate node and 1 fF a MIM top plate
cwj3   J3   VSS 790f
cwk23g GK23 VSS 750f
cwk23s SK23 VSS 745f
cwd3t  TD3  VSS 29f
.ends lpf_scn3
