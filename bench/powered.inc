* SOLVER
* KLU takes a third to half off every transient of the whole chain, whose
* netlist grew with the phase selector's standard cells. The noise bench keeps
* the default solver, because KLU breaks .noise.
.option klu

* SUPPLIES
vsupply vdd 0 {vdd}
vloadsupply vddl 0 {vdd}

* TEST LOW
vtest test_source 0 0
rtest test_source test 1k

.include $ROOT/bench/macro.inc
