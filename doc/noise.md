# Noise floor against power

The additive phase-noise floor is an estimate from .noise of the amplifier and each clock
generator stage, held at its switching point and divided by the slew of that node at its
crossing in the 1 GHz, 600 mVpp transient of the same corner (bench noise). ngspice has no
periodic noise analysis, so every figure here is that estimate.

The slow process at 85 C and 1.62 V (ss_hot) is the noise corner. For an inverter scaled by k at a
fixed edge shape the jitter falls as 1/sqrt(k) while its power rises as k, so we scale the
amplifier and every clock generator stage together and print the power at tt at each step. The
latches are not scaled, so the drivers see a relatively lighter load and their share falls faster
than 1/sqrt(k).

| step | scale k | power at tt | floor tt | floor ss_cold | floor ss_hot | jitter at ss_hot (amplifier, shared, pre-driver, driver) | run |
|---|---|---|---|---|---|---|---|
| first cut | 1.0 | 1.33 mW | -152.12 | -150.13 | -147.76 | 206.1 fs (133.8, 97.1, 100.0, 71.6) | (a) |
| uniform scale | 2.1 | 2.16 mW | -155.69 | -153.58 | -151.30 | 137.0 fs (92.7, 62.8, 68.9, 38.4) | (b) |
| drawn core, extracted | 2.1 | 2.54 mW | -154.81 | -153.12 | -150.55 | 149.4 fs (92.9, 73.9, 78.0, 46.2) | (c) |

Floors are in dBc/Hz. The first two steps are schematic, the last simulates the core from its
extraction. The power is that of the chain bench at 1.0 GHz and tt.

- (a) The tt and ss_cold floors and the power come from the sign-off run of the first cut.
  The ss_hot floor comes from `signoff sim signoff/coqdiv8.toml noise --corner ss_hot` on the
  first cut with the four-corner limits.
- (b) `signoff sim signoff/coqdiv8.toml noise --corner C` at each noise corner and
  `signoff sim signoff/coqdiv8.toml chain --corner tt`, on the schematic with the wire estimates
  of the core removed and 8 fF on amp.
- (c) The CI run of commit 16f6c82 named in the README, with the core extracted (capacitance only)
  and the held noise stages loaded by the extracted wiring of n2, n2b, ck and ckb.

The first step meets -151 dBc/Hz at every noise corner on the schematic with the power at tt at
2.16 mW, under the 2.7 mW at which we would have accepted -150.5 dBc/Hz at ss_hot instead. The
drawn core adds wiring on n1, n2 and the clock pair, which slows those edges, and the floor at
ss_hot falls to -150.55 dBc/Hz, 0.55 dB inside the limit, with the power at tt at 2.54 mW. A
further uniform step would cost more power against the 3.0 mW limit, so we keep this one.

The wider amplifier gives a gain of 4.1 at 0.9 GHz at ss_cold (bench inamp_ac, 4.5 on the first
cut), just above the 4 at which 250 mVpp still gives 1 Vpp at the clock generator. Its larger
input capacitance divides more of the signal against the 3 pF coupling capacitor. The 250 mVpp
row divides at every corner and in 50 mismatch samples at both slow corners (doc/mismatch.md).
