coqdiv8 dynamic hold, 200 MHz at 600 mVpp
.param fin=200meg vpk=0.3
* Two output periods to settle, four to measure, and slack for the last edge.
.param periods=8
.param step_cap=40p step_share=0.04
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc
.include $ROOT/bench/ratio.inc
.save v(xdut.xcore.ck8b) v(xdut.xcore.q3) v(xdut.xcore.qb3)

* HOLD MARGIN OF THE STAGE-3 SLAVE
* The restorer decides on the sign of q3-qb3 and its cross-coupled loads keep
* the decision, so its decision point is the held-low input. The margin is the
* smallest q3-qb3 difference while ck8b is below 10 % of the supply (slave in
* hold) over the whole run. The held-high node droops through the hold, so the
* smallest value falls at the end of a hold interval.
.meas tran held_min min par('abs(v(xdut.xcore.q3)-v(xdut.xcore.qb3))+(v(xdut.xcore.ck8b) < 0.1*vdd ? 0 : 10)')
.meas tran hold_margin_mv param='held_min*1000'
.end
