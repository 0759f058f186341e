Refinement on simulation
========================

``todampsizer refine SPEC`` sizes opamp_core on the gm/ID tables of ``todampsizer tables`` and then on simulation. Its estimates guide each step, and the benches on the schematic decide. The sizes that we build and sign off are its output for ``design/opamp.spec``.

Method
------

Every device is sized by its role, at tt, from the tables:

- The mirror unit M8 takes the least current that opamp_bias delivers over the corners at gm/ID = 8 and L = 1 um, which leaves headroom for the sources. M5 and M7 are whole numbers of that unit, so the mirror ratios are exact.
- The input pair sits near the weak-inversion limit, at 0.95 of 0.9 times the peak gm/ID of the PMOS at L = 0.5 um, because the bandwidth per current grows with gm/ID. Its width comes from ID/W at that gm/ID and is split into an even count of fingers no wider than the kit allows (``pmosHV_maxW``, 10 um).
- The mirror load M3, M4 works at gm/ID = 10 or 12 and L = 1 um, in an even count of fingers. M6 has the same length and current density as M4, so the systematic offset stays at zero. The lower gm/ID draws M3, M4 and M6 smaller, which moves the mirror's pole and the first-stage node out, so Cc can shrink. The first sizing tries both.
- Cc is a square of cap_cmim, and Rz = (1 + CL/Cc)/gm6 places the zero on the second pole, in an even count of rppd segments of at most 13 um. ``size`` draws Cc and Rz by the same procedure.

Corners and the reference
~~~~~~~~~~~~~~~~~~~~~~~~~

refine sizes for the corners of a sign-off configuration (``--config``, by default ``signoff/opamp.toml``). It reads the ``[[corner]]`` tables of that file and of every file it includes, so a scratch configuration that includes ``signoff/opamp.toml`` and adds a corner is sized for that corner too. A corner given twice, a key that is not a corner's, a value of the wrong kind and an include that cannot be read all stop refine.

The reference is simulated, not typed into the specification. refine takes opamp_bias from the ``--from`` sizes, or sizes it from ``bias_floor`` and ``bias_spread`` as ``size`` does, and runs the bias bench on the schematic at every corner. The bench gives the current delivered to M8 (row bias_least) and the reference's own supply current (stretch row bias_supply). The delivered current does not depend on the amplifier, because the bench holds ibias with a source, so this runs once. The own current includes the detector's copy MD1 of M8, which is drawn at a first sizing's M8, and the estimates take it as measured. A specification that still gives ``ibias_tt`` or any other ``ibias_`` key is refused.

Conditions of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench that refine runs, the mismatch samples included, runs at the specification's load, which refine hands to ``signoff sim`` as ``--at cload=``. The bias bench holds opamp_bias alone with no load, and signoff refuses a condition that no deck of a call reads, so it runs at the supply alone. The supply of each corner is scaled by the ratio of the specification's vdd to the supply of tt, so that a corner keeps its place in the range: a specification at 3.0 V runs tt at 3.0 V, ss_cold at 2.73 V and ff_hot at 3.27 V, in one call of ``signoff sim`` for each supply. At 3.3 V the corners keep their own supplies and share one call. refine's first line names the load and the supply of every corner. signoff names each figure's place with the conditions that ``--at`` set (``tt cload=3e-11 sample 4``), and refine reads the place back without them.

Up to and including commit 137b609 refine left the load out, so every bench ran at the 10 pF of ``benches/conditions.sp`` whatever the specification asked. ``tests/refine.test`` (case refine-conditions-simulated) catches that: refine's simulate on a 30 pF copy of ``design/opamp.spec`` gives the committed cells a rising edge of 2.218 V/us at tt, the same as ``signoff sim`` with ``--at cload=30p``, where the 10 pF default gives 6.11 V/us.

