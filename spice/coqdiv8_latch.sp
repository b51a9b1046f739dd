.subckt coqdiv8_latch d db ck q qb vdd vss fingers=2
* fingers sets the input pair, the clock switches and the PMOS pair together:
* 4 in stage 1, which runs at the input rate, and 2 in stages 2 and 3.

* INPUT PAIR
* Low Vt, because the held input near |Vtp| leaves a regular-Vt pair little
* overdrive at ss_cold, and the pair is off behind the clock switch in hold.
xmind sd d vss vss sky130_fd_pr__nfet_01v8_lvt w={2*fingers} l=0.15 ad={0.58*fingers} as={0.58*fingers} pd={4.58*fingers} ps={4.58*fingers}    ; overturns the PMOS pair from a held-level input
xmindb sdb db vss vss sky130_fd_pr__nfet_01v8_lvt w={2*fingers} l=0.15 ad={0.58*fingers} as={0.58*fingers} pd={4.58*fingers} ps={4.58*fingers}

* CLOCK SWITCHES
xmckd qb ck sd vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}    ; narrower than the input, its drain loads the output
xmckdb q ck sdb vss sky130_fd_pr__nfet_01v8 w={fingers} l=0.15 ad={0.29*fingers} as={0.29*fingers} pd={2.58*fingers} ps={2.58*fingers}

* CLOCK-POWERED PMOS PAIR
* Sources on the clock, n-well on vdd. A wider pair reaches full swing sooner,
* but it also resists the input pair when the opposite clock phase leaves a gap,
* so the input pair scales with it.
xmpq q qb ck vdd sky130_fd_pr__pfet_01v8 w={0.6*fingers} l=0.15 ad={0.174*fingers} as={0.174*fingers} pd={1.49*fingers} ps={1.49*fingers}    ; full swing within 300 ps at ss_cold
xmpqb qb q ck vdd sky130_fd_pr__pfet_01v8 w={0.6*fingers} l=0.15 ad={0.174*fingers} as={0.174*fingers} pd={1.49*fingers} ps={1.49*fingers}

* HOLDING PAIR
xmhq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends coqdiv8_latch
