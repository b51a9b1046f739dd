sensitivity_ac: gain from the 50 ohm source to the clock generator input
.include $ROOT/spice/coqdiv8_inamp.sp
.include $ROOT/spice/coqdiv8_core.sp

vsupply vdd 0 {vdd}

* VCO THROUGH 50 OHM
vrf rf_source 0 dc 0 ac 1
rsource rf_source rf_in 50

* AMPLIFIER LOADED BY THE CORE
xamp rf_in 0 amp vdd 0 coqdiv8_inamp  ; PD low
xcore amp d2 d4 d8 vdd 0 coqdiv8_core
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro

.control
save amp
* The grid of 50 MHz steps holds every frequency of the transistor search.
ac lin 39 0.1g 2g
let gain = mag(v(amp))
meas ac gain_0g3 find gain at=0.3e9
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
.endc
.end
