# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. The figures
come from scratch ngspice runs of the schematic (single blocks or the whole chain) at the corner
named, made while the first cut was designed.

## Stage 2 stuck while stage 1 divided (tt)
The first restorer left a gap between ck2 and ck2b, and during the gap the latch data collapsed to
the held level (about 0.8 V) before the next latch sensed it. Each restorer output is now taken
from the opposite node of the deciding pair, so the falling node leads and the two phases always
overlap (79 to 163 ps at the 20 % level).

## Latch failed with a 40 ps clock gap (ff_hot)
With input, clock and PMOS devices of 2, 2 and 1.5 um the PMOS pair was too strong for the input
pair, and a 40 ps gap between CK and CKB was enough to lose the data. The latch now has 3 um input
NFETs, 2 um clock NFETs and a 1.2 um PMOS pair. It tolerates an 80 ps gap at ff_hot, and the
ss_cold delay rose to 293 ps.

## Race-through with too much clock overlap (ff_hot)
Overlap between the phases of a stage's clock lets data race through master and slave. It set in
between 186 and 236 ps of overlap at ff_hot. The restorers give 79 ps there.

## Equal-size latch did not divide (ss_cold)
A latch with 1 um input, clock and PMOS devices did not divide at ss_cold because the PMOS pair
held against the input pair. It was not used.

## False skipped cycles at 200 MHz (tt)
A transient step of 100 ps, tied to the 200 MHz input period, missed the 50 ps clock edges and
gave a false ratio of 9.0. Every chain-level bench now limits the step to 20 ps.

## Amplifier gain short at 0.9 GHz (ss_cold)
A single-finger 12/24 um inverter gave a gain of only 3.5 at 0.9 GHz at ss_cold, where the
devices sit in weak inversion and the drain junction at amp dominates the load. Two fingers on a
shared drain halve that junction, and 2 x 9/18 um now gives 4.5 with the core as load. A longer
channel (0.18 um) doubled the gain but slowed the output edge, and the jitter rose to 145 fs, so
the length stayed at 0.15 um.

## Clock skew and noise floor missed (ss_cold)
Drivers of 6/12 um gave 33 ps of CK/CKB skew and a floor of -148.9 dBc/Hz at ss_cold. The drivers
are now 5/10 um, the pre-driver PMOS 8 um and the pass gate 3/6 um. Skew at ss_cold is within
12 ps and the floor is -150.13 dBc/Hz.

## Noise stage held away from its crossing (tt)
The first noise run held each stage input at its own trip point, and the CKB path through the
pass gate was 10 to 18 ps fast. The output pair then sat 269 mV from the CK/CKB crossing. The pass
gate and pre-driver were resized, and the bench now sweeps each held input to the level that puts
the stage output at its crossing voltage. The check on that offset stays in the bench.

## Counter outputs unknown in co-simulation (tt)
The reset edge of TEST at time zero is lost in d_cosim, and CNT_CLK has no edges while TEST is low,
so the counter flops started unknown. Each flop is now also held clear until its domain's reset
synchroniser releases it, and an unknown synchroniser output takes the clearing branch.

## Bench failures
- d_cosim with `delay=1p` hung at t = 0. The counter runs with 100 ps, which must also be longer
  than the largest time step, or Icarus reports a time reversal when ngspice rejects a step.
- A `.control` block with `run` in a batch deck ran the analysis twice, and the Icarus run can't
  be reused. The selftest deck has no control block.
- With a `save` list active, .noise saved nothing until the onoise and inoise vectors were listed.
- A `.meas ... when` can't compare against another measure in ngspice's compatibility mode here,
  so the noise bench does that in a control block.
- `.ic` on a node that does not exist, followed by a `{vdd}` value, gives an `.ic` syntax error.
  The latch nodes are the core nets q1 to q3 and each stage's m and mb.
- In the control language `>` and `<` redirect output, so a `let` that compared with them
  failed with "ambiguous output redirect". The noise bench writes `gt` and `lt`.
