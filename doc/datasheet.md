# coqdiv8 datasheet

coqdiv8 divides a 1.0 GHz VCO sine by 8 for the synthesizer of a sub-GHz ISM-band transceiver. It
is a hard macro on SKY130 with 1.8 V devices and one supply. The sine is AC-coupled on chip and
squared by a self-biased inverter amplifier, a two-phase clock generator drives three divide-by-2
stages of clock-powered latches, and restorers turn each stage's output into the next stage's
clock. An output select brings the divide-by-2, 4 or 8 output to DIV_OUT for observation, and a
window counter checks the divide-by-8 output against a 25 MHz reference in test mode. With MC
high the macro divides by 9, for the dual-modulus prescaler of a fractional-N synthesizer, and
with PD high it powers down to leakage.

Every figure below names the run that made it and says what was simulated. In every chain-level
run the four drawn blocks (the amplifier's bias network and inverter, the core, the output select)
are their extractions, capacitance only, with the wires between them estimated from the
extraction of the whole macro. One row also simulates the whole macro from a single flat
extraction. No figure is measured on silicon.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| RF_IN | analog input | AC-coupled on chip through 3 pF, biased by the amplifier | VCO sine from a 50 ohm source, 250 mVpp or more at 0.9 GHz, 600 mVpp nominal |
| DIV_OUT | output | CMOS, 0 to VDD | divided clock chosen by SEL, sized for one sky130_fd_sc_hd flip-flop clock pin and about 10 fF of wire |
| SEL[1:0] | input | CMOS | 00 and 11 divide by 8, 01 divide by 2, 10 divide by 4 |
| TEST | input | CMOS, asynchronous | high runs the window counter, low holds it in reset with CNT_CLK gated off |
| MC | input | CMOS | modulus control, taken at each rise of the divide-by-8/9 output: the output period that begins there is 9 input periods if MC was high, 8 if low |
| PD | input | CMOS, asynchronous | high powers the macro down: the amplifier stops, CK and CKB rest, DIV_OUT is held low |
| REF_CLK | input | CMOS | 25 MHz reference, used in test mode |
| PASS | output | CMOS | high when the last window counted 17, 18 or 19 edges |
| COUNT[5:0] | output | CMOS | edges counted in the last window, saturating at 63 |
| VDD, VSS | supply | 1.62 to 1.98 V | one domain for the whole macro |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input frequency, 600 mVpp | 5 MHz (lowest simulated) to 1.2 GHz at every corner, 1.6 GHz at tt |
| input amplitude at 0.9 GHz | 250 mVpp or more at the 50 ohm source |
| DIV_OUT load | one flip-flop clock pin (1.8 fF) and 10 fF of wire |

## Results at the sign-off corners

From the clean-clone CI run of commit e96238e named in the README. The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, passives low), ss_hot (1.62 V, 85 C, passives high) and ff_hot
(1.98 V, 85 C, passives high). MC and PD are low except in the divide-by-9 and power-down rows.
"Extracted blocks" is the four drawn blocks from their own extractions with estimated wires
between them.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | simulated |
|---|---|---|---|---|---|---|
| divide ratio at 1.0 GHz, 600 mVpp | 7.99 to 8.01 | 8.0006 | 8.0025 | 8.0003 | 8.0005 | extracted blocks |
| divide ratio at 1.0 GHz, 600 mVpp, whole macro | 7.99 to 8.01 | 8.0002 | 8.0022 | 8.0003 | 8.0005 | extracted macro |
| divide ratio at 1.2 GHz, 600 mVpp | 7.99 to 8.01 | 8.0001 | 7.9998 | 8.0002 | 7.9980 | extracted blocks |
| divide ratio at 1.2 GHz over 10 mismatch samples | 7.99 to 8.01 | | 7.9986 to 8.0050 | 7.9999 to 8.0004 | | extracted blocks |
| divide ratio at 0.9 GHz, 250 mVpp | 7.99 to 8.01 | 8.0008 | 7.9997 | 8.0003 | 7.9976 | extracted blocks |
| divide ratio at 200 MHz, dynamic hold | 7.99 to 8.01 | 8.0006 | 8.0004 | 8.0007 | 8.0002 | extracted blocks |
| hold margin of stage 3 at 200 MHz | 250 mV at ff_hot | 670 mV | 864 mV | 623 mV | 488 mV | extracted blocks |
| divide ratio at 1.6 GHz (stretch) | 7.99 to 8.01 | 8.0009 | | | | extracted blocks |
| highest input frequency, transistors (middle of the last bracket) | | 2.65 GHz | 1.65 GHz | 1.66 GHz | 3.70 GHz | extracted blocks |
| highest input frequency seen dividing in that search | 1.5 GHz | 2.62 GHz | 1.63 GHz | 1.64 GHz | 3.65 GHz | extracted blocks |
| highest input frequency, model | | 2.68 GHz | 1.56 GHz | 1.72 GHz | 3.84 GHz | model |
| model error | 10 % | 1.3 % | 5.9 % | 3.9 % | 3.9 % | model against extracted blocks |
| DIV_OUT duty at 0.9 GHz | 45 to 55 % | 49.6 % | 50.9 % | 49.4 % | 49.2 % | extracted blocks |
| duty over 10 mismatch samples | 45 to 55 % | 49.31 to 49.81 % | 50.47 to 51.36 % | | 48.97 to 49.29 % | extracted blocks |
| power at 1.0 GHz, TEST low, MC low | 3.0 mW at tt | 2.73 mW | 1.63 mW | 1.89 mW | 6.79 mW | extracted blocks |
| power at 1.0 GHz, TEST low, MC high | 2.8 mW at tt | 2.76 mW | 1.65 mW | 1.91 mW | 6.83 mW | extracted blocks |
| noise floor at 1 GHz, estimate from .noise | -150 dBc/Hz | -155.06 | -153.12 | -151.20 | | extracted blocks |
| noise floor, stretch | -155 dBc/Hz | -155.06 | -153.12 | -151.20 | | met at tt only, stretch |
| amplifier high-pass corner | 20 MHz | 9.8 MHz | 13.5 MHz | 9.4 MHz | 5.6 MHz | extracted amplifier |
| amplifier gain at 0.9 GHz | 4 at ss_cold (plan) | 9.97 | 3.53 | 10.75 | 7.80 | extracted amplifier, extracted core as load |
| amplifier loop phase margin | 45 deg | 94.9 deg | 90.1 deg | 93.4 deg | 96.8 deg | extracted amplifier halves |
| amplifier bias settling after a 100 ns supply ramp | 1000 ns | 96 ns | 54 ns | 132 ns | 169 ns | extracted amplifier |
| divide ratio from 400 ns after a supply ramp, no initial state | 7.99 to 8.01 | 7.9990 | 7.9981 | 8.0004 | 8.0006 | extracted blocks |
| DIV_OUT with SEL 01, 10, 11 at 1.0 GHz | 2, 4 and 8 | 2.0001, 4.0008, 8.0003 | 2.0004, 4.0001, 8.0005 | 2.0001, 4.0001, 8.0001 | 2.0001, 3.9991, 8.0001 | extracted blocks |
| idle current, no input, PD low | 1.65 mA at tt | 1.32 mA | 0.045 mA | 0.54 mA | 5.26 mA | extracted blocks |
| DIV_OUT crossings with no input | 0 | 0 | 0 | 0 | 0 | extracted blocks |
| test-mode count at 0.9 GHz, counter co-simulated | 17 to 19 | 18 | | | | extracted blocks |
| divide ratio at 1.0 GHz, MC high | 8.99 to 9.01 | 9.0006 | 9.0033 | 9.0004 | 9.0003 | extracted blocks |
| divide-by-9 duty at 1.0 GHz | 40 to 60 % | 55.3 % | 56.5 % | 54.8 % | 43.7 % | extracted blocks |
| output periods with MC toggled every cycle, shortest and longest | 8 and 9 within 0.05 | 7.995, 9.003 | 8.001, 9.004 | 8.001, 9.013 | 7.993, 9.020 | extracted blocks |
| divide ratio at 200 MHz, MC high | 8.99 to 9.01 | 9.0015 | 9.0011 | 9.0012 | 9.0007 | extracted blocks |
| hold margin of stage 3 at 200 MHz, MC high | 250 mV at ff_hot | 647 mV | 846 mV | 599 mV | 464 mV | extracted blocks |
| divide ratio from 400 ns after a supply ramp, MC high | 8.99 to 9.01 | 8.9998 | 9.0004 | 9.0008 | 8.9994 | extracted blocks |
| supply current with PD high, input running | 20 uA | 0.069 uA | 0.024 uA | 0.119 uA | 3.94 uA | extracted blocks |
| DIV_OUT crossings with PD high, input running | 0 | 0 | 0 | 0 | 0 | extracted blocks |
| power-down switch over Rf at the bias point | 0.2 | 0.010 | 0.026 | 0.024 | 0.006 | extracted amplifier |
| divide ratio from 300 ns after PD falls | 7.99 to 8.01 | 7.9992 | 7.9996 | 8.0020 | 8.0007 | extracted blocks |

