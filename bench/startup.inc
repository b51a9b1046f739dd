* SUPPLY RAMP, 50 NS
vsupply vdd 0 pwl(0 0 50n {vdd})
vloadsupply vddl 0 pwl(0 0 50n {vdd})

* TEST LOW
vtest test_source 0 0
rtest test_source test 1k

* VCO
vrf rf_source 0 sin(0 {vpk} {fin})

.include $ROOT/bench/macro.inc
.include $ROOT/bench/sel00.inc

* LATCH NOISE
* There is no .ic, so a noiseless run could keep each symmetric stage balanced.
* The selector's latches and flops start from the operating point of the
* ramp's first step.
* The current noise of a latch node was taken from .noise of one latch with ck
* at vdd and d=db=0.9 V, both outputs balanced at 0.43 V (tt), with a test
* current source on q as the noise input. The input-referred noise current,
* integrated from 1 MHz to 10 GHz, is 0.84 uA rms. A gaussian trrandom current
* of that sigma, redrawn every 50 ps, has about the same 10 GHz bandwidth. One
* source sits on the slave output q of each stage and draws from the run seed.
.param inoise_rms=0.84u
inoise1 0 xdut.xcore.q1 trrandom(2 50p 0 {inoise_rms} 0)
inoise2 0 xdut.xcore.q2 trrandom(2 50p 0 {inoise_rms} 0)
inoise3 0 xdut.xcore.q3 trrandom(2 50p 0 {inoise_rms} 0)

* RUN LENGTH
* At every corner of the divide-by-8 core DIV_OUT first rose 95 to 145 ns into
* the ramp, and every output period was 8 input periods within 0.01 from 170 ns
* on. The ratio is taken over four output periods after 400 ns, more than twice
* that, and so shows division well within the 1 us allowed. The deck sets
* tstop to hold one more output period for the last crossing.
.tran 40p {tstop} 0 40p
.save v(div_out)

* DIVIDE RATIO FROM 90 % RISING CROSSINGS AFTER 400 NS
.meas tran t_first when v(div_out)='0.9*vdd' rise=1 td=0.4u
.meas tran t_last when v(div_out)='0.9*vdd' rise=5 td=0.4u
.meas tran ratio param='(t_last-t_first)/4*fin'