- Cut to seven output periods, the duty bench lost every run, because the ratio measure that
  bench/chain.inc shared with it waits for the ninth rise. The benches that are judged on the
  ratio now include bench/ratio.inc themselves, and the duty bench prints a ratio from its own
  crossings.

## Noise floor missed at the slow process hot (ss_hot)
At ss, 1.62 V and 85 C the first cut gave -147.76 dBc/Hz against the specification's -150, with
the amplifier at 134 fs and the clock generator stages at 97, 100 and 72 fs. Higher kT and slower
edges there made it worse than ss_cold (-150.13), the only slow corner the first cut was judged at.
The amplifier and every clock generator stage were scaled by 2.1 together, which gave
-151.30 dBc/Hz at ss_hot on the schematic for 2.16 mW at tt (doc/noise.md).

## Bias offset read as a unit error by the sign-off (tt)
After the scaling the noise bench's largest bias offset at tt was 0.277 mV, and the sign-off
refused the figure as possibly printed without its prefix, because it sat far under the 50 mV
limit. The value is right, so the bench lists it as printed in mV.

## Extracted core twice as slow as its schematic (ss_hot)
The first drawn core divided by 8 at ss_hot only up to 1.0 GHz, where the schematic without wires
divided at 2.0 GHz. Scaling every extracted wiring capacitor by 0 and by 0.5 (the extraction
simulated as a netlist) gave fmax above 2.0 GHz and about 1.3 GHz, so the wiring was the cause.
About 7.5 fF sat on each latch output, with 2.2 fF between the two nets of each differential pair
(m and mb, q and qb) and 3.7 fF between CK and CKB, whose lines ran 0.3 um apart over the whole
column. The clock lines were moved to 3.6 um either side of the column centre, the vss strap was
put between q and qb, the restorer outputs were spread and the cross-coupled gate line was moved
away from the output line. That cut the pair coupling to 1.7 to 1.8 fF and brought fmax at ss_hot
to 1.1 GHz.

## Extracted core failed at fs and under mismatch (fs, 85 C, 1.62 V)
On that layout the divider stopped at fs, 85 C and 1.62 V, divided by 12 at fs, -40 C, and one of
50 mismatch samples at ss_hot did not divide at 0.9 GHz and 250 mVpp, while the schematic passed
all three. Stage 1 toggled irregularly. With the extraction simulated as a netlist at fs, 85 C, a
PMOS pair 1.5 times wider and a holding pair twice as wide still failed, a PMOS pair at 0.75
times divided but lowered fmax at ss_hot, and an input pair 1.33 times wider divided and raised
fmax. The latch input pair is now 4 um (two fingers of 2 um), so it overturns the PMOS pair
against the wiring. The drawn core then divides at both fs crossings, and a 0.1 GHz sweep of the
fast bench on commit a69c9b1 put fmax at 1.2 GHz at ss_hot and 1.1 GHz at ss_cold. The model
bench now brackets it at 1.22 and 1.18 GHz (doc/fmax_supply.md).

## Unequal clock feeds to stage 1 (layout)
After the clock lines moved out, the ck track from the clock generator ran 7.2 um further than
the ckb track, and ck carried 13.5 fF of wire against 12.3 fF on ckb. The ckb track now runs on
past its line as far as the ck track. The two read 14.0 and 13.9 fF.

## Layout rule errors met while drawing
- Tap contacts at a 0.34 um pitch left 0.17 um between mcons against the 0.19 um rule (KLayout
  ct.2, Magic mcon.2). The tap contact pitch is 0.36 um.
- At a clock generator scale of 0.8 the pass gate's source and drain straps came within 0.14 um
  on a 0.84 um finger. The straps sit 0.215 um inside the diff edges, which needs fingers of at
  least 0.83 um.
- At a scale of 2.0 two vias on touching rails merged into one oversize via. Rails that touch
  share one via.
- Reordering the clock feed tracks left 0.08 um between an incoming and an outgoing clock line at
  the same x. The original order was kept.

