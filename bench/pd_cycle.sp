coqdiv8 power-down cycle while dividing, 1.0 GHz at 600 mVpp, seeded noise
.param fin=1g vpk=0.3
* PD rises pd_phase input periods into the output cycle and falls 100 ns
* later at the same phase of the input. mc is 0 or 1.
.param pd_phase=0 mc=0
.param t_down='20n+pd_phase/fin' t_up='t_down+100n'
.param tstop='t_up+0.3u+45/fin'

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/fixture.inc
.include $ROOT/bench/sel00.inc

* MC AND PD
vmc mc_source 0 {mc*vdd}
rmc mc_source mc 1k
vpd pd_source 0 pwl(0 0 {t_down} 0 {t_down+100p} {vdd} {t_up} {vdd} {t_up+100p} 0)
rpd pd_source pd 1k

.include $ROOT/bench/latch_noise.inc

.tran 40p {tstop} 0 40p
.save v(div_out)
.csparam pd_down={t_down}
.csparam pd_up={t_up}
.csparam modulus={8+mc}

.control
run
wrdata pd_cycle.txt v(div_out)
echo "t_down = $&pd_down" > pd_cycle_times.txt
echo "t_up = $&pd_up" >> pd_cycle_times.txt
echo "modulus = $&modulus" >> pd_cycle_times.txt
.endc
.end
