Enable and settling
===================

The sequencer ``rtl/sequencer.v`` enables the block and releases its clamp. In OFF, on the clock edge that sees ``enable`` high, it asserts en with clamp high. It then waits until its two-flop copy of bias_ok has been low and then high after en rose, counts three more cycles of the 10 MHz clock, and releases clamp. On the edge that sees ``enable`` low, clamp rises and en falls together. The second flop of the synchroniser is held high while the sequencer is off, so a bias_ok that rose in the cycle before en cannot stand in for the low that the sequencer waits for.

The flops have no reset. They take their start values (state OFF, en low, clamp high) only from the initialisers of their declarations, which simulators honour and a synthesised chip does not. ``enable`` must therefore be low at one clock edge at least after power-up, which brings the sequencer to OFF. With ``enable`` high from power-up the sequencer can start in a state in which it never asserts en, or never releases the clamp, until ``enable`` falls. The block then fails for the whole of that first pulse.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz
   * - enable
     - input
     - request from the system, synchronous to clk, because the sequencer does not synchronise it
   * - bias_ok
     - input
     - from the block, through two flops
   * - en, clamp
     - output
     - to the block, driven between vss and the block's own vdd (through a level shifter from core logic), because a lower high level on en leaves the reference short of its current

``tests/sequencer_tb.v`` checks the sequencer alone under Icarus (``tests/sequencer.test``), from the start values of the declarations: a normal pulse, a bias_ok that rises 7 ns after en, a stale bias_ok still high when enable rises, one that rose in the cycle before en, one that never rises, enable falling in each waiting state, and pulses back to back. At every edge clamp must be high while en is low.

The enable bench ``benches/enable.sp`` runs the block as a follower at VDD/2 with the sequencer under ngspice ``d_cosim`` (Verilator, built by ``make`` into ``build/sequencer``). It pulses enable with off-times of 1 us, 10 us and 50 us and a long final pulse, and settle_us is the worst time over the pulses from enable rising to the last entry into 0.1 % of VDD/2 around v(inp) plus the offset of the final pulse. The configuration sets ngspice's chgtol to 1e-16 C for every run, for the reason given under Convergence below. The transient's step is limited to 200 ns, which only bounds the steps while the block is off or settled, since ngspice takes steps of a few ns wherever the block switches (``doc/opamp.rst``, Bench run times). The bridge drives en and clamp with edges of 10 ns. With 1 ns edges the copy of the no_startup fault stopped with "Timestep too small" at ff_hot when en fell (``doc/opamp_bias.rst``, Redesign over the range).

Hand check
----------

``doc/probe/enable_split.sh`` runs the enable bench's first pulse on the schematic at tt and prints the time of each step (``doc/probe/enable_split.out``, on the sizes of commit 04f3c62). We split the settle time at those times and set each part against a hand calculation.

.. list-table::
   :header-rows: 1

   * - Part
     - Measured (us)
     - Hand (us)
     - Hand calculation
   * - enable to en
     - 0.051
     - 0.050
     - the next clock edge, which the bench places 50 ns after each enable edge
   * - reference start-up, en to bias_ok
     - 0.235
     - 0.30
     - MB6 charges CY (150 fF) on the loop's node y from 0 to about 1.4 V, VGS of MV1 and MV3, with the branch current of about 0.7 uA
   * - synchroniser and release count, bias_ok to clamp falling
     - 0.565
     - 0.564
     - 64 ns to the next edge, one edge into each flop, one edge to leave the wait and three counted edges: 0.064 + 5 x 0.1 us
   * - slew, clamp falling to 95 mV below VDD/2
     - 0.256
     - 0.278
     - 1.555 V at the rising slew rate of 5.59 V/us (extracted, tt); the pair leaves its linear range about 2/(gm/ID) = 95 mV from the end
   * - linear settling, to 0.1 % of VDD/2
     - 0.128
     - 0.045
     - ln(95 mV/1.65 mV) = 4.05 time constants of 1/(2 pi 14.4 MHz)
   * - sum, settle_us
     - 1.234
     - 1.237
     -

The sum agrees within 0.3 %. The parts do not all agree as well. The start-up is 22 % faster than the hand value, and the linear settling takes 2.8 times the single-pole estimate. A slow tail of this kind comes from a pole-zero pair in the loop, here the zero of Rz near the second pole, and from the pair's transition out of slewing, which the hand calculation takes as a step at 95 mV. We have not yet split it further. Two faults of the kind that the check is there to catch would show: a swapped clock edge moves the synchroniser part by half a period and the sum by 4 %, which the table shows as a part, and a factor of 2 in the slew rate moves the sum by 23 %.

Results
-------

