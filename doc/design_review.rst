Design review
=============

The plan was read by reviewers who had no part in it, each looking for one kind of failure
(normal operation; limits, errors and mode changes; budgets) and working concrete cases by hand
from the kit's model parameters and the sky130_fd_sc_hd Liberty. A second reading of the plan
added R8. The first cut's schematic was then run at the corners and crossings, and a fresh
reading of the plan and circuits for the parts still to be built gave R9 to R18. Characterising
the extracted core for the model gave R19. Runs of the signed-off design's extracted core at the
slow corners, and a fresh reading of the plan for the divide-by-8/9 mode, the power-down and the
whole macro, gave R20 to R26. A clean-clone run of the speed-margin landing, sweeps of its
extracted core and a reading of the noise testbench against the CI time gave R27 to R31. The
table keeps each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The high-pass corner (1+A)/(2 pi Rf Cc) was 29 MHz at tt with 30 kohm and 2 pF at A = 10,
       and worse at slow, cold transistors with the passives low, a pairing no corner held.
     - serious
     - Rf Cc at least (1+A) x 10.5 ns, so Rf = 60 kohm and Cc = 3 pF. ss_cold carries the low
       passives and ff_hot the high ones. The AC bench prints A beside the corner.
     - Row highpass_corner (bench inamp_ac) at every corner, with ss_hot holding the slow
       transistors against high passives. The crossing run ``make crossings`` holds the fast
       transistors against low passives (doc/crossings.md).
   * - R2
     - An inverter at its switching point integrates to about kT A/C. With 120 ps clock edges
       at ss_cold the path reached about 204 fs (-147.8 dBc/Hz).
     - serious
     - 70 fs for the amplifier and 120 fs for the clock generator (140 fs, -151.1 dBc/Hz), clock
       edges of at most 80 ps at ss_cold, at most three inverters from the amplifier to CK.
     - Row noise_floor (bench noise) at tt, ss_cold and ss_hot. The bench prints each stage's
       share, labelled as an estimate.
   * - R3
     - Reset release, the 160 ns window, the settling wait and the registering take 320 to
       400 ns after TEST rises, so a 300 ns run never sees COUNT or PASS.
     - serious
     - The counter sequence fits in 10 REF_CLK periods, and the selftest bench runs 11 REF_CLK
       periods after TEST rises.
     - Row test_count (bench selftest), and row logic_bench (bench logic_tb), which checks
       that PASS follows TEST rising within 10 REF_CLK periods on every TEST pulse.
   * - R4
     - Two separate chains from the resting amplifier each amplify their own offset, so CK
       equals CKB on about half of the dice with no input and stage 1 oscillates.
     - minor
     - One shared inverter before the two complementary paths, so one offset sets both.
     - Project row idle_quiet (bench idle) at every corner, and the no-input mismatch run of
       ``make mismatch`` at tt and ff_hot (doc/mismatch.md).
   * - R5
     - In hold the high node droops by about 0.15 V over the 10 ns hold of stage 3 at 200 MHz
       and 85 C, and starts about 45 mV lower at 1.62 V.
     - minor
     - The restorer decides on the differential, not on a fixed threshold. The hold bench
       prints the margin.
     - Row divide_200m_hold (bench hold) at every corner. Crossing runs of the hold bench with
       ``signoff sim`` at ff, 85 C, 1.62 V and at ss, 85 C, 1.62 V divided by 8 with margins of
       454 mV and 599 mV (schematic).
   * - R6
     - With no reset and a mirror-symmetric netlist, a noiseless run from a supply ramp keeps
       Q equal to QB, and every other bench starts from an unequal .ic.
     - minor
     - A startup bench ramps the supply with the input running, no .ic, and a seeded trrandom
       current sized from .noise at one node of each stage.
     - Project row divider_startup (bench startup).
   * - R7
     - About 100 long transients and a nine-run model bench a corner, with the faults check
       repeating them, take 20 to 35 minutes against a 30 minute aim.
     - minor
     - The model bench brackets and bisects in six runs a corner, and faults aim at short
       benches.
     - CI wall time, recorded in the README (3.5 minutes on 8 cores for the first cut, which has
       no model bench and no faults yet).
   * - R8
     - The equaliser cross-couples CK and CKB. With the output inverters' inputs held at their
       switching points at gain A, the midpoint is stable only for an equaliser ratio
       k < (1+k)/A. Past that the .noise operating point latches to the rails, the stage reads
       about kT/C instead of kT A/C, and a floor that misses can print as met. The case held for
       the plan. With the first-cut sizes (k = 0.125) a scratch .op of the plain cross-coupled
       set-up on the schematic at tt found CK = CKB = 0.867 V from a symmetric start, but a small nodeset moved
       it to 1.26 V and 0.42 V, so the midpoint is not stable.
     - serious
     - The noise bench drives the equaliser gates from DC sources at the crossing voltage,
       keeping every load, and fails when any measured node sits away from its crossing voltage.
     - Project row noise_bias_offset (bench noise) at tt, ss_cold and ss_hot.
   * - R9
     - At the slow process hot (1.62 V, 85 C) the first cut gave -147.8 dBc/Hz (amplifier
       133 fs, clock generator stages 97, 100 and 72 fs), against -150 at the slow corners. The
       plan held the noise at ss_cold alone, where it met by 0.13 dB.
     - serious
     - ss_hot (high passives) is a fourth corner, and the noise rows hold there. The amplifier
       and clock generator were scaled together by 2.1, which gave -151.3 dBc/Hz at ss_hot on
       the schematic at 2.16 mW, and -150.55 dBc/Hz at 2.54 mW with the core extracted
       (doc/noise.md).
     - Row noise_floor at tt, ss_cold and ss_hot.
   * - R10
     - On the first cut's schematic the chain was slower at ss_hot than at ss_cold (fmax about
       1.8 against 1.9 GHz), although a single inverter of the kit is slower cold.
     - minor
     - ss_hot is a corner, so divide_1g0 holds there on the extracted core too. On the
       extracted core ss_cold is now the slower of the two (1.1 against 1.2 GHz).
     - Row divide_1g0 at ss_hot on the extracted core. The model bench brackets the extracted
       fmax at every corner in CI, and ``make fmax_supply`` records it at three supplies
       (doc/fmax_supply.md).
   * - R11
     - With no input every inverter ahead of the equaliser rests at its trip point, so the
       macro draws more than while dividing (0.81 mA at tt and 2.6 mA at ff_hot on the first
       cut).
     - minor
     - Published as the idle current. Parking the chain was dropped (R14).
     - Project rows idle_current at tt and idle_quiet at every corner (bench idle), and the
       no-input mismatch run of ``make mismatch``.
   * - R12
     - A full-swing criterion in the model predicts about 1.3 GHz at ss_cold against about
       1.9 GHz on the transistors, so both ends of a 20 % bracket divide and no figure prints.
     - serious
     - The model uses the hand-over delay, and its bench widens the bracket in 20 % steps until
       it holds a dividing and a failing end. The error is printed as a magnitude.
     - Row model_fmax (bench model) at every corner.
   * - R13
     - The low-Vt PMOS has no model under L = 0.35 um, and a low-Vt NMOS alone moves the
       amplifier's bias 50 mV or more from the shared inverter's trip point.
     - serious if taken
     - The amplifier and the shared inverter stay regular Vt at L = 0.15 um, and the floor is
       reached by width.
     - Rows noise_floor and noise_bias_offset.
   * - R14
     - Parking the idle chain by offsetting the shared inverter's trip point needs about 56 mV
       at ff_hot, which is lost in weak inversion at ss_cold and costs about 0.6 dB of noise at
       ss_hot.
     - medium
     - Dropped.
     - None needed.
   * - R15
     - Under a layout fault a bench reaches only the nets labelled in the top cell, and the
       chain benches set .ic on each stage's m, mb, q and qb, so the deck would crash instead of
       failing a row.
     - medium
     - The core's top cell carries a text label on every net that a bench sets or probes.
     - The planted layout fault ckb_feed_via (signoff/coqdiv8_core.toml). Run once by hand on a
       faulted copy, the core testbench ran to its end and failed its row (no fifth DIV_OUT edge)
       rather than crashing, and the sign-off's faults check runs it on every landing.
   * - R16
     - Loading the amplifier alone to 70 fs needs a scale of 3.6 and puts the power at tt at
       2.8 to 3.1 mW, where a uniform scale of about 2.1 gives 2.4 to 2.8 mW.
     - medium
     - Uniform scaling of the amplifier and clock generator, with the power at tt printed at
       each step.
     - Rows power and noise_floor. The steps are in doc/noise.md.
   * - R17
     - The model bench writes its own decks, and the extracted netlist is flat (x1/n becomes
       x1_n), so probes with schematic names find no node once the core is drawn.
     - minor
     - Probe names are taken from the netlist that the sign-off supplies.
     - Row model_fmax, which runs on the extraction in CI, and ``make model_schematic``, which
       runs the same bench on the schematic (doc/model_schematic.md).
   * - R18
     - The estimated loads on d2, d4 and d8 would leave with the core's wire capacitors, and
       nothing loaded amp, which sets the 0.9 GHz gain at ss_cold.
     - minor
     - Estimated capacitors on amp (8 fF) and d2, d4 and d8 (3 fF) sit in spice/coqdiv8.sp and
       in every testbench that wires the amplifier to the core.
     - Rows divide_0g9_250mv at ss_cold and highpass_corner (benches sens and inamp_ac).
   * - R19
     - On the extracted core the first restorer, not the stage-1 latch, sets the maximum input
       frequency. At 1.2 GHz and ss_cold the latch still hands over every cycle, but the
       restorer commits only at the next CKB edge and the second stage loses a cycle. A
       hand-over criterion on the latch alone, even at a 1 V differential, predicted 27 to
       47 % high at the four corners.
     - serious for the model
     - The model takes the lowest of a latch limit, a restorer limit and a clock limit. The
       restorer limit is the time from the CKB edge to the sign change of the first restorer's
       cross-coupled pair, which must fit in 0.57 of an input period (doc/model.md).
     - Row model_fmax at every corner, ``make fmax_supply`` at three supplies and
       ``make model_schematic`` on the schematic.
   * - R20
     - The extracted chain divided at 1.1 GHz and failed at 1.2 GHz at ss_cold, and one of 20
       mismatch samples slipped at 1.1 GHz, so the margin above the 1.0 GHz headline was about
       10 %. The core alone stopped between 1.2 and 1.3 GHz at both slow corners, where its
       schematic without wires reached 2.3 GHz. q1 took the whole half period to rise, and the
       first restorer decided 505 ps after the CKB edge at ss_cold.
     - serious
     - Stage 1 has twice the fingers of stages 2 and 3, and every latch input pair and restorer
       input pair is low Vt (doc/failures.md, speed margin of the drawn core).
     - Project rows divide_1g2 at every corner and divide_1g2_mismatch (10 samples at ss_cold
       and ss_hot), and ``make mismatch`` with 50 samples at 1.2 GHz at both slow corners
       (doc/mismatch.md). The model bench prints the restorer's decision time at every corner.
   * - R21
     - The record tables of extracted runs said "met on the schematic" in their status column,
       the sign-off's own wording, while their header said that the core was extracted.
     - minor
     - records/record_table.py writes the status from the run's netlists, naming the extracted
       blocks and the schematic ones.
     - tests/test_record_table.py, and the tables that ``make mismatch`` and ``make crossings``
       write.
   * - R22
     - A master restorer, the phase selector's flops and gates and a small clock generator for
       stage 3 add about 0.2 mW at tt for the divide-by-8/9 mode, against 2.54 mW, and a taper
       of stages 2 and 3 cannot return it.
     - medium
     - The power at tt is held at 2.8 mW, inside the specification's 3.0 mW. With falling-edge
       flops for the enables, ungated pointer flops and the first cut's sizes, the extracted
       chain drew 2.87 mW with MC low and 2.89 mW with MC high. The enables became latches
       transparent while their phase is low, the pointer's clock is gated by the step, the
       dummy tap on ck4 went, every restorer has the output drive that the stage-2 clocks
       need, and the main clock generator's equalisers are the smallest inverter.
     - Project rows power_budget (MC low) and power_budget_9 (MC high) at tt, and the split by
       block in doc/power_split.md (``make power_split``).
   * - R23
     - The noise floor at ss_hot was -150.55 dBc/Hz. A heavier CK and about 10 fF of drawn
       wiring on amp cost about 0.1 dB each, and the same wiring lowers the 0.9 GHz gain at
       ss_cold from 4.09 to about 3.7.
     - medium
     - The floor at ss_hot is held at or below -150.3 dBc/Hz with its margin in the README,
       and amplifier and clock generator width may buy it back up to 2.9 mW at tt.
     - Project row noise_floor_hot at ss_hot, and row divide_0g9_250mv at ss_cold, both with
       the amplifier drawn and extracted and the noise bench's amp carrying its extracted wire.
       The floor is -151.20 dBc/Hz at ss_hot with no width added, and the gain at 0.9 GHz and
       ss_cold 3.53.
   * - R24
     - Narrowing the first restorer's input pair to lighten q1 would raise its decision time
       at ss_cold to about 630 ps and fail divide_1g0, because the pair costs q1 only about
       1.5 fF. A wider clock-powered PMOS pair with the old input pair would not be overturned.
     - medium, serious if taken
     - The restorer input pair keeps its 1 um. Stage 1 widens its input pair, clock switches
       and PMOS pair together.
     - Rows divide_1g0 and divide_1g2 at ss_cold, and the restorer time that the model bench
       prints.
   * - R25
     - A power-down switch in series with Rf near half the supply has 0.2 to 5 Mohm at
       ss_cold, 3 to 80 times Rf, and the bias settling fails past about 20 Rf while the
       high-pass corner only falls.
     - minor
     - The switch goes at the in end of Rf, at most a fifth of Rf at ss_cold with body bias.
     - The switch is a low-Vt pair (4 um each side) at the in end of Rf. Project row pd_switch
       holds its resistance at the bias point to at most 0.2 of Rf at every corner (0.026 at
       ss_cold), and inamp_startup (54 to 169 ns) and highpass_corner hold with it.
   * - R26
     - The loop-gain bench breaks the loop between the amplifier's two subcircuits, which a
       flat extraction of one drawn cell would not have.
     - minor
     - The amplifier is to be drawn as two leaf cells, bias network and inverter.
     - The amplifier is drawn as the two leaf cells coqdiv8_inamp_bias and coqdiv8_inamp_inv,
       listed with their layouts, and inamp_stability breaks the loop between their extractions
       (phase margin 90.1 to 96.8 deg).
   * - R27
     - The chain divides at 1.55 GHz and fails at 1.7 GHz at both slow corners, yet no row
       looks above 1.2 GHz. The planted slip restore_pair (restorer input pair at 0.42 um)
       costs about 11 % of the core's fmax at ss_cold and is caught by nothing, and its patch
       still said that the chain stops dividing.
     - serious
     - Project row fmax_margin holds the dividing end of the model bench's bracket at 1.5 GHz
       or more at every corner. restore_pair stays against divide_1g0 as a listed miss, a
       second entry restore_pair_margin with the same patch names fmax_margin, and the patch
       now says what the slip does.
     - Row fmax_margin (bench model) at every corner. restore_pair_margin, run once by hand
       on a faulted copy with ``signoff sim signoff/coqdiv8.toml model`` at the four corners:
       the dividing end fell to 1.21 GHz at ss_cold and 1.20 GHz at ss_hot, so the row fails
       there.
   * - R28
     - CI time. A clean-clone run took 24 min 22 s on 8 cores in the review, most of it in the
       noise, startup and duty benches, and the divide-by-9, power-down and whole-macro rows
       still to come would pass 30 minutes.
     - serious
     - The noise bench finds its switching points without DC sweeps, the startup bench takes
       its ratio after 400 ns instead of 1 us, and the duty bench settles for one output
       period instead of four. No row, corner or sample is dropped.
     - The clean-clone wall times and bench times before and after, in the README.
   * - R29
     - The model's binding limit is the first restorer's, with its constant fitted on this
       core, while the transistors fail by stage 1 dividing by 3 at ss_cold and 1.7 GHz. The
       divide-by-9 limit cannot be built on it.
     - medium
     - A latch limit for stage 1's master overturning from the slave's output as it stands,
       constants fitted at tt alone, and the failing stage printed beside the binding limit.
     - Not built yet: it belongs to the model work on the mechanism that fails. The project
       row model_mechanism will cover it.
   * - R30
     - The records model_schematic, low_frequency and sensitivity ran on the core before
       stage 1 was widened and the input pairs became low Vt, and the noise rows at ff, -40 C,
       1.98 V were unmeasured.
     - minor
     - Every record is run again on the whole extracted macro, each table naming its commit.
     - Not built yet for the records, which wait for the whole macro. The noise rows at the
       crossing ff, -40 C, 1.98 V are now measured (``make crossings``, doc/crossings.md).
   * - R31
     - The noise bench solved the whole deck at every point of six DC sweeps, and those
       points needed gmin stepping, which took the largest share of CI time and left one
       crossing past its time-out. The review named the bistable latch loads as the likely
       cause.
     - medium
     - Each switching point is found by bisection over operating points solved afresh, one
       held stage at a time with the others parked at a rail. Scratch runs of the old sweeps
       traced their gmin stepping to the transient path's whole core, which is static during
       the sweeps, and not to the latch loads of the held stages. Those loads, balanced near
       mid-rail, slow a fresh operating point only when several held stages sit at their
       switching points at once (doc/failures.md).
     - Rows noise_floor, noise_floor_hot and noise_bias_offset, whose figures at tt, ss_cold and
       ss_hot are unchanged within 0.01 dB and 0.01 mV (README), and the crossing ff, -40 C,
       1.98 V, now measured.

