.subckt coqdiv8_div2 ck ckb q qb m mb vdd vss fingers=2
* m and mb are ports because stage 2's master feeds a restorer of its own.
xmaster qb q ck m mb vdd vss coqdiv8_latch fingers={fingers}
xslave m mb ckb q qb vdd vss coqdiv8_latch fingers={fingers}
.ends coqdiv8_div2
