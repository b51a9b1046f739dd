coqdiv8 stretch speed, 1.6 GHz at 600 mVpp
.param fin=1.6g vpk=0.3
* Four output periods to settle, four to measure, and slack for the first edge.
.param periods=10
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/ratio.inc
.end
