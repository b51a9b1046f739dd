coqdiv8 divide by 9, 1.0 GHz at 600 mVpp, MC high
.param fin=1g vpk=0.3
* chain.inc runs periods*8 input periods, 72 here. The selector's enables
* reload within one divide-by-4 cycle and MC is taken at the first rise of d8,
* so the output periods are 9 from the second one on. Two periods settle, four
* are measured, and one holds the last crossings.
.param periods=9
.param step_cap=20p step_share=0.02
.include $ROOT/bench/chain.inc
.include $ROOT/bench/mc_high.inc
.include $ROOT/bench/pd_low.inc

* RATIO, DUTY AND POWER OVER FOUR OUTPUT PERIODS
* The ratio is taken at 90 % rising crossings as in every other bench, the duty
* with the duty bench's measures, and the power over 36 input periods from the
* settling time, four whole output periods at any phase once the ratio is 9.
.param tsettle='18/fin'
.meas tran t_first when v(div_out)='0.9*vdd' rise=1 td=tsettle
.meas tran t_last when v(div_out)='0.9*vdd' rise=5 td=tsettle
.meas tran ratio param='(t_last-t_first)/4*fin'
.include $ROOT/bench/duty.inc
.meas tran charge integ i(vsupply) from=tsettle to='tsettle+36/fin'
.meas tran power_mw param='-charge*vdd*fin/36*1e3'
.end
