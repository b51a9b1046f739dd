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
clone of commit 16f6c82, with ../shared beside it. An earlier run on f58fb47, before the chain and
core testbenches shared their ratio measure, gave the same figures to the last digit. It ended with exit 0, SIGNOFF OPEN for
signoff/coqdiv8.toml (lock and faults passed, 17 of 23 spec items passed, the six open items are
model_fmax and the five logic and flow rows, not built) and SIGNOFF PASS for
signoff/coqdiv8_core.toml. Every chain-level figure simulates the core from its extraction
(capacitance only) and the amplifier and output select from their schematics, with estimated
wires between the blocks. Later commits changed only README.md and doc/. The model does not exist
yet, so no figure comes from it.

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
| divider_startup (own row), ratio after 1 us | startup | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | 8.000 | met, extracted core |
| idle_quiet (own row), DIV_OUT crossings with no input | idle | 0 | 0 | 0 | 0 | 0 | met, extracted core |
| idle_current (own row), supply current with no input | idle | 1.65 mA at tt | 1.27 mA | (0.051 mA) | (0.58 mA) | (4.91 mA) | met, extracted core |
| divide_1g6 (stretch) | fast | 7.99 to 8.01 | 8.0004 | | | | met, extracted core |
| noise_floor_stretch (stretch) | noise | -155 dBc/Hz | -154.81 | -153.12 | -150.55 | | missed, extracted core |
| model_fmax | model | 10 % | | | | | not built |
| logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | | | | | | not built |

Figures in parentheses are printed for information only, because the specification sets the
power row at tt and the idle current has no limit of its own.

- The noise floor at ss_hot meets its limit by 0.55 dB on the extracted core. On the schematic the
  same circuit gave -151.30 dBc/Hz there at 2.16 mW (doc/noise.md), so the -151 dBc/Hz aim was
  reached on the schematic with the power under 2.7 mW, and the extracted wiring of the clock
  generator costs 0.75 dB. The split at ss_hot is 92.9 fs for the amplifier and 73.9, 78.0 and
  46.2 fs for the shared, pre-driver and driver stages, 149.4 fs in all.
- The extracted core divides at the slow corners up to 1.1 GHz at ss_cold and 1.2 GHz at ss_hot
  (doc/fmax.md, `make fmax`), so the headline row has 10 % of margin at ss_cold. The schematic
  without wires divided at 2.0 GHz. doc/failures.md has the layout and sizing steps that brought
  the extraction from 1.0 GHz to these figures.
- With no input the macro draws 1.27 mA at tt and 4.9 mA at ff_hot, more than while dividing,
  because the amplifier and the clock generator inverters ahead of the equaliser rest at their
  trip points. Over 50 mismatch samples it is 1.23 to 1.64 mA at tt and 4.56 to 6.02 mA at
  ff_hot, and DIV_OUT stays quiet in every sample (doc/mismatch.md, `make mismatch`).
- The crossings of the specification's ranges (doc/crossings.md, `make crossings`), the
  50-sample mismatch records (doc/mismatch.md) and the fmax sweep (doc/fmax.md) are runs outside
  CI, each named in its file. The crossings ran on the circuits of commit f58fb47 and every
  specification row holds at every crossing, except power at ff with 1.98 V (4.5 and 6.8 mW),
  which the specification sets at tt alone, and the stretch noise floor. The mismatch records and
  the fmax sweep ran on commit a69c9b1, before the output select's d8 buffer and driver were
  skewed for duty (3c2851b), and were not run again after that change, which touches neither the
  core nor the divide ratio's measure at the 90 % rising edge.

Items that are not built or not met stand in signoff/pending, which CI prints. The whole CI run
took 7.5 minutes of wall time on 8 cores, with the spec check of signoff/coqdiv8.toml at 379 s.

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
| ckb_feed_via | signoff/coqdiv8_core.toml | the via from the clock generator's ckb output to its feed track left out | core_divide_1g0 (no fifth DIV_OUT edge) |

The faults for the model and the window counter come with those parts and stand in
signoff/pending.

## Commands

| what | command |
|---|---|
| build the counter for d_cosim and the core's GDS | `make` |
| build, then sign-off of every configuration in signoff/ | `make signoff` |
| tests of the measurement code, then the sign-off | `make test` |
| the core's layout picture | `make layout-png` |
| crossing corners, outside CI | `make crossings` |
| 50-sample mismatch records, outside CI | `make mismatch` |
| fmax of the extracted core at the slow corners, outside CI | `make fmax` |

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
| Python 3 with NumPy, pytest | measurement scripts and their tests |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level coqdiv8.sp |
| layout/ | the core's klayout.db script and its picture script |
| rtl/ | the window counter |
| bench/ | ngspice testbenches, one a figure group |
| meas/ | measurement scripts run after a bench |
| records/ | configurations and table scripts of the runs outside CI |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design failures, records and the layout picture |
