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
