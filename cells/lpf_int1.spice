* ------------------------------------------------------------------
* lpf_int1.spice   lossy input integrator section
* ------------------------------------------------------------------

* OUT1 is the OTA output and V1 the capacitor node that it drives. lpf_top
* joins them, and a bench breaks the loop with a 0 V probe between them.
* J1 is brought out only so that a bench can hold the operating point
* across C1; lpf_top leaves it unconnected.
.subckt lpf_int1 VDD VSS VIN V2 V1 OUT1 J1 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB
xota VDD VSS VVG J1 OUT1 IB lpf_ota
xscn J1 V1 VIN V2 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS lpf_scn1
.ends lpf_int1
