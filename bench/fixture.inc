* SUPPLIES
vsupply vdd 0 {vdd}
vloadsupply vddl 0 {vdd}

* TEST LOW
vtest test_source 0 0
rtest test_source test 1k

.include $ROOT/bench/macro.inc

.include $ROOT/bench/latch_start.inc
