Refinement on simulation
========================

``todampsizer refine SPEC`` sizes opamp_core on the gm/ID tables of ``todampsizer tables`` and then on simulation. Its estimates guide each step, and the benches on the schematic decide. The sizes that we build and sign off are its output for ``design/opamp.spec``.

Method
------

Every device is sized by its role, at tt, from the tables:

- The mirror unit M8 takes the bias of the least-bias corner (2.5 uA at ss_cold) at gm/ID = 8 and L = 1 um, which leaves headroom for the sources. M5 and M7 are whole numbers of that unit, so the mirror ratios are exact.
- The input pair sits near the weak-inversion limit, at 0.95 of 0.9 times the peak gm/ID of the PMOS at L = 0.5 um, because the bandwidth per current grows with gm/ID. Its width comes from ID/W at that gm/ID and is split into an even count of fingers no wider than the kit allows (``pmosHV_maxW``, 10 um).
- The mirror load M3, M4 works at gm/ID = 12 and L = 1 um, for gain, in an even count of fingers. M6 has the same length and current density as M4, so the systematic offset stays at zero.
- Cc is a square of cap_cmim, and Rz = (1 + CL/Cc)/gm6 places the zero on the second pole, in an even count of rppd segments of at most 13 um. ``size`` draws Cc and Rz by the same procedure.

The first sizing takes both slew floors at the least-bias corner, with Cc at its wcs value, 10 % margin and 5 % for the 20 % to 80 % measure. I7 is SR (CL + Cc + 0.5 pF) and I5 is SR Cc, raised to at most twice that for bandwidth. Cc is the smallest, from 0.6 pF in steps of 5 %, whose estimates hold the phase margin and the bandwidth with 10 % margin at every corner.

The estimates per corner read gm/ID, gm/gds and Cgg/W of each device from the tables at its ID/W and a VDS set by its role. The loop gain is the integrator gm1/(2 pi f Cc) with the second pole gm6 Cc/(C1 Cc + C2 Cc + C1 C2), the zero of Rz, the pole of Rz on the first-stage node and the pole-zero pair of the mirror. C1 holds the gate of M6, a third of the gate capacitance of M2 and of M4, and 0.1 pF of wiring, and C2 is CL and 0.5 pF. The crossing is found by bisection, and the phase margin is read there. The gain is gm1/(gds2 + gds4) times gm6/(gds6 + gds7). The slew rates are I5/Cc and I7/(CL + Cc + 0.5 pF), and the supply current is I5 + I7 + I8.

Each iteration writes the netlists of its sizing to a folder of its own and runs the ac, slew and psrr benches on the schematic at tt, ss_cold and ff_hot with ``signoff sim`` (``-D cells=FOLDER``). The figures are read from signoff's ``values.csv``. A row missing there, a value that is not a number, or a run that signoff reports as an error stops refine with an error. A row that misses its limit with 10 % margin at its worst corner moves one knob in proportion to its shortfall:

.. list-table::
   :header-rows: 1

   * - Row short
     - Step
   * - sr_fall
     - more units in M5
   * - sr_rise
     - more units in M7
   * - gbw
     - a higher gm/ID of the pair up to its cap, then more units in M5
   * - pm
     - a larger Cc, or more units in M7 while the bandwidth is short as well
   * - gain
     - a higher gm/ID of the load up to 15, then longer M3, M4, M6 and sources
   * - supply current (estimate)
     - fewer units in M5, while the falling slew and the bandwidth hold

When every row holds, the 30 mismatch samples run once at tt, and a sample below a row's limit sends refine on. It stops after a fixed count of iterations (8 by default). Out of reach, it prints the sizing with the fewest rows missed and those rows, and exits non-zero. The stretch rows psrr and offset_sigma are printed and not chased. The supply current has no bench until the reference lands, so refine's estimate at the corner of the greatest bias stands in for it.

Committed run
-------------

