coqdiv8 speed margin, 1.2 GHz at 600 mVpp
.param fin=1.2g vpk=0.3
* Two output periods to settle, four to measure, and slack for the last edge.
.param periods=8
.param step_cap=40p step_share=0.04
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/ratio.inc
.end
