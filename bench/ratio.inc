* DIVIDE RATIO FROM 90 % RISING CROSSINGS
.meas tran t_first when v(div_out)='0.9*vdd' rise=3
.meas tran t_last when v(div_out)='0.9*vdd' rise=7
.meas tran ratio param='(t_last-t_first)/4*fin'
