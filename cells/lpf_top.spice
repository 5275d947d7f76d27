* ------------------------------------------------------------------
* lpf_top.spice   third-order switched-capacitor lowpass
* ------------------------------------------------------------------
.include lpf_int1.spice
.include lpf_int2.spice
.include lpf_int3.spice
.include lpf_scn1.spice
.include lpf_scn2.spice
.include lpf_scn3.spice

.subckt lpf_top VDD VSS CLK VIN VOUT IBIAS VCM VVG VL1 VL2

* ------------------------------------------------------------------
* Clocks and bias
* ------------------------------------------------------------------
xclk  VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB lpf_clkgen
xbias VDD VSS IBIAS IB1 IB2 IB3 lpf_bias

* ------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------
* each OTA output joined to the node that it drives
xint1 VDD VSS VIN V2   V1   V1   J1 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB1 lpf_int1
xint2 VDD VSS V1  VOUT V2   V2   J2 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB2 lpf_int2
xint3 VDD VSS V2  VOUT VOUT J3 VCM VVG VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB3 lpf_int3

* ------------------------------------------------------------------
* Wire-load estimates between sections
* ------------------------------------------------------------------
* about 400 um of metal 2 for each node and reference
cwv1  V1   VSS 40f
cwv2  V2   VSS 40f
cwv3  VOUT VSS 40f
cwvcm VCM  VSS 60f
cwvvg VVG  VSS 60f
cwvl1 VL1  VSS 40f
cwvl2 VL2  VSS 40f
.ends lpf_top
