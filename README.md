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

The latch follows the static divider of Plouchart et al., "A 0.123 mW 7.25 GHz Static Frequency
Divider by 8 in a 120-nm SOI Technology" (ISLPED 2003), section 2. While its clock is high, two
input NFETs sense the data into a PMOS cross-coupled pair whose sources are driven by the clock.
While the clock is low, that pair conducts in reverse and pulls the high node down to about |Vtp|,
and a small NFET cross-coupled pair holds the low node. Storage is dynamic, which sets a lowest
input frequency.

```
            Cc (MIM)                      +------------------------------ core (drawn) ------------------------------+
RF_IN --||--+--[ INV ]--+-- AMP --> [ CLKGEN ] CK/CKB --> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]--> ck4, ck4b -----+
            |           |                    |                        |     |      +-[RST]--> ck4m, ck4mb --+
            +---Rf------+                    |                        D2    |                               |
                                             |                              D4     +------------------------+
                                             |                                     v
                                             |       MC --> [ SELECTOR ] --> sel --> [ CLKGEN3 ] --> [ DIV2 ]-[RST]--> D8
                                             |                   ^  (pointer steps once per output cycle)        |
                                             |                   +---------------- d8, d8b ---------------------+
                                             +----------------------------------------------------------------------------+
                                                        D2, D4, D8 --> [ OUTMUX ] --> DIV_OUT
                                                SEL[1:0], TEST ---------^     |
                                                                              +--> CNT_CLK = D8 & TEST
                                    REF_CLK, TEST, CNT_CLK --> [ COUNTER (SystemVerilog) ] --> PASS, COUNT[5:0]
```

## Pins

| pin | direction | function |
|---|---|---|
| RF_IN | input | VCO input, AC-coupled on chip |
| DIV_OUT | output | selected output, D8 with SEL 00 or 11 |
| SEL0, SEL1 | input | output select: 01 gives D2, 10 gives D4, 00 and 11 give D8 |
| TEST | input | enables CNT_CLK for the window counter |
| MC | input | modulus control, high divides by 9 and low by 8, taken at each rise of the divide-by-8/9 output |
| CNT_CLK | output | D8 gated by TEST, the clock of the window counter |
| VDD, VSS | supply | 1.8 V and ground |

MC is captured at each rising edge of the divide-by-8/9 output, and the output period that
begins there lasts 9 input periods if MC was high. A flip-flop clocked by DIV_OUT, as a
fractional-N modulator drives it, meets that timing (row modulus_toggle). The window counter's
PASS is defined with MC low.

## Results

