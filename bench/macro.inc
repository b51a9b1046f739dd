.include $ROOT/spice/coqdiv8.sp

* OPEN NODES
* A wire or plate that a layout fault leaves unconnected has no DC path, and
* the operating point then fails and falls back on a slow transient one. A
* shunt of 1e15 ohm (1 fA per volt) at every node gives it one.
.option rshunt=1e15

* 50 OHM SOURCE
* The deck drives rf_source, and ties or drives mc and pd.
rsource rf_source rf_in 50

* MACRO AND ONE FLIP-FLOP CLOCK PIN ON DIV_OUT
xdut rf_in sel0 sel1 test mc pd div_out cnt_clk vdd 0 coqdiv8
xload div_out 0 0 0 vddl vddl qload sky130_fd_sc_hd__dfxtp_1
