.include $ROOT/spice/coqdiv8.sp

* 50 OHM SOURCE
* The deck drives rf_source, and ties or drives mc.
rsource rf_source rf_in 50

* MACRO AND ONE FLIP-FLOP CLOCK PIN ON DIV_OUT
xdut rf_in sel0 sel1 test mc div_out cnt_clk vdd 0 coqdiv8
xload div_out 0 0 0 vddl vddl qload sky130_fd_sc_hd__dfxtp_1
