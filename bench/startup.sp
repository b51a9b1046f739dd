coqdiv8 divider start-up from a supply ramp, 1.0 GHz at 600 mVpp, seeded noise
* KLU, as in bench/fixture.inc
.option klu
.param fin=1g vpk=0.3 tstop=0.44u
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/startup.inc
.end
