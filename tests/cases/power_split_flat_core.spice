* coqdiv8_core, extracted by Magic
.subckt coqdiv8_core amp mc d2 d4 d8 vdd vss
X0 ckb q1 qb1 vdd sky130_fd_pr__pfet_01v8 ad=0.09 pd=0.9 as=0.09 ps=0.9 w=0.6 l=0.15
C0 ck vss 1f
.ends
