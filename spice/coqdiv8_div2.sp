.subckt coqdiv8_div2 ck ckb q qb vdd vss fingers=2
xmaster qb q ck m mb vdd vss coqdiv8_latch fingers={fingers}
xslave m mb ckb q qb vdd vss coqdiv8_latch fingers={fingers}
.ends coqdiv8_div2
