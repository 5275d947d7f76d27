* ------------------------------------------------------------------
* lpf_int2.spice   lossless middle integrator section
* ------------------------------------------------------------------

* OUT2 and V2 are joined in lpf_top, as OUT1 and V1 are in lpf_int1.
.subckt lpf_int2 VDD VSS V1 V3 V2 OUT2 J2 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB
xota VDD VSS VVG J2 OUT2 IB lpf_ota
xscn J2 V2 V1 V3 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS lpf_scn2
.ends lpf_int2
