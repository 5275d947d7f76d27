* lpf_ota, Miller capacitors only
.subckt lpf_ota VDD VSS INP INM OUT IB
xccn ccn OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=100 m=100
xccp ccp OUT sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=100 m=100
.ends lpf_ota
