* SUPPLY RAMP, 50 NS
vsupply vdd 0 pwl(0 0 50n {vdd})
vloadsupply vddl 0 pwl(0 0 50n {vdd})

* TEST LOW
vtest test_source 0 0
rtest test_source test 1k

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/macro.inc
.include $ROOT/bench/sel00.inc

* LATCH NOISE
* The selector's latches and flops start from the operating point of the
* ramp's first step.
.include $ROOT/bench/latch_noise.inc

* RUN LENGTH
* At every corner of the divide-by-8 core DIV_OUT first rose 95 to 145 ns into
* the ramp, and every output period was 8 input periods within 0.01 from 170 ns
* on. The ratio is taken over four output periods after 400 ns, more than twice
* that, and so shows division well within the 1 us allowed. The deck sets
* tstop to hold one more output period for the last crossing.
.tran 40p {tstop} 0 40p
.save v(div_out)

* DIVIDE RATIO FROM 90 % RISING CROSSINGS AFTER 400 NS
.meas tran t_first when v(div_out)='0.9*vdd' rise=1 td=0.4u
.meas tran t_last when v(div_out)='0.9*vdd' rise=5 td=0.4u
.meas tran ratio param='(t_last-t_first)/4*fin'
