# coqdiv8

coqdiv8 is a divide-by-8 prescaler hard macro for the frequency synthesizer of a sub-GHz ISM-band
transceiver, on SKY130 with 1.8 V devices only, with a divide-by-9 mode for fractional-N use. A
VCO sine arrives through a 50 ohm source, is AC-coupled on chip and squared by a self-biased
inverter amplifier. A two-phase clock generator drives three divide-by-2 stages of
clock-powered latches, each followed by a restorer, and an output select brings the divide-by-2,
4 or 8 output to DIV_OUT. A SystemVerilog window counter checks the divide-by-8 output against a
25 MHz reference in test mode.

With MC high the macro divides by 9. Stage 2's master and slave change state one input period
apart, so its two restorers give four phases of the divide-by-4 signal. A phase selector of kit
standard cells picks one of them as stage 3's clock, through a small copy of the clock
generator, and once per output cycle with MC high it steps to the phase one input period later,
which stretches that cycle to 9 input periods. Stage 1, the only block at the input rate, is
the same in both modes.

With PD high the macro powers down: the amplifier's input is pulled to VSS and its feedback
resistor is opened at its input end, so no stage rests at its trip point, CK and CKB rest
complementary and DIV_OUT is held low. The supply current is then leakage, and the macro divides
again within 140 ns of PD falling.

The latch follows the static divider of Plouchart et al., "A 0.123 mW 7.25 GHz Static Frequency
Divider by 8 in a 120-nm SOI Technology" (ISLPED 2003), section 2. While its clock is high, two
input NFETs sense the data into a PMOS cross-coupled pair whose sources are driven by the clock.
While the clock is low, that pair conducts in reverse and pulls the high node down to about |Vtp|,
and a small NFET cross-coupled pair holds the low node. Storage is dynamic, which sets a lowest
input frequency.

```
            Cc (MIM)                      +----------------------------------- core ---------------------------------+
RF_IN --||--+--[ INV ]--+-- AMP --> [ CLKGEN ] CK/CKB --> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]--> ck4, ck4b -----+
            |           |                    |                        |     |      +-[RST]--> ck4m, ck4mb --+
  PD --> [S]+---Rf------+                    |                        D2    |                               |
                                             |                              D4     +------------------------+
                                             |                                     v
                                             |       MC --> [ SELECTOR ] --> sel --> [ CLKGEN3 ] --> [ DIV2 ]-[RST]--> D8
                                             |                   ^  (pointer steps once per output cycle)        |
                                             |                   +---------------- d8, d8b ---------------------+
                                             +----------------------------------------------------------------------------+
                                                        D2, D4, D8 --> [ OUTMUX ] --> DIV_OUT
                                            SEL[1:0], TEST, PD ---------^     |
                                                                              +--> CNT_CLK = D8 & TEST
                                    REF_CLK, TEST, CNT_CLK --> [ COUNTER (SystemVerilog) ] --> PASS, COUNT[5:0]
```

[S] is the power-down switch pair at the in end of Rf with the pull-down of the amplifier's input.
Every block is drawn: the amplifier as two leaf cells (bias network and inverter), the core and
the output select, placed by a top cell with the macro's pins and its LEF abstract.

## Pins

| pin | direction | function |
|---|---|---|
| RF_IN | input | VCO input, AC-coupled on chip |
| DIV_OUT | output | selected output, D8 with SEL 00 or 11 |
| SEL0, SEL1 | input | output select: 01 gives D2, 10 gives D4, 00 and 11 give D8 |
| TEST | input | enables CNT_CLK for the window counter |
| MC | input | modulus control, high divides by 9 and low by 8, taken at each rise of the divide-by-8/9 output |
| PD | input | power-down, high stops the amplifier and holds DIV_OUT low |
| CNT_CLK | output | D8 gated by TEST, the clock of the window counter |
| VDD, VSS | supply | 1.8 V and ground |

MC is captured at each rising edge of the divide-by-8/9 output, and the output period that
begins there lasts 9 input periods if MC was high. A flip-flop clocked by DIV_OUT, as a
fractional-N modulator drives it, meets that timing (row modulus_toggle). The window counter's
PASS is defined with MC low.

## Results

