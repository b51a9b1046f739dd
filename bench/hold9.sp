coqdiv8 dynamic hold over the stretched cycle, 200 MHz at 600 mVpp, MC high
.param fin=200meg vpk=0.3
* 52 input periods. The first output period settles, the next four are
* measured, and the rest holds the last crossing.
.param periods=6.5
.param step_cap=40p step_share=0.04
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_high.inc
.include $ROOT/bench/pd_low.inc
.save v(xdut.xcore.ck8b) v(xdut.xcore.q3) v(xdut.xcore.qb3)

* RATIO OVER FOUR OUTPUT PERIODS
.meas tran t_first when v(div_out)='0.9*vdd' rise=2
.meas tran t_last when v(div_out)='0.9*vdd' rise=6
.meas tran ratio param='(t_last-t_first)/4*fin'

* HOLD MARGIN OF THE STAGE-3 SLAVE
* As in the hold bench. At each step of the selector one low time of the
* stage-3 clock lasts three input periods, 15 ns.
.meas tran held_min min par('abs(v(xdut.xcore.q3)-v(xdut.xcore.qb3))+(v(xdut.xcore.ck8b) < 0.1*vdd ? 0 : 10)')
.meas tran hold_margin_mv param='held_min*1000'
.end
