.subckt coqdiv8_latch d db ck q qb vdd vss
* INPUT PAIR
xmind sd d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; overturns the PMOS pair from a held-level input
xmindb sdb db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK SWITCHES
xmckd qb ck sd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; narrower than the input, its drain loads the output
xmckdb q ck sdb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK-POWERED PMOS PAIR
* Sources on the clock, n-well on vdd. A wider pair reaches full swing sooner,
* but it also resists the input pair when the opposite clock phase leaves a gap.
xmpq q qb ck vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98      ; full swing within 300 ps at ss_cold
xmpqb qb q ck vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* HOLDING PAIR
xmhq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends coqdiv8_latch
