.include coqdiv8_inamp.sp
.include coqdiv8_core.sp
.include coqdiv8_outmux.sp

.subckt coqdiv8 rf_in sel0 sel1 test mc pd div_out cnt_clk vdd vss
xinamp rf_in pd amp vdd vss coqdiv8_inamp
xcore amp mc d2 d4 d8 vdd vss coqdiv8_core
xmux d2 d4 d8 sel0 sel1 test pd div_out cnt_clk vdd vss coqdiv8_outmux

* WIRES BETWEEN THE BLOCKS
* The drawn macro's extraction less each block's own (signoff extract of
* signoff/coqdiv8_macro.toml and of the blocks). layout/lvs_netlist.py leaves
* these lines out of the schematic for LVS of the whole macro.
cwamp amp vss 0.6f  ; estimated wire from the drawn macro
cwd2 d2 vss 5.3f    ; estimated wire from the drawn macro
cwd4 d4 vss 8f      ; estimated wire from the drawn macro
cwd8 d8 vss 7.5f    ; estimated wire from the drawn macro
cwpd pd vss 2.8f    ; estimated wire from the drawn macro
.ends coqdiv8