The figures below come from the clean-clone CI run of commit e96238e named at the end of this
section. Every chain-level figure simulates the four drawn blocks (the amplifier's bias network
and inverter, the core, the output select) from their extractions, capacitance only, with the
wires between the blocks estimated from the extraction of the whole macro. The row
macro_divide_1g0 simulates the whole macro from one flat extraction. MC and PD are tied low in
every bench of the specification's rows and high or driven only where a row names them.
doc/datasheet.md presents the same figures for the engineer who integrates the macro.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt, divide by 8 at 1.0 GHz, 600 mVpp | chain | 7.99 to 8.01 | 8.0006 | | | | met, extracted blocks |
| divide_1g0, the same at every corner | chain | 7.99 to 8.01 | 8.0006 | 8.0025 | 8.0003 | 8.0005 | met, extracted blocks |
| macro_divide_1g0, the whole macro (own configuration) | chain | 7.99 to 8.01 | 8.0002 | 8.0022 | 8.0003 | 8.0005 | met, extracted macro |
| core_divide_1g0, the core alone, MC low (own configuration) | core | 7.99 to 8.01 | 8.0000 | 8.0000 | 8.0000 | 8.0000 | met, extracted core |
| divide_1g2 (own row), 1.2 GHz, 600 mVpp | margin | 7.99 to 8.01 | 8.0001 | 7.9998 | 8.0002 | 7.9980 | met, extracted blocks |
| divide_1g2_mismatch (own row), 10 samples | margin | 7.99 to 8.01 | | 7.9986 to 8.0050 | 7.9999 to 8.0004 | | met, extracted blocks |
| fmax_margin (own row), highest input frequency seen dividing in the model bench's search | model | 1.5 GHz | 2.617 GHz | 1.634 GHz | 1.637 GHz | 3.647 GHz | met, extracted blocks |
| divide_0g9_250mv | sens | 7.99 to 8.01 | 8.0008 | 7.9997 | 8.0003 | 7.9976 | met, extracted blocks |
| divide_200m_hold | hold | 7.99 to 8.01 | 8.0006 | 8.0004 | 8.0007 | 8.0002 | met, extracted blocks |
| hold_margin (own row), stage 3 in hold at 200 MHz | hold | 250 mV at ff_hot | (670 mV) | (864 mV) | (623 mV) | 488 mV | met, extracted blocks |
| duty_cycle | duty | 45 to 55 % | 49.62 % | 50.86 % | 49.41 % | 49.18 % | met, extracted blocks |
| duty_cycle_mismatch, 10 samples | duty | 45 to 55 % | 49.31 to 49.81 % | 50.47 to 51.36 % | | 48.97 to 49.29 % | met, extracted blocks |
| power at 1.0 GHz, TEST low, MC low | chain | 3.0 mW at tt | 2.73 mW | (1.63 mW) | (1.89 mW) | (6.79 mW) | met, extracted blocks |
| power_budget (own row), the same figure | chain | 2.8 mW at tt | 2.73 mW | | | | met, extracted blocks |
| noise_floor, estimate from .noise | noise | -150 dBc/Hz | -155.06 | -153.12 | -151.20 | | met, extracted blocks |
| noise_floor_hot (own row), the same figure | noise | -150.3 dBc/Hz at ss_hot | | | -151.20 | | met by 0.90 dB, extracted blocks |
| noise_bias_offset (own row) | noise | 50 mV | 10.2 mV | 7.7 mV | 10.2 mV | | met, extracted blocks |
| test_count, counter co-simulated | selftest | 17 to 19 | 18 | | | | met, extracted blocks |
| test_known_outputs (own row) | selftest | 0 | 0 | | | | met, extracted blocks |
| highpass_corner | inamp_ac | 20 MHz | 9.85 MHz | 13.48 MHz | 9.43 MHz | 5.63 MHz | met, extracted amplifier |
| low-frequency gain A (printed) | inamp_ac | | 11.94 | 13.52 | 15.44 | 8.65 | extracted amplifier |
| gain at 0.9 GHz (printed) | inamp_ac | | 9.97 | 3.53 | 10.75 | 7.80 | extracted amplifier, extracted core as load |
| inamp_stability, phase margin | inamp_loop | 45 deg | 94.9 deg | 90.1 deg | 93.4 deg | 96.8 deg | met, extracted amplifier halves |
| inamp_startup, bias within 10 mV after a 100 ns ramp | inamp_start | 1000 ns | 96 ns | 54 ns | 132 ns | 169 ns | met, extracted amplifier |
| model_fmax, the model's error against the transistors | model | 10 % | 1.27 % | 5.88 % | 3.90 % | 3.90 % | met, model against extracted blocks |
| fmax of the model (printed) | model | | 2.684 GHz | 1.556 GHz | 1.723 GHz | 3.839 GHz | model |
| fmax of the transistors, middle of the last bracket (printed) | model | | 2.650 GHz | 1.654 GHz | 1.658 GHz | 3.695 GHz | extracted blocks |
| first restorer's decision time t_r at 1.0 GHz (printed) | model | | 230 ps | 397 ps | 359 ps | 161 ps | extracted blocks |
| select_div2 (own row), SEL 01 | select | 1.99 to 2.01 | 2.0001 | 2.0004 | 2.0001 | 2.0001 | met, extracted blocks |
| select_div4 (own row), SEL 10 | select | 3.99 to 4.01 | 4.0008 | 4.0001 | 4.0001 | 3.9991 | met, extracted blocks |
| select_div8 (own row), SEL 11 | select | 7.99 to 8.01 | 8.0003 | 8.0005 | 8.0001 | 8.0001 | met, extracted blocks |
| divider_startup (own row), ratio from 400 ns after the ramp | startup | 7.99 to 8.01 | 7.9990 | 7.9981 | 8.0004 | 8.0006 | met, extracted blocks |
| idle_quiet (own row), DIV_OUT crossings with no input | idle | 0 | 0 | 0 | 0 | 0 | met, extracted blocks |
| idle_current (own row), supply current with no input | idle | 1.65 mA at tt | 1.32 mA | (0.045 mA) | (0.54 mA) | (5.26 mA) | met, extracted blocks |
| logic_bench, failed checks of 540 | logic_tb | 0 | 0 | | | | met, RTL in Icarus |
| logic_reset, unknown outputs after reset | logic_reset | 0 | 0 | | | | met, RTL in Icarus |
| flow_routed, routing violations | flow | 0 | 0 | | | | met, routed counter |
| flow_setup, worst setup slack, slow and fast, 5 % derate | flow | 0 ns | 1.639 ns | | | | met, routed counter |
| flow_hold, worst hold slack, slow and fast, 5 % derate | flow | 0 ns | 0.157 ns | | | | met, routed counter |
| divide_1g6 (stretch) | fast | 7.99 to 8.01 | 8.0009 | | | | met, extracted blocks |
| noise_floor_stretch (stretch) | noise | -155 dBc/Hz | -155.06 | -153.12 | -151.20 | | met at tt only, extracted blocks |
| **divide-by-9 mode (own rows)** | | | | | | | |
| divide_9, 1.0 GHz, 600 mVpp, MC high | div9 | 8.99 to 9.01 | 9.0006 | 9.0033 | 9.0004 | 9.0003 | met, extracted blocks |
| core_divide_9, the core alone, MC high (own configuration) | core9 | 8.99 to 9.01 | 9.0000 | 9.0014 | 9.0000 | 9.0000 | met, extracted core |
| divide_9_duty, printed | div9 | 40 to 60 % | 55.28 % | 56.45 % | 54.79 % | 43.71 % | met, extracted blocks |
| modulus_toggle, periods not 8 or 9 or not alternating, of seven | toggle | 0 | 0 | 0 | 0 | 0 | met, extracted blocks |
| modulus_toggle_shortest, in input periods | toggle | 7.95 to 8.05 | 7.9949 | 8.0005 | 8.0006 | 7.9932 | met, extracted blocks |
| modulus_toggle_longest, in input periods | toggle | 8.95 to 9.05 | 9.0031 | 9.0040 | 9.0128 | 9.0199 | met, extracted blocks |
| divide_9_hold, 200 MHz, MC high | hold9 | 8.99 to 9.01 | 9.0015 | 9.0011 | 9.0012 | 9.0007 | met, extracted blocks |
| hold_margin_9, stage 3 in hold over the stretched cycles | hold9 | 250 mV at ff_hot | (647 mV) | (846 mV) | (599 mV) | 464 mV | met, extracted blocks |
| divider_startup_9, ratio from 400 ns after the ramp, MC high | startup9 | 8.99 to 9.01 | 8.9998 | 9.0004 | 9.0008 | 8.9994 | met, extracted blocks |
| power_budget_9, 1.0 GHz, TEST low, MC high | div9 | 2.8 mW at tt | 2.76 mW | (1.65 mW) | (1.91 mW) | (6.83 mW) | met, extracted blocks |
| **power-down (own rows)** | | | | | | | |
| pd_current, supply current with PD high, input running | pd | 20 uA | 0.069 uA | 0.024 uA | 0.119 uA | 3.94 uA | met, extracted blocks |
| pd_quiet, DIV_OUT crossings with PD high, input running | pd | 0 | 0 | 0 | 0 | 0 | met, extracted blocks |
| pd_switch, the series switch over Rf at the bias point | inamp_ac | 0.2 | 0.0096 | 0.0264 | 0.0241 | 0.0055 | met, extracted amplifier |
| wake, ratio from 300 ns after PD falls | wake | 7.99 to 8.01 | 7.9992 | 7.9996 | 8.0020 | 8.0007 | met, extracted blocks |

