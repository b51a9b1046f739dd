coqdiv8 chain, 1.0 GHz at 600 mVpp, TEST low, SEL 00
.param fin=1g vpk=0.3
* Four output periods to settle, four to measure, and slack for the first edge.
.param periods=10
.param step_cap=20p step_share=0.02
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/ratio.inc

* POWER OVER FOUR WHOLE OUTPUT PERIODS
* The window is fixed in time, so it spans four output periods at any phase once the ratio is 8.
.meas tran charge integ i(vsupply) from='5*8/fin' to='9*8/fin'
.meas tran power_mw param='-charge*vdd*fin/32*1e3'
.end
