* LATCH START STATE
* The divider has no reset and its netlist is symmetric, so a noiseless run needs an unequal start.
* The slave outputs are the core nets q1 to q3, the master outputs are m and mb inside each stage.
.ic v(xdut.xcore.xdiv1.m)={vdd} v(xdut.xcore.xdiv1.mb)=0 v(xdut.xcore.q1)=0 v(xdut.xcore.qb1)={vdd}
.ic v(xdut.xcore.xdiv2.m)={vdd} v(xdut.xcore.xdiv2.mb)=0 v(xdut.xcore.q2)=0 v(xdut.xcore.qb2)={vdd}
.ic v(xdut.xcore.xdiv3.m)={vdd} v(xdut.xcore.xdiv3.mb)=0 v(xdut.xcore.q3)=0 v(xdut.xcore.qb3)={vdd}
