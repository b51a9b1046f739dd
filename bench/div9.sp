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

* RATIO, DUTY AND POWER OVER FOUR OUTPUT PERIODS
* The ratio is taken at 90 % rising crossings as in every other bench, the duty
* at half supply as in the duty bench (the first fall may come before the first
* rise, and then the falls of the four high times are f2 to f5), and the power
* over 36 input periods from the settling time, four whole output periods at
* any phase once the ratio is 9.
.param tsettle='18/fin'
.meas tran t_first when v(div_out)='0.9*vdd' rise=1 td=tsettle
.meas tran t_last when v(div_out)='0.9*vdd' rise=5 td=tsettle
.meas tran ratio param='(t_last-t_first)/4*fin'
.meas tran r1 when v(div_out)='vdd/2' rise=1 td=tsettle
.meas tran r2 when v(div_out)='vdd/2' rise=2 td=tsettle
.meas tran r3 when v(div_out)='vdd/2' rise=3 td=tsettle
.meas tran r4 when v(div_out)='vdd/2' rise=4 td=tsettle
.meas tran r5 when v(div_out)='vdd/2' rise=5 td=tsettle
.meas tran f1 when v(div_out)='vdd/2' fall=1 td=tsettle
.meas tran f2 when v(div_out)='vdd/2' fall=2 td=tsettle
.meas tran f3 when v(div_out)='vdd/2' fall=3 td=tsettle
.meas tran f4 when v(div_out)='vdd/2' fall=4 td=tsettle
.meas tran f5 when v(div_out)='vdd/2' fall=5 td=tsettle
.meas tran high_time param='f1+f2+f3+f4-r1-r2-r3-r4+(f1 > r1 ? 0 : f5-f1)'
.meas tran duty_pct param='100*high_time/(r5-r1)'
.meas tran charge integ i(vsupply) from=tsettle to='tsettle+36/fin'
.meas tran power_mw param='-charge*vdd*fin/36*1e3'
.end