Figures in parentheses are printed for information only, because the row is set at one corner
and the idle current has no limit of its own. The logic and flow rows are judged once, at the tt
entry, because an RTL simulation has no process corner and the flow times its own slow and fast
Liberty corners. The stretch row divide_1g6 is set at tt. The divide-by-9 duty is 5/9 (55.6 %) or
4/9 (44.4 %) less the output's skew, depending on whether the selector's step merges two phase
pulses or leaves a longer low time, which moves with the corner and the input frequency. The
duty row of the specification applies to divide-by-8 only.

The drawn amplifier's gain at 0.9 GHz and ss_cold is 3.53, against 4.09 on the schematic with
8 fF estimated on amp. In the extracted macro amp carries 12.4 fF of wiring, 9.2 fF of it inside
the inverter, and in carries 34 fF, 22 fF of it to rf_in beside Cc. The row that the gain
serves, divide_0g9_250mv, still divides at 250 mVpp at every corner. The noise floor at ss_hot is
-151.20 dBc/Hz, 0.90 dB inside the -150.3 dBc/Hz held for the drawn amplifier, with no width
added. The power at tt is 2.73 mW with MC low and 2.76 mW with MC high, 32 and 30 uW less than
with the amplifier and the output select on their schematics. The power split by block was not
run on the drawn blocks.

