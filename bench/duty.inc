* DUTY AT HALF SUPPLY OVER FOUR PERIODS
* The deck sets tsettle. Crossings are counted from a fixed settling time, so the first fall may come before the first rise.
* In that case the falls of the four high times are f2 to f5.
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