The power and idle-current limits hold at tt, where the specification and the project set them,
and the other corners are printed for information. The divide-by-9 duty is 5/9 or 4/9 of the
period less the output's skew, depending on whether the selector's step merges two phase pulses
or leaves a longer low time, and has no limit of the specification. The amplifier's gain of 4 at
0.9 GHz and ss_cold is the plan's target, not a row. The drawn amplifier gives 3.53 there,
against 4.09 on its schematic, and the chain still divides at 250 mVpp.

## Power-down

PD high pulls the amplifier's input to VSS and opens its feedback resistor at the input end, so
the amplifier's output rests at VDD, no current flows in Rf, CK and CKB rest complementary and the
output select holds DIV_OUT low. The supply current is then leakage, 3.94 uA at ff_hot with the
input running. After PD falls the bias restarts through Rf and the chain divides again within 74
to 138 ns. PD may change at any phase of the input and the output cycle, with MC low or high:
cycles at eight phases at ss_cold and ff_hot never let DIV_OUT cross while PD was high, and every
one divided again (`make pd_cycle`, doc/pd_cycle.md, run on commit 10691c4). The divider's state
is not kept through power-down, so the first output period after PD falls has no fixed phase.

## Divide-by-9 mode

MC is captured at each rise of the divide-by-8/9 output, and the output period that begins there
is 9 input periods if MC was high. A modulator clocked by DIV_OUT meets that timing. Swept in input
frequency with MC held high, the extracted chain divides by 9 up to 1.25 GHz at ss_cold and
1.35 GHz at ss_hot (`make fmax9`, doc/fmax9.md, run on commit 2df5016). The window counter's PASS
is defined with MC low.