The clean-clone CI run (`bash .ci/run` with CI=true, an empty HOME and ../shared beside it) on
commit e96238e ended with exit 0 in 1401 s (23.4 minutes) of wall time on 8 cores. It printed 218
passed for the tests of the measurement and layout code, SIGNOFF OPEN for signoff/coqdiv8.toml
(lock, 45 of 45 specification and project items, 3 of 4 planted faults, the fourth a listed
miss), SIGNOFF PASS for signoff/coqdiv8_core.toml (lock, DRC, LVS, extraction, 3 of 3 items and
3 of 3 planted faults) and SIGNOFF PASS for signoff/coqdiv8_macro.toml (lock, DRC, LVS,
extraction, LEF, 2 of 2 items and 1 of 1 planted fault), and gave the row figures above. An
earlier clean-clone run of 04e3de9, before the top cell took the blocks' widths from their GDS
(doc/failures.md), took 1470 s and gave the same figures but for the whole macro's ratio (8.0005,
8.0030, 8.0003 and 8.0005). A later clean-clone run of 60fc5df, whose changes since e96238e are
to README.md and doc/ alone, ended with exit 0 in 1342 s (22.4 minutes) with the same verdicts;
each of the 179 row values of signoff/coqdiv8.toml in its spec/values.csv, read against the tables above by a script, rounds
to the figure printed there. Later commits change only README.md.

signoff/pending lists three items. The planted fault restore_pair is no longer caught by
divide_1g0, and the same patch is caught by fmax_margin (below). Design review R29 belongs to
the model of the failing mechanism and R30 to the records on the whole macro, neither of which
is built yet.

### CI time

The phase selector's 262 standard-cell transistors doubled the device count of the extracted core
(514 against 258 transistors in the first drawn cut), and every transient of the chain took about
three times as long with the same time points and iterations, because ngspice's device load
time grows faster than the device count (doc/failures.md). The first clean-clone run of the
divide-by-8/9 core, 177e598, took 1968 s, and a run of 27474e8, with the changes below, 1226 s.
These changes brought it under the 25 minutes held for this mode, with no row, corner or sample dropped:

- Every transient bench of the chain and the core sets `.option klu`, which took a duty run at
  tt from 36 to 20 s with the duty within 0.003 %. The noise bench keeps the default solver,
  because KLU breaks .noise.
- The ratio, hold and start-up benches take a step of at most 40 ps or 0.04 of an input period.
  At 40 ps, hold at ff_hot and ss_cold and margin at ss_cold read the same ratio within 0.001
  and the same hold margin within 1 mV as at 20 ps. The chain, duty, div9 and select benches keep
  20 ps, because the power at tt read 0.9 % high at 40 ps.
- The ratio benches (sens, margin, fast, hold) settle for two output periods instead of four.
- The model bench's transients settle for three output periods and check four, instead of six
  and six, and its bracket's points take the 40 ps step. Only the characterisation at 1.0 GHz,
  which reads times in picoseconds, keeps 20 ps.
- The noise bench's held shared stage is loaded by the clock generator, stage 1 and restorer 1
  with their extracted wires, instead of a whole second core with its selector.
- The circuit faults slave_clock and clock_driver moved to the core's configuration (Planted
  faults, below), so the four entries of the models configuration get two cores each.
- `make signoff` runs the two configurations side by side and prints each log whole at the end,
  so the core's configuration fills the cores that the models configuration's faults check leaves
  idle.

Drawing the amplifier and the output select, and the power-down benches, took the clean-clone
run from 1208 s to 1401 s. The bench time grew from 7004 to 9787 s. The new wake bench (four
runs of 0.36 us at 40 ps) took 885 s and pd 116 s, and most other benches took longer (hold
471 to 805 s, noise 514 to 706 s, duty 997 to 1159 s), with the drawn blocks' extractions (24
inverter fingers, 57 output-select devices and their capacitors) in every chain-level run and a
third configuration sharing the cores. The two causes were not separated. The macro's own
configuration runs beside the other two.

Bench time below is the sum over a bench's runs of the time from the first to the last file
written in each run folder. Every column comes from a clean-clone run of `bash .ci/run` on this
8-core machine.

| | fb35632 (divide-by-8) | 177e598 | e894aeb | e96238e (whole macro drawn) |
|---|---|---|---|---|
| CI wall time | 1059 s | 1968 s | 1208 s | 1401 s |
| specification check of coqdiv8 (wall) | 420 s | 1405 s | 965 s | 1201 s |
| faults check of coqdiv8 (wall) | 577 s | 547 s | 229 s | 181 s |
| coqdiv8_core, whole (wall, beside coqdiv8 from 177e598) | | | 240 s | 353 s |
| coqdiv8_macro, whole (wall, beside the others) | | | | 293 s |
| model bench, 4 runs | 658 s | 1454 s | 463 s | 565 s |
| startup bench, 4 runs | 337 s | 863 s | 1067 s | 1225 s |
| startup9 bench, 4 runs | | 789 s | 999 s | 1144 s |
| duty bench, 34 runs | 493 s | 1271 s | 997 s | 1159 s |
| wake bench, 4 runs | | | | 885 s |
| selftest bench, 1 run | 321 s | 896 s | 626 s | 760 s |
| noise bench, 3 runs | 436 s | 869 s | 514 s | 706 s |
| hold bench, 4 runs | 294 s | 1284 s | 471 s | 805 s |
| margin bench, 24 runs | 422 s | 1116 s | 340 s | 440 s |
| every bench of coqdiv8 | 3466 s | 11120 s | 7004 s | 9787 s |