``doc/refine.out`` holds the run that wrote ``design/opamp_sizes.json``, ``bin/todampsizer refine design/opamp.spec -j 2 --json design/opamp_sizes.json`` on the tree of commit ea4ddc2. The specification gives refine the currents that opamp_bias delivers at each corner (2.73, 2.77 and 2.71 uA, from its bias bench), and the units are sized on the least of them. The run took 1 iteration, 101 ngspice runs and 121 s of wall time on two workers, with the tables already in the cache. Each row gives the estimate and the simulated figure at the row's worst corner. It gives the sizes of the earlier run on commit 42bd1f6 but for the input pair, which the kit's widest finger of 10 um now splits into 20 fingers of 9.4 um (188 um) where that run drew 6 of 31.35 um, and for MS2, MD3 and RD of the reference, which now lie within the kit's length (``doc/opamp_bias.rst``).

.. literalinclude:: refine.out
   :language: text

The estimates of that iteration lie within 9 % of the simulation for the bandwidth and both slew rates. The phase margin is estimated 6 deg low, so the first Cc comes out larger than the simulation would need. ``tests/refine.test`` (case refine-estimates) makes these estimates again from the committed sizes and holds them within 20 % of the simulated figures.

An earlier run of the same command, on commit 8a85b71 with an ideal bias of 2.5 uA at every corner, took 2 iterations and 110 runs in 21.4 s. Its sizing was the one signed off before the reference was placed.

Against the hand sizing
-----------------------

Both sizings after extraction, from ``signoff run signoff/opamp.toml`` in ``.ci/run`` on clean clones: the hand sizing on commit 64561da with an ideal bias of 2.5 uA, and refine's on commit 42bd1f6 with opamp_bias in place. The margin is the distance from the limit at the worst corner, as a share of the limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand sizing, 2.5 uA ideal
     - Refine, opamp_bias
   * - Supply current
     - 82.5 uA (amplifier alone)
     - 108.4 uA at ss_cold (whole block)
   * - Cc typical
     - 1.31 pF
     - 2.47 pF
   * - Area of opamp_core
     - 3206 um2
     - 3655 um2
   * - Gain, worst corner (margin)
     - 81.17 dB at ff_hot (16.0 %)
     - 81.71 dB at ff_hot (16.7 %)
   * - Unity-gain bandwidth
     - 11.66 MHz at ff_hot (16.6 %)
     - 11.87 MHz at ff_hot (18.7 %)
   * - Phase margin
     - 68.2 deg at ss_cold (13.7 %)
     - 70.1 deg at ff_hot (16.9 %)
   * - Slew rate, rising
     - 5.83 V/us at ss_cold (16.5 %)
     - 5.59 V/us at tt (11.8 %)
   * - Slew rate, falling
     - 6.09 V/us at ss_cold (21.8 %)
     - 7.21 V/us at ss_cold (44.2 %)
   * - PSRR at 200 kHz (stretch)
     - not measured
     - 84.3 dB at ff_hot
   * - Input offset, one sigma of 30 samples (stretch)
     - not measured
     - 1.76 mV

Over the 30 mismatch samples at tt, refine's sizing gave at least 81.99 dB, 13.68 MHz, 77.4 deg, 5.36 V/us rising and 8.04 V/us falling (the least of each over the samples, from samples 29, 21, 10, 17 and 20).

Refine buys its phase margin with a larger Cc and pays for the bandwidth with about twice the tail current, where the hand sizing took a Cc below the 0.22 CL rule and the widest pair that the PMOS allows. The hand sizing is the leaner of the two. Refine's first Cc follows from its estimate of the phase margin, which reads low for this load, so a sharper estimate is where its current can be won back. Refine sizes at the three corners only, and at two crossings of the range the rising slew rate and the bandwidth fall below their limits (``doc/opamp_bias.rst``, Results).

Other specifications
--------------------

``tests/refine.test`` runs refine on two specifications of our own beside ``design/opamp.spec``. With 20 pF, 4 V/us and 8 MHz (``tests/cases/refine_20p.spec``) it reaches a schematic pass in 2 iterations. With 5 pF at most 80 uA (``tests/cases/refine_5p.spec``) it does not within 8 iterations. Its estimate of the phase margin at ff_hot reads 6 to 8 deg above the simulation for this lighter load, and the steps on Cc and on M7 trade the phase margin against the bandwidth without settling. The case stays in the test as a listed miss in ``signoff/pending``.