Before the amplifier is simulated, refine checks a bound that no sizing can beat. M7 carries at least SR CL in whole units of M8 at the corner of the least delivered current, M5 at least one unit, and every unit carries the current of its corner beside M8 and the reference's own branches. Where that sum passes ``idd_max`` at some corner, refine stops with the figures that give it. Where the reference and M8 alone take more than half of ``idd_max``, refine and ``size`` say so in one line and name ``bias_floor`` as the input to lower.

Estimates
~~~~~~~~~

The first sizing takes both slew floors at the corner of the least delivered current, with Cc at that corner's value, 10 % margin and 5 % for the 20 % to 80 % measure. I7 is SR (CL + k Cc + 0.5 pF) with k = 1.25 and I5 is SR Cc, raised to at most twice that for bandwidth. For each gm/ID of the load, Cc is the smallest, from 0.6 pF or a tenth of CL, whichever is less, up to half of CL in steps of 5 %, whose estimates hold the gain, the phase margin and the bandwidth with 10 % margin at every corner, the phase margin with 3 deg more for the layout (below). Of the two, the sizing of the lower estimated supply current is taken.

The estimates live in ``lib/todamp/estimate.tcl``, apart from the search. The estimates per corner read gm/ID, gm/gds, Cgg/W and the drain junction's capacitance per width of each device from the tables at its ID/W and a VDS set by its role, with every branch scaled to the delivered current of that corner. The tables sweep one finger, so the junction is scaled by the drain area of the device's finger count as the kit's subcircuits compute it. The loop is solved on three nodes, st1 with C1 and gds2 + gds4, out with C2 and gds6 + gds7, and the node between Rz and Cc, exactly at each frequency. It is multiplied by the pole-zero pair of the mirror and by a pole at the fT of the pair (below). C1 holds the gate of M6 and the drain junctions of M2 and M4. C2 holds CL and the drain junctions of M6, M7 and the clamp switch, and the mirror's node the gates of M3 and M4 and the drain junctions of M1 and M3. The crossing is found by bisection, and the phase is followed from 1 Hz to it in 100 steps, so that it cannot wrap. The gain is gm1/(gds2 + gds4) times gm6/(gds6 + gds7).

The falling edge is I5/Cc. The rising edge is the lesser of I7/(CL + k Cc + Cpar) and I5/Cc, because M7 charges CL and Cc while the tail must sink the current of Cc. The node between Cc and Rz falls while the output rises, so k is 1.25 and not 1. Cpar is 0.5 pF, the output's own capacitance after extraction with some to spare, which the slew floors keep although the loop is estimated on the schematic's capacitances. The supply current is I5 + I7 + I8 and the reference's own current from the bias bench.

``tests/refine.test`` (case refine-rise-share) compares k with a second simulation. It takes the current of M7 from an operating point of the committed cells as a follower at 1.0 V and tt, and the rising edge from the slew bench at tt under ``signoff sim``. I7/(CL + 1.25 Cc + 0.5 pF) must lie within 5 % of the bench's edge.

Steps
~~~~~

Each iteration writes the netlists of its sizing to a folder of its own and runs the ac, slew and op benches on the schematic at every corner with ``signoff sim`` (``-D cells=FOLDER``). The op bench runs on the top cell, so the supply current includes the reference. The figures are read from signoff's ``values.csv``. A row missing there, a value that is not a number, or a run that signoff reports as an error stops refine with an error. A row that misses its limit with 10 % margin at its worst corner moves one knob in proportion to its shortfall:

.. list-table::
   :header-rows: 1

   * - Row short
     - Step
   * - sr_fall
     - more units in M5
   * - sr_rise
     - more units in M5 while I5/Cc is the lower limit at the corner of the miss, else more units in M7
   * - gbw
     - the knob that loses the least phase margin per MHz gained at the corner where the simulated phase margin binds, either more units in M5 or a higher gm/ID of the pair up to its cap
   * - pm
     - a larger Cc, or more units in M7 while the bandwidth is short as well
   * - gain
     - the sources M5, M7 and M8 at 2 um first, then M3, M4 and M6 longer by the shortfall at 10 dB a doubling, up to 4 um
   * - idd
     - fewer units in M7, as many as its rising edge leaves spare over the row's target, then fewer in M5, as many as both edges and the bandwidth leave spare

