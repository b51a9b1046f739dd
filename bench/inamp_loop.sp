inamp_loop: input amplifier feedback loop phase margin
.include $ROOT/spice/coqdiv8_inamp.sp
.include $ROOT/spice/coqdiv8_core.sp

vsupply vdd 0 {vdd}

* VCO THROUGH 50 OHM
vrf rf_source 0 dc 0
rsource rf_source rf_in 50

* AMPLIFIER WITH ITS LOOP BROKEN AT THE INVERTER GATE
* Middlebrook double injection: a series voltage and a shunt current at the
* same point, so the gate loading of the return node is accounted for.
xbias rf_in 0 ret amp vdd 0 coqdiv8_inamp_bias  ; PD low
vinj fwd ret dc 0 ac 1
iinj 0 fwd dc 0 ac 0
xinv fwd amp vdd 0 coqdiv8_inamp_inv

* CORE AS LOAD
xcore amp 0 d2 d4 d8 vdd 0 coqdiv8_core
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro

.control
save ret fwd vinj#branch

* VOLTAGE INJECTION
ac dec 50 10k 10g
let tv = -v(ret)/v(fwd)

* CURRENT INJECTION
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 10k 10g
let ti = i(vinj)/(1 - i(vinj))

* LOOP GAIN AND MARGIN
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc find loop_mag at=10e3
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_deg at=f_unity
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg
.endc
.end