Runs on this machine vary by about 10 %, and bench times grow when more runs share the cores, as
they do while the two configurations overlap.

Figures of the shortened benches moved by less than their rows resolve: at tt the ratios of
chain, sens and margin read 8.0009, 7.9999 and 8.0003 against 8.0006, 8.0007 and 8.0004 on the
divide-by-8 core, the hold margin at ff_hot 489 mV against 489 mV, and the model's fmax at ss_cold
1.656 against 1.627 GHz, where the core also changed. The ten mismatch samples of divide_1g2 at
ss_cold spread from 7.9974 to 8.0050, wider than the 8.0005 to 8.0012 before, within the row's
0.01.

### Speed margin

- Nominally, the extracted chain divides up to 1.65 GHz at ss_cold and 1.66 GHz at ss_hot (the
  model bench's bracket, above), 65 % above the 1.0 GHz headline at the slowest corner. The
  project row fmax_margin holds the dividing end of that bracket at 1.5 GHz or more at every
  corner (1.634 GHz at ss_cold in CI, against 1.608 GHz on the divide-by-8 core). Neither the
  divide-by-8/9 blocks after stage 2 nor the drawn amplifier lowered it.
- Under mismatch, the chain divides at 1.2 GHz in every one of the 10 fixed-seed samples of
  divide_1g2_mismatch at both slow corners in CI. The 50-sample record (`make mismatch`) ran on
  the divide-by-8 core and was not run again.
- Stage 1 has twice the fingers of stages 2 and 3, and the input pairs of every latch and every
  restorer are low Vt. Past fmax stage 1 itself divides by 3, so its latch, not the first
  restorer, sets the limit. The restorer's decision time at ss_cold is 397 ps.
- The model (model/coqdiv8.py) holds the latch hand-over, the duty error of each clock, the clock
  slew and the first restorer's decision time. Its restorer constant was refitted to 0.62 of an
  input period on the divide-by-8 core (doc/model.md), which is a fit and not the failing
  mechanism. It predicts the transistors within 10 % at all four corners (largest error 5.9 % at
  ss_cold).

### Divide-by-9 mode

- The chain divides by 9 at 1.0 GHz at every corner with MC held high, and with MC toggled by a
  flip-flop on DIV_OUT every output period is 8 or 9 input periods within 0.020, alternating.
- The four phase paths from stage 2 to the selector output must be alike, because each 9-period
  carries the difference of two of them. The first drawn cut gave 9-periods up to 9.099 at
  ss_cold, and the layout now balances the paths (Layout, below, and doc/failures.md).
- The plan holds the selector's pointer path (AND-OR, clock-to-Q, decode, setup) within two input
  periods, 1.67 ns at 1.2 GHz and ss_cold. Swept in input frequency with MC high (`make fmax9`,
  doc/fmax9.md, commit 2df5016), the extracted chain divides by 9 up to 1.25 GHz at ss_cold and
  1.35 GHz at ss_hot, and at 1.3 and 1.4 GHz it takes extra steps (ratios of 9.75 and 9.5). So
  the selector meets 1.2 GHz at ss_cold with about 4 % to spare. Which of its paths sets the
  limit was not examined, and the model's divide-by-9 limit is not built yet.
- Stage 3's hold over the stretched low time of its clock (three input periods, 15 ns at
  200 MHz) leaves 464 mV of margin at ff_hot, against 489 mV with MC low.
- From a supply ramp with MC high and no initial condition in any latch, flop or enable, the chain
  divides by 9 from 400 ns at every corner, one power-up pattern a corner.

### Power and noise

- The power at 1.0 GHz and tt is 2.73 mW with MC low and 2.76 mW with MC high, under the 2.8 mW
  cap, against 2.68 mW for the divide-by-8 core. On the core's schematic (`make power_split`,
  doc/power_split.md, commit 2df5016) the new blocks take 0.118 mW with MC low and 0.133 mW with
  MC high: the phase selector 0.026 and 0.048 mW, restorer 2m 0.032 mW and the clock generator
  of stage 3, which now supplies stage 3's latches, 0.060 and 0.053 mW. Against that, restorer 1
  lost half its output drive (0.130 mW, with stage 2) and the main clock generator's equalisers
  became the smallest inverter, which saved 43 uW on the schematic.
- The first drawn cut drew 2.87 mW with MC low and 2.89 mW with MC high. The enables became
  latches open while their phase is low, which the architecture allows where power is short,
  and the pointer is clocked only when a step is asked for (doc/failures.md, design review
  R22).
- The noise floor at ss_hot is -151.20 dBc/Hz with the amplifier drawn, 0.90 dB inside the
  -150.3 dBc/Hz that the project holds for it (design review R23), against -151.26 with the
  amplifier's schematic and -150.45 on the divide-by-8 core. The amplifier's stage carries its
  extracted wiring and 0.6 fF of wire to the core, from the macro's extraction. The noise of both
  Rf segments is summed and must be above zero. The split by stage is in doc/noise_split.md on
  the divide-by-8 core and was not run again.
