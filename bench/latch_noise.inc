* LATCH NOISE
* There is no .ic, so a noiseless run could keep each symmetric stage balanced.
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