Rows that raise the same source take the greatest of their demands, each from the sizing simulated, so that they do not compound. The cost of each bandwidth knob is read from the estimates, one more unit of M5 against a tenth more gm/ID of the pair, both judged by the same estimate at the same corner.

The gain step follows the schematic and not the estimates, which read the gain 2 to 3 dB high and show no gain from a higher gm/ID of the load. ``doc/probe/gain_knobs.tcl`` moves one knob at a time from refine's first sizing for ``design/opamp.spec`` and runs the ac bench at the five corners (``doc/probe/gain_knobs.out``, commit d4f597a). From 79.34 dB at least_current, M5, M7 and M8 at 2 um gave 79.82 dB for 0.3 deg of phase margin, M3, M4 and M6 at 1.25 um gave 82.52 dB for 8.7 deg, and a gm/ID of 12 in the load gave 80.20 dB for 4.1 deg. The longer load thus costs 2.7 deg a dB against 4.7 deg a dB for the higher gm/ID, and a quarter more length gives 3.2 dB, about 10 dB a doubling.

A sizing that holds every row gives back what it does not need (economy). Each figure at each corner is taken from its simulation and scaled: both slew rates and the bandwidth with the units of M5 and M7 over Cc, and the supply current by the units given up. The phase margin is taken from the estimate, moved by its distance from the simulation at that corner. Cc steps down by 2 % while the phase margin holds 66 deg and the 3 deg guard, and at each Cc, M5 and M7 keep the fewest units that hold both edges and the bandwidth. The sizing of the least supply current is simulated next, and of equal currents the one of the smaller Cc, so refine ends on the smallest Cc whose simulated phase margin holds the target. Rz follows Cc. An economy step that misses a row ends the search, and the sizing of least supply current that held is kept.

When every row holds and economy has nothing more to give, the ac, slew and op benches run over 30 mismatch samples at tt on the sizing of least supply current, and a sample short of a row's target with 10 % margin sends refine on from that sizing. refine stops after a fixed count of iterations (8 by default), when no knob moves against the rows still short, or when a step returns to a sizing already simulated, and it names the reason. It then prints the sizing with the fewest rows missed, writes that sizing to ``--json`` and exits 1. A sizing that holds exits 0 and writes the same. For every row the console prints a line with the worst figure and its place, the specification's limit and whether it is met, and refine's target with margin and whether it is held. The sizes file keeps the same three things, ``figures``, ``met`` and ``held``, so a rising edge of 5.398 V/us is met and not held in both. Every run starts from an empty work folder (``--work``, ``build/refine`` unless given). refine deletes only the folders that it writes there, ``reference`` and ``iteration_N``, and refuses a folder that holds anything else. refine counts the ngspice runs that signoff made (one run folder each) and prints the count after each iteration. The stretch rows psrr and offset_sigma are left to the sign-off. A specification may ask for the stretch gain (``gain_stretch``, 80 dB in ``design/opamp.spec`` for the row gain_80). refine's target for the gain is then the greater of the binding row with its 10 % margin and the stretch gain with 0.5 dB to spare for the layout, whose gain lay within 0.1 dB of the schematic's in the committed run.

Phase margin
------------

The estimate that refine used until commit c6f34ef read 6 to 8 deg below the schematic's ac bench, and its first Cc came out near 2.5 pF. We compared it with the ac bench at each corner and with operating points of the committed cells (``@n...[cjd]``, ``[cgd]``, ``[cdg]`` of each device), and changed it term by term. ``doc/probe/pm_terms.tcl`` makes the estimate of the committed sizes again with the terms added one at a time and runs the ac bench beside it. Its output on the sizes of commit ffb9c20, before the redesign of the reference, is ``doc/probe/pm_terms.out``:

.. literalinclude:: probe/pm_terms.out
   :language: text

