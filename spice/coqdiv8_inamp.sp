* Two fingers per device share one drain, which halves the drain junction at
* amp. That capacitance sets the 0.9 GHz gain at ss_cold, where the devices
* are in weak inversion.
.subckt coqdiv8_inamp_inv in amp vdd vss
xmn0 amp in vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=2.61 pd=9.29 ps=18.58  ; 0.95 mW static at tt, gain 4.5 at 0.9 GHz at ss_cold with the core as load
xmn1 amp in vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=1.305 as=2.61 pd=9.29 ps=18.58  ; second finger on the shared drain
xmp0 amp in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=2.61 as=5.22 pd=18.29 ps=36.58  ; 2:1 puts the bias near the clock generator trip point
xmp1 amp in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=2.61 as=5.22 pd=18.29 ps=36.58  ; second finger on the shared drain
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
