coqdiv8 sensitivity, 0.9 GHz at 250 mVpp
.param fin=0.9g vpk=0.125
* Two output periods to settle, four to measure, and slack for the last edge.
.param periods=8
.param step_cap=40p step_share=0.04
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/ratio.inc
.end