## Maximum input frequency

![fmax against supply](fmax.png)

The extracted chain divides up to 1.65 GHz at ss_cold and 1.66 GHz at ss_hot (CI run above), so
the 1.0 GHz row has 65 % of margin at the slowest corner. It divides at 1.2 GHz in every mismatch
sample at both slow corners, 10 in CI and 50 in `make mismatch` (doc/mismatch.md, on the
divide-by-8 core). The sign-off holds the highest frequency
seen dividing in the model bench's search at 1.5 GHz or more at every corner. Above fmax stage 1
divides by 3. The model
reads the limit from the first restorer's decision time, which tracks stage 1, with a constant
fitted on the divide-by-8 core (doc/model.md). It predicts the transistors within 10 % at every
sign-off corner, and on the divide-by-8 core also at every supply from 1.62 to 1.98 V at each
corner's process and temperature (`make fmax_supply`, doc/fmax_supply.md, run on commit 8767c8d). Its largest miss there is 6.7 %
at ff, 85 C and 1.62 and 1.8 V, crossings outside the sign-off corners.

## Sensitivity

![least input amplitude against frequency](sensitivity.png)

The least amplitude at RF_IN that divides by 8 rises with frequency at every corner
(`make sensitivity`, doc/sensitivity.md, run on commit ecef0f6, on the core before stage 1 was
widened and its input pairs became low Vt, and not run again). At 0.9 GHz it is 30 to 36 mVpp at tt and 148 to
173 mVpp at ss_cold, against the 250 mVpp of the specification. At ss_cold the chain stops
dividing at 1.5 GHz even at 1600 mVpp, and at 1.2 GHz it needed 617 to 723 mVpp, which agreed with
the highest input frequency of 1.18 to 1.21 GHz found there at 600 mVpp on that core. The present
core divides at 1.2 GHz with 600 mVpp, so those high-frequency points no longer hold.

The model beside the points is the small-signal gain from the source to the amplifier output,
scaled to the transistor point at 0.3 GHz. It follows the transistors within 20 % at ss_cold from
0.3 to 0.9 GHz, where the amplifier's own roll-off dominates. At tt, ss_hot and ff_hot the
amplifier's gain hardly falls over the band while the transistors need five to seven times more
amplitude at the top than at 0.3 GHz, so the clock generator's large-signal response, which the
small-signal gain does not see, sets the curve there. The model reads up to 81 % low at those
corners from 0.6 GHz up.

## Power and idle current

![power against input frequency](power.png)

At tt the supply power of the divide-by-8 core rose from 1.21 mW at 0.2 GHz to 2.68 mW at 1.0 GHz
and 4.12 mW at 1.8 GHz (`make power`, doc/power.md, run on commit 8767c8d). With the
divide-by-8/9 blocks and every block drawn it is 2.73 mW at 1.0 GHz with MC low and 2.76 mW with
MC high (CI run above), and doc/power_split.md splits the core's schematic by block. The amplifier is class A, and the clock
generator's last inverters supply the latches' regeneration current, so the power is nearly
linear in frequency, about 1.8 mW per GHz above a static part of about 0.85 mW.

With no input and PD low the amplifier and the clock generator inverters ahead of the phase
equaliser rest at their trip points, and the macro draws more than while dividing: 1.32 mA at tt
and 5.26 mA at ff_hot in the runs above, which PD removes (Power-down, above), and 1.22 to 1.52 mA at tt and 4.51 to 5.48 mA at ff_hot over 50
mismatch samples of the divide-by-8 core (doc/mismatch.md). DIV_OUT stays
quiet with no input in every sample.