- **Node capacitances** (column "junctions"). C1 held a third of the gate capacitance of M2 and of M4 and 0.1 pF of wiring, and C2 held 0.5 pF beside CL. On the schematic the drain of M2 and of M4 carries its junction only (22 fF for M2 of the sizes of c6f34ef at ff_hot, against the 58 fF of a third of its gate), and out carries about 30 fF of drain junctions. The wiring belongs to the layout. Taking the junctions from the tables raised the estimate by 8 to 11 deg.
- **Exact loop** (column "exact"). The poles and the zero were taken apart, with the second pole at gm6 Cc/(C1 Cc + C2 Cc + C1 C2). At the corners where the crossing comes near the second pole that reads the crossing low and the phase low. Solving the three nodes exactly raised it by 1.6 to 3 deg. A linear model of the same nodes in ngspice gave the same crossing and phase.
- **The pair's drain current** (column "pair fT"). The operating points show the drain current of M2 lagging its gate by 5.7 deg at 14 MHz at tt, about 0.4 deg per MHz, which no node capacitance of the model holds. It comes from the pair's charge (cdg of M2 is 24 fF against a gm of 234 uS). A pole at the pair's fT, gm1/(2 pi Cgg1), stands for it and took 3.5 to 5 deg off.
- **Left out, measured small.** Cgd of M6 is 1.1 fF at ff_hot, so its right-half-plane zero lies above 100 GHz. The rppd model puts 90 aF/um2 and 25 aF/um on each segment, a few fF over all of Rz, and the cap_cmim model is a capacitor with 55 mOhm in series and no bottom-plate capacitance, so neither moves the schematic's loop. The mirror's pole-zero pair was in the estimate before and stays, on the mirror node's gates and junctions.

The estimate lay within 1.3 deg of the schematic at every corner of those sizes, and lies within 1.4 deg on the sizes committed now (``tests/refine.test``, case refine-pm-estimate, which runs the ac bench and holds each corner within 2 deg). refine prints the estimate and the simulation at every corner for the sizing it ends on, and the score below shows the greatest difference for every specification.

After extraction the loop loses more than the schematic shows. On two trial sizings with Cc = 0.84 pF (below), the phase margin fell by 1.8 to 2.8 deg from the schematic to the extracted netlist, so refine sizes the phase margin 3 deg over its target of 66 deg.

Committed run
-------------

``doc/refine.out`` holds the run that wrote ``design/opamp_sizes.json``, ``bin/todampsizer refine design/opamp.spec --reference design/opamp_sizes.json -j 2 --json build/refine18/sizes.json --work build/refine18/work`` on commit 5b35f84, whose sizes file was then copied over ``design/opamp_sizes.json``. refine takes opamp_bias from the sizes before, which were sized over the crossings of the range (``doc/opamp_bias.rst``, Redesign over the range), and sizes the amplifier at the five corners of the sign-off. The bias bench gave 2.639 uA at least_current and 3.674 uA at greatest_current, the extremes of the range, beside 3.123 uA, 2.943 uA and 3.321 uA at tt, ss_cold and ff_hot, and the units are sized on the least. ``design/opamp.spec`` asks for the stretch gain of 80 dB, so refine holds the gain at 80.5 dB. Each row of the table gives the estimate and the simulated figure at the row's worst corner.

.. literalinclude:: refine.out
   :language: text

The first sizing takes the load at gm/ID = 10, Cc = 0.98 pF, 3 units in M5 and 26 in M7. It holds every row but the gain, 79.34 dB at least_current. The gain step takes M5, M7 and M8 to 2 um and M3, M4 and M6 to 1.07 um, which gives 80.84 dB, and every row then holds with its margin. Economy finds nothing to give back, because the rising edge holds 5.543 V/us against its target of 5.5 V/us, and the samples hold too. The run took 2 iterations and 128 ngspice runs: 5 of the bias bench, 30 at the corners and 93 over the samples.

