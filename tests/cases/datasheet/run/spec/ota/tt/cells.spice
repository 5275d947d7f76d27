* The cells of bench ota
* lpf_ota
.subckt lpf_ota VDD VSS
.ends lpf_ota
