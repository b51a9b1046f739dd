.subckt coqdiv8_div2 ck ckb q qb vdd vss
xmaster qb q ck m mb vdd vss coqdiv8_latch
xslave m mb ckb q qb vdd vss coqdiv8_latch

cwm m vss 2f    ; estimated wire load
cwmb mb vss 2f  ; estimated wire load
cwq q vss 2f    ; estimated wire load
cwqb qb vss 2f  ; estimated wire load
.ends coqdiv8_div2
