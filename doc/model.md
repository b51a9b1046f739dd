# Model of the maximum input frequency

model/coqdiv8.py predicts the highest input frequency at which the chain divides by 8. It takes
its parameters from one transient of the whole chain at 1.0 GHz and 600 mVpp at the corner in
question, with the core from its extraction, and the model bench (bench/model.py) then finds the
transistors' own figure around the prediction.

## Equations

The prediction is the lowest of three limits. T is the input period.

- **Latch.** A clock-powered latch must hand its data over while its own clock is high. With
  t_h the hand-over delay, from the rising crossing of the latch's clock at half supply to the
  point where its differential output, having changed sign, reaches half the supply, and Δ the
  clock's high time less T/2, the limit is T/2 ≥ t_h − Δ + 6σ. The master of stage 1 takes CK
  and its Δ, the slave takes CKB and its own Δ, so a duty error shortens one latch's window and
  lengthens the other's.
- **Restorer.** The first restorer must commit to the new state of stage 1 within κT of the CKB
  edge that launched it, t_r + 6σ ≤ κT, with κ = 0.62. t_r runs from the rising crossing of CKB
  to the sign change of the restorer's cross-coupled pair (xn − xp).
- **Clock.** A clock with linear edges reaches full swing within a half period, T/2 ≥ s / 0.6,
  where s is the slower 20 to 80 % edge of CK and CKB.

σ is the rms edge jitter, an allowance rather than a measure: the bench takes the
specification's noise floor (−150 dBc/Hz at 1 GHz, 159 fs) and allows six times it, about
1 ps. The floor and the jitter convert as L = 10 log10((2π f)² σ² / f), and stages in series add
as variances (σ = sqrt(Σ (v_n / SR)²)), the same estimate that the noise bench makes from .noise.

## Why the restorer sets the limit

The architecture's model section expected the stage-1 latch to set the limit, with a hand-over
criterion in place of the full-swing one (design review R12). On the extracted core it does not
(R19). In exploratory runs of the model bench's deck on the core of commit 741926e, the chain
failed between the frequencies below, while the latch-only criterion, even at a 1 V differential,
lay 27 to 47 % higher. At 1.2 GHz and ss_cold stage 1 still toggled every cycle, but the first
restorer committed only when the next CKB edge pulled the held-high latch output back up, so the
second stage lost a cycle. Its time from the CKB edge to ck2 was 670 ps from 0.8 to 1.15 GHz, and
jumped to 840 to 900 ps at 1.2 GHz.

| corner | t_r at 1.0 GHz | transistors divide / fail | t_r × f over that bracket | latch-only criterion at 1 V |
|---|---|---|---|---|
| tt | 294 ps | 1.95 / 2.0 GHz | 0.573 to 0.588 | 2.70 GHz |
| ss_cold | 505 ps | 1.15 / 1.2 GHz | 0.581 to 0.606 | 1.48 GHz |
| ss_hot | 456 ps | 1.225 / 1.25 GHz | 0.559 to 0.570 | 1.67 GHz |
| ff_hot | 201 ps | 2.6 / 2.8 GHz | 0.523 to 0.563 | 3.98 GHz |

κ = 0.57 lay within all four ranges or 0.011 short of them on that core. It is fitted, not
derived. The restorer decides while stage 1 is in hold and its input is the held level near
|Vtp|, and the model does not describe that decision.

## Refit on the core with low-Vt input pairs

Stage 1 now has twice the fingers of stages 2 and 3, and every latch and restorer input pair is
low Vt (doc/failures.md, speed margin of the drawn core). The model bench on that core, run with
`signoff sim` on the circuits of commit 8767c8d while κ was still 0.57, gave the figures below.
The model then read 12.1 % low at ss_cold and failed its 10 %.

| corner | t_r at 1.0 GHz | transistors divide / fail | (t_r + 6σ) × f at the bracket's middle |
|---|---|---|---|
| tt | 231 ps | 2.64 / 2.70 GHz | 0.620 |
| ss_cold | 394 ps | 1.62 / 1.66 GHz | 0.648 |
| ss_hot | 359 ps | 1.62 / 1.66 GHz | 0.591 |
| ff_hot | 160 ps | 3.72 / 3.80 GHz | 0.606 |

