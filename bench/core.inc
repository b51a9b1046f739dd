.include $ROOT/spice/coqdiv8_core.sp
.include $ROOT/spice/coqdiv8_outmux.sp

* SUPPLIES
vsupply vdd 0 {vdd}
vloadsupply vddl 0 {vdd}

* AMPLIFIER OUTPUT
* A rail-to-rail square wave with 80 ps edges, as the clock generator input
* sees at ss_cold, through 500 ohm, about the output resistance of the
* amplifier near its trip point at tt.
vamp amp_source 0 pulse(0 {vdd} 0 80p 80p {0.5/fin-80p} {1/fin})
ramp amp_source amp 500
cwamp amp 0 0.6f  ; wire from the amplifier to the core, from the extracted macro

* CORE, OUTPUT SELECT AND ONE FLIP-FLOP CLOCK PIN, SEL 00, TEST LOW, PD LOW
* The deck drives mc.
xcore amp mc d2 d4 d8 vdd 0 coqdiv8_core
cwd2 d2 0 5.3f  ; wire to the output select, from the extracted macro
cwd4 d4 0 8f  ; wire to the output select, from the extracted macro
cwd8 d8 0 7.5f  ; wire to the output select, from the extracted macro
xmux d2 d4 d8 0 0 0 0 div_out cnt_clk vdd 0 coqdiv8_outmux
xload div_out 0 0 0 vddl vddl qload sky130_fd_sc_hd__dfxtp_1

* LATCH START STATE
.ic v(xcore.m1)={vdd} v(xcore.mb1)=0 v(xcore.q1)=0 v(xcore.qb1)={vdd}
.ic v(xcore.m2)={vdd} v(xcore.mb2)=0 v(xcore.q2)=0 v(xcore.qb2)={vdd}
.ic v(xcore.m3)={vdd} v(xcore.mb3)=0 v(xcore.q3)=0 v(xcore.qb3)={vdd}

* RUN
.tran 40p {periods*8/fin} 0 40p
.save v(div_out)

.include $ROOT/bench/ratio.inc
