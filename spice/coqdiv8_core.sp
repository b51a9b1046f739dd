.include coqdiv8_clkgen.sp
.include coqdiv8_latch.sp
.include coqdiv8_div2.sp
.include coqdiv8_restore.sp

.subckt coqdiv8_core amp d2 d4 d8 vdd vss
xclkgen amp ck ckb vdd vss coqdiv8_clkgen

* STAGE 1
* Twice the fingers of stages 2 and 3. Stage 1 alone runs at the input rate, and
* its wiring on q1 and m weighs less against a wider cell.
xdiv1 ck ckb q1 qb1 vdd vss coqdiv8_div2 fingers=4
xrestore1 q1 qb1 ck2 ck2b vdd vss coqdiv8_restore

* STAGE 2
xdiv2 ck2 ck2b q2 qb2 vdd vss coqdiv8_div2
xrestore2 q2 qb2 ck4 ck4b vdd vss coqdiv8_restore

* STAGE 3
xdiv3 ck4 ck4b q3 qb3 vdd vss coqdiv8_div2
xrestore3 q3 qb3 d8 d8b vdd vss coqdiv8_restore

* OBSERVATION TAPS
* Each clock phase gets one tap inverter, the unused one as a dummy, so the
* two phases of ck2 and ck4 see equal loads.
xmtap2n d2 ck2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtap2p d2 ck2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdum2n d2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdum2p d2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtap4n d4 ck4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtap4p d4 ck4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdum4n d4b ck4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdum4p d4b ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends coqdiv8_core
