digit-lowpass OTA open-loop gain over the output range and input offset
* ------------------------------------------------------------------
* ota.sp   gain, offset and bias currents of the three OTAs (R9)
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/lpf_ota.spice
.include cells/lpf_bias.spice

.option num_threads=1
.param lvl1=1.37 lvl2=1.37 lvl3={vdd/2}

* ------------------------------------------------------------------
* Supply and bias current, as in the filter fixture
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vbsup bsup  0 {vdd}
ibias bsup  ibias 5u
rbias bsup  ibias 10meg
xbias vdd 0 ibias ib1 ib2 ib3 lpf_bias

* bias outputs, each read through a 0 V probe into its OTA
vib1  pin1  ib1 0
vib2  pin2  ib2 0
vib3  pin3  ib3 0

* ------------------------------------------------------------------
* Each OTA, with its own bias output, is closed at DC only
* ------------------------------------------------------------------
* The 1e9 H path with a DC shift puts INM at OUT - (lvlN - 0.2), so at the
* operating point OUT sits at lvlN plus the input offset, and INM - INP is
* the offset. Open-loop sweeps of these 90 dB amplifiers stall in gmin
* stepping. At 0.1 Hz the 1 F capacitor holds INM at the AC source and the
* loop is open, so OUT over INM is the DC gain at that output level.
vinp  inp 0 0.2

xota1 vdd 0 inp inm1 out1 pin1 lpf_ota
lfb1  out1 fb1 1e9
vsh1  fb1 inm1 {lvl1-0.2}
cac1  inm1 ac1 1
vac1  ac1 0 dc 0 ac 1
cl1   out1 0 50p

xota2 vdd 0 inp inm2 out2 pin2 lpf_ota
lfb2  out2 fb2 1e9
vsh2  fb2 inm2 {lvl2-0.2}
cac2  inm2 ac2 1
vac2  ac2 0 dc 0 ac 1
cl2   out2 0 50p

xota3 vdd 0 inp inm3 out3 pin3 lpf_ota
lfb3  out3 fb3 1e9
vsh3  fb3 inm3 {lvl3-0.2}
cac3  inm3 ac3 1
vac3  ac3 0 dc 0 ac 1
cl3   out3 0 50p

.control
* offsets at the levels of the filter: 1.37 V, 1.37 V and VDD/2
op
let offset1_mv = 1e3 * (v(inm1) - v(inp))
let offset2_mv = 1e3 * (v(inm2) - v(inp))
let offset3_mv = 1e3 * (v(inm3) - v(inp))
let offset_mv = offset1_mv
if abs(offset2_mv) > abs(offset_mv)
  let offset_mv = offset2_mv
end
if abs(offset3_mv) > abs(offset_mv)
  let offset_mv = offset3_mv
end
print offset1_mv offset2_mv offset3_mv offset_mv

* bias outputs against 2.0, 1.8 and 1.6 uA
let ib1_ua = 1e6 * i(vib1)
let ib2_ua = 1e6 * i(vib2)
let ib3_ua = 1e6 * i(vib3)
let ib1_error_pct = 100 * (ib1_ua / 2.0 - 1)
let ib2_error_pct = 100 * (ib2_ua / 1.8 - 1)
let ib3_error_pct = 100 * (ib3_ua / 1.6 - 1)
let ib_error_pct = abs(ib1_error_pct)
if abs(ib2_error_pct) > ib_error_pct
  let ib_error_pct = abs(ib2_error_pct)
end
if abs(ib3_error_pct) > ib_error_pct
  let ib_error_pct = abs(ib3_error_pct)
end
print ib1_ua ib2_ua ib3_ua ib_error_pct

* Output quiescent current against 5x IB (10, 9 and 8 uA), read from the
* NMOS output device, since OUT carries no DC load here. The path names
* the schematic device inside the kit's subcircuit.
let iq1_ua = 1e6 * @m.xota1.xnout.msky130_fd_pr__nfet_01v8[id]
let iq2_ua = 1e6 * @m.xota2.xnout.msky130_fd_pr__nfet_01v8[id]
let iq3_ua = 1e6 * @m.xota3.xnout.msky130_fd_pr__nfet_01v8[id]
let iq1_error_pct = 100 * (iq1_ua / 10 - 1)
let iq2_error_pct = 100 * (iq2_ua / 9 - 1)
let iq3_error_pct = 100 * (iq3_ua / 8 - 1)
let iq_error_pct = iq1_error_pct
if abs(iq2_error_pct) > abs(iq_error_pct)
  let iq_error_pct = iq2_error_pct
end
if abs(iq3_error_pct) > abs(iq_error_pct)
  let iq_error_pct = iq3_error_pct
end
print iq1_ua iq2_ua iq3_ua iq_error_pct

* gain at output levels from 0.25 V to 1.56 V, the range of the plan;
* one line a level: level, the three outputs at DC, the three gains in dB
shell rm -f ota_gain.txt
echo level out1 out2 out3 gain1_db gain2_db gain3_db > ota_gain.txt
foreach level 0.25 0.44 0.63 0.82 1.01 1.20 1.37 1.56
  alterparam lvl1 = $level
  alterparam lvl2 = $level
  alterparam lvl3 = $level
  reset
  op
  let dc1 = v(out1)
  let dc2 = v(out2)
  let dc3 = v(out3)
  set outputs = "$&dc1 $&dc2 $&dc3"
  ac lin 1 0.1 0.1
  let gain1 = db(mag(v(out1)) / mag(v(inm1)))
  let gain2 = db(mag(v(out2)) / mag(v(inm2)))
  let gain3 = db(mag(v(out3)) / mag(v(inm3)))
  echo $level $outputs $&gain1 $&gain2 $&gain3 >> ota_gain.txt
end
.endc
.end
