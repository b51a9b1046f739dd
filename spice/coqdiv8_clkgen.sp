.subckt coqdiv8_clkgen_inv a y vdd vss wn=1 wp=2
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends coqdiv8_clkgen_inv

* STAGES
* Every stage is 2.1 times the first cut's, with the amplifier, for the noise
* floor at ss_hot. Fingers of 1.05 and 2.1 um make up every width.
.subckt coqdiv8_clkgen_shared a y vdd vss
xinv a y vdd vss coqdiv8_clkgen_inv wn=6.3 wp=12.6  ; same ratio as the amplifier, so its trip point matches the amplifier bias
.ends coqdiv8_clkgen_shared

.subckt coqdiv8_clkgen_pre a y vdd vss
xinv a y vdd vss coqdiv8_clkgen_inv wn=6.3 wp=16.8  ; wider PMOS delays the CK rise to match the CKB fall at ss_cold
.ends coqdiv8_clkgen_pre

* Always-on transmission gate in place of the pre-driver's delay
.subckt coqdiv8_clkgen_pass a y vdd vss
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18   ; equal CK and CKB delay at tt and ss_cold
xmp a vss y vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
.ends coqdiv8_clkgen_pass

* The latches of stage 1 take their regeneration current from CK and CKB,
* so the drivers are sized as that supply.
.subckt coqdiv8_clkgen_drive a y vdd vss
xinv a y vdd vss coqdiv8_clkgen_inv wn=10.5 wp=21
.ends coqdiv8_clkgen_drive

.subckt coqdiv8_clkgen_equal a y vdd vss
xinv a y vdd vss coqdiv8_clkgen_inv wn=0.42 wp=0.84  ; smallest, trims skew, and a larger one fights the driver on every edge
.ends coqdiv8_clkgen_equal

.subckt coqdiv8_clkgen amp ck ckb vdd vss
xshared amp n1 vdd vss coqdiv8_clkgen_shared

* CK PATH
xpre n1 n2 vdd vss coqdiv8_clkgen_pre
xdriveck n2 ck vdd vss coqdiv8_clkgen_drive

* CKB PATH
xpass n1 n2b vdd vss coqdiv8_clkgen_pass
xdriveckb n2b ckb vdd vss coqdiv8_clkgen_drive

* PHASE EQUALISER
xequalck ckb ck vdd vss coqdiv8_clkgen_equal
xequalckb ck ckb vdd vss coqdiv8_clkgen_equal
.ends coqdiv8_clkgen