## Probes inside a stage lost on the extracted core (chain)
The chain testbenches place the macro, which places the core, and the sign-off renames a net
inside a stage (xdiv1.m becomes xdiv1_m) only for a core placed in the deck itself. The .ic on
xdut.xcore.xdiv1.m then gave an .ic syntax error. The start state is now set on the slave outputs
q1 to q3 alone, which are nets of the core and keep their names, and the start-up noise currents
sit on the same nets.

## Noise testbench slow on the extracted core (every noise corner)
With the extracted cores in the deck, each point of the three DC sweeps that find the held
levels needed gmin stepping, and one run took over 14 minutes, or timed out at 30 minutes at ff,
-40 C. A 10 mV sweep now finds each level and a 0.25 mV sweep over 30 mV around it resolves it,
and a run takes about 4 minutes.
On the core with low-Vt pairs the pre-driver and driver sweeps again needed gmin stepping at
every point, and the bench cost 6 to 7 minutes a corner in CI. Scratch runs of the same deck
under the sign-off's start-up file, with only the sweeps kept, found where it comes from:

- Without the stage-1 latch and restorer loads of the held stages, the driver sweep still
  needed gmin stepping at 111 of 111 points.
- Without the transient path's whole core, which nothing in the sweeps changes, it needed none.
  The held stages with their latch loads and no whole core needed it at 0 and 5 of 111 points.
- Raising the sweep's iteration limit (itl2 = 200) changed nothing, and a fresh operating point
  of the same deck needs gmin stepping once at most.

So each sweep point failed to converge from the previous one in the whole core, whose amplifier
rests at its trip point and whose clock generator, latches and restorers rest near mid-rail.
The bench now searches each held input by bisection over fresh operating points. A first cut
searched the three held stages together, one operating point serving all three. It matched the
old figures at the sign-off corners, but at ff, -40 C, 1.98 V the operating points with three
held stages near their switching points, each with its latch loads balanced, failed gmin and
source stepping and fell back to a transient operating point, minutes each. The bench now
searches one held stage at a time with the other two parked at 0.3 V, where their outputs sit at
a rail, and runs each .noise with its own stage alone at its switching point. The noise floors
at tt, ss_cold and ss_hot moved by 0.01 dB at most, and a run at those corners takes about two
minutes, most of it the 12 ns transient.

## One-off idle flips in the schematic mismatch run (ff_hot)
In a 50-sample no-input mismatch run of the schematic at ff_hot, two samples each showed a single
DIV_OUT crossing, and a rerun to 5 us showed one flip and then a quiet output. Three samples at tt
and three at ff_hot rested with CK and CKB less than 1.0 V apart (least 0.35 V) without
oscillating. The same run on the extracted core showed neither. The row idle_quiet counts any
crossing, so a leakage flip from the start state would also fail it.

## Output duty near its limit on the extracted core (ss_cold)
With the drawn core, DIV_OUT was 54.5 % high at 0.9 GHz at ss_cold (54.2 % at sf, -40 C), against
the 55 % limit, so the ten-sample mismatch row had almost no room. The last restorer leads its
rising edge by the overlap that the next stage needs, which left d8 52.9 % high, and the output
select's inv_1 and inv_2 added 1.6 %. A buf_2 in place of the inv_2 inverted the error to 45.2 %.
The d8 buffer now has a long-channel NMOS (0.42/0.5 um) and the output driver a PMOS narrower
than its NMOS, which delays the rising edge of DIV_OUT. The duty is 49.3 to 50.9 % at the four
corners and 49.9 to 51.3 % over ten mismatch samples at ss_cold.

## Model far above the transistors with a latch-only criterion (every corner)
The first form of the model took the stage-1 latch's hand-over delay against a half period. On
the extracted core it predicted 2.70, 1.48, 1.67 and 3.98 GHz at tt, ss_cold, ss_hot and ff_hot
even at a 1 V differential, where the transistors stopped dividing at about 1.97, 1.18, 1.24 and
2.7 GHz. The first restorer, not the latch, sets the limit: at 1.2 GHz and ss_cold stage 1 still
toggled, but the restorer committed only at the next CKB edge and the second stage lost a cycle.
The model now also holds the restorer's decision time, from the CKB edge to the sign change of its
cross-coupled pair, to 0.57 of an input period, and takes the lowest limit (doc/model.md).

