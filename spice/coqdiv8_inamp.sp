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

* The loop-gain testbench breaks the loop between these two halves.
.subckt coqdiv8_inamp_bias rf_in in amp vss
xcc rf_in in sky130_fd_pr__cap_mim_m3_1 w=40 l=37.5   ; 3.0 pF, with Rf keeps the high-pass corner under 20 MHz at ss_cold
xrf in amp vss sky130_fd_pr__res_high_po w=0.35 l=60  ; about 60 kohm
.ends coqdiv8_inamp_bias

.subckt coqdiv8_inamp rf_in amp vdd vss
xbias rf_in in amp vss coqdiv8_inamp_bias
xinv in amp vdd vss coqdiv8_inamp_inv
.ends coqdiv8_inamp
