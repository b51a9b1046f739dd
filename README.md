# coqdiv8

coqdiv8 is a divide-by-8 prescaler hard macro for the frequency synthesizer of a sub-GHz ISM-band
transceiver, on SKY130 with 1.8 V devices only. A VCO sine arrives through a 50 ohm source, is
AC-coupled on chip and squared by a self-biased inverter amplifier. A two-phase clock generator
drives three divide-by-2 stages of clock-powered latches, each followed by a restorer, and an
output select brings the divide-by-2, 4 or 8 output to DIV_OUT. A SystemVerilog window counter
checks the divide-by-8 output against a 25 MHz reference in test mode.

The latch follows the static divider of Plouchart et al., "A 0.123 mW 7.25 GHz Static Frequency
Divider by 8 in a 120-nm SOI Technology" (ISLPED 2003), section 2. While its clock is high, two
input NFETs sense the data into a PMOS cross-coupled pair whose sources are driven by the clock.
While the clock is low, that pair conducts in reverse and pulls the high node down to about |Vtp|,
and a small NFET cross-coupled pair holds the low node. Storage is dynamic, which sets a lowest
input frequency.

```
            Cc (MIM)                      +------------------- core (drawn) --------------------+
RF_IN --||--+--[ INV ]--+-- AMP --> [ CLKGEN ] CK/CKB --> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]
            |           |                    |                  D2 (CK2/CK2B)    D4 (CK4/CK4B)    D8
            +---Rf------+                    +-----------------------------------------------------+
                                                        D2, D4, D8 --> [ OUTMUX ] --> DIV_OUT
                                                SEL[1:0], TEST ---------^     |
                                                                              +--> CNT_CLK = D8 & TEST
                                    REF_CLK, TEST, CNT_CLK --> [ COUNTER (SystemVerilog) ] --> PASS, COUNT[5:0]
```

## Results

The figures below come from one CI run (`bash .ci/run` with CI=true and an empty HOME) on a clean
clone of commit ecef0f6, with ../shared beside it. It ended with exit 0 in 13.9 minutes of wall
time on 8 cores, while the sensitivity record ran beside it on three of them, with SIGNOFF PASS
for signoff/coqdiv8.toml (lock, 26 of 26 specification items and 3 of 3 planted faults) and
SIGNOFF PASS for signoff/coqdiv8_core.toml. Two earlier clean-clone runs, on 9526f63 and
460e0ec, gave the same row figures. Every chain-level figure simulates the core from its extraction
(capacitance only) and the amplifier and output select from their schematics, with estimated
wires between the blocks. Later commits changed README.md and doc/, retired the fixed-step fmax
record (records/fmax.py and its test), which the model bench replaces, and dropped a time-out from
one flow test. A clean-clone run on 8df90fb, after them, gave the same row figures in 9.1 minutes.
doc/datasheet.md presents the same run for the engineer who integrates the macro.

