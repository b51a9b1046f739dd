inamp_ac: input amplifier high-pass corner and gain
.include $ROOT/spice/coqdiv8_inamp.sp
.include $ROOT/spice/coqdiv8_core.sp

vsupply vdd 0 {vdd}

* VCO THROUGH 50 OHM
vrf rf_source 0 dc 0 ac 1
rsource rf_source rf_in 50

* AMPLIFIER LOADED BY THE CORE
xamp rf_in 0 amp vdd 0 coqdiv8_inamp  ; PD low
xcore amp 0 d2 d4 d8 vdd 0 coqdiv8_core
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro

.control
save amp xamp.in xamp.xbias.rfi
ac dec 50 100k 10g

* CORNER FROM THE PASSBAND PEAK
let gain_db = db(v(amp))
meas ac peak_db max gain_db
let rel_db = gain_db - peak_db
meas ac f_hp when rel_db=-3 rise=1
let hp_corner_mhz = f_hp*1e-6

* GAINS
let gain = mag(v(amp))
meas ac gain_0g9 find gain at=0.9e9
let ratio = mag(v(amp))/mag(v(xamp.in))
meas ac gain_lf find ratio at=1e6

* POWER-DOWN SWITCH AGAINST RF
* At 1 MHz the same current flows through the series switch and through Rf.
let switch_share = mag(v(xamp.in) - v(xamp.xbias.rfi))/mag(v(xamp.xbias.rfi) - v(amp))
meas ac switch_to_rf find switch_share at=1e6
print hp_corner_mhz
.endc
.end
