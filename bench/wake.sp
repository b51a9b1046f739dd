coqdiv8 wake from power-down, PD falls with 1.0 GHz at 600 mVpp running, seeded noise
.param fin=1g vpk=0.3

* PD FALL
* The operating point is taken with PD high, the state that the macro settles
* to in power-down. PD falls half an input period into a cycle, the phase of
* the latest resume in the power-down cycles at ss_cold and ff_hot with MC low
* (doc/pd_cycle.md, 136.9 ns at ff_hot).
.param pd_phase=0.5
.param t_wake='10n+pd_phase/fin'

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

* SUPPLIES, TEST LOW, MACRO
* No latch start state: the operating point with PD high sets it.
.include $ROOT/bench/powered.inc
.include $ROOT/bench/sel00.inc
.include $ROOT/bench/mc_low.inc

vpd pd_source 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0)
rpd pd_source pd 1k

.include $ROOT/bench/latch_noise.inc

* RUN LENGTH
.param t_check='t_wake+0.3u'
.param tstop='t_check+44/fin'
.tran 40p {tstop} 0 40p
.save v(div_out)

* DIVIDE RATIO FROM 90 % RISING CROSSINGS, FROM 300 NS AFTER PD FALLS
.meas tran t_first when v(div_out)='0.9*vdd' rise=1 td=t_check
.meas tran t_last when v(div_out)='0.9*vdd' rise=5 td=t_check
.meas tran ratio param='(t_last-t_first)/4*fin'
.end
