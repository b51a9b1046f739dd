coqdiv8 core alone divides by 9, MC high, 1.0 GHz square wave through the amplifier's output resistance
* KLU, as in bench/fixture.inc
.option klu
.param fin=1g
* 96 input periods, ten output periods of 9.
.param periods=12
vmc mc 0 {vdd}  ; MC high, divide by 9
.include $ROOT/bench/core.inc
.end