- With no input and PD low the macro draws 1.32 mA at tt and 5.26 mA at ff_hot, more than while
  dividing, because the amplifier and the clock generator inverters ahead of the equaliser rest
  at their trip points. The 50-sample spread in doc/mismatch.md was read on the divide-by-8 core.

### Power-down

- With PD high the amplifier's input is pulled to VSS by a 1 um NMOS and the feedback path is
  opened by a low-Vt switch pair (4 um NMOS, 4 um PMOS at 0.35 um) at the in end of Rf, where the
  3 pF of Cc makes the switches' capacitance harmless. At ss_cold a regular-Vt NMOS of 10 um at
  0.8 to 0.85 V reads 9 to 39 kohm with its body at VSS, and a regular-Vt PMOS megaohms, while the
  low-Vt pair stays under 6 kohm from 0.8 to 0.9 V (design review R25). At the bias point the
  switch is 0.026 of Rf at ss_cold (row pd_switch, limit 0.2).
- The output select turns its three transmission gates off with PD and parks mux high with a
  0.42 um PMOS, so DIV_OUT rests low. amp rests at VDD, and CK and CKB rest complementary,
  1.61 V apart at ss_cold.
- The supply current with PD high and 1.0 GHz at 600 mVpp on RF_IN is 0.069 uA at tt and
  3.94 uA at ff_hot (row pd_current, limit 20 uA), measured over 150 ns of a transient that starts
  from the power-down operating point, which is the state the nodes settle to. DIV_OUT does not
  cross half the supply (pd_quiet).
- After PD falls the bias restarts through Rf from in at VSS, and the chain divides again within
  74 to 138 ns. PD rising and falling at eight phases spread over the output cycle and the input
  period, with MC low and high, at ss_cold and ff_hot (`make pd_cycle`, doc/pd_cycle.md, commit
  10691c4), never let DIV_OUT cross while PD was high, and every case divided by 8 or 9 again.
  The latest resume was 136.9 ns at ff_hot with MC low and PD falling half an input period into
  a cycle, so the row wake lets PD fall at that phase, from the power-down operating point, and
  takes the ratio from 300 ns after the fall.

### Records outside CI

Each record is a make target. The table below names the commit that each run started on, and
the sweep tables (fmax_supply, model_schematic, power, low_frequency, noise_split, fmax9) and the
power split also name it in their caption.

| record | target | file | commit |
|---|---|---|---|
| crossings of the specification's ranges | `make crossings` | doc/crossings.md | d57bac5 |
| 50-sample mismatch of sens, margin, hold and idle | `make mismatch` | doc/mismatch.md | 1472ded |
| model against the transistors at three supplies | `make fmax_supply` | doc/fmax_supply.md | 8767c8d |
| model on the core's schematic | `make model_schematic` | doc/model_schematic.md | 71c79c0 |
| power against input frequency at tt | `make power` | doc/power.md | 8767c8d |
| lowest input frequency at ff_hot | `make low_frequency` | doc/low_frequency.md | f80b2d1 |
| noise floor by stage | `make noise_split` | doc/noise_split.md | 8767c8d |
| least input amplitude against frequency, with the model | `make sensitivity` | doc/sensitivity.md | ecef0f6 |
| divide-by-9 against input frequency at the slow corners | `make fmax9` | doc/fmax9.md | 2df5016 |
| power of each core block at tt, MC low and high, on the schematic | `make power_split` | doc/power_split.md | 2df5016 |
| power-down cycles at eight phases, MC low and high, ss_cold and ff_hot | `make pd_cycle` | doc/pd_cycle.md | 10691c4 |

The crossings ran on commit d57bac5, whose circuits are those of 8767c8d. Every specification
row holds at every crossing, except power at ff with 1.98 V (4.71 and 6.93 mW), which the
specification sets at tt alone, and the stretch noise floor. The noise rows at ff, -40 C and
1.98 V, which the old noise bench could not finish within its time-out, are now measured there:
-157.53 dBc/Hz with a bias offset of 2.0 mV, in under 4 minutes. The other six crossings give
-151.96 to -155.07 dBc/Hz, as before.

Only pd_cycle ran with every block drawn, on commit 10691c4. fmax9 and power_split ran on the
divide-by-8/9 core with the amplifier and output select on their schematics, on commit 2df5016.
The others ran on the divide-by-8 core and were not run again on the whole drawn macro (design
review R30, still open in signoff/pending).

The records on model_schematic, low_frequency and sensitivity ran on the core before stage 1 was
widened and the input pairs became low Vt, and were not run again. The low-frequency run there
divided at 5 MHz at ff_hot with 270 mV of hold margin, and the sensitivity run needed 148 to
173 mVpp at 0.9 GHz and ss_cold against the 250 mVpp row. `make plots` draws the datasheet's
plots from the tables in doc/records.

## Layout

