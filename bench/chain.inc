* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/fixture.inc
.include $ROOT/bench/sel00.inc

* RUN LENGTH
.param tstop='periods*8/fin'
* The step is held to 20 ps or less at any input frequency, because the latches
* resolve on clock edges of about 50 ps. A step tied to a 200 MHz period misses
* edges and shows false skipped cycles.
.param tmax='min(20p, 0.02/fin)'
.tran {tmax} {tstop} 0 {tmax}
.save v(div_out) i(vsupply)
