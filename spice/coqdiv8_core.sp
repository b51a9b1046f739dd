.include coqdiv8_clkgen.sp
.include coqdiv8_latch.sp
.include coqdiv8_div2.sp
.include coqdiv8_restore.sp
.include coqdiv8_select.sp
.include coqdiv8_clkgen3.sp

.subckt coqdiv8_core amp mc d2 d4 d8 vdd vss
xclkgen amp ck ckb vdd vss coqdiv8_clkgen

* STAGE 1
* Twice the fingers of stages 2 and 3. Stage 1 alone runs at the input rate, and
* its wiring on q1 and m weighs less against a wider cell.
xdiv1 ck ckb q1 qb1 m1 mb1 vdd vss coqdiv8_div2 fingers=4
xrestore1 q1 qb1 ck2 ck2b vdd vss coqdiv8_restore

* STAGE 2
* Its master and slave change state one input period apart, so the two
* restorers give the four phases of the divide-by-4 signal: ck4m, ck4, ck4mb
* and ck4b, each one input period after the one before.
xdiv2 ck2 ck2b q2 qb2 m2 mb2 vdd vss coqdiv8_div2
xrestore2 q2 qb2 ck4 ck4b vdd vss coqdiv8_restore
xrestore2m m2 mb2 ck4m ck4mb vdd vss coqdiv8_restore

* PHASE SELECTOR AND THE CLOCK OF STAGE 3
* With MC low the selector holds one phase and the chain divides by 8. With MC
* high it steps once per output cycle to the next later phase, which stretches
* one divide-by-4 cycle to five input periods: the output period is 9.
xselect ck4m ck4 ck4mb ck4b d8 d8b mc sel vdd vss coqdiv8_select
xclkgen3 sel ck8 ck8b vdd vss coqdiv8_clkgen3

* STAGE 3
xdiv3 ck8 ck8b q3 qb3 m3 mb3 vdd vss coqdiv8_div2
xrestore3 q3 qb3 d8 d8b vdd vss coqdiv8_restore

* OBSERVATION TAPS
* ck2b drives the D2 tap and ck2 an equal dummy, so the two clock phases of
* stage 2 see equal loads. ck4b also drives the D4 tap with no dummy on ck4,
* because the four phases are balanced in the layout as a set.
xmtap2n d2 ck2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtap2p d2 ck2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdum2n d2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdum2p d2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtap4n d4 ck4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtap4p d4 ck4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends coqdiv8_core