The whole macro is drawn, 113.22 x 64.835 um (7341 um2), with every block in its own klayout.db
script and a top cell that places them (layout/top.py, build/gds/coqdiv8.gds). The core sits on
the right, the amplifier on the upper left with its output level with the core's amp input, and
the output select below the amplifier on the bottom edge. Between the amplifier and the core two
met3 trunks carry VSS and VDD from the bottom edge to every block. The taps D2, D4 and D8 leave
the core on via stacks, cross over it on met4 and come down to the output select on met3, and PD
runs from its pin up to the amplifier's bias network on met3, 1.65 um below the capacitor. The
four blocks and the whole macro pass the sign-off's DRC (KLayout's kit deck and Magic's full
rules) and LVS. `make layout` also writes the LEF abstract (layout/lef.py, build/lef/coqdiv8.lef:
size, each pin on its own metal, every other piece of metal as an obstruction), which the
sign-off's LEF check passes, and the schematic for LVS of the whole macro (layout/lvs_netlist.py,
spice/coqdiv8.sp with the estimated wires between the blocks left out). `make layout-png` draws
doc/coqdiv8_layout.png and doc/coqdiv8_core_layout.png from the GDS.

| block | script | size | drawn |
|---|---|---|---|
| amplifier, bias network | layout/inamp.py | 47.28 x 37.84 um | 3 pF cap_mim_m3_1 (40 x 37.5 um), Rf in two straight res_high_po segments of 0.36 x 30.5 um, the power-down switches and the pd inverter in one row |
| amplifier, inverter | layout/inamp.py | 9.14 x 11.96 um | 12 fingers each side, drains shared, abutting the bias network |
| core | layout/core.py | 52.8 x 56.95 um | as before (below) |
| output select | layout/outmux.py | 33.11 x 8.92 um | kit cells in one row from the kit's GDS, with the transmission gates, the d8 buffer, the park PMOS and the driver in a row of their own |

The pins are on the bottom edge but for RF_IN, in um from the macro's lower left corner:

| pin | metal | x | y |
|---|---|---|---|
| RF_IN | met3 | 0 to 1.0 | 45.305 to 46.305 |
| SEL1 | met2 | 23.705 to 23.905 | 0 to 0.4 |
| SEL0 | met2 | 25.76 to 25.96 | 0 to 0.4 |
| PD | met2 | 39.345 to 39.545 | 0 to 0.4 |
| TEST | met2 | 43.485 to 43.685 | 0 to 0.4 |
| CNT_CLK | met2 | 45.11 to 45.31 | 0 to 0.4 |
| DIV_OUT | met2 | 54.62 to 54.82 | 0 to 0.4 |
| VSS | met3 | 57.02 to 58.02 | 0 to 41.96 |
| VDD | met3 | 58.82 to 59.82 | 0 to 41.96 |
| MC | met2 | 94.39 to 94.59 | 0 to 0.4 |

Magic extracts a 0.35 um wide high-po resistor as the kit's res_high_po_0p35, whose model makes
no thermal noise in .noise and reads 12.5 % higher than res_high_po, so Rf is drawn 0.36 um wide
and extracts as the res_high_po that the schematic and the specification name (doc/failures.md).
The inverter's 24 fingers give amp 9.2 fF of wiring inside the cell, and the between-block wire
adds 0.6 fF. The trip point of the drawn inverter sits about 10 mV from that of the clock
generator's shared inverter, against 0.3 mV on the schematic, which the noise bench prints as
noise_bias_offset.

![macro layout](doc/coqdiv8_layout.png)