## Speed margin of the drawn core (ss_cold, ss_hot)
The signed-off core divided alone up to 1.2 GHz and failed at 1.3 GHz at both slow corners, and
the chain failed at 1.2 GHz at ss_cold, 10 % above the headline frequency. q1 took the whole half
period to rise, and the first restorer decided 505 ps after the CKB edge at ss_cold. We tracked
the core's fmax at the two slow corners and the restorer's decision time (t_r, from the CKB edge
to the sign change of the restorer's cross-coupled pair) at every step.

- What-if runs on the extraction of commit a7cc104, with device widths or wiring capacitors
  scaled in the extracted netlist and the core testbench's stimulus, bisected to 0.03 GHz: the
  unchanged core reached 1.20 and 1.27 GHz (t_r 512 and 458 ps). The restorer input pair at 2 um
  lowered t_r to 485 ps but left fmax at 1.20 and 1.23 GHz, and at 3 um fmax fell. Half the
  wiring on q1 and qb1 gave 1.36 and 1.45 GHz. Stage 1 at 1.5 and 2 times its widths gave 1.48
  and 1.61 GHz at ss_cold. Stages 2 and 3 at 0.8 times changed nothing, and at 0.6 times, with the
  holding pair left at its minimum width, the core stopped dividing at 1.0 GHz.
- First attempt, drawn: stage 1 with four fingers in each input pair, clock switch and PMOS pair
  (twice stages 2 and 3). The core divided at 1.4 GHz and failed at 1.5 GHz at both slow
  corners, short of the 1.5 GHz aim, because the wider cell put 10.3 fF of wiring on q1 against
  8.7 fF. The model bench put the chain's fmax at 1.41 and 1.42 GHz at ss_cold and ss_hot (from
  1.20 and 1.23 GHz), with t_r at 430 and 395 ps (from 505 and 456 ps), and the hold margin of
  stage 3 at 200 MHz and ff_hot was 488 mV. At 1.45 GHz stage 1 itself divided by 3, so the
  latch, not the restorer, now set the limit, and what-if runs with a faster restorer (low-Vt
  input pair, 2 um) lowered t_r to 381 ps at ss_cold without moving fmax. The master senses the
  slave's held level near |Vtp|, which leaves a regular-Vt input pair little overdrive at
  ss_cold.
- Second attempt: no vss strap between q1 and qb1 in stage 1's column. q1 to vss fell from 3.23
  to 2.32 fF but q1 to qb1 rose from 1.88 to 2.32 fF, which counts twice as the two switch in
  opposite directions, so nothing was gained and the strap stayed. It was judged on the
  extracted capacitance alone and not simulated.
- Third attempt: every latch input pair and every restorer input pair low Vt, with the lvtn
  implant 0.415 um or more from the regular-Vt gates beside them. The core divides at 1.5 GHz at
  ss_cold and 1.6 GHz at ss_hot, and the model bench puts the chain's fmax at 1.63 to 1.66 GHz
  at both (t_r 394 and 359 ps). Past that, stage 1 divides by 3, so t_r, above the 380 ps first aimed
  at, no longer sets the limit. The hold margin of stage 3 at 200 MHz and ff_hot is 489 mV, as
  before the change, and the power at 1.0 GHz and tt rose from 2.54 to 2.68 mW.
- The low-Vt restorer pair has so much margin that the planted fault restore_pair (its input
  pair at 0.42 um) no longer stops the chain at 1.0 GHz, and at ss_cold it divides at 1.2 GHz.
  It stays in as a listed miss against divide_1g0 (signoff/pending). Its dividing end in the
  model bench's search falls to 1.21 GHz at ss_cold and 1.20 GHz at ss_hot, so the entry
  restore_pair_margin catches the same patch through row fmax_margin.