The figures below come from the clean-clone CI run of commit fb35632 named at the end of this
section. The circuits and the model's constant are those of commit 8767c8d, and only the noise,
startup and duty benches changed after it (CI time, below). Every chain-level figure
simulates the core from its extraction (capacitance only) and the amplifier and output select
from their schematics, with estimated wires between the blocks. doc/datasheet.md presents the
same figures for the engineer who integrates the macro.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt, divide by 8 at 1.0 GHz, 600 mVpp | chain | 7.99 to 8.01 | 8.0006 | | | | met, extracted core |
| divide_1g0, the same at every corner | chain | 7.99 to 8.01 | 8.0006 | 8.0007 | 8.0003 | 8.0005 | met, extracted core |
| core_divide_1g0, the core alone (own configuration) | core | 7.99 to 8.01 | 8.0000 | 8.0000 | 8.0000 | 8.0000 | met, extracted core |
| divide_1g2 (own row), 1.2 GHz, 600 mVpp | margin | 7.99 to 8.01 | 8.0004 | 8.0008 | 8.0002 | 8.0003 | met, extracted core |
| divide_1g2_mismatch (own row), 10 samples | margin | 7.99 to 8.01 | | 8.0005 to 8.0012 | 8.0002 to 8.0002 | | met, extracted core |
| fmax_margin (own row), highest input frequency seen dividing in the model bench's search | model | 1.5 GHz | 2.606 GHz | 1.608 GHz | 1.638 GHz | 3.657 GHz | met, extracted core |
| divide_0g9_250mv | sens | 7.99 to 8.01 | 8.0007 | 8.0006 | 8.0005 | 8.0002 | met, extracted core |
| divide_200m_hold | hold | 7.99 to 8.01 | 8.0003 | 8.0001 | 8.0003 | 8.0002 | met, extracted core |
| hold_margin (own row), stage 3 in hold at 200 MHz | hold | 250 mV at ff_hot | (668 mV) | (866 mV) | (620 mV) | 489 mV | met, extracted core |
| duty_cycle | duty | 45 to 55 % | 49.66 % | 50.87 % | 49.22 % | 49.30 % | met, extracted core |
| duty_cycle_mismatch, 10 samples | duty | 45 to 55 % | 49.39 to 50.00 % | 50.22 to 51.56 % | | 49.14 to 49.53 % | met, extracted core |
| power at 1.0 GHz, TEST low | chain | 3.0 mW at tt | 2.68 mW | (1.54 mW) | (1.82 mW) | (6.87 mW) | met, extracted core |
| power_budget (own row), the same figure | chain | 2.8 mW at tt | 2.68 mW | | | | met, extracted core |
| noise_floor, estimate from .noise | noise | -150 dBc/Hz | -154.73 | -152.87 | -150.45 | | met, extracted core |
| noise_floor_hot (own row), the same figure | noise | -150.3 dBc/Hz at ss_hot | | | -150.45 | | met by 0.15 dB, extracted core |
| noise_bias_offset (own row) | noise | 50 mV | 0.56 mV | 3.1 mV | 4.7 mV | | met, extracted core |
| test_count, counter co-simulated | selftest | 17 to 19 | 18 | | | | met, extracted core |
| test_known_outputs (own row) | selftest | 0 | 0 | | | | met, extracted core |
| highpass_corner | inamp_ac | 20 MHz | 9.82 MHz | 14.12 MHz | 10.07 MHz | 5.06 MHz | met, schematic amplifier |
| low-frequency gain A (printed) | inamp_ac | | 11.48 | 13.18 | 15.74 | 7.45 | schematic amplifier |
| gain at 0.9 GHz (printed) | inamp_ac | | 9.84 | 4.09 | 11.42 | 6.86 | schematic amplifier, extracted core as load |
| inamp_stability, phase margin | inamp_loop | 45 deg | 95.2 deg | 91.0 deg | 93.5 deg | 97.9 deg | met, schematic amplifier |
| inamp_startup, bias within 10 mV | inamp_start | 1000 ns | 92 ns | 50 ns | 122 ns | 172 ns | met, schematic amplifier |
| model_fmax, the model's error against the transistors | model | 10 % | 1.27 % | 3.62 % | 3.90 % | 3.90 % | met, model against extracted core |
| fmax of the model (printed) | model | | 2.673 GHz | 1.568 GHz | 1.724 GHz | 3.849 GHz | model |
| fmax of the transistors, middle of the last bracket (printed) | model | | 2.639 GHz | 1.627 GHz | 1.659 GHz | 3.705 GHz | extracted core |
| first restorer's decision time t_r at 1.0 GHz (printed) | model | | 231 ps | 394 ps | 359 ps | 160 ps | extracted core |
| select_div2 (own row), SEL 01 | select | 1.99 to 2.01 | 2.0002 | 2.0002 | 2.0001 | 2.0001 | met, extracted core |
| select_div4 (own row), SEL 10 | select | 3.99 to 4.01 | 4.0004 | 4.0004 | 4.0001 | 4.0001 | met, extracted core |
| select_div8 (own row), SEL 11 | select | 7.99 to 8.01 | 8.0005 | 8.0007 | 8.0002 | 8.0003 | met, extracted core |
| divider_startup (own row), ratio from 400 ns after the ramp | startup | 7.99 to 8.01 | 8.0002 | 8.0000 | 8.0003 | 8.0006 | met, extracted core |
| idle_quiet (own row), DIV_OUT crossings with no input | idle | 0 | 0 | 0 | 0 | 0 | met, extracted core |
| idle_current (own row), supply current with no input | idle | 1.65 mA at tt | 1.27 mA | (0.051 mA) | (0.58 mA) | (4.91 mA) | met, extracted core |
| logic_bench, failed checks of 540 | logic_tb | 0 | 0 | | | | met, RTL in Icarus |
| logic_reset, unknown outputs after reset | logic_reset | 0 | 0 | | | | met, RTL in Icarus |
| flow_routed, routing violations | flow | 0 | 0 | | | | met, routed counter |
| flow_setup, worst setup slack, slow and fast, 5 % derate | flow | 0 ns | 1.639 ns | | | | met, routed counter |
| flow_hold, worst hold slack, slow and fast, 5 % derate | flow | 0 ns | 0.157 ns | | | | met, routed counter |
| divide_1g6 (stretch) | fast | 7.99 to 8.01 | 8.0005 | 8.0031 | 8.0004 | 8.0003 | met, extracted core |
| noise_floor_stretch (stretch) | noise | -155 dBc/Hz | -154.73 | -152.87 | -150.45 | | missed, extracted core |