| row | bench | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt, divide by 8 at 1.0 GHz, 600 mVpp | chain | 7.99 to 8.01 | 8.0008 | | | | met, extracted core |
| divide_1g0, the same at every corner | chain | 7.99 to 8.01 | 8.0008 | 8.0013 | 8.0002 | 8.0005 | met, extracted core |
| core_divide_1g0, the core alone (own configuration) | core | 7.99 to 8.01 | 8.0000 | 8.0000 | 8.0000 | 8.0000 | met, extracted core |
| divide_0g9_250mv | sens | 7.99 to 8.01 | 8.0006 | 8.0002 | 8.0004 | 8.0006 | met, extracted core |
| divide_200m_hold | hold | 7.99 to 8.01 | 8.0003 | 8.0001 | 8.0003 | 8.0002 | met, extracted core |
| hold margin of stage 3 (printed) | hold | | 670 mV | 867 mV | 622 mV | 488 mV | extracted core |
| duty_cycle | duty | 45 to 55 % | 49.69 % | 50.91 % | 49.26 % | 49.32 % | met, extracted core |
| duty_cycle_mismatch, 10 samples | duty | 45 to 55 % | 49.22 to 49.89 % | 49.92 to 51.29 % | | 49.04 to 49.44 % | met, extracted core |
| power at 1.0 GHz, TEST low | chain | 3.0 mW at tt | 2.54 mW | (1.43 mW) | (1.70 mW) | (6.70 mW) | met, extracted core |
| noise_floor, estimate from .noise | noise | -150 dBc/Hz | -154.81 | -153.12 | -150.55 | | met, extracted core |
| noise_bias_offset (own row) | noise | 50 mV | 0.28 mV | 3.1 mV | 4.7 mV | | met, extracted core |
| test_count, counter co-simulated | selftest | 17 to 19 | 18 | | | | met, extracted core |
| test_known_outputs (own row) | selftest | 0 | 0 | | | | met, extracted core |
| highpass_corner | inamp_ac | 20 MHz | 9.82 MHz | 14.12 MHz | 10.07 MHz | 5.06 MHz | met, schematic amplifier |
| low-frequency gain A (printed) | inamp_ac | | 11.48 | 13.18 | 15.74 | 7.45 | schematic amplifier |
| gain at 0.9 GHz (printed) | inamp_ac | | 9.84 | 4.09 | 11.42 | 6.86 | schematic amplifier, extracted core as load |
| inamp_stability, phase margin | inamp_loop | 45 deg | 95.2 deg | 91.0 deg | 93.5 deg | 97.9 deg | met, schematic amplifier |
| inamp_startup, bias within 10 mV | inamp_start | 1000 ns | 92 ns | 50 ns | 122 ns | 172 ns | met, schematic amplifier |
| model_fmax, the model's error against the transistors | model | 10 % | 1.23 % | 5.88 % | 1.27 % | 1.27 % | met, model against extracted core |
| fmax of the model (printed) | model | | 1.934 GHz | 1.125 GHz | 1.247 GHz | 2.818 GHz | model |
| fmax of the transistors, middle of the last bracket (printed) | model | | 1.958 GHz | 1.196 GHz | 1.231 GHz | 2.783 GHz | extracted core |
| select_div2 (own row), SEL 01 | select | 1.99 to 2.01 | 2.0002 | 2.0003 | 2.0001 | 2.0001 | met, extracted core |
| select_div4 (own row), SEL 10 | select | 3.99 to 4.01 | 4.0003 | 4.0003 | 4.0001 | 4.0001 | met, extracted core |
| select_div8 (own row), SEL 11 | select | 7.99 to 8.01 | 8.0003 | 8.0003 | 8.0001 | 8.0002 | met, extracted core |
| divider_startup (own row), ratio after 1 us | startup | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | 8.000 | met, extracted core |
| idle_quiet (own row), DIV_OUT crossings with no input | idle | 0 | 0 | 0 | 0 | 0 | met, extracted core |
| idle_current (own row), supply current with no input | idle | 1.65 mA at tt | 1.27 mA | (0.051 mA) | (0.58 mA) | (4.91 mA) | met, extracted core |
| logic_bench, failed checks of 540 | logic_tb | 0 | 0 | | | | met, RTL in Icarus |
| logic_reset, unknown outputs after reset | logic_reset | 0 | 0 | | | | met, RTL in Icarus |
| flow_routed, routing violations | flow | 0 | 0 | | | | met, routed counter |
| flow_setup, worst setup slack, slow and fast, 5 % derate | flow | 0 ns | 1.639 ns | | | | met, routed counter |
| flow_hold, worst hold slack, slow and fast, 5 % derate | flow | 0 ns | 0.157 ns | | | | met, routed counter |
| divide_1g6 (stretch) | fast | 7.99 to 8.01 | 8.0004 | | | | met, extracted core |
| noise_floor_stretch (stretch) | noise | -155 dBc/Hz | -154.81 | -153.12 | -150.55 | | missed, extracted core |

Figures in parentheses are printed for information only, because the specification sets the
power row at tt and the idle current has no limit of its own. The logic and flow rows are judged
once, at the tt entry, because an RTL simulation has no process corner and the flow times its own
slow and fast Liberty corners. signoff/pending is empty.

- The extracted core divides up to 1.18 GHz at ss_cold and 1.22 GHz at ss_hot, so the headline
  row has 18 % of margin at the slowest corner. The first restorer, not the stage-1 latch, sets
  that limit (doc/model.md, design review R19). The schematic without wires divided at 2.3 GHz
  there (doc/model_schematic.md).
- The model (model/coqdiv8.py) holds the latch hand-over, the duty error of each clock, the clock
  slew and the first restorer's decision time, and predicts the transistors within 10 % at all
  four corners, at three supplies at each corner (doc/fmax_supply.md, largest error 9.6 % at ff,
  85 C, 1.62 V) and on the schematic (doc/model_schematic.md, at most 8.0 %).