The estimates of the sizing it ends on lie within 0.5 % of the simulation for the bandwidth, 4.5 % for the rising edge, 4.6 % for the falling edge and 5.6 % for the supply current, and the phase margin within 1.43 deg at every corner. The gain reads 2.3 dB high. ``tests/refine.test`` (case refine-estimates) makes these estimates again from the committed sizes, with the currents of the reference as the run printed them, and holds them within 20 % of the simulated figures.

The sizing before, on commit 066d655, was refine's at the three corners tt, ss_cold and ff_hot on the same reference, sized on the 2.943 uA of ss_cold. It took Cc = 0.74 pF, 2 units in M5 and 22 in M7, and drew 93.01 uA at ff_hot after extraction, but at ff, 85 C, 3.0 V with wcs passives, where the reference delivers its least, its bandwidth fell to 9.40 MHz and its rising edge to 4.97 V/us (the plan, todampsizer and the opamp block, section Crossings: a probe of six crossings on the extracted netlists of commit 137b609), and its gain of 79.12 dB at ff_hot missed the stretch row.

The design after extraction
---------------------------

``make`` with ``signoff run signoff/opamp.toml`` on a scratch checkout of commit e05bd1b, which brought these sizes in, gave SIGNOFF PASS at the five corners and over the 30 mismatch samples, with the stretch rows gain_80 (80.86 dB) and bias_supply (11.93 uA at ff_hot) met as well:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, corners
     - Margin
     - Worst, samples at tt
     - Margin
   * - gain
     - 80.86 dB at least_current
     - 15.5 %
     - 81.67 dB
     - 16.7 %
   * - gbw
     - 10.93 MHz at least_current
     - 9.3 %
     - 15.64 MHz
     - 56.4 %
   * - pm
     - 65.45 deg at greatest_current
     - 9.1 %
     - 70.98 deg
     - 18.3 %
   * - sr_rise
     - 5.54 V/us at least_current
     - 10.7 %
     - 6.61 V/us
     - 32.2 %
   * - sr_fall
     - 6.77 V/us at least_current
     - 35.4 %
     - 8.49 V/us
     - 69.9 %
   * - idd
     - 120.54 uA at greatest_current
     - 20.2 %
     - 107.16 uA
     - 29.0 %
   * - settle
     - 1.43 us at least_current
     - 71.4 %
     - 1.30 us
     - 73.9 %

Every worst corner of a binding row is one of the two new corners. The bandwidth and the phase margin end under the 10 % that refine asks on the schematic: the layout takes 0.17 MHz (11.09 to 10.93 MHz) at least_current and 2.6 deg (68.04 to 65.45 deg) at greatest_current. refine holds the 3 deg guard for the layout in its estimates only, and the simulated phase margin of 68.04 deg lies 1 deg short of the 69 deg that the guard asks.

The figures at the two new corners, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delivered current
     - Gain
     - Bandwidth
     - Phase margin
     - Rising, falling edge
     - Supply current
     - Settle
   * - least_current (ff, 85 C, 3.0 V, wcs)
     - 2.638 uA
     - 80.86 dB
     - 10.93 MHz
     - 76.77 deg
     - 5.54, 6.77 V/us
     - 86.21 uA
     - 1.43 us
   * - greatest_current (ss, -40 C, 3.6 V, bcs)
     - 3.674 uA
     - 82.33 dB
     - 25.27 MHz
     - 65.45 deg
     - 8.18, 11.58 V/us
     - 120.54 uA
     - 1.27 us

The figure of merit at tt is 16.44 MHz x 10 pF / 102.13 uA = 1610 MHz pF/mA, with Cc = 0.98 pF. The sizing before reached 1652 MHz pF/mA at tt (14.35 MHz, 86.82 uA, Cc = 0.74 pF), but it held neither the least-current corner nor the stretch gain. Sizing the units on the 2.639 uA of least_current, 10 % below the 2.943 uA of ss_cold, asks 11 % more units for the same edges and bandwidth, and the stretch gain asks longer devices and a larger Cc.