Five successive clean runs of ``make clean; make`` on commit 3842eee (under ``taskset -c 0-4``), each ending with ``signoff run signoff/opamp.toml`` on its own extraction, gave the settle_us figures below in us. The limit is at most 5 us. The five extracted netlists all differ. The enable bench converged at every corner and in every one of the 30 samples of every run, and the runs took 419 s to 845 s.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
     - worst of 30 samples at tt
     - Verdict
   * - 1
     - 1.2311
     - 1.2283
     - 1.1268
     - 1.2545
     - SIGNOFF PASS
   * - 2
     - 1.2311
     - 1.2291
     - 1.1270
     - 1.2537
     - SIGNOFF PASS
   * - 3
     - 1.2311
     - 1.2281
     - 1.1268
     - 1.2534
     - SIGNOFF FAIL, startup_fast at tt (below)
   * - 4
     - 1.2311
     - 1.2285
     - 1.1268
     - 1.2542
     - SIGNOFF PASS
   * - 5
     - 1.2311
     - 1.2279
     - 1.1268
     - 1.2534
     - SIGNOFF PASS

Run 3 failed on the startup bench, not on the enable bench. Its fast supply ramp at tt stopped with "Timestep too small" at 0.516 us on a piece of vss, so startup_fast had no value (Start-up, below). The startup bench of 3842eee set reltol and abstol but not chgtol. Commit 25388cb added chgtol to it, and the chgtol of both benches now comes from the options of ``signoff/opamp.toml``, which signoff puts into every run.

The figure at tt lies 3 ns under the schematic's 1.234 us of the hand check. The extracted reference raises bias_ok at tt a few ns before a clock edge, so a few ns more in its start-up move the release, and settle_us with it, by one clock period of 0.1 us. Hand runs of the tt deck of a full run on 1670cc5 show it. With chgtol set and a 1 ns step limit, bias_ok rose at 1.3456 us. With the default chgtol, even under a 2 ns step limit, it rose at 1.3514 us, the release came one edge later, and settle_us read 1.331 us, as on every extraction of 1670cc5 and in the run on 63a6c94.

The no_startup fault of ``signoff/opamp.toml`` ties the gate of the start-up device MS1 to vss in schematic and layout. The reference then stays off, bias_ok never rises, the clamp stays high, and the settle row fails, which signoff's faults check saw in each of the five runs.

Convergence
-----------

On commit 1670cc5, before the bench set chgtol, we ran the ss_cold deck that ``signoff run signoff/opamp.toml`` had written (``build/signoff/opamp/spec/enable/ss_cold/run.sp``, run with ``ngspice -b``) on the netlist of that run and of twelve runs of ``signoff run signoff/opamp.toml --only pex``, eleven of them distinct. Ten converged and read 1.3319 to 1.3323 us. One stopped at 29.17 us, near the end of the slew in the third pulse, with "Timestep too small ... cause unrecorded". The tt and ff_hot decks converged on all eleven.

A run of the failing deck under gdb, with invalid floating-point operations trapped, gave the cause:

- ngspice takes as the tolerance of each charge the larger of reltol times the charge and chgtol (1e-14 C by default). Many charges inside the block, those of the extracted wiring and of the small devices, lie below 1e-14 C and did not bound the step. From 29.172 us ngspice tried the bench's limit of 50 ns, across the end of the slew, where out overshoots and the tail of the pair settles.
- Newton's iterates on the tail ran 2.11, 2.40, 2.01, 0.51, -0.98 and -2.28 V, came back to 3.05 V, and went on to 32 V and then hundreds of volts.
- psp103 took the logarithm of -3.15 in one finger of M5, and the solution became NaN. ngspice starts each retry from the last iterate, so every shorter step failed as well, down to 6.25e-20 s.

The node order and the orientation of symmetric devices change from one extraction to the next, and with them the sparse ordering and the path of Newton's iterates, so the stop came and went between extractions.

On a scratch copy of 1670cc5 with Rz made of 2 x 5.29 um of rppd in place of 2 x 10.57 um, the mismatch samples at tt converged on one extraction (``signoff sim signoff/opamp.toml enable --corner tt -j 2``) and in 59 of 60 hand runs of the sample decks on two more. Sample 8 of the third extraction stopped at 1.094 us, in the start-up of the reference, as in the stop first seen on such a copy. There the iterates reached kV on the start-up device MS2 before psp103 returned NaN.

The bench then set chgtol to 1e-16 C, so the step control follows the charges of the fF nodes. The setting now stands among the options of ``signoff/opamp.toml`` for every run. On the failing extraction ngspice then takes steps of 3 to 8 ns from 29.169 us to 29.22 us, and the run converges. On the netlist of the full run on 1670cc5, with the option added to its decks, the bench's 50 ns limit reads within 0.5 ns of a 1 ns limit, and an extracted run takes about 21 s in place of 16 s:

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 ns limit (us)
     - 1 ns limit (us)
   * - tt
     - 1.2307
     - 1.2312
   * - ss_cold
     - 1.3295
     - 1.3296
   * - ff_hot
     - 1.2265
     - 1.2267

Other numerics also let the failing extraction converge (``method=gear``, ``reltol=1e-4``, 5 ns edges on the bridge, no rshunt), but they only move Newton's path. Gear and a damped trapezoidal rule (``xmu``) damp a real ringing as well, and the bench must see one. With Cc cut to a twentieth (XCC at 9.07 um square), the schematic at tt rings after the release. Hand runs of the tt deck of the full run on 1670cc5, on its schematic netlists, read:

