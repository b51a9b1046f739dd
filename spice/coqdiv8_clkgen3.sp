.subckt coqdiv8_clkgen3 sel ck8 ck8b vdd vss
* Two-phase clock of stage 3 from the selector output, a small copy of the
* clock generator of stage 1. One shared inverter sets both paths, so the two
* phases cannot both rest high. ck8 follows sel and clocks stage 3's master,
* ck8b clocks its slave, so d8 changes on the falling edge of sel. The
* inverters are the clock generator's own, from coqdiv8_clkgen.sp.
xshared sel n1 vdd vss coqdiv8_clkgen_inv wn=0.42 wp=0.84  ; smallest, the one load of the selector's nand4_1

* CK8B PATH
xpre n1 n2 vdd vss coqdiv8_clkgen_inv wn=0.42 wp=1.12  ; wider PMOS delays the rise to match the pass path

* CK8 PATH
xmpassn n1 vdd n2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; always on, in place of the other path's inversion
xmpassp n1 vss n2b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DRIVERS
* Stage 3 runs at an eighth of the input rate and has two input periods to
* resolve, so half the drive of a full restorer supplies its latches.
xdriveck8 n2b ck8 vdd vss coqdiv8_clkgen_inv wn=1 wp=2
xdriveck8b n2 ck8b vdd vss coqdiv8_clkgen_inv wn=1 wp=2

* PHASE EQUALISER
xequalck8 ck8b ck8 vdd vss coqdiv8_clkgen_inv wn=0.42 wp=0.84  ; smallest
xequalck8b ck8 ck8b vdd vss coqdiv8_clkgen_inv wn=0.42 wp=0.84
.ends coqdiv8_clkgen3