The sizing before the redesign of the reference, on commit ffb9c20, gave these figures after extraction (``make`` with ``signoff run`` on the tree of commit bb7ce9a):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, corners
     - Margin
     - Worst, samples at tt
     - Margin
   * - gain
     - 80.65 dB at ff_hot
     - 15.2 %
     - 80.94 dB
     - 15.6 %
   * - gbw
     - 12.25 MHz at ff_hot
     - 22.5 %
     - 14.82 MHz
     - 48.2 %
   * - pm
     - 67.94 deg at ff_hot
     - 13.2 %
     - 72.99 deg
     - 21.6 %
   * - sr_rise
     - 6.02 V/us at ff_hot
     - 20.5 %
     - 5.78 V/us
     - 15.5 %
   * - sr_fall
     - 8.02 V/us at ss_cold
     - 60.4 %
     - 8.46 V/us
     - 69.3 %
   * - idd
     - 94.07 uA at ff_hot
     - 37.7 %
     - 97.75 uA
     - 35.3 %
   * - settle
     - 1.23 us at ss_cold
     - 75.5 %
     - 1.14 us
     - 77.2 %

The figure of merit GBW x CL / Itot at tt is 15.81 MHz x 10 pF / 93.62 uA = 1689 MHz pF/mA, with Cc = 1.15 pF. That is short of the 1800 MHz pF/mA we aimed at. Three sizings were taken through layout and extraction, each with ``make`` and ``signoff run`` (the first two in a scratch clone of commit c6f34ef with their sizes in place, so that only the rebuilt check failed on the committed cells):

.. list-table::
   :header-rows: 1

   * - Sizing
     - Cc
     - Figure of merit at tt
     - What missed
   * - ``doc/attempts/cc084_m7_24.json``, refine with a 1 deg guard on the phase margin and the samples held to the limits only
     - 0.84 pF
     - about 1900 (16.24 MHz, 85.4 uA to 85.9 uA over the corners)
     - phase margin 64.55 deg at ss_cold (7.6 %), rising edge 5.44 V/us over the samples (8.9 %)
   * - ``doc/attempts/cc084_m7_25.json``, the same with one more unit of M7 after the samples were held to the margin
     - 0.84 pF
     - 1839 (16.20 MHz, 88.13 uA)
     - phase margin 65.09 deg at ff_hot (8.5 %), and the start-up bench stopped at ss_cold with "Timestep too small" in the reference's MS2 stack
   * - ``design/opamp_sizes.json``, refine with the 3 deg guard
     - 1.15 pF
     - 1689 (15.81 MHz, 93.62 uA)
     - nothing

What bounds the figure of merit is the phase margin after extraction. A figure of merit above 1800 needs Cc near 0.85 pF, where the layout takes 1.8 to 2.8 deg of phase margin from the schematic and the worst corner falls below 66 deg. The supply current, for its part, is mostly fixed by other rows. M7 carries 70.4 uA for the rising edge of 5 V/us with its 10 % margin and the 5 % of the measure, and the reference draws 9.7 uA of its own at tt, so the tail's 10.8 uA is the only current that buys bandwidth. The smallest sizing that held every margin is the one we keep.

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

That sizing of refine bought its phase margin with a larger Cc and paid for the bandwidth with about twice the tail current, where the hand sizing took a Cc below the 0.22 CL rule and the widest pair that the PMOS allows. Its first Cc followed from an estimate of the phase margin that read 6 deg low. With the estimate of the section Phase margin, refine's present sizing takes Cc = 1.15 pF and 10.8 uA of tail, and the whole block draws 94.1 uA at its worst corner after extraction, against the 108.4 uA of that sizing (section The design after extraction). Refine sizes at the three corners only, and at two crossings of the range the rising slew rate and the bandwidth fell below their limits on the sizing of 42bd1f6 (``doc/opamp_bias.rst``, Results).

Other specifications
--------------------

``tests/refine.test`` runs refine on two specifications of our own beside ``design/opamp.spec``, on the schematic with two workers, at the corners of the sign-off. The figures below are from the score run on commit 22d9ca6, whose sign-off had three corners.

