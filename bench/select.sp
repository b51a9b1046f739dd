coqdiv8 output select, SEL 01, 10 and 11 in turn at 1.0 GHz, 600 mVpp
.param fin=1g vpk=0.3

* TIMES IN INPUT PERIODS
* Each select setting is held long enough for five rising edges of its tap after
* a few input periods of settling, because a change of SEL can glitch DIV_OUT.
.param t_div4='56/fin' t_div8='84/fin' tstop='140/fin'
.param from_div2='40/fin' from_div4='60/fin' from_div8='90/fin'

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/fixture.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc

* SEL 01, THEN 10, THEN 11
vsel0 sel0_source 0 pwl(0 {vdd} {t_div4} {vdd} {t_div4+100p} 0 {t_div8} 0 {t_div8+100p} {vdd})
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 {t_div4} 0 {t_div4+100p} {vdd})
rsel1 sel1_source sel1 1k

* RUN
.param tmax='min(20p, 0.02/fin)'
.tran {tmax} {tstop} 0 {tmax}
.save v(div_out)

* RATIOS FROM 90 % RISING CROSSINGS
.meas tran div2_first when v(div_out)='0.9*vdd' rise=1 td={from_div2}
.meas tran div2_last when v(div_out)='0.9*vdd' rise=5 td={from_div2}
.meas tran ratio2 param='(div2_last-div2_first)/4*fin'
.meas tran div4_first when v(div_out)='0.9*vdd' rise=1 td={from_div4}
.meas tran div4_last when v(div_out)='0.9*vdd' rise=5 td={from_div4}
.meas tran ratio4 param='(div4_last-div4_first)/4*fin'
.meas tran div8_first when v(div_out)='0.9*vdd' rise=1 td={from_div8}
.meas tran div8_last when v(div_out)='0.9*vdd' rise=5 td={from_div8}
.meas tran ratio8 param='(div8_last-div8_first)/4*fin'
.end
