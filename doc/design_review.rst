Design review
=============

The plan was read by reviewers who had no part in it, each looking for one kind of failure
(normal operation; limits, errors and mode changes; budgets) and working concrete cases by hand
from the kit's model parameters and the sky130_fd_sc_hd Liberty. A second reading of the plan
added R8. The table keeps each finding with the test or run that now covers it.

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
     - Row highpass_corner (bench inamp_ac) at every corner. The run with the other pairing of
       passives and transistors is not done yet and is listed as pending.
   * - R2
     - An inverter at its switching point integrates to about kT A/C. With 120 ps clock edges
       at ss_cold the path reached about 204 fs (-147.8 dBc/Hz).
     - serious
     - 70 fs for the amplifier and 120 fs for the clock generator (140 fs, -151.1 dBc/Hz), clock
       edges of at most 80 ps at ss_cold, at most three inverters from the amplifier to CK.
     - Row noise_floor (bench noise) at tt and ss_cold. The bench prints each stage's share,
       labelled as an estimate.
   * - R3
     - Reset release, the 160 ns window, the settling wait and the registering take 320 to
       400 ns after TEST rises, so a 300 ns run never sees COUNT or PASS.
     - serious
     - The counter sequence fits in 10 REF_CLK periods, and the selftest bench runs 11 REF_CLK
       periods after TEST rises.
     - Row test_count (bench selftest). The sequence length check in the logic bench is not
       built yet and is listed as pending.
   * - R4
     - Two separate chains from the resting amplifier each amplify their own offset, so CK
       equals CKB on about half of the dice with no input and stage 1 oscillates.
     - minor
     - One shared inverter before the two complementary paths, so one offset sets both.
     - A no-input mismatch run of the chain for the datasheet's idle current, not run yet and
       listed as pending.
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
     - Project row noise_bias_offset (bench noise) at tt and ss_cold.