With 20 pF, 4 V/us and 8 MHz (``tests/cases/refine_20p.spec``) it stops after 2 iterations and 21 ngspice runs, because no knob moves against the supply current. Its rising edge at ss_cold holds 4.494 V/us from 38 units of M8 in M7 against the 4.4 V/us of its target with margin, so it leaves 0.8 unit spare, and at ff_hot, where the reference delivers 3.057 uA and draws 12.4 uA itself, the block draws 138.6 uA against the 135.9 uA that the supply row allows with its margin. The limit of 151 uA is met. M5 cannot give up a unit either, because its falling edge holds 5.88 V/us from 3 units. On commit af9fa8c this specification passed, but every bench then ran at 10 pF. At the five corners of the sign-off (a run of refine on commit 49ca6d9) it misses the limit itself: the rising edge needs 40 units of M7 on the 2.607 uA of least_current, and at greatest_current, where each unit carries 3.618 uA, the block draws 174.0 uA against 151 uA. The case stays in the test as a listed miss in ``signoff/pending``.

With 5 pF at most 80 uA (``tests/cases/refine_5p.spec``) it reaches a pass in 2 iterations and 114 runs. It missed while its benches ran at 10 pF, twice its load.

Score over our own specifications
---------------------------------

We score refine over every ``tests/cases/refine_*.spec``, the two above and seven more. Together they span loads of 2 pF to 50 pF, slew rates of 0.5 V/us to 20 V/us, bandwidths of 1 MHz to 20 MHz and supply limits of 30 uA to 300 uA, and the first line of each file says what kind of amplifier it stands for. The supply limit covers the whole block, so the reference's own 6 to 14 uA and the 2.7 uA of M8 count against it, and the 30 uA case is light and slow for that reason.

``make score`` runs ``bin/todampsizer refine tests/cases/NAME.spec -j 1 --work build/score/NAME/work --json build/score/NAME/sizes.json`` for each file, ``SCORE_JOBS`` of them at once (2 unless given), and keeps refine's output, sizes and exit code in ``build/score/NAME``. It sweeps the tables before the refines start, so that no two refines sweep the same table. It then runs ``tools/score.tcl``, which reads those folders and writes the lines between the comments ``score table begins`` and ``score table ends`` below, so those lines are generated and are not edited by hand. The target is not part of ``make`` or ``make test``, and ``tests/score.test`` checks the generator on planted folders.

- A pass is refine's exit 0 with its line ``refine: every row holds``, and a miss is exit 1 with its line ``refine: stopped after``, whose reason goes into the last column.
- The figures are the worst of each row from ``sizes.json``. They come from the corners, or from the 30 mismatch samples at tt where refine stopped on those (rows with ``_mc``).
- The margin of a row is its distance from the specification's limit as a share of the limit, and the table gives the row with the least margin. Refine asks 10 % at the corners, so a miss can still show a positive least margin.
- The phase margin column gives the greatest difference over the corners between refine's estimate and the simulation for the sizing it ended on, from the line that refine prints after the sizing. A pass without that line is an error.
- Any other outcome, such as another exit code, an output without refine's final line or a sizes file without every figure as a number, is shown as an error that names the file, and ``tools/score.tcl`` then exits 1 after writing the table.

.. score table begins

The table below is written by ``tools/score.tcl`` from the runs of ``make score SCORE_JOBS=4`` on the tree of commit 22d9ca6.

