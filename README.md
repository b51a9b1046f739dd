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
            Cc (MIM)                      +---------------------- core -----------------------+
RF_IN --||--+--[ INV ]--+-- AMP --> [ CLKGEN ] CK/CKB --> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]-> [ DIV2 ]-[RST]
            |           |                    |                  D2 (CK2/CK2B)    D4 (CK4/CK4B)    D8
            +---Rf------+                    +-----------------------------------------------------+
                                                        D2, D4, D8 --> [ OUTMUX ] --> DIV_OUT
                                                SEL[1:0], TEST ---------^     |
                                                                              +--> CNT_CLK = D8 & TEST
                                    REF_CLK, TEST, CNT_CLK --> [ COUNTER (SystemVerilog) ] --> PASS, COUNT[5:0]
```

## Results

All figures below are from the schematic (transistors with estimated wire loads), made by one
`signoff run signoff/coqdiv8.toml` in CI on a clean clone of commit d08022b, which ended SIGNOFF
OPEN. Later commits changed only the README and doc/. The core is not drawn yet, so no figure is from an extracted layout, and the model does not
exist yet. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives low) and ff_hot
(1.98 V, 85 C, passives high).

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| function_tt, divide by 8 at 1.0 GHz, 600 mVpp | chain | 7.99 to 8.01 | 8.0007 | | | met, schematic |
| divide_1g0, the same at every corner | chain | 7.99 to 8.01 | 8.0007 | 8.0018 | 8.0010 | met on the schematic, extracted core pending |
| divide_0g9_250mv | sens | 7.99 to 8.01 | 8.0006 | 8.0000 | 8.0004 | met, schematic |
| divide_200m_hold | hold | 7.99 to 8.01 | 8.0002 | 8.0003 | 8.0003 | met, schematic |
| hold margin of stage 3 (printed) | hold | | 661 mV | 854 mV | 474 mV | schematic |
| duty_cycle | duty | 45 to 55 % | 51.35 % | 52.91 % | 50.90 % | met, schematic |
| duty_cycle_mismatch, 10 samples | duty | 45 to 55 % | 51.13 to 51.71 % | 52.44 to 53.68 % | 50.77 to 51.04 % | met, schematic |
| power at 1.0 GHz, TEST low | chain | 3.0 mW at tt | 1.33 mW | (0.78 mW) | (3.35 mW) | met, schematic |
| noise_floor, estimate from .noise | noise | -150 dBc/Hz | -152.12 | -150.13 | | met, schematic |
| noise_bias_offset (own row) | noise | 50 mV | 10.0 mV | 9.5 mV | | met, schematic |
| test_count, counter co-simulated | selftest | 17 to 19 | 18 | | | met, schematic |
| test_known_outputs (own row) | selftest | 0 | 0 | | | met, schematic |
| highpass_corner | inamp_ac | 20 MHz | 10.10 MHz | 12.93 MHz | 5.18 MHz | met, schematic |
| low-frequency gain A (printed) | inamp_ac | | 11.33 | 11.25 | 7.41 | schematic |
| gain at 0.9 GHz (printed) | inamp_ac | | 10.28 | 4.50 | 7.07 | schematic |
| inamp_stability, phase margin | inamp_loop | 45 deg | 95.2 deg | 91.7 deg | 97.9 deg | met, schematic |
| inamp_startup, bias within 10 mV | inamp_start | 1000 ns | 92 ns | 55 ns | 171 ns | met, schematic |
| divider_startup (own row), ratio after 1 us | startup | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | met, schematic |
| divide_1g6 (stretch) | fast | 7.99 to 8.01 | 8.0006 | | | met on the schematic, extracted core pending |
| noise_floor_stretch (stretch) | noise | -155 dBc/Hz | -152.12 | -150.13 | | missed, schematic |
| model_fmax | model | 10 % | | | | not built |
| logic_bench, logic_reset, flow_routed, flow_setup, flow_hold | | | | | | not built |

Power at ss_cold and ff_hot is printed for information only, because the specification sets the
power row at tt. The split of the 3.35 mW at ff_hot among the blocks was not measured. The noise floor at
ss_cold meets its limit by 0.13 dB. Its split there is 104.7 fs for the amplifier and 63.1, 70.0
and 69.0 fs for the shared, pre-driver and driver stages of the clock generator, 156.9 fs in all
(an estimate from .noise, same run).

Items that are not built or not met stand in signoff/pending, which CI prints. The whole CI run
took 3.5 minutes of wall time on 8 cores, with the sign-off's spec check at 199 s.

## Commands

| what | command |
|---|---|
| build, then sign-off of every configuration in signoff/ | `make signoff` |
| tests of the measurement code, then the sign-off | `make test` |

CI runs `bash .ci/run`, which installs the packages it needs, calls `make test` and prints
signoff/pending.

The sign-off is the `signoff` command installed on the design machine, which the project needs but
does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the list in signoff/pending, with its reason and best figure.

## Tools

| tool | used for |
|---|---|
| signoff | the sign-off: benches at every corner, mismatch, limits |
| ngspice 45 with XSPICE d_cosim | every bench |
| Icarus Verilog 13 | the window counter inside d_cosim |
| the SKY130 PDK under $PDK_ROOT | device models and sky130_fd_sc_hd cells |
| Python 3 with NumPy, pytest | measurement scripts and their tests |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level coqdiv8.sp |
| rtl/ | the window counter |
| bench/ | ngspice testbenches, one a figure group |
| meas/ | measurement scripts run after a bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design failures |