Selector cases
--------------

The cases that held when the plan for the divide-by-8/9 mode was read are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Covered by
   * - Phase order of stage 2 (m2, q2, mb2, qb2, one input period apart)
     - Rows divide_9 and core_divide_9: a wrong order steps backwards and gives 7, not 9.
   * - Glitch-free rule (an early enable merges two pulses, a late one lengthens the low time)
     - Rows modulus_toggle, modulus_toggle_shortest and modulus_toggle_longest, and the planted
       fault enable_edge, whose enable latch is open while its phase is high and which
       divide_9 catches.
   * - Gray decode
     - Row divide_9: every step passes through every pointer state within four output periods.
   * - Pointer path within two input periods at ss_cold and 1.2 GHz
     - ``make fmax9``, the divide-by-9 bench swept in input frequency at ss_cold and ss_hot
       (doc/fmax9.md). With latches as enables the path has the phase's low time on top.
   * - MC changing at any phase, from a flip-flop on DIV_OUT
     - Row modulus_toggle.
   * - Divide-by-8 duty with the new clock path of stage 3
     - Rows duty_cycle and duty_cycle_mismatch, with MC low.
   * - Stretched hold of stage 3 at 200 MHz and ff_hot
     - Rows divide_9_hold at every corner and hold_margin_9 at ff_hot.
   * - Reload of the enables from any power-up pattern
     - Row divider_startup_9: the supply ramps with MC high and no initial condition in any
       latch, flop or enable. This is one power-up pattern at each corner, the one that the
       operating point at the start of the ramp gives, not every pattern.

