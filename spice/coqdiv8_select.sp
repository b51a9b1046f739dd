.subckt coqdiv8_select p0 p1 p2 p3 d8 d8b mc sel vdd vss
* Phase selector of the divide-by-8/9 mode. p0 to p3 are the four divide-by-4
* phases of stage 2, each one input period after the one before. sel clocks
* stage 3 through the small clock generator. Every gate is a kit standard cell,
* simulated at transistor level from the kit's netlist.

* ENABLES
* Each enable is a latch transparent while its own phase is low, so it changes
* only while that phase is low and the selector never cuts a pulse. Latches in
* place of falling-edge flops hold the power at tt under its cap. A step may
* then enable the next phase early, which merges its pulse with the current
* one and keeps the falling edges, so the step still adds one input period.
xen0 dec0 p0 vss vss vdd vdd en0 sky130_fd_sc_hd__dlxtn_1
xen1 dec1 p1 vss vss vdd vdd en1 sky130_fd_sc_hd__dlxtn_1
xen2 dec2 p2 vss vss vdd vdd en2 sky130_fd_sc_hd__dlxtn_1
xen3 dec3 p3 vss vss vdd vdd en3 sky130_fd_sc_hd__dlxtn_1

* AND-OR
* sel is the OR of each enable AND its phase, in two levels of the smallest gates.
xand0 en0 p0 vss vss vdd vdd a0 sky130_fd_sc_hd__nand2_1
xand1 en1 p1 vss vss vdd vdd a1 sky130_fd_sc_hd__nand2_1
xand2 en2 p2 vss vss vdd vdd a2 sky130_fd_sc_hd__nand2_1
xand3 en3 p3 vss vss vdd vdd a3 sky130_fd_sc_hd__nand2_1
xor a0 a1 a2 a3 vss vss vdd vdd sel sky130_fd_sc_hd__nand4_1

* GRAY POINTER
* Two bits, 00 01 11 10 for p0 to p3. A step moves to the next later phase:
* g1 takes g0 and g0 takes not g1, one bit at a time, so the one-hot decode
* never glitches. The pointer is clocked by the rising edge of sel only where a
* step is asked for, through a clock gate whose latch follows step while sel is
* low. With MC low it is never clocked.
xgate sel step vss vss vdd vdd gsel sky130_fd_sc_hd__dlclkp_1
xg1 gsel g0 vss vss vdd vdd g1 g1n sky130_fd_sc_hd__dfxbp_1
xg0 gsel g1n vss vss vdd vdd g0 g0n sky130_fd_sc_hd__dfxbp_1

* ONE-HOT DECODE
xdec0 g1 g0 vss vss vdd vdd dec0 sky130_fd_sc_hd__nor2_1
xdec1 g1 g0n vss vss vdd vdd dec1 sky130_fd_sc_hd__nor2_1
xdec2 g1n g0n vss vss vdd vdd dec2 sky130_fd_sc_hd__nor2_1
xdec3 g1n g0 vss vss vdd vdd dec3 sky130_fd_sc_hd__nor2_1

* MODULUS CONTROL
* MC is captured on each rising edge of d8, once per output cycle. The step is
* asked for while d8 is low, so the pointer takes it at the one rising edge of
* sel in that half of the output cycle, long after the capture has settled.
xmc d8 mc vss vss vdd vdd mcq sky130_fd_sc_hd__dfxtp_1
xstep mcq d8b vss vss vdd vdd step sky130_fd_sc_hd__and2_1
.ends coqdiv8_select
