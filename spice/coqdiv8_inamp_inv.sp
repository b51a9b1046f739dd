* Input amplifier, inverter half. Its own leaf cell, so that the loop-gain
* bench can break the loop at its gate between two extracted halves.
* Two fingers per device share one drain, which halves the drain junction at
* amp. That capacitance sets the 0.9 GHz gain at ss_cold, where the devices
* are in weak inversion. The widths are 2.1 times the first cut's, with the
* clock generator, to bring the noise floor to -151 dBc/Hz at ss_hot.
.subckt coqdiv8_inamp_inv in amp vdd vss
xmn0 amp in vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=2.7405 as=5.481 pd=19.19 ps=38.38  ; noise share of 93 fs at ss_hot, gain 4.1 at 0.9 GHz at ss_cold
xmn1 amp in vss vss sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=2.7405 as=5.481 pd=19.19 ps=38.38
xmp0 amp in vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=5.481 as=10.962 pd=38.09 ps=76.18
xmp1 amp in vdd vdd sky130_fd_pr__pfet_01v8 w=37.8 l=0.15 ad=5.481 as=10.962 pd=38.09 ps=76.18
.ends coqdiv8_inamp_inv