Figures in parentheses are printed for information only, because the row is set at one corner
and the idle current has no limit of its own. The logic and flow rows are judged once, at the tt
entry, because an RTL simulation has no process corner and the flow times its own slow and fast
Liberty corners. The amplifier's rows (highpass_corner to inamp_startup) did not change, because
neither the amplifier nor the clock generator that loads it changed. The stretch row divide_1g6
is set at tt, and the other corners were run by hand.

The clean-clone CI run (`bash .ci/run` with CI=true, an empty HOME and ../shared beside it) on
commit fb35632 ended with exit 0 in 1059 s (17.7 minutes) of wall time on 8 cores. It printed 195
passed for the tests of the measurement code, SIGNOFF OPEN for signoff/coqdiv8.toml (lock, 32 of
32 specification and project items, 4 of 5 planted faults, the fifth a listed miss) and SIGNOFF
PASS for signoff/coqdiv8_core.toml, and gave the row figures above. An earlier clean-clone run on
b634a15, whose benches and circuits are the same, gave the same figures in 973 s. Later commits
change only README.md and doc/.

signoff/pending lists five items. The planted fault restore_pair is no longer caught by
divide_1g0, and the same patch is caught by fmax_margin (below). Design review R25 and R26
belong to the power-down mode and the drawn amplifier, R29 to the model of the failing
mechanism and R30 to the records on the whole macro, none of which is built yet.

### CI time

The noise, startup and duty benches were made shorter, with no row, corner or sample dropped.
Bench time below is the sum over a bench's runs of the time from the first to the last file
written in each run folder, and both columns come from clean-clone runs of `bash .ci/run` on
this 8-core machine.

| | 1c33d87 | fb35632 |
|---|---|---|
| CI wall time | 630 s | 1059 s |
| specification check (wall) | 533 s | 420 s |
| faults check (wall) | 35 s | 577 s |
| noise bench, 3 runs | 1197 s | 436 s |
| startup bench, 4 runs | 714 s | 337 s |
| duty bench, 34 runs | 584 s | 493 s |
| model bench, 4 runs | 537 s | 658 s |
| margin bench, 24 runs | 358 s | 422 s |
| every bench | 4374 s | 3466 s |

The run on b634a15 took 3 to 14 % less in each bench, so runs on this machine vary by about that
much.

- The noise bench found each held stage's switching point with a coarse and a fine DC sweep,
  and every sweep point of the pre-driver and driver needed gmin stepping. Scratch runs traced
  that to the transient path's whole core, static during the sweeps, and not to the held
  stages' latch loads (doc/failures.md). The bench now bisects over fresh operating points, one
  held stage at a time with the other two parked at a rail, and a run is about two minutes, most
  of it the 12 ns transient.
- The startup bench took its ratio from 1 us. In runs of the same deck to 1.05 us with DIV_OUT
  written, every output period was 8 input periods within 0.01 from 170 ns on at each corner, so
  the ratio is now taken over the four output periods after 400 ns.
- The duty bench settled for four output periods, but its first whole period already gave the
  duty of the later ones within the scatter of the time step (0.03 % from period to period, in a
  16-period run at tt, ss_cold and ff_hot). It now settles for one.
- The faults check grew by the entry restore_pair_margin, which reruns the model bench at the
  four corners one after another, about 500 to 540 s.

The design review measured 24 min 22 s for a clean-clone run of 1c33d87, with the noise, startup
and duty benches taking two to three times the bench times above. The cause of that difference was not looked into.

Figures of the changed benches at tt, before and after, from the two CI runs:

| bench | figure | 1c33d87 | fb35632 |
|---|---|---|---|
| noise | floor | -154.73 dBc/Hz | -154.73 dBc/Hz |
| noise | jitter, amplifier, shared, pre-driver, driver | 92.34 fs (62.27, 51.14, 36.38, 26.64) | 92.34 fs (62.27, 51.14, 36.39, 26.64) |
| noise | bias offset | 0.5585 mV | 0.5565 mV |
| startup | ratio | 8.0000 | 8.0002 |
| duty | duty | 49.657 % | 49.661 % |

At ss_cold and ss_hot the floor moved from -152.86 to -152.87 and from -150.44 to -150.45 dBc/Hz.
The switching points now come from a bisection instead of an interpolated sweep, and the
transient runs with the held stages parked, which moves its time steps a little. The startup ratio scatters by a few
parts in 10^4 from period to period, and the duty figures of every corner and mismatch sample
moved by 0.015 % at most.

### Speed margin