## Crossing noise run past its time-out (ff, -40 C, 1.98 V)
On the core with low-Vt input pairs, the noise testbench at this crossing needed gmin stepping at
nearly every point of its six DC sweeps and ran past signoff's 30-minute time-out, where the
earlier core took about 17 minutes. records/coqdiv8_crossings.toml now triples the time-out, but
the rerun was still in its fifth sweep after 80 minutes and was stopped, so the noise rows at that
crossing were not measured. With the sweeps replaced by a bisection over operating points
(Noise testbench slow on the extracted core, above) the crossing ran within its ordinary
time-out and the noise rows there are measured (doc/crossings.md).

## Power over its cap with the divide-by-8/9 blocks (tt)
The first cut of the divide-by-8/9 mode used falling-edge flops (dfrtn_1) for the four enables,
pointer flops clocked on every rise of the selector output through two mux2_1, restorers of full
drive on stage 2's phases and a full-size clock generator for stage 3. On the schematic the power
at tt rose from 2.32 to 2.45 mW, and after the first layout the extracted chain drew 2.87 mW with
MC low and 2.89 mW with MC high (signoff sim chain and div9 at tt), against the 2.8 mW cap. About
half of the rise was wiring: the kit cells' own wires, and about 11 fF each on ck4m and ck4mb,
which run the height of the core from restorer 2m to the selector. A split by block
(records/power_split.py) put the selector at 37 uW, the clock generator of stage 3 at 60 uW and
each restorer on stage 2's phases at 31 to 34 uW. The fixes, each run on the schematic at tt:
- enables as latches transparent while their phase is low, and the pointer clocked only when a
  step is asked for, through a clock gate: the selector fell to 27 uW with MC low;
- restorers 2, 2m and 3, which now feed gates only, at half the output drive, and restorer 1 too,
  since stage 2 still divides at 1.5 GHz at both slow corners: 30 uW less on restorer 1;
- the dummy tap inverter on ck4 removed, since ck4 no longer clocks stage 3;
- the main clock generator's equalisers at the smallest inverter (0.42/0.84 um) instead of a tenth
  of the driver: 43 uW less, because the larger pair fought the drivers on every edge. With all
  of these the schematic's noise floor at ss_hot read -151.81 dBc/Hz, against -151.34 for the
  divide-by-8 core's schematic, and the chain still divided at 1.5 GHz at ss_cold and ss_hot.

## Simulation time tripled by the selector's standard cells (every bench)
With the selector's 262 kit-cell transistors the extracted core held 514 devices against 258,
and a duty run at tt took 36 s instead of 12 s with the same time points and iterations: the
device load time grew faster than the device count (a chain of 300, 600 and 1200 inverter
transistors took 4.5, 19 and 44 s to load in the same run length). KLU took the duty run to
20 s with the duty within 0.003 %, so every transient bench of the chain and the core now sets
`.option klu`; the noise bench keeps the default solver, because KLU breaks .noise. The noise
bench's held shared stage had a whole second core as its load, selector included; it now has
the clock generator, stage 1 and restorer 1 with the extracted wires, which is all its output
sees, and a schematic run at ss_hot took 68 s instead of 161 s.

## Held stages of the noise bench one size off (noise bench)
The pre-driver and driver sets of the noise bench loaded their outputs with a stage 1 of two
fingers, while stage 1 has four, and with a restorer of the old output drive. They now use
fingers=4 and drive=1 like the core.

## Power measure with a measured window (div9 bench)
The first divide-by-9 bench integrated the supply current from=t_first to=t_last, two measure
results, and ngspice stopped with "Undefined parameter [t_first]". The window is now fixed,
36 input periods from the settling time, which spans four whole output periods at any phase
once the ratio is 9.

## Stage 3 clock fed at the bus ends (layout)
The first layout of the core with the divide-by-8/9 blocks brought ck8 and ck8b to the ends of
stage 3's clock buses. The planted fault slave_clock moves the slave's clock via, and its
faulted layout then failed LVS instead of failing a row. Stage 3 now takes its clocks through
its own vias, as stages 1 and 2 do, and the faulted layout matches the faulted schematic.

