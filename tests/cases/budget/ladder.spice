* ------------------------------------------------------------------
* ladder.spice   ladder capacitors of the budget test case
* ------------------------------------------------------------------
xc1   J1   V1   J1   VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=236 m=236
xd1   SD1  GD1  SD1  VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=34 m=34
xk21  SK21 GK21 SK21 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=38 m=38
xcin  TCIN BCIN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=74 m=74
xc2   J2   V2   J2   VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=240 m=240
xk12  SK12 GK12 SK12 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=31 m=31
xk32  TK32 BK32 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=34 m=34
xc3   V3   J3   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=201 m=201
xd3   TD3  BD3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=29 m=29
xk23  SK23 GK23 SK23 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=30 m=30
