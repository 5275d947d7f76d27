# ------------------------------------------------------------------
# lpf_int1.tcl   input integrator section, lpf_scn1 and OTA 1
# ------------------------------------------------------------------

# Both cells are drawn in the same coordinates and placed at the origin.
# The top cell holds only the port labels, each on a small patch of the
# metal that carries the net below it.

set int1_build 1
source layout/lpf_scn1.tcl
source layout/lpf_ota.tcl

set int1_ports {
    VDD VSS VIN V2 V1 OUT1 J1 VCM VVG VL1 VL2
    P1 P1B P1E P1EB P2 P2B P2E P2EB IB
}

load lpf_int1
box values 0 0 0 0
place lpf_scn1 scn1 0 0
place lpf_ota  ota  0 0

dict set port_at OUT1 [list m1 [dict get $ota_spine_x OUT1] [expr {$out_drop_y - 1.0}]]
dict set port_at IB   [list m1 [dict get $ota_spine_x IB] [expr {[dict get $ota_high IB] - 0.2}]]

set index 1
foreach net $int1_ports {
    lassign [dict get $port_at $net] layer x y
    set half [expr {$layer eq "m3" ? 0.25 : 0.15}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $net $layer $x $y $index
    incr index
}

select top cell
puts "lpf_int1 box [box values]"
gds write $out/lpf_int1.gds
quit -noprompt
