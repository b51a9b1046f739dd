.subckt coqdiv8_core amp mc d2 d4 d8 vdd vss
xclkgen amp ck ckb vdd vss coqdiv8_clkgen
xdiv1 ck ckb q1 qb1 m1 mb1 vdd vss coqdiv8_div2 fingers=4
xrestore1 q1 qb1 ck2 ck2b vdd vss coqdiv8_restore drive=1
xselect ck4m ck4 ck4mb ck4b d8 d8b mc sel vdd vss coqdiv8_select
xclkgen3 sel ck8 ck8b vdd vss coqdiv8_clkgen3
xmtap2n d2 ck2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends coqdiv8_core
