.include $ROOT/bench/powered.inc

.include $ROOT/bench/latch_start.inc
