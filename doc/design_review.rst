Design review
=============

The plan of the block had a design review before any design work, and a second review worked from the plan and the specification alone. Each finding is kept here with the case that shows it, the fix and the test or run that covers it. A row stays open until its covering test or run exists in this repository.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The slew budget left out Cc. With I7 = 55 uA and Cc = 2.42 pF at ss_cold the rising edge reached 3.95 to 4.3 V/us.
     - high
     - Each floor is sized at ss_cold from SR (CL + 1.1 Cc + Cpar) and SR 1.1 Cc, with 10 % margin and 5 % for the 20 % to 80 % measure (doc/opamp.rst, Slew).
     - Slew bench at ss_cold on the extracted netlist (rows sr_rise, sr_fall). tests/size.test checks the sizer's output-stage limit I7/(CL + Cc) on the course report's inputs and reports the lower limit in both orders.
     - closed
   * - 2
     - The bandwidth could not reach 10 MHz at ss_cold with Cc at 0.22 CL.
     - high
     - Cc is the smallest that holds the phase margin with Rz on the second pole (1.3 pF), and the budget allows 10 % for extraction.
     - ac bench at tt, ss_cold and ff_hot on the extracted netlist (row gbw), on the sizing that todampsizer refine wrote for design/opamp.spec in the run of doc/refine.out. After extraction it holds 11.61 MHz at ff_hot, its worst corner (doc/refine.rst).
     - closed
   * - 3
     - The current budget closed with about 2 % once the reference's spread of 1.8 was counted.
     - high
     - The current delivered to M8 may vary by at most 1.5 between ss_cold and ff_hot. opamp_bias delivers the VGS/R current alone, whose spread is far smaller than the PTAT current's (doc/opamp_bias.rst).
     - The rows bias_least and bias_greatest of signoff/opamp.toml and the specification's idd and idd_mc, after extraction in .ci/run on commit 42bd1f6: 2.707 uA to 2.768 uA, a spread of 1.023, and at most 108.4 uA (113.7 uA over the mismatch samples). At two crossings the current falls below the floor (row todo:study:crossings of signoff/pending).
     - closed at the corners, open at the crossings
   * - 4
     - The enable bench passed a dead output, judged against its own final value.
     - high
     - Every pulse is judged against v(inp) plus the offset read at the end of a long final pulse. A pulse that never rises past VDD/4 prints its on-time.
     - tests/enable.test runs the enable bench with en held low, which must print the final pulse's on-time and miss the settle row, and the no_startup fault of signoff/opamp.toml removes the start-up branch, which must fail spec:settle in signoff run.
     - closed
   * - 5
     - The phase margin could wrap. vp() read a true margin of -60 deg as 300 deg.
     - medium
     - pm_deg comes from cph(). The phase at 1 Hz must lie within 5 deg of 0 and the gain must cross 0 dB exactly once, falling, or pm_deg = 0 is printed.
     - tests/bench_measure.test runs the ac bench's measurement block on three-pole loops with a known negative and a known positive margin. The cc_fifth fault comes with the own layout checks.
     - bench test closed, fault open
   * - 6
     - bias_ok kept its last value while disabled, so the clamp could be released on a stale level.
     - medium
     - The detector node is forced to "not ok" while en is low, the sequencer waits for bias_ok low and then high, and the enable bench checks the order of clamp and bias_ok in every pulse.
     - tests/detector.test (case detector-disable) drives en high, low and high and requires bias_ok low in between. tests/sequencer.test runs the sequencer's testbench with a stale bias_ok and with one that rose in the cycle before en, and the enable bench prints a failing value when clamp falls before bias_ok rises.
     - closed
   * - 7
     - Own test misses had no rule.
     - medium
     - make test reads the miss: rows of signoff/pending. An unlisted failure fails it, and so does a listed case that passes.
     - tests/runner.test, on planted cases in tests/cases.
     - closed
   * - 8
     - No single rounding rule gave the course report's sizes.
     - medium
     - (W/L)8 is a design input, M5 and M7 are whole units of M8 (the current ratios rounded to the nearest, and up where that misses the sizer's own slew rate or bandwidth target), and every other computed W/L is rounded down to an even integer.
     - tests/size.test gives the course report's W/L of 16, 16, 8, 8, 40, 32, 80 and 10 from the method, and the swapped_mirror fault of signoff/opamp.toml must fail it.
     - closed
   * - 9
     - The kit's .spiceinit loaded the wrong kit, because PDK is sky130A on this machine.
     - low
     - Every ngspice run on the kit's models that the project starts sets PDK=ihp-sg13g2. The measurement tests, which run the benches' measurement blocks on synthetic circuits, read no .spiceinit of the kit (SPICE_USERINIT_DIR names an empty folder, and they run from the project root, which holds none).
     - The device probe of the Makefile, doc/probe/rz_sweep.sh and todampsizer tables set it. tests/tables.test (case tables-pdk-environment) sweeps a table with PDK=sky130A in the environment and one with PDK=ihp-sg13g2 and requires the two to be equal.
     - closed
   * - 10
     - CI would run signoff on committed netlists that no longer match the sizes.
     - low
     - make writes build/cells from the sizes, signoff reads those, and a rebuilt entry holds cells/ equal to them.
     - signoff's rebuilt check in every run.
     - closed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - The crossings were to run only the shortest bench of each block, which for opamp is op and prints only idd. With a VGS/R share in the bias, ff at -40 C with VDD 3.0 V and wcs passives can give less current than ss_cold, and a slew, phase margin or start-up failure there would go unseen.
     - medium
     - Every crossing runs ac, slew, op and enable, and ff at -40 C with VDD 3.0 V and wcs passives is added to the crossings.
     - doc/probe/crossing.sh runs bias, op, slew and ac at that crossing and at ss, 85 C, 3.0 V with wcs passives on the extracted netlists (doc/probe/crossing.out, commit 42bd1f6). The current falls to 2.42 uA and 2.46 uA, the rising slew rate to 4.92 V/us and 4.96 V/us, and the bandwidth at the second to 9.94 MHz, all listed in signoff/pending. The enable bench and the other crossings come with the crossings study (todo:study:crossings).
     - open
   * - 12
     - A clamp switch too weak to hold out at vss passes every bench, because the enable bench looks only at the order of clamp and bias_ok and at the final band.
     - medium
     - The enable bench requires v(out) to stay below 100 mV from shortly after clamp rises until it falls, or prints a failing value.
     - The enable bench, 200 ns after each clamp rise, in every run of signoff run, and tests/enable.test on synthetic outputs held at 90 mV and at 110 mV while the clamp is high.
     - closed

Review of the reference over the range
--------------------------------------

A third review swept the reference over the crossings of the range and probed the current budget and refine's steps. Its findings keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - A zero-temperature-coefficient MV1 did not hold the spread. With MV1 at 1 um/20 um and RV of 1400 squares of rppd, the delivered current ran from 2.612 uA at ff, -40 C, 3.0 V, wcs to 4.029 uA at ss, 85 C, 3.6 V, bcs, a spread of 1.54, and other sizes of MV1 gave 1.475 to 1.61. The plan had counted the 1.12 that VGS spreads at a fixed current, but MV1 carries a copy of the multiplier's PTAT current, which falls with the rppd of RB and spreads by 1.88 on its own. Scaled to a least of 2.5 uA the greatest comes to 3.86 uA, above bias_greatest, and scaled to a greatest of 3.75 uA the least falls to 2.43 uA.
     - high
     - The reference is sized on a sweep of the whole cell at every crossing, aiming at a spread of 1.45, and a crossing still out after three recorded attempts is listed in signoff/pending with its figure. The redesign delivers the weighted sum of the PTAT and the VGS/R currents (doc/opamp_bias.rst, Redesign over the range).
     - The sweep of the redesigned schematic on commit f8476a9 (doc/bias_sweep.out) gives 2.639 uA at ff, 85 C, 3.0 V, wcs to 3.674 uA at ss, -40 C, 3.6 V, bcs, a spread of 1.392, inside the aimed 2.6 uA to 3.75 uA. The other benches at the crossings and the extracted block come with the crossings study (todo:study:crossings of signoff/pending).
     - met on the schematic, crossings study open
   * - 12
     - The corners added for the extremes of the reference were not at its extremes. With MV1 at 1 um/20 um the planned corner ss, -40 C, bcs gave 3.801 uA where ss, 85 C, 3.6 V, bcs gave 4.029 uA, and the planned ff, 85 C, wcs gave 2.712 uA where ff, -40 C, 3.0 V, wcs gave 2.612 uA, so the sign-off would have judged idd and bias_greatest away from their worst case. On the redesigned reference the least (ff, 85 C, 3.0 V, wcs) and the greatest (ss, -40 C, 3.6 V, bcs) again lie at none of tt, ss_cold and ff_hot.
     - high
     - The corners for the extremes are picked once the reference is sized, from the operating-point sweep of the bias bench at every crossing, and signoff/opamp.toml holds them as least_current (ff, 85 C, 3.0 V, wcs) and greatest_current (ss, -40 C, 3.6 V, bcs). make test runs that sweep on the committed netlists in cells/ and fails when the least or the greatest lies at a crossing that no [[corner]] of signoff/opamp.toml matches in process, temperature, supply and passives (doc/opamp_bias.rst, Sweep over the range).
     - tests/corners.test (case corners-extremes-covered) runs the check on the committed design. tests/bias_sweep.test plants sweeps with the least and then the greatest at a crossing outside the corners, against a covered corner in both orders of two unequal currents (bias-sweep-check-least-outside, bias-sweep-check-least-covered, bias-sweep-check-greatest-outside, bias-sweep-check-greatest-covered), both extremes covered (bias-sweep-check-both-covered), a corner one condition away (bias-sweep-covering-one-off, bias-sweep-check-res-off), a missing crossing (bias-sweep-check-missing-crossing) and a missing or garbled configuration (bias-sweep-check-config-absent, bias-sweep-check-config-garbled, bias-sweep-check-config-no-corners). The signoff run on commit e05bd1b holds every row at the two corners (doc/refine.rst, The design after extraction).
     - closed
   * - 13
     - The bandwidth knob traded phase margin for little bandwidth. Widening the pair from 117.6 um to 188 um gained 11.76 to 12.34 MHz for 67.8 to 62.9 deg at the greatest-current corner, where a fifth unit of M5 gained 10.11 to 11.76 MHz for 70.4 to 67.8 deg.
     - medium
     - A short bandwidth takes the knob that loses the least phase margin per MHz gained, one more unit of M5 or a tenth more gm/ID of the pair, from refine's estimates at the corner where the simulated phase margin binds (doc/refine.rst, Steps).
     - tests/refine.test: refine-bandwidth-knob picks the cheaper knob with the costs in both orders, and refine-bandwidth-finding-13 finds a unit of M5 cheaper than a wider pair on the committed sizes at ff_hot. The score of refine over nine specifications of our own (doc/refine.rst, Score over our own specifications).
     - closed
   * - 14
     - The tail's line of the current budget was about 18 % short. At 85 C the pair's gm/ID is 17 to 18, not 20, so 11.4 uA of tail gave 10.1 MHz at the least delivered current where 11 MHz was planned.
     - low
     - refine sizes the units of M5 and M7 on the least delivered current of all corners of the sign-off, which is now least_current itself, and holds the bandwidth and the supply current there and at greatest_current with 10 % margin on the schematic. The amplifier was sized again at the five corners (doc/refine.rst, Committed run): 3 units in M5 and 26 in M7.
     - The rows gbw and idd at the five corners in every signoff run. On commit e05bd1b: gbw 10.93 MHz at least_current (16.44 MHz at tt, 22.45 MHz at ss_cold, 13.55 MHz at ff_hot, 25.27 MHz at greatest_current), and idd 120.54 uA at greatest_current (102.13 uA at tt, 95.75 uA at ss_cold, 109.20 uA at ff_hot, 86.21 uA at least_current).
     - closed

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 15
     - With no reset or enable synchroniser, enable high from power-up or in a setup window can leave the block off or clamped, and en below vdd cuts the reference's current.
     - medium
     - Documents state the drive.
     - Enable and settling
     - documented only