The core (clock generator, three divide-by-2 stages, four restorers, the tap inverters, the phase
selector and the clock generator of stage 3) is 52.8 x 56.95 um (3007 um2, from 1532 um2 for the
divide-by-8 core). The clock generator sits on the left and the stages side by side to its
right, each with its master above its slave and its restorer below. Restorer 2m sits turned over
above stage 2's master, the D2 and D4 tap rows below restorers 1 and 2, and the clock generator
of stage 3 in three small rows to the right of restorer 3. The selector's kit cells
(sky130_fd_sc_hd, copied from the kit's GDS) fill two rows along the bottom edge with
tapvpwrvgnd_1 taps, wired by hand-placed tracks. The four phase paths from stage 2 to the
selector output are made alike: ck4m and ck4mb run down column 1 on met3, the four nand2 gates
and the nand4 sit together in the middle of the upper row, and the nand2 outputs a0, a1 and a3
run on past their last pin as trims, because the restorers' b outputs fall later and the nand4
is slower from its C and D inputs (doc/failures.md). LVS matches all 364 devices, and the
extraction holds 461 fF.

![core layout](doc/coqdiv8_core_layout.png)

## Planted faults

| fault | configuration | patch | caught by |
|---|---|---|---|
| restore_pair | signoff/coqdiv8.toml | the input pair of every restorer drawn at 0.42 um instead of 1 um, in schematic and layout | not caught by divide_1g0, a listed miss in signoff/pending |
| restore_pair_margin | signoff/coqdiv8.toml | the same patch | fmax_margin |
| enable_edge | signoff/coqdiv8.toml | the enable latch of phase ck4 gated by ck4b, so it is open while its own phase is high, in schematic and layout | divide_9 |
| short_window | signoff/coqdiv8.toml | the counter's window one REF_CLK period short | logic_bench |
| ckb_feed_via | signoff/coqdiv8_core.toml | the via from the clock generator's ckb output to its feed track left out | core_divide_1g0 |
| slave_clock | signoff/coqdiv8_core.toml | the slave latch of every stage clocked by the master's phase, in schematic and layout | core_divide_1g0 |
| clock_driver | signoff/coqdiv8_core.toml | the PMOS of both clock drivers drawn with one 2.1 um finger instead of ten, in schematic and layout | core_divide_1g0 |
| mim_top_via | signoff/coqdiv8_macro.toml | the via3 array from the coupling capacitor's top plate to in left out | macro_divide_1g0 |

Under mim_top_via the top plate is a node with no DC path, and the flat extraction of the macro
no longer matches its schematic, so the top cell labels the slave outputs that the benches start
from (xcore_q1 to xcore_qb3) and every macro-level deck sets rshunt (doc/failures.md). In a run
by hand at ss_cold the faulted macro gave no DIV_OUT edge, and the row had no figure.

slave_clock and clock_driver were aimed at divide_1g0 until the divide-by-8/9 blocks went in. They
are circuit faults of the core, and the core alone catches them, so they moved to the core's
configuration, where its faults check runs them beside ckb_feed_via. That leaves four entries in
the models configuration, and signoff gives each two cores instead of one, which halves the time
of restore_pair_margin, the longest (CI time, above). With the selector's latches the planted
enable_edge changes an enable only when a step lands on its phase, so divide_9 does not catch it
at every corner. In the CI run on the extracted core divide_9 read 9.0010 at tt, 9.2811 at
ss_cold, 9.2555 at ss_hot and 9.0005 at ff_hot under the fault; on the schematic before the
layout it read 8.12 at tt and 9.001 at ss_cold.

The hand runs below were made on the divide-by-8 core (commit 8767c8d), before the divide-by-8/9
blocks went in. clock_driver moves the clock slew and duty error that the model reads: at tt the
model bench read a slew of 98 ps against 36 ps and a high-time error of CK of -55 ps against
-0.7 ps, and the transistors' fmax fell from 2.64 to 1.50 GHz. With the low-Vt restorer pair the
chain still divides at 1.0 GHz at every corner under restore_pair, so divide_1g0 does not see it.
It still moves the model's restorer time and the transistors' fmax: on a faulted copy
(`signoff sim signoff/coqdiv8.toml model` at the four corners), the restorer time at ss_cold rose
from 394 to 511 ps and the dividing end of the bracket fell from 1.61 to 1.21 GHz at ss_cold and
from 1.64 to 1.20 GHz at ss_hot, under the 1.5 GHz of fmax_margin, which the entry
restore_pair_margin names. In CI the sign-off's faults check plants every patch again on the
present core.

## Commands

| what | command |
|---|---|
| build the counter for d_cosim, every block's GDS, the macro's GDS and LEF | `make` |
| build, then sign-off of every configuration in signoff/ | `make signoff` |
| tests of the measurement code, then the sign-off | `make test` |
| the pictures of the macro's and the core's layout | `make layout-png` |
| power-down cycles at eight phases, MC low and high, outside CI | `make pd_cycle` |
| crossing corners, outside CI | `make crossings` |
| 50-sample mismatch records, outside CI | `make mismatch` |
| the records of the model, power, low frequency, noise and sensitivity, outside CI | `make fmax_supply model_schematic power low_frequency noise_split sensitivity` |
| the divide-by-9 sweep at the slow corners and the power split by block, outside CI | `make fmax9 power_split` |
| the datasheet's plots from the recorded tables | `make plots` |
| the window counter through the stock OpenROAD flow alone, with its GDS and LEF in build/ | `make flow` |

CI runs `bash .ci/run`, which installs the packages it needs, calls `make test` and prints
signoff/pending.

The sign-off is the `signoff` command installed on the design machine, which the project needs but
does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the list in signoff/pending, with its reason and best figure.

## Tools

| tool | used for |
|---|---|
| signoff | the sign-off: benches at every corner, mismatch, limits, DRC, LVS, extraction and the LEF check |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the window counter inside d_cosim |
| KLayout with its Python module | the layout scripts, the LEF abstract, the pictures and the kit's DRC deck |
| Magic and Netgen | DRC, extraction and LVS inside the sign-off |
| the SKY130 PDK under $PDK_ROOT | device models, layers, rules and sky130_fd_sc_hd cells |
| OpenROAD-flow-scripts with Yosys and OpenROAD, at $FLOW_HOME | the window counter to a routed design on sky130hd |
| Python 3 with NumPy, pytest | the model, measurement scripts and their tests |
| Matplotlib | the datasheet's plots (`make plots`), not drawn in CI |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level coqdiv8.sp |
| layout/ | the klayout.db script of each block and of the top cell, their shared drawing helpers, the LEF and LVS-schematic writers and the picture script |
| rtl/ | the window counter |
| model/ | the model of the maximum input frequency, the noise floor and the sensitivity |
| bench/ | ngspice testbenches, one a figure group, the model's command bench, and the counter's testbenches in bench/logic |
| flow/ | the window counter's flow script, its settings and constraints |
| meas/ | measurement scripts run by a bench |
| records/ | configurations and table scripts of the runs outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, model notes, records and plots |
