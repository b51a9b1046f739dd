coqdiv8 core alone, 1.0 GHz square wave through the amplifier's output resistance
* KLU, as in bench/fixture.inc
.option klu
.param fin=1g
.param periods=10
vmc mc 0 0  ; MC low, divide by 8
.include $ROOT/bench/core.inc
.end