κ = 0.62 sits between the least and greatest of these (0.591 and 0.648), so the model reads about
5 % high at ss_hot and 4 % low at ss_cold. Note that the restorer no longer fails first. In
scratch runs of the core testbench's stimulus on the extracted core at ss_cold, stage 1 itself
divided by 3 just above fmax (at 1.625 GHz), and the restorer followed it. The restorer's decision
time still tracks stage 1, because its input is q1, so the restorer limit stays as the model's
measure of speed, but with a constant fitted on this core and not a mechanism of its own. The
latch limit, which reads the hand-over at half the supply, lies at 2.3 to 2.6 GHz at ss_cold and
does not describe the failure either.

We checked the form on netlists that did not set κ. On the first core's schematic, with no
extracted wiring and about twice the speed, the model bench with κ = 0.57 met its 10 % at every
corner (doc/model_schematic.md, not run again on this core), and on this extraction it is checked
at three supplies from 1.62 to 1.98 V at each corner's process and temperature
(doc/fmax_supply.md).

## Bench

The model bench is a command bench on the inamp, core and output select. It writes its own
decks from the sign-off's header and netlist and the chain testbenches' own fixture
(bench/fixture.inc, spelled out because ngspice reads the deck without the sign-off's
substitutions), with the core's probe names read from that netlist (flat in the extraction, so
xrestore1/xn is xrestore1_xn, design review R17). MC is tied low.

1. One transient at 1.0 GHz with a 20 ps step, three output periods to settle and four more that
   must each be eight input periods, measures t_h of the master and slave of stage 1, Δ of CK
   and CKB, t_r and s.
   A chain that does not divide there stops the bench.
2. The model predicts f. The bench runs the transistors at 0.8 f and 1.2 f, widens the bracket
   by 20 % steps (at most six) until it holds a dividing and a failing end, then bisects four
   times. A point divides when each of its last four output periods is eight input periods
   within 1 %. The points run with a step of 40 ps or 0.04 of an input period, whichever is
   less, because they only ask whether the chain divides.
3. The transistors' figure is the middle of the last bracket, because the prediction itself is
   a bisection point and its error would otherwise read zero. The bench prints the magnitude of
   the error, the prediction, the bracket and every parameter. Typically it takes seven
   transients. Before the divide-by-8/9 blocks the transients had six settling and six checked
   periods and a 20 ps step throughout; the selector's standard cells tripled the cost of every
   transient, and the shorter runs take it back.

Any ngspice error, a missing vector or a run that stops short ends the bench with a non-zero
exit. tests/test_model.py and tests/test_model_bench.py hold the known answers.

## The planted fault

The fault restore_pair (tests/faults/circuit_restore_pair.patch) draws the input pair of every
restorer at 0.42 um instead of 1 um, in the schematic and the layout. Run once by hand on a
faulted copy (commit 71c79c0 and the patch), the model bench gave:

| corner | t_r, clean / fault | model, clean / fault | transistors, clean / fault |
|---|---|---|---|
| tt | 294 / 393 ps | 1.93 / 1.45 GHz | 1.96 / 1.50 GHz |
| ff_hot | 201 / 269 ps | 2.82 / 2.11 GHz | 2.78 / 2.24 GHz |

so the model follows the slip within 6 %. At ss_cold the chain no longer divides at 1.0 GHz,
which fails row divide_1g0, the row that the faults check runs. The model bench itself stops at
ss_cold under the fault, because it characterises at 1.0 GHz.

On the present core, with low-Vt input pairs in every latch and restorer, the same patch no longer
stops the chain at 1.0 GHz, so divide_1g0 does not catch it and that entry is a listed miss. Run
once by hand on a faulted copy of the circuits of commit 8767c8d (`signoff sim
signoff/coqdiv8.toml model` at the four corners), against the clean figures of the CI run of
commit fb35632:

| corner | t_r, clean / fault | model, clean / fault | transistors, clean / fault | dividing end, clean / fault |
|---|---|---|---|---|
| tt | 231 / 309 ps | 2.67 / 2.00 GHz | 2.64 / 2.07 GHz | 2.61 / 2.05 GHz |
| ss_cold | 394 / 511 ps | 1.57 / 1.21 GHz | 1.63 / 1.23 GHz | 1.61 / 1.21 GHz |
| ss_hot | 359 / 491 ps | 1.72 / 1.26 GHz | 1.66 / 1.21 GHz | 1.64 / 1.20 GHz |
| ff_hot | 160 / 219 ps | 3.85 / 2.82 GHz | 3.71 / 2.85 GHz | 3.66 / 2.82 GHz |

The model follows the slip within 3.9 %, and the dividing end falls under the 1.5 GHz of row
fmax_margin at both slow corners, which the fault entry restore_pair_margin runs.