## Divide-by-9 periods uneven on the extracted core (every corner)
With MC toggled by a flip-flop on DIV_OUT, the schematic gave periods of 8 and 9 input periods
within 0.015, but the first drawn core (clean-clone CI of 177e598) gave 9-periods of 9.042, 8.997,
8.964 and 8.997 at ff_hot and up to 9.099 at ss_cold, outside the 0.05 that modulus_toggle
allows, while every 8-period was within 0.005. A step moves the selected phase from one path to
the next, so each 9-period carries the difference of two of the four paths from stage 2 to sel.
Those paths were unequal in the layout: ck4m and ck4mb ran the height of the core from restorer
2m to the selector with 8.8 and 9.8 fF of wire against 3.1 and 5.3 fF on ck4 and ck4b, and the
nand2 outputs a2 and a3 carried 7.2 and 8.2 fF, more than a0 and a1.
Balancing the wire alone did not close it: with a0 to a3 all about 2.5 fF, ss_cold still gave
9.081. The b outputs of the restorers fall 35 to 40 ps later than their other outputs at ss_cold
(about 10 ps of it from xp carrying 0.3 fF more than xn), and the nand4 is slower from its C and
D inputs, which take ck4mb and ck4b. At ss_cold a phase net moves its step by about 5 ps/fF and
an a-net by about 21 ps/fF, so the fix trims the a-nets: ck4m and ck4mb run on met3, the nand2
gates sit beside the nand4, and a0, a1 and a3 run on past their last pin. The clean-clone CI of
27474e8 gave every period within 0.021 of 8 or 9 at every corner (modulus_toggle_longest 9.0207
at ss_cold), and the power at tt with MC high rose from 2.784 to 2.788 mW.

## Feedback resistor extracted as a noiseless model (amplifier layout)
The first drawing of Rf used 0.35 um wide segments of 29.6 um. Magic extracts a 0.35 um
high-po resistor as the kit's res_high_po_0p35, while the schematic names res_high_po. The
_0p35 model is built from behavioural resistors, which make no thermal noise in ngspice's
.noise (a 1 pF low-pass read 30.6 uV rms through res_high_po and 0 through res_high_po_0p35),
and it reads 66.9 kohm for the pair where res_high_po reads 59.4 kohm. Every bench on the
extraction would have lost Rf's noise and seen 12.5 % more resistance. Rf is now drawn 0.36 um
wide, which Magic extracts as res_high_po w=0.36, and two segments of 30.5 um give 59.3 kohm at
tt, as the single 60 um segment of 0.35 um did. The noise bench sums the noise of both
segments and refuses a run where it is zero.

## Open node under a layout fault (macro benches)
The first planted layout fault of the macro (the top plate's via3 array left out) left the
capacitor's top plate with no DC path. ngspice's operating point failed on it, gmin and source
stepping failed, and the transient operating point had not finished after 8 minutes at tt.
Leaving out the amplifier's wire to the core did the same on the floating clock generator
input. Every deck that includes bench/macro.inc now sets rshunt to 1e15 ohm (1 fA per volt),
and the faulted run then finishes in under a minute with no DIV_OUT edge, so the row fails
rather than the run timing out.

## Taps to the output select blocked in the core (macro layout)
The core's d4 tap is a met1 strip under the met3 line of a stage-2 phase, and the met2 beside
it carries the tap inverter's input, so no via stack fits on the strip. d4 leaves on met2 for
1.05 um to the right, where met2 and met3 are free, and climbs there. The pd wire to the
amplifier first ran 0.65 um below the capacitor's bottom plate, which KLayout (capm.2b_a,
1.2 um) and Magic (capm.11, 1.34 um) refused; it now runs 1.65 um below.

## Block widths written into the top cell (macro layout)
The first top-cell script placed the amplifier's two cells from widths typed into it. When Rf
went from 0.35 to 0.36 um wide, the bias network grew by 0.01 um and overlapped the inverter by
that much. DRC and LVS still passed, because the overlapping shapes were the same nets, but the
macro was 0.01 um narrower than its blocks. The script now takes each block's width and the
positions of the ports it joins from the blocks' GDS, and the macro is 113.22 um wide.
