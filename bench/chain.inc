* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/fixture.inc
.include $ROOT/bench/sel00.inc

* RUN LENGTH
.param tstop='periods*8/fin'
* Each bench sets step_cap and step_share. The step is held to 40 ps or less at
* any input frequency, because the latches resolve on clock edges of about 50 ps
* and a step tied to a 200 MHz period misses edges and shows false skipped
* cycles. The ratio and hold figures at 40 ps equal those at 20 ps within
* 0.001 and 1 mV. Benches that integrate the supply current or time a duty keep
* 20 ps, because the power at tt read 0.9 % high at 40 ps.
.param tmax='min(step_cap, step_share/fin)'
.tran {tmax} {tstop} 0 {tmax}
.save v(div_out) i(vsupply)