.. list-table::
   :header-rows: 1

   * - Specification
     - Load
     - Slew rate
     - Bandwidth
     - Supply limit
     - Verdict
     - Iterations
     - ngspice runs
     - Least margin
     - Figure
     - Margin
     - Phase margin, estimate less simulation
     - Reason of the stop
   * - ``refine_10p_fast.spec``
     - 10 pF
     - 10 V/us
     - 12 MHz
     - 300 uA
     - pass
     - 5
     - 141
     - idd
     - 268.3 uA
     - 10.6 %
     - -1.85 deg
     -
   * - ``refine_20p.spec``
     - 20 pF
     - 4 V/us
     - 8 MHz
     - 151 uA
     - miss
     - 2
     - 21
     - idd
     - 138.6 uA
     - 8.2 %
     - -0.89 deg
     - no knob moves against idd
   * - ``refine_2p.spec``
     - 2 pF
     - 5 V/us
     - 10 MHz
     - 100 uA
     - pass
     - 2
     - 114
     - gain
     - 78.27 dB
     - 11.8 %
     - -2.29 deg
     -
   * - ``refine_30p.spec``
     - 30 pF
     - 3 V/us
     - 4 MHz
     - 250 uA
     - pass
     - 3
     - 123
     - gain
     - 78.71 dB
     - 12.4 %
     - +0.86 deg
     -
   * - ``refine_3p_30u.spec``
     - 3 pF
     - 0.5 V/us
     - 1 MHz
     - 30 uA
     - pass
     - 3
     - 123
     - gain
     - 78.25 dB
     - 11.8 %
     - +16.06 deg
     -
   * - ``refine_3p_fast.spec``
     - 3 pF
     - 20 V/us
     - 20 MHz
     - 200 uA
     - miss
     - 8
     - 75
     - idd
     - 289.8 uA
     - -44.9 %
     - -3.28 deg
     - the count of 8 iterations is spent
   * - ``refine_50p.spec``
     - 50 pF
     - 1 V/us
     - 1 MHz
     - 150 uA
     - pass
     - 2
     - 114
     - gain
     - 78.26 dB
     - 11.8 %
     - +4.39 deg
     -
   * - ``refine_5p.spec``
     - 5 pF
     - 5 V/us
     - 10 MHz
     - 80 uA
     - pass
     - 2
     - 114
     - gain
     - 78.73 dB
     - 12.5 %
     - +2.81 deg
     -
   * - ``refine_5p_60u.spec``
     - 5 pF
     - 2 V/us
     - 3 MHz
     - 60 uA
     - pass
     - 2
     - 114
     - gain
     - 78.27 dB
     - 11.8 %
     - +3.54 deg
     -

The score is 7 passes of 9 specifications.

.. score table ends

On commit 22d9ca6 seven specifications pass and two stop short. On commit af9fa8c, before the benches ran at each specification's load, three passed. What binds the two misses:

- ``refine_20p.spec``: the rising edge with its margin and the spread of the reference leave no whole unit of M7 to give up for the supply current (section Other specifications).
- ``refine_3p_fast.spec``: 20 V/us with its margin asks about 125 uA of M7 at the least delivered current into 3 pF, 1.25 Cc and 0.5 pF, and with the tail that sinks the current of Cc, M8 and the reference's own 12.4 uA the block draws about 200 uA at ff_hot before any of the 20 MHz of bandwidth is bought. Its best sizing draws 289.8 uA, and its simulated rising edge (23.27 V/us) lies 24 % below the estimate (30.42 V/us).

The estimate of the phase margin lies within 2 deg on 10 pF at 10 V/us (-1.85 deg), on 20 pF (-0.89 deg) and on 30 pF (+0.86 deg). On commit af9fa8c, with every bench at 10 pF, 20 pF had read -17.36 deg and 50 pF -41.68 deg, and with the load given both gaps are gone. Five passes still lie further off: 2 pF at -2.29 deg, 5 pF at +2.81 deg, 5 pF at 60 uA at +3.54 deg, 50 pF at +4.39 deg, and 3 pF at 30 uA at +16.06 deg (84.83 deg estimated against 68.77 deg at ss_cold). These sizings draw M5 and M7 in one to a few units and the pair at 1.3 uA to 2.6 uA a side, and the worst has M6 at 3.2 um in 4 fingers, against the 10 um finger of the tables, and an Rz of 46 rppd segments, whose body capacitance the loop leaves out. Both are suspects that no probe has tested yet. ``tests/score.test`` (case score-pm-estimate-recorded) holds every pass of the recorded table to 2 deg and fails, a listed miss in ``signoff/pending``.
