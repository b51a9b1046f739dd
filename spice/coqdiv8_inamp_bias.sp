* Input amplifier, bias network: the coupling capacitor, the feedback
* resistor and the power-down switches. The loop-gain bench breaks the loop
* between this cell and the inverter.
*
* POWER-DOWN
* PD high pulls in to vss and opens the feedback path at the in end of Rf, so
* the inverter rests with amp at vdd, no current flows in Rf and no stage
* after it rests at its trip point. Both ends of Rf sit near half the supply.
* At ss_cold and 0.8 V a regular-Vt NMOS of 10 um reads 9 kohm and 39 kohm at
* 0.85 V, and a regular-Vt PMOS megaohms, with their bodies at the rails. The
* series switch is therefore a low-Vt pair, which stays under 6 kohm from 0.8
* to 0.9 V at ss_cold, under a fifth of Rf. Its capacitance sits on in, behind
* the 3 pF of Cc.
.subckt coqdiv8_inamp_bias rf_in pd in amp vdd vss
xcc in rf_in sky130_fd_pr__cap_mim_m3_1 w=40 l=37.5   ; 3.0 pF, with Rf keeps the high-pass corner under 20 MHz at ss_cold; top plate on in, so the bottom plate's wiring capacitance falls on the driven rf_in
* Rf in two straight segments, 59.3 kohm at tt as one of 60 um was. Magic
* extracts a 0.35 um wide segment as res_high_po_0p35, whose model makes no
* thermal noise in .noise and reads 12.5 % higher at the same size, so Rf is
* 0.36 um wide and extracts as the res_high_po of the schematic.
xrf0 rf amp vss sky130_fd_pr__res_high_po w=0.36 l=30.5
xrf1 rfi rf vss sky130_fd_pr__res_high_po w=0.36 l=30.5
xswn in pdb rfi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15   ; 2.5 kohm at 0.8 V, 28 kohm at 0.9 V, ss_cold
xswp in pd rfi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35    ; 17 kohm at 0.8 V, 6.3 kohm at 0.9 V, ss_cold
xpull in pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15       ; pulls in to vss within about 20 ns against Cc; its leakage moves the bias by well under 1 mV
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15    ; drives only the switch gate
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends coqdiv8_inamp_bias
