.subckt coqdiv8_div2 ck ckb q qb vdd vss
xmaster qb q ck m mb vdd vss coqdiv8_latch
xslave m mb ckb q qb vdd vss coqdiv8_latch
.ends coqdiv8_div2
