coqdiv8 no input, TEST low, SEL 00
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/sel00.inc

* NO INPUT
vrf rf_source 0 0

* The supply is on from the start and the current is taken from a transient,
* because a failed operating point turns silently into a transient one and
* would leave the latches metastable.
.control
save v(vdd) i(vsupply) v(div_out) v(xdut.xcore.ck) v(xdut.xcore.ckb)
tran 100p 1u 0 100p

* WINDOW AFTER THE BIAS HAS SETTLED
let settle = 400n
let n = length(time)
let late = time[1,n-1] ge settle
let step = (time[1,n-1] - time[0,n-2]) * late

* MEAN SUPPLY CURRENT
let current = -i(vsupply)
let current_ma = 1e3 * mean((current[1,n-1] + current[0,n-2]) / 2 * step) / mean(step)
print current_ma

* DIV_OUT CROSSINGS OF HALF SUPPLY
let high = v(div_out) gt v(vdd)[0] / 2
let out_crossings = nint(mean(abs(high[1,n-1] - high[0,n-2]) * late) * (n - 1))
print out_crossings

* SMALLEST CK TO CKB DIFFERENCE
let gap = abs(v(xdut.xcore.ck) - v(xdut.xcore.ckb)) + 10 * (time lt settle)
let ck_gap_v = vecmin(gap)
print ck_gap_v
.endc
.end