- The noise floor at ss_hot meets its limit by 0.55 dB on the extracted core. The split at ss_hot
  is 92.9 fs for the amplifier and 73.9, 78.0 and 46.2 fs for the shared, pre-driver and driver
  stages, 149.4 fs in all (doc/noise_split.md). On the schematic the same circuit gave
  -151.30 dBc/Hz there at 2.16 mW (doc/noise.md).
- With no input the macro draws 1.27 mA at tt and 4.9 mA at ff_hot, more than while dividing,
  because the amplifier and the clock generator inverters ahead of the equaliser rest at their
  trip points. Over 50 mismatch samples it is 1.23 to 1.64 mA at tt and 4.56 to 6.02 mA at
  ff_hot, and DIV_OUT stays quiet in every sample (doc/mismatch.md, `make mismatch`).
- The chain still divides at 5 MHz at ff_hot with 270 mV of hold margin (doc/low_frequency.md).
  Lower frequencies were not simulated.
- The sensitivity record (doc/sensitivity.md) shows 148 to 173 mVpp needed at 0.9 GHz and
  ss_cold, against the 250 mVpp row. Its small-signal model follows the transistors only at
  ss_cold and reads up to 81 % low at the other corners above 0.6 GHz, because the clock
  generator's large-signal response falls with frequency.

### Records outside CI

Each record is a make target whose table names the commit that its run started on.

| record | target | file | commit |
|---|---|---|---|
| crossings of the specification's ranges | `make crossings` | doc/crossings.md | f58fb47 |
| 50-sample mismatch of sens, hold and idle | `make mismatch` | doc/mismatch.md | a69c9b1 |
| model against the transistors at three supplies | `make fmax_supply` | doc/fmax_supply.md | 71c79c0 |
| model on the core's schematic | `make model_schematic` | doc/model_schematic.md | 71c79c0 |
| power against input frequency at tt | `make power` | doc/power.md | 71c79c0 |
| lowest input frequency at ff_hot | `make low_frequency` | doc/low_frequency.md | f80b2d1 |
| noise floor by stage | `make noise_split` | doc/noise_split.md | 9526f63 |
| least input amplitude against frequency, with the model | `make sensitivity` | doc/sensitivity.md | ecef0f6 |

The crossings ran on the circuits of commit f58fb47, and every specification row holds at every
crossing, except power at ff with 1.98 V (4.5 and 6.8 mW), which the specification sets at tt
alone, and the stretch noise floor. The mismatch records ran on commit a69c9b1, before the
output select's d8 buffer and driver were skewed for duty (3c2851b), and were not run again after
that change, which touches neither the core nor the divide ratio's measure at the 90 % rising
edge. No circuit changed after 71c79c0. `make plots` draws the datasheet's plots from the tables
in doc/records.

## Layout

The core (clock generator, three divide-by-2 stages, three restorers and the tap inverters) is
drawn by layout/core.py with klayout.db, in 44.85 x 34.17 um (1532 um2). The clock generator sits
on the left and the stages side by side to its right, each with its master above its slave and
its restorer below. Each latch is mirror-symmetric about its centre line, and each stage's clock
pair runs vertically 3.6 um either side of it. The sign-off's DRC (KLayout's kit deck and Magic's
full rules) finds nothing, LVS matches all 118 devices, and the extraction holds 262 fF of
wiring. `make layout-png` draws doc/coqdiv8_core_layout.png from the GDS.

![core layout](doc/coqdiv8_core_layout.png)

## Planted faults

| fault | configuration | patch | caught by |
|---|---|---|---|
| slave_clock | signoff/coqdiv8.toml | the slave latch of every stage clocked by the master's phase, in schematic and layout | divide_1g0 (the chain divides by about 1.9) |
| restore_pair | signoff/coqdiv8.toml | the input pair of every restorer drawn at 0.42 um instead of 1 um, in schematic and layout | divide_1g0 (no output edges at ss_cold) |
| short_window | signoff/coqdiv8.toml | the counter's window one REF_CLK period short | logic_bench (234 failed checks) |
| ckb_feed_via | signoff/coqdiv8_core.toml | the via from the clock generator's ckb output to its feed track left out | core_divide_1g0 (no fifth DIV_OUT edge) |

restore_pair moves the model's restorer time and prediction with the transistors: run once by
hand on a faulted copy, t_r rose from 294 to 393 ps at tt and the model's fmax fell from 1.93 to
1.45 GHz against 1.96 to 1.50 GHz on the transistors (doc/model.md).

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