- Nominally, the extracted chain divides up to 1.63 GHz at ss_cold and 1.66 GHz at ss_hot (the
  model bench's bracket, above), 63 % above the 1.0 GHz headline at the slowest corner, against
  1.20 GHz before. The project row fmax_margin holds the dividing end of that bracket at
  1.5 GHz or more at every corner (1.608 GHz at ss_cold in CI). The core alone, driven by a
  square wave through 500 ohm, divides at 1.5 GHz and not at 1.6 GHz at ss_cold, and at 1.6 GHz and not at 1.7 GHz at ss_hot (`signoff sim
  signoff/coqdiv8_core.toml core --at fin=...` on commit 8767c8d).
- Under mismatch, the chain divides at 1.2 GHz in all 50 samples at ss_cold (ratio 8.0005 to
  8.0014) and all 50 at ss_hot (8.0002 to 8.0003), `make mismatch` (doc/mismatch.md) run on
  commit 1472ded, whose circuits are those of 8767c8d. It also divides in every one of the 10
  fixed-seed samples of the row divide_1g2_mismatch at both corners in CI.
- Stage 1 has twice the fingers of stages 2 and 3, and the input pairs of every latch and every
  restorer are low Vt. The attempts that led there, with their figures, are in doc/failures.md.
  In scratch runs of the core testbench's stimulus just past fmax, stage 1 itself divided by 3,
  so its latch, not the first restorer, now sets the limit. The restorer's decision time at
  ss_cold is 394 ps, from 505 ps.
- The model (model/coqdiv8.py) holds the latch hand-over, the duty error of each clock, the clock
  slew and the first restorer's decision time. Its restorer constant was refitted to 0.62 of an
  input period on this core (doc/model.md), which is a fit and no longer the failing mechanism.
  It predicts the transistors within 10 % at all four corners and at three supplies at each
  corner (doc/fmax_supply.md, largest error 6.7 % at ff, 85 C, 1.62 and 1.8 V).

### Power and noise

- The power at 1.0 GHz and tt rose from 2.54 to 2.68 mW, because the clock generator's drivers
  now supply stage 1 latches of twice the width. That leaves 0.12 mW under the
  2.8 mW cap, which keeps room for the divide-by-8/9 blocks inside the specification's 3.0 mW.
- The noise floor at ss_hot is -150.45 dBc/Hz, 0.15 dB inside the -150.3 dBc/Hz that the project
  holds for the drawn amplifier's wiring, against -150.55 before. The split at ss_hot is
  92.9 fs for the amplifier and 73.8, 78.0 and 51.9 fs for the shared, pre-driver and driver
  stages, 151.2 fs in all. The driver's share rose from 46.2 fs, because stage 1 loads CK and CKB
  more. No amplifier or clock generator width was added.
- With no input the macro draws 1.27 mA at tt and 4.91 mA at ff_hot, more than while dividing,
  because the amplifier and the clock generator inverters ahead of the equaliser rest at their
  trip points. Over 50 mismatch samples it is 1.22 to 1.52 mA at tt and 4.51 to 5.48 mA at
  ff_hot, and DIV_OUT stays quiet in every sample (doc/mismatch.md).

### Records outside CI

Each record is a make target. The table below names the commit that each run started on, and
the sweep tables (fmax_supply, model_schematic, power, low_frequency, noise_split) also name it in
their caption.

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

The crossings ran on commit d57bac5, whose circuits are those of 8767c8d. Every specification
row holds at every crossing, except power at ff with 1.98 V (4.71 and 6.93 mW), which the
specification sets at tt alone, and the stretch noise floor. The noise rows at ff, -40 C and
1.98 V, which the old noise bench could not finish within its time-out, are now measured there:
-157.53 dBc/Hz with a bias offset of 2.0 mV, in under 4 minutes. The other six crossings give
-151.96 to -155.07 dBc/Hz, as before.

The records on model_schematic, low_frequency and sensitivity ran on the core before stage 1 was
widened and the input pairs became low Vt, and were not run again. The low-frequency run there
divided at 5 MHz at ff_hot with 270 mV of hold margin, and the sensitivity run needed 148 to
173 mVpp at 0.9 GHz and ss_cold against the 250 mVpp row. `make plots` draws the datasheet's
plots from the tables in doc/records.

## Layout

The core (clock generator, three divide-by-2 stages, three restorers and the tap inverters) is
drawn by layout/core.py with klayout.db, in 44.85 x 34.17 um (1532 um2). The clock generator sits
on the left and the stages side by side to its right, each with its master above its slave and
its restorer below. Each latch is mirror-symmetric about its centre line, and each stage's clock
pair runs vertically 3.6 um either side of it. Stage 1's latches have four fingers in the input
pair, the clock switches and the PMOS pair, in the same column width as the two-finger latches of
stages 2 and 3, and every latch and restorer input pair sits under its own lvtn implant. The
sign-off's DRC (KLayout's kit deck and Magic's full rules) finds nothing, LVS matches all 118
devices, and the extraction holds 270 fF. The space above stage 2's master and to the right of
stage 3 is free for the divide-by-8/9 blocks. `make layout-png` draws
doc/coqdiv8_core_layout.png from the GDS.

![core layout](doc/coqdiv8_core_layout.png)

## Planted faults

| fault | configuration | patch | caught by |
|---|---|---|---|
| slave_clock | signoff/coqdiv8.toml | the slave latch of every stage clocked by the master's phase, in schematic and layout | divide_1g0 |
| clock_driver | signoff/coqdiv8.toml | the PMOS of both clock drivers drawn with one 2.1 um finger instead of ten, in schematic and layout | divide_1g0 (no output edges at ss_cold and ss_hot) |
| restore_pair | signoff/coqdiv8.toml | the input pair of every restorer drawn at 0.42 um instead of 1 um, in schematic and layout | not caught by divide_1g0, a listed miss in signoff/pending |
| restore_pair_margin | signoff/coqdiv8.toml | the same patch | fmax_margin (dividing end 1.21 GHz at ss_cold and 1.20 GHz at ss_hot) |
| short_window | signoff/coqdiv8.toml | the counter's window one REF_CLK period short | logic_bench |
| ckb_feed_via | signoff/coqdiv8_core.toml | the via from the clock generator's ckb output to its feed track left out | core_divide_1g0 |

clock_driver moves the clock slew and duty error that the model reads. Run once by hand on a
faulted copy at tt, the model bench read a slew of 98 ps against 36 ps and a high-time error of
CK of -55 ps against -0.7 ps, and the transistors' fmax fell from 2.64 to 1.50 GHz. With the
low-Vt restorer pair the chain still divides at 1.0 GHz at every corner under restore_pair, so
divide_1g0 does not see it. It still moves the model's restorer time and the
transistors' fmax: run once by hand on a faulted copy (`signoff sim signoff/coqdiv8.toml model`
at the four corners), the restorer time at ss_cold rose from 394 to 511 ps and the dividing end
of the bracket fell from 1.61 to 1.21 GHz at ss_cold and from 1.64 to 1.20 GHz at ss_hot, under
the 1.5 GHz of fmax_margin, which the entry restore_pair_margin names.

