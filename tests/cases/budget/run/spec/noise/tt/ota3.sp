OTA 3 noise at the summing junction
xcf   out inm sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1 m=1
xcj   inm 0   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=3 m=3
.end
