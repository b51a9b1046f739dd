.include coqdiv8_inamp.sp
.include coqdiv8_core.sp
.include coqdiv8_outmux.sp

.subckt coqdiv8 rf_in sel0 sel1 test mc div_out cnt_clk vdd vss
xinamp rf_in amp vdd vss coqdiv8_inamp
xcore amp mc d2 d4 d8 vdd vss coqdiv8_core
xmux d2 d4 d8 sel0 sel1 test div_out cnt_clk vdd vss coqdiv8_outmux

* WIRES BETWEEN THE BLOCKS
cwamp amp vss 8f  ; estimated wire load
cwd2 d2 vss 3f    ; estimated wire load
cwd4 d4 vss 3f    ; estimated wire load
cwd8 d8 vss 3f    ; estimated wire load
.ends coqdiv8
