* LATCH START STATE
* The divider has no reset and its netlist is symmetric, so a noiseless run needs an unequal start.
* Only the slave outputs q1 to q3 are set. They are nets of the core itself, so the same names reach
* the schematic and the flat extraction, where the sign-off renames nets inside a stage only for a
* core placed in the deck itself. Each master senses its slave's output on the first clock phase.
.ic v(xdut.xcore.q1)=0 v(xdut.xcore.qb1)={vdd}
.ic v(xdut.xcore.q2)=0 v(xdut.xcore.qb2)={vdd}
.ic v(xdut.xcore.q3)=0 v(xdut.xcore.qb3)={vdd}
