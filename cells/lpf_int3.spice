* ------------------------------------------------------------------
* lpf_int3.spice   lossy output integrator section
* ------------------------------------------------------------------

* OUT3 and V3 are joined in lpf_top, as OUT1 and V1 are in lpf_int1.
.subckt lpf_int3 VDD VSS V2 V3 OUT3 J3 VCM VVG VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB
xota VDD VSS VVG J3 OUT3 IB lpf_ota
xscn J3 V3 V2 VCM VVG VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS lpf_scn3
.ends lpf_int3
