coqdiv8 selftest, 0.9 GHz at 600 mVpp, TEST high, REF_CLK 25 MHz, counter co-simulated
* KLU, as in bench/fixture.inc
.option klu
.param fin=0.9g vpk=0.3 fref=25meg
.param ttest=40n
.param tstop='ttest+11/fref'

* SUPPLIES
vsupply vdd 0 {vdd}
vloadsupply vddl 0 {vdd}

* TEST RISING AFTER THE DIVIDER HAS SETTLED
vtest test_source 0 pulse(0 {vdd} {ttest} 100p 100p 1 2)
rtest test_source test 1k

* REFERENCE CLOCK
vref ref_source 0 pulse(0 {vdd} 10n 500p 500p '0.5/fref-500p' '1/fref')
rref ref_source ref_clk 1k

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/macro.inc
.include $ROOT/bench/sel00.inc
.include $ROOT/bench/mc_low.inc
.include $ROOT/bench/pd_low.inc

* COUNTER CLOCK LOAD
* The counter's ten CNT_CLK flip-flops are modelled by their clock pin capacitance.
ccntload cnt_clk 0 18f

* WINDOW COUNTER IN ICARUS
* The bridges take 10 ps, not their 1 ns default, to keep the counter's edges
* where the analog ones are. The co-simulation delay is longer than the largest
* time step, so an output never truncates a step that ngspice might then reject
* behind the time Icarus has already reached.
abridge_in [test ref_clk cnt_clk] [test_d ref_clk_d cnt_clk_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acounter [test_d ref_clk_d cnt_clk_d] [pass_d count5_d count4_d count3_d count2_d count1_d count0_d] counter
.model counter d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/coqdiv8_counter.vvp"]
abridge_out [pass_d count5_d count4_d count3_d count2_d count1_d count0_d] [pass_out count5 count4 count3 count2 count1 count0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.include $ROOT/bench/latch_start.inc

* RUN
.tran {0.04/fin} {tstop} 0 {0.04/fin}
.save v(pass_out) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

* RESULT AT THE END OF THE RUN
* An unknown output bit reads 0.5. It is counted apart, because a half in the
* low bit would still fall inside the count row.
.meas tran unknown_bits find par('(abs(v(pass_out)-0.5)<0.25)+(abs(v(count5)-0.5)<0.25)+(abs(v(count4)-0.5)<0.25)+(abs(v(count3)-0.5)<0.25)+(abs(v(count2)-0.5)<0.25)+(abs(v(count1)-0.5)<0.25)+(abs(v(count0)-0.5)<0.25)') at={tstop}
.meas tran count find par('32*v(count5)+16*v(count4)+8*v(count3)+4*v(count2)+2*v(count1)+v(count0)') at={tstop}
.meas tran pass find v(pass_out) at={tstop}
.end