## Lowest input frequency

The latches hold their state dynamically, so the held-high node droops while a stage waits for
its next clock edge, and ff_hot is the corner where that droop is fastest. The chain still
divided at 5 MHz at ff_hot, the lowest frequency simulated, with 270 mV of hold margin on
stage 3 (`make low_frequency`, doc/low_frequency.md, run on commit f80b2d1, before stage 1 was
widened and the input pairs became low Vt, and not run again). Stage 3's hold margin at 200 MHz
and ff_hot is 488 mV with every block drawn, against 489 mV then, and 464 mV with MC high, whose step
holds stage 3 for three input periods. The margin falls by
about 40 mV for each halving of the input frequency, from 471 mV at 150 MHz. Below 5 MHz the
amplifier's high-pass corner (5.1 MHz at ff_hot) also cuts the amplitude at the clock generator.
Lower frequencies were not simulated, because the 5 MHz run alone took 27 minutes.

## Noise

![noise floor by stage](noise_split.png)

The additive phase-noise floor is an estimate from .noise of each stage at its switching point,
with the stage's output noise integrated from 10 MHz to 10 GHz and divided by that node's slew
from a 1 GHz transient, because ngspice has no periodic noise analysis. The flicker noise below
10 MHz, which sets the close-in phase noise and not the floor, is not in the figure. It is
-155.06, -153.12 and -151.20 dBc/Hz at tt, ss_cold and ss_hot in the CI run above, with the amplifier drawn, and was -154.7, -152.9 and -150.4 dBc/Hz on the divide-by-8 core (`make noise_split`,
doc/noise_split.md, run on commit 8767c8d, whose split by stage the plot shows), against the specification's -150 dBc/Hz and the
-150.3 dBc/Hz that the project holds at ss_hot. The amplifier contributes the largest share at
every corner (62 to 93 fs of 92 to 151 fs on that core). The -155 dBc/Hz stretch floor is met
at tt alone. doc/noise.md has the sizing steps.

## Output select

SEL picks the divide-by-2, 4 or 8 output for observation. A change of SEL can glitch DIV_OUT,
because the select is not synchronised to the divided clocks, but the divider itself is not
disturbed. The select bench changes SEL from 01 to 10 to 11 during one run at 1.0 GHz and
measures 2, 4 and 8 at every corner (table above).

## Test mode

TEST low resets the window counter asynchronously and gates CNT_CLK (D8 and TEST) off. After TEST
rises, the counter opens a window of exactly four REF_CLK periods, counts the divide-by-8 edges in
the CNT_CLK domain, and after the window closes registers COUNT and sets PASS for a count of 17,
18 or 19. At 0.9 GHz the window holds 18 edges. The result holds until TEST falls.

| figure | value | run |
|---|---|---|
| TEST rising to PASS | 360 ns at most, limit 10 REF_CLK periods (400 ns) | logic testbench, 67 TEST pulses and 540 checks, 0 failures |
| unknown outputs after reset | 0 | reset test in Icarus |
| count at 0.9 GHz with the transistor chain | 18 | selftest bench, tt |
| routed counter on sky130hd | 0 routing violations, setup slack 1.64 ns, hold slack 0.16 ns | stock OpenROAD flow, slow and fast corners with a 5 % derate, REF_CLK 25 MHz and CNT_CLK 200 MHz |

All from the runs above. The counter is a separate standard-cell block. Its CNT_CLK input
takes the divide-by-8 output of the 1.6 GHz stretch input (200 MHz) with timing margin.

## Integration notes

- The latches have no reset. From a supply ramp with no initial state and the input running, the
  chain divides by 8 (MC low) or 9 (MC high) over the four output periods that follow 400 ns at
  every corner.
- The amplifier biases itself through its feedback resistor (59 kohm of res_high_po at tt) and
  settles within 169 ns of the end of a 100 ns supply ramp at every corner. A faster ramp settles
  later, so the 169 ns does not hold for a faster power-up.
- DIV_OUT was simulated with one flip-flop clock pin and 10 fF of wire. Other loads were not
  simulated.
- TEST is asynchronous to both clocks. A runt on CNT_CLK when TEST changes is ignored.
- The macro measures 113.22 x 64.835 um and uses metal 1 to 4, with the pins on the bottom edge
  but RF_IN, which is on met3 at the left edge (README, Layout, has every pin's position). The
  LEF abstract is build/lef/coqdiv8.lef, written by `make layout`. The window counter is a
  separate standard-cell block with its own GDS and LEF from the flow.

![macro layout](coqdiv8_layout.png)