## Commands

| what | command |
|---|---|
| build the counter for d_cosim and the core's GDS | `make` |
| build, then sign-off of every configuration in signoff/ | `make signoff` |
| tests of the measurement code, then the sign-off | `make test` |
| the core's layout picture | `make layout-png` |
| crossing corners, outside CI | `make crossings` |
| 50-sample mismatch records, outside CI | `make mismatch` |
| the records of the model, power, low frequency, noise and sensitivity, outside CI | `make fmax_supply model_schematic power low_frequency noise_split sensitivity` |
| the datasheet's plots from the recorded tables | `make plots` |
| the window counter through the stock OpenROAD flow alone | `make flow` |

CI runs `bash .ci/run`, which installs the packages it needs, calls `make test` and prints
signoff/pending.

The sign-off is the `signoff` command installed on the design machine, which the project needs but
does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the list in signoff/pending, with its reason and best figure.

## Tools

| tool | used for |
|---|---|
| signoff | the sign-off: benches at every corner, mismatch, limits, DRC, LVS and extraction |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the window counter inside d_cosim |
| KLayout with its Python module | the core's layout script, its picture and the kit's DRC deck |
| Magic and Netgen | DRC, extraction and LVS inside the sign-off |
| the SKY130 PDK under $PDK_ROOT | device models, layers, rules and sky130_fd_sc_hd cells |
| OpenROAD-flow-scripts with Yosys and OpenROAD, at $FLOW_HOME | the window counter to a routed design on sky130hd |
| Python 3 with NumPy, pytest | the model, measurement scripts and their tests |
| Matplotlib | the datasheet's plots (`make plots`), not drawn in CI |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level coqdiv8.sp |
| layout/ | the core's klayout.db script and its picture script |
| rtl/ | the window counter |
| model/ | the model of the maximum input frequency, the noise floor and the sensitivity |
| bench/ | ngspice testbenches, one a figure group, the model's command bench, and the counter's testbenches in bench/logic |
| flow/ | the window counter's flow script, its settings and constraints |
| meas/ | measurement scripts run by a bench |
| records/ | configurations and table scripts of the runs outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, model notes, records and plots |
