coqdiv8 power-down, PD high, 1.0 GHz at 600 mVpp
.param fin=1g vpk=0.3

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

* SUPPLIES, TEST LOW, MACRO
.include $ROOT/bench/powered.inc
.include $ROOT/bench/sel00.inc
.include $ROOT/bench/mc_low.inc

* PD HIGH FROM THE START
vpd pd_source 0 {vdd}
rpd pd_source pd 1k

* There is no .ic: the operating point with PD high is the state that the
* nodes settle to, and the transient shows that they stay there with the
* input running.
.control
save v(vdd) i(vsupply) v(div_out) v(xdut.xcore.ck) v(xdut.xcore.ckb)
tran 40p 200n 0 40p

* WINDOW AFTER 50 NS
let settle = 50n
let n = length(time)
let late = time[1,n-1] ge settle
let step = (time[1,n-1] - time[0,n-2]) * late

* MEAN SUPPLY CURRENT
let current = -i(vsupply)
let current_ua = 1e6 * mean((current[1,n-1] + current[0,n-2]) / 2 * step) / mean(step)
print current_ua

* DIV_OUT CROSSINGS OF HALF SUPPLY, WHOLE RUN
let high = v(div_out) gt v(vdd)[0] / 2
let out_crossings = nint(mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1))
print out_crossings
let div_out_max_v = vecmax(v(div_out))
print div_out_max_v

* SMALLEST CK TO CKB DIFFERENCE
let ck_gap_v = vecmin(abs(v(xdut.xcore.ck) - v(xdut.xcore.ckb)))
print ck_gap_v
.endc
.end
