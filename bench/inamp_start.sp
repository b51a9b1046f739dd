inamp_start: input amplifier bias start-up after a supply ramp
.include $ROOT/spice/coqdiv8_inamp.sp
.include $ROOT/spice/coqdiv8_core.sp

* SUPPLY RAMP, NO INPUT
vsupply vdd 0 pwl(0 0 100n {vdd})
vrf rf_source 0 dc 0
rsource rf_source rf_in 50

xamp rf_in 0 amp vdd 0 coqdiv8_inamp  ; PD low
xcore amp 0 d2 d4 d8 vdd 0 coqdiv8_core
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro

.control
save xamp.in
tran 0.2n 2u 0 1n

* FINAL VALUE AND ITS STEADINESS OVER THE LAST 500 NS
meas tran bias_final avg v(xamp.in) from=1.5u to=2u
meas tran bias_spread pp v(xamp.in) from=1.5u to=2u

* LAST EXIT FROM THE 10 MV BAND
let bias_error = abs(v(xamp.in) - bias_final)
meas tran t_settle when bias_error=10m cross=last

* A bias still moving in the final window, or leaving the band there, has
* not settled, so no figure is printed for it.
if bias_spread > 2m
  echo "Error: the amplifier bias is still moving at the end of the run"
else
  if t_settle > 1.5u
    echo "Error: the amplifier bias leaves its 10 mV band near the end of the run"
  else
    let settle_ns = (t_settle - 100n)*1e9
    print settle_ns
  end
end
.endc
.end