.. list-table::
   :header-rows: 1

   * - Numerics
     - settle_us (us)
   * - trapezoidal, 1 ns limit
     - 3.29
   * - chgtol=1e-16
     - 3.29
   * - trapezoidal, default
     - 4.14
   * - ``method=gear``
     - 1.64
   * - ``method=gear``, 2 ns limit
     - 2.03
   * - ``xmu=0.45``
     - 1.53

Every run with chgtol set has converged. The scratch copies were on commit ff41944, whose bench is that of 2979c8c.

.. list-table::
   :header-rows: 1

   * - Netlists
     - Command
     - Runs converged
     - settle_us (us)
   * - the eleven extractions of 1670cc5
     - decks of the full run on 1670cc5 with the option added, ``ngspice -b``
     - 33 of 33 (tt, ss_cold, ff_hot)
     - 1.2305 to 1.2307, 1.3294 to 1.3295, 1.2265
   * - five clean runs on the layout of 1670cc5
     - ``make clean && make`` on 2979c8c, each ending with SIGNOFF PASS
     - 165 of 165 (33 a run)
     - 1.2307, 1.3294 to 1.3295, 1.2265, samples 1.2156 to 1.3422
   * - Rz halved, three extractions
     - sample decks at tt of the full run on 1670cc5 with the option added, ``ngspice -b``
     - 90 of 90
     - 1.2277 to 1.3593
   * - Rz halved, third extraction
     - ``signoff sim signoff/opamp.toml enable -j 3``
     - 33 of 33
     - 1.2459, 1.3231, 1.286, samples 1.2277 to 1.3592
   * - no_startup applied
     - ``signoff sim signoff/opamp.toml enable -j 3``
     - 33 of 33
     - 9.9993 (6.4265 at ff_hot), row missed as the fault requires
   * - swapped_mirror applied
     - ``signoff sim signoff/opamp.toml enable -j 3``
     - 33 of 33
     - 1.2307, 1.3294, 1.2265, samples 1.2156 to 1.3422

Each scratch copy was extracted by ``signoff run signoff/opamp.toml --only lvs,pex -j 1`` after ``make netlists layouts build/sequencer/sequencer.so``. The swapped_mirror patch changes only the square-law sizer, so its netlists equal the design's.

The block then changed: the input pair became 20 fingers of 9.4 um, and the reference's long weak devices came within the kit's 10 um of length (``doc/opamp_bias.rst``). On commit 3842eee, with the layout of that change, the enable bench ran on the five extractions of Results and on three scratch copies, each built by ``make netlists layouts build/sequencer/sequencer.so``, extracted by ``signoff run signoff/opamp.toml --only drc,lvs,pex -j 3`` and run by ``signoff sim signoff/opamp.toml enable --samples 30 --corner tt -j 3``:

.. list-table::
   :header-rows: 1

   * - Netlists
     - Runs converged
     - settle_us (us)
   * - the design, one more extraction
     - 31 of 31
     - worst sample 1.2538
   * - no_startup applied
     - 31 of 31
     - 9.9993, row missed as the fault requires
   * - swapped_mirror applied
     - 31 of 31
     - worst sample 1.2534
   * - Rz halved (2 x 5.29 um)
     - 31 of 31
     - worst sample 1.2719

Start-up
--------

The stacks of the reference brought the same kind of stop to the other benches. With every device of the MS2 stack on enb, the nodes inside it floated once the stack turned off, were coupled above vdd, and the enable transient stopped at 9.051 us, as en fell. Only the device at the drain now takes enb, and the others are held on by vss. A stack of five devices for MD3 left the slow ramp of the startup bench stopping on its inner nodes near VDD = 0.7 V, so MD3 is now one 0.3/10 um device.

The startup bench then stopped on pieces of vss while the reference came on, on some extractions only. We set its tolerances step by step and ran it on many extractions of one layout. Each extraction came from ``signoff run signoff/opamp.toml --only lvs,pex``, and the bench ran with ``signoff sim signoff/opamp.toml startup``:

.. list-table::
   :header-rows: 1

   * - Commit and options
     - Extractions whose runs all converged
     - Stops
   * - 3842eee, reltol=1e-4 abstol=1e-13
     - 7 of 10, and 4 of the 5 runs of Results
     - fast ramp near 0.5 us, at tt on two of the ten and in run 3, and at ff_hot on one of the ten
   * - the same with chgtol=1e-16 added
     - 10 of 10
     - none
   * - 25388cb, reltol=1e-4 abstol=1e-13 chgtol=1e-16
     - 15 of 15 (14 distinct netlists)
     - none

With the options in place the figures agree with those of the runs that converged without them: startup_fast 0.919, 1.203 and 0.725 us and startup_slow 545.5 to 545.6, 600.0 to 600.4 and 500.4 us at tt, ss_cold and ff_hot. With chgtol in the options of ``signoff/opamp.toml`` the slew bench runs with it too, where no stop had been seen. On the schematic its rates moved by less than 0.03 % (``signoff sim signoff/opamp.toml slew --schematic`` with and without the option, sr_rise 5.5228 against 5.5228 V/us and sr_fall 8.4389 against 8.4371 V/us at tt).
