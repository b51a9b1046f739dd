* SUPPLIES
vsupply vdd 0 {vdd}
vloadsupply vddl 0 {vdd}

* TEST LOW
vtest test_source 0 0
rtest test_source test 1k

.include $ROOT/bench/macro.inc

.include $ROOT/bench/latch_start.inc

* RUN LENGTH
.param tstop='periods*8/fin'
* The step is held to 20 ps or less at any input frequency, because the latches
* resolve on clock edges of about 50 ps. A step tied to a 200 MHz period misses
* edges and shows false skipped cycles.
.param tmax='min(20p, 0.02/fin)'
.tran {tmax} {tstop} 0 {tmax}
.save v(div_out) i(vsupply)

* DIVIDE RATIO FROM 90 % RISING CROSSINGS
.meas tran t_first when v(div_out)='0.9*vdd' rise=5
.meas tran t_last when v(div_out)='0.9*vdd' rise=9
.meas tran ratio param='(t_last-t_first)/4*fin'
