coqdiv8 output duty cycle, 0.9 GHz at 600 mVpp
.param fin=0.9g vpk=0.3
* The latches start from their .ic state and the amplifier from its operating
* point, so the duty of the first whole output period already equals that of
* the later ones within the scatter of the time step. One period settles, five
* hold the crossings and one is spare.
.param periods=7
.param step_cap=20p step_share=0.02
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc

* DUTY AND RATIO AFTER ONE OUTPUT PERIOD
.param tsettle='8/fin'
.include $ROOT/bench/duty.inc
.meas tran ratio param='(r5-r1)/4*fin'
.end
