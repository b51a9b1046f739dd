.subckt coqdiv8_outmux d2 d4 d8 sel0 sel1 test pd div_out cnt_clk vdd vss

* SELECT DECODE
* PD high turns every gate off and pulls mux high, so DIV_OUT rests low.
xsel0b sel0 vss vss vdd vdd sel0b sky130_fd_sc_hd__inv_1
xsel1b sel1 vss vss vdd vdd sel1b sky130_fd_sc_hd__inv_1
xpdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xsel2 sel1b sel0 vss vss vdd vdd sel2b sky130_fd_sc_hd__nand2_1
xsel4 sel1 sel0b vss vss vdd vdd sel4b sky130_fd_sc_hd__nand2_1
xsel8 sel2b sel4b vss vss vdd vdd sel8b sky130_fd_sc_hd__nand2_1
xen2 sel2b pd vss vss vdd vdd en2 sky130_fd_sc_hd__nor2_1
xen4 sel4b pd vss vss vdd vdd en4 sky130_fd_sc_hd__nor2_1
xen8 sel8b pd vss vss vdd vdd en8 sky130_fd_sc_hd__nor2_1
xen2b en2 vss vss vdd vdd en2b sky130_fd_sc_hd__inv_1
xen4b en4 vss vss vdd vdd en4b sky130_fd_sc_hd__inv_1
xen8b en8 vss vss vdd vdd en8b sky130_fd_sc_hd__inv_1

* TAP BUFFERS
* One small gate on each tap, so the restorers see the same light load whatever is selected.
xbuf2 d2 vss vss vdd vdd d2b sky130_fd_sc_hd__inv_1
xbuf4 d4 vss vss vdd vdd d4b sky130_fd_sc_hd__inv_1

* The d8 buffer and the output driver are skewed to delay the rising edge of DIV_OUT.
* The last restorer leads its rising edge by its overlap, which left the divide-by-8 output
* 54.5 % high at ss_cold, and the two slow pull-ups and pull-downs take that back.
xmbuf8n d8b d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel, slows the fall of d8b
xmbuf8p d8b d8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRANSMISSION GATES
xmn2 d2b en2 mux vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; same as the inv_1 pull-down ahead of it
xmp2 d2b en2b mux vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as the inv_1 pull-up, for even edges
xmn4 d4b en4 mux vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp4 d4b en4b mux vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn8 d8b en8 mux vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp8 d8b en8b mux vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpark mux pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds mux high under PD, smallest, for the least load on mux

* OUTPUT DRIVER
xmdriven div_out mux vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmdrivep div_out mux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; under the NMOS, slows the rise of DIV_OUT

* COUNTER CLOCK GATE
xtestb test vss vss vdd vdd testb sky130_fd_sc_hd__inv_1
xgate d8b testb vss vss vdd vdd cnt_clk sky130_fd_sc_hd__nor2_1
.ends coqdiv8_outmux
