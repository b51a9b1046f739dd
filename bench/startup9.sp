coqdiv8 divider start-up from a supply ramp with MC high, 1.0 GHz at 600 mVpp, seeded noise
* KLU, as in bench/fixture.inc
.option klu
.param fin=1g vpk=0.3 tstop=0.455u

* MC HIGH, RAMPED WITH THE SUPPLY
vmc mc_source 0 pwl(0 0 50n {vdd})
rmc mc_source mc 1k
.include $ROOT/bench/pd_low.inc

.include $ROOT/bench/startup.inc
.end
