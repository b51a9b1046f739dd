* Input amplifier: a self-biased inverter behind a coupling capacitor. Drawn
* as two leaf cells, the bias network and the inverter, which abut, so in has
* no wire between them.
.include coqdiv8_inamp_bias.sp
.include coqdiv8_inamp_inv.sp

.subckt coqdiv8_inamp rf_in pd amp vdd vss
xbias rf_in pd in amp vdd vss coqdiv8_inamp_bias
xinv in amp vdd vss coqdiv8_inamp_inv
.ends coqdiv8_inamp
