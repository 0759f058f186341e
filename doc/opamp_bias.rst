opamp_bias
==========

opamp_bias is the reference of the block. It sinks from M8 of the amplifier the sum of two currents. A beta multiplier sets a current close to PTAT, and a cascoded copy of it, 2.2 times the branch, is one share. The branch also sets the VGS of an NMOS, which a local loop holds across an rppd resistor, and that VGS/R current is the other. VGS falls with temperature while the PTAT current rises, so the sum moves less over the range than either share, and what is left is mostly the spread of rppd. A detector drives bias_ok, a start-up branch pulls the multiplier out of its zero-current state, and en gates the whole cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 V to 3.6 V
   * - en
     - input
     - high to run the reference, low to gate it off, driven between vss and vdd (through a level shifter from core logic), because a lower high level leaves the reference short of its current
   * - ibias
     - output
     - sinks the bias current from M8 of opamp_core
   * - bias_ok
     - output
     - high once the delivered current is above the detector's threshold

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Size (um)
   * - MB1, MB2
     - beta-multiplier pair, MB2 as K = 16 units of MB1, with RB (16 segments of 1 x 40.32 of rppd) from its source to vss
     - 10/2 a unit
   * - MB3, MB4
     - PMOS mirror of the multiplier, long so that VDD moves the branch little
     - 4/8
   * - MB6, MV1
     - a copy of the multiplier's current sets the VGS of MV1
     - 4/8, 10/2
   * - MV3
     - follower that holds VGS of MV1 across RV (28 segments of 1 x 39.46 of rppd), its drain on ibias
     - 4/1
   * - MP1, MP2
     - the PTAT copy, 2.2 times MB1 with the gate on nb, and its cascode with the gate on y, the drain on ibias
     - 22/2 in 4 fingers, 20/1 in 2
   * - CY
     - cap_cmim on the loop's high-impedance node y, for its stability
     - 10 x 10
   * - MS1, MS2, MS3
     - start-up: MS2 pulls s high while the multiplier is off, MS1 then pulls pb down, and MS3 turns it off once nb rises
     - 0.5/10, ten of 0.5/10 in series, 20/1 in 2
   * - MD1, RD, MD2, MD3
     - detector: MD1 copies the current of M8 into RD (rhigh), and MD2 pulls e down once d reaches its VGS at the current of the weak pull-up MD3
     - M8's size, 6 segments, 2/1, 0.3/10
   * - CE
     - cap_cmim from e to vdd, which holds e high while the supply ramps and the reference is still off
     - 6 x 6
   * - MO1, MO2
     - inverter from e to bias_ok
     - 1/0.5
   * - MI1, MI2, MG1 to MG8
     - inverter to enb and the gating switches: pb and ibias to vdd, nb, y, s, d and the node pc between MP1 and MP2 to vss, and e to vdd, so that bias_ok reads low while en is low
     - 1/0.5

The first reference, up to commit eb64cc1, delivered the VGS/R current alone (MB1, MB2 of 2/2 with K = 4, RV of 24 segments). Its spread over the range and the redesign are in the section Redesign over the range. The sections Results and Sweep over the range give the figures of that first reference.

Hand calculation
----------------

``todampsizer size design/opamp.spec --limits build/bias_sweep/crossings.toml`` sizes the reference from ``bias_floor`` (2.5 uA) and ``bias_spread`` (1.5) over the three corners and the 20 crossings. ``build/bias_sweep/crossings.toml`` is the configuration that ``make bias-sweep`` writes.

1. **RB.** The branch current I solves I RB (1 + gmb/gm) = VGS(MB1) - VGS(MB2), with MB2 of K units whose sources sit on RB. The tables give the difference in moderate inversion, 111.1 mV at 0.5 uA and tt, and gmb/gm of MB2 raises its VGS by 34 % of its source voltage, so RB = 165.8 kOhm for 0.5 uA at tt, sixteen segments of 1 um x 40.32 um.
2. **RV.** The delivered current is VGS(MV1)/RV + w I, with w = 2.2 the width of MP1 over that of MB1. RV is found by bisection so that the least over the 23 corners lies 5 % above the floor, 2.625 uA, and comes to 283.9 kOhm (28 segments of 1 um x 39.46 um). The tool predicts the least, 2.625 uA, at ff, -40 C, 3.0 V, wcs and the greatest, 3.693 uA, at ss, 85 C, 3.0 V, bcs, a spread of 1.41. The sweep of the schematic gives 2.639 uA and 3.674 uA at the same passives and process, at the other temperature of each, so the prediction lies within 0.6 % of both.
3. **Detector.** The threshold is half the predicted tt current, 1.559 uA. MD3 gives about 2.4 uA at tt, at which MD2 needs 0.749 V, so RD = 480.8 kOhm of rhigh, six segments of 0.5 um x 24.75 um.
4. **Clamp.** The top cell's switch XMC (10 um/0.5 um) must hold out below 100 mV against the whole of M7's current. At ff_hot M7 carries 22 units of 3.32 uA, 73 uA, and the switch's on-resistance at VGS = 3.6 V is about 1/(106 uA/V2 x 20 x 3.1 V) = 152 Ohm, which leaves about 11 mV on out.

Over the corners alone, as ``size design/opamp.spec`` sizes it (``doc/sizing.rst``), RV comes out 17 % higher, and the least current of the range would fall to about 2.43 uA. ``tests/reference.test`` holds the predicted tt current within 15 % of an operating point of the committed cell (case reference-delivered-tt), and checks the formula at ff, 85 C, 3.0 V with wcs passives against an operating point within 2 % (case reference-hand-crossing). There VGS(MV1) is 0.468 V across 312.2 kOhm and the branch carries 0.529 uA, which gives 2.663 uA against the 2.639 uA simulated (0.9 %). The VGS/R share reads 1.7 % high because the tool leaves the heads of the rppd segments out of RV.

Results
-------

These are the figures of the first reference. The extracted figures come from ``signoff run signoff/opamp.toml`` in ``.ci/run`` on a clean clone of commit 42bd1f6, and the crossings from ``doc/probe/crossing.sh`` on the extracted netlists of that run (``doc/probe/crossing.out``). The delivered current is read by the bias bench, which holds ibias at VDD - 0.9 V in place of M8.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff, -40 C, 3.0 V, wcs
     - ss, 85 C, 3.0 V, wcs
   * - Delivered current (uA)
     - 2.731
     - 2.768
     - 2.707
     - 2.42
     - 2.459
   * - Supply current of the block (uA)
     - 108.0
     - 108.4
     - 108.2
     - 95.5
     - 96.9
   * - Rising slew rate (V/us)
     - 5.59
     - 5.62
     - 5.63
     - 4.92
     - 4.96
   * - Unity-gain bandwidth (MHz)
     - 14.43
     - 20.20
     - 11.87
     - 17.86
     - 9.94
   * - Phase margin (deg)
     - 77.9
     - 81.0
     - 70.1
     - 81.8
     - 79.8

Over the three corners the delivered current spreads by 1.023, against the 1.02 that the tool predicted, and it stays between the rows ``bias_least`` (at least 2.5 uA) and ``bias_greatest`` (at most 3.75 uA) of ``signoff/opamp.toml``. The tool's tt prediction of 2.886 uA lies 5.7 % above the 2.731 uA measured. Over 30 mismatch samples at tt the supply current reached at most 113.7 uA against the limit of 151 uA. With en low and clamp high the block draws at most 2.03 nA (ff_hot).

Where the passives go against the transistors, the current leaves the budget. At ff, -40 C and 3.0 V with wcs passives, VGS(MV1) is low while RV is high, and the reference delivers 2.42 uA, below the floor. The rising slew rate falls to 4.92 V/us there. At ss, 85 C and 3.0 V with wcs passives it delivers 2.46 uA, the rising slew rate is 4.96 V/us and the bandwidth 9.94 MHz. These misses are listed in ``signoff/pending`` with the row of the crossings study, ``todo:study:crossings``. The floor margin of 15 % covers the tool's prediction at the three corners but not these crossings, and refine sizes the amplifier at the corners only.

Redesign over the range
-----------------------

The first reference delivered 2.118 uA to 3.477 uA over the range, a spread of 1.642, and seven crossings with wcs passives fell below the floor of 2.5 uA (section Sweep over the range). The window of the rows ``bias_least`` and ``bias_greatest`` is 2.5 uA to 3.75 uA, and we aimed at 2.6 uA to 3.75 uA, a spread of at most 1.45, to leave room for mismatch. No size of the VGS/R loop alone reaches it, because the branch current that feeds MV1 falls with the rppd of RB as well, so we took the weighted sum of the PTAT current and the VGS/R current. VGS(MV1) falls with temperature while the PTAT current rises, and the weight sets how much of one cancels the other.

``doc/probe/bias_variants.sh``, run on commit f8476a9, makes each attempt as a scratch netlist of opamp_bias edited from the cells of commit ffb9c20 (``doc/probe/bias_variant.py``) and runs the bias bench at the 23 corners of ``build/bias_sweep/crossings.toml``. Its output is ``doc/probe/bias_variants.out``:

.. literalinclude:: probe/bias_variants.out
   :language: text

- **plain.** The PTAT copy MP1 went straight to ibias, with K = 16 units of 10 um/2 um and the mirror MB3, MB4 at 2 um/2 um. The start-up branch never turned off (MS1 still carried 1.0 uA to 1.5 uA at ss, -40 C), because the wider MB1 held nb too low for MS3 of 2 um/1 um, so the multiplier ran on the start-up current and VDD moved the delivered current by 25 %.
- **cascode.** MS3 at 20 um/1 um turns the start-up off, the mirror at 4 um/8 um and the cascode MP2 on the copy take VDD out (3.0 V to 3.6 V moves the current by 0.6 % at ss, -40 C), and the spread came to 1.410 with the least at 2.403 uA.
- **w30, w22, w20_rv39.** A weight of 3.0 turns the temperature over (the least moves to -40 C and the greatest to 85 C) and the spread rises to 1.451. Between 1.8 and 2.2 the spread stays near 1.40, and what is left is mostly the rppd's own 1.22 between wcs and bcs, which both shares carry.

The tool now sizes this topology (section Hand calculation), with a weight of 2.2 and RV found so that the least over the 23 corners lies 5 % above the floor. The sweep of the schematic on commit f8476a9 (``make bias-sweep BIAS_SWEEP_JOBS=3``, printout in ``doc/bias_sweep.out``) gives

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - Least delivered current
     - 2.639 uA
     - ff, 85 C, 3.0 V, wcs
   * - Greatest delivered current
     - 3.674 uA
     - ss, -40 C, 3.6 V, bcs
   * - Spread
     - 1.392
     -
   * - Own current of the reference, greatest
     - 13.21 uA
     - ff_hot
   * - Delivered at tt, ss_cold, ff_hot
     - 3.123, 2.943, 3.321 uA
     -

Every crossing lies inside the rows, 1.5 % above 2.6 uA at the least and 2.0 % below 3.75 uA at the greatest.

The checks of the new reference, all on the schematic of the sizes of commit f8476a9. Commit 52e76f5 then added MG8, which holds the node pc between MP1 and MP2 at vss while en is low, and which is off while the reference runs:

- **Start-up.** ``signoff sim build/bias_sweep/crossings.toml startup enable --schematic`` at the 23 corners: bias_ok rose 1.00 us to 1.40 us after the start of the 1 us ramp and 500.1 us to 600.4 us after the start of the 1 ms ramp, and every enable pulse settled in 1.06 us to 1.28 us. The first start-up pull-down of 0.5 um/1 um let the multiplier overshoot when en rose, and the PTAT copy then pulled ibias low enough for M7 to lift out to 160 mV against the clamp at every corner. At 0.5 um/10 um it holds out within the enable bench's 100 mV.
- **Loop.** ``doc/probe/bias_loop.sh`` opens the loop of MV1 and MV3 at the gate of MV1 and runs its loop gain (``doc/probe/bias_loop.out``). At the least and greatest crossings and at tt it has 48 dB at DC, a crossing of 5.5 MHz to 8.5 MHz and 84 deg to 85 deg of phase margin.
- **Detector.** The threshold of 1.559 uA lies 41 % below the least delivered current over the range. The enable bench over 30 mismatch samples at the least crossing, ff, 85 C, 3.0 V, wcs (``signoff sim build/bias_sweep/crossings.toml enable --samples 30 --corner ff_85_3v0_wcs --schematic``), settled every pulse of every sample in 1.237 us to 1.288 us, so bias_ok rose in each before the clamp was released.
- **Prediction.** ``tests/reference.test`` (case reference-range-prediction) sizes the reference over the crossings and holds the predicted least and greatest within 10 % of ``doc/bias_sweep.out``.
- **The fault without start-up.** In the no_startup copy the reference stays dead, and settle fails at tt and at ss_cold (9.999 us, out never rises). At ff_hot the enable run on the extracted netlists stopped at 9.051 us, just as the sequencer took en low in 1 ns, with "Timestep too small". The dead reference leaves ibias at 3.74 V there, above the supply of 3.6 V. Solver options (rshunt 1e10, chgtol at its default, gear, reltol 1e-4), MG8, and the nets of MP1 and MP2 taken out of the extracted netlist did not move that stop, and neither did the floating rppd bodies tied to vss. The enable bench now drives en and clamp with 10 ns edges, with which the same deck runs to its end and settle fails at ff_hot as well. The start-up and enable runs at the 23 corners above were made with the 1 ns edges.

Sweep over the range
--------------------

This sweep is of the first reference. The three corners of the specification pair the ss transistors with wcs passives and the ff transistors with bcs passives. There the VGS of MV1 and RV move the same way and the delivered current barely moves. ``make bias-sweep`` runs the bias bench of ``signoff/opamp.toml`` under ``signoff sim`` at those three corners and at 20 crossings of the range, which are

- ss and ff, each at -40 C and 85 C, at 3.0 V and 3.6 V, with wcs and with bcs passives (16 crossings, named like ``ss_m40_3v0_wcs``),
- sf and fs at 27 C and 3.3 V with typical passives (``sf_tt``, ``fs_tt``),
- tt at 27 C and 3.3 V with wcs and with bcs passives (``tt_wcs``, ``tt_bcs``).

``ss_m40_3v0_wcs`` has the conditions of ss_cold and ``ff_85_3v6_bcs`` those of ff_hot. We kept both so that the 16 crossings are complete, and they give the same figures as the corners.

The schematic figures come from ``make netlists`` and ``make bias-sweep BIAS_SWEEP_JOBS=3`` on commit 5a385b9, whose printout ``doc/bias_sweep.out`` held until the redesign replaced it with the sweep of the new reference. The extracted figures come from ``make bias-sweep BIAS_SWEEP_JOBS=3 BIAS_SWEEP_NETLIST=layout`` on the same commit (``doc/bias_sweep_layout.out``), after a ``make`` that ended with SIGNOFF PASS. That ``make`` started on commit 2db0632, whose sizes, netlist writer and layout scripts are those of 5a385b9. Without ``--schematic``, ``signoff sim`` does not read the netlists of ``build/signoff/opamp``. It extracts ``build/gds/opamp_bias.gds`` again with Magic (parasitics rc) and Netgen in its own folder, and marks each figure ``layout`` in ``values.csv``. ``tools/bias_sweep.tcl`` therefore refuses a layout drawn after the last signoff run extracted it. Its netlist and the one of the signoff run differ only in how the pieces of vdd are numbered.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - VDD (V)
     - Passives
     - Delivered, schematic (uA)
     - Own, schematic (uA)
     - Delivered, extracted (uA)
     - Own, extracted (uA)
   * - tt
     - tt
     - 27
     - 3.3
     - typ
     - 2.732
     - 9.450
     - 2.732
     - 9.448
   * - ss_cold
     - ss
     - -40
     - 3.0
     - wcs
     - 2.769
     - 6.331
     - 2.769
     - 6.331
   * - ff_hot
     - ff
     - 85
     - 3.6
     - bcs
     - 2.708
     - 13.362
     - 2.707
     - 13.356
   * - ss_m40_3v0_wcs
     - ss
     - -40
     - 3.0
     - wcs
     - 2.769
     - 6.331
     - 2.769
     - 6.331
   * - ss_m40_3v0_bcs
     - ss
     - -40
     - 3.0
     - bcs
     - 3.463
     - 4.634
     - 3.463
     - 4.631
   * - ss_m40_3v6_wcs
     - ss
     - -40
     - 3.6
     - wcs
     - 2.779
     - 8.061
     - 2.779
     - 8.061
   * - ss_m40_3v6_bcs
     - ss
     - -40
     - 3.6
     - bcs
     - 3.477
     - 5.079
     - 3.476
     - 5.075
   * - ss_85_3v0_wcs
     - ss
     - 85
     - 3.0
     - wcs
     - 2.460
     - 7.753
     - 2.459
     - 7.751
   * - ss_85_3v0_bcs
     - ss
     - 85
     - 3.0
     - bcs
     - 3.118
     - 8.446
     - 3.117
     - 8.443
   * - ss_85_3v6_wcs
     - ss
     - 85
     - 3.6
     - wcs
     - 2.470
     - 8.941
     - 2.470
     - 8.939
   * - ss_85_3v6_bcs
     - ss
     - 85
     - 3.6
     - bcs
     - 3.131
     - 9.646
     - 3.131
     - 9.644
   * - ff_m40_3v0_wcs
     - ff
     - -40
     - 3.0
     - wcs
     - 2.420
     - 9.108
     - 2.420
     - 9.108
   * - ff_m40_3v0_bcs
     - ff
     - -40
     - 3.0
     - bcs
     - 3.033
     - 10.378
     - 3.032
     - 10.374
   * - ff_m40_3v6_wcs
     - ff
     - -40
     - 3.6
     - wcs
     - 2.430
     - 11.658
     - 2.431
     - 11.657
   * - ff_m40_3v6_bcs
     - ff
     - -40
     - 3.6
     - bcs
     - 3.046
     - 12.330
     - 3.046
     - 12.327
   * - ff_85_3v0_wcs
     - ff
     - 85
     - 3.0
     - wcs
     - 2.118
     - 9.575
     - 2.118
     - 9.573
   * - ff_85_3v0_bcs
     - ff
     - 85
     - 3.0
     - bcs
     - 2.694
     - 11.992
     - 2.693
     - 11.986
   * - ff_85_3v6_wcs
     - ff
     - 85
     - 3.6
     - wcs
     - 2.129
     - 11.826
     - 2.129
     - 11.824
   * - ff_85_3v6_bcs
     - ff
     - 85
     - 3.6
     - bcs
     - 2.708
     - 13.362
     - 2.707
     - 13.356
   * - sf_tt
     - sf
     - 27
     - 3.3
     - typ
     - 2.826
     - 10.421
     - 2.826
     - 10.417
   * - fs_tt
     - fs
     - 27
     - 3.3
     - typ
     - 2.633
     - 8.570
     - 2.633
     - 8.568
   * - tt_wcs
     - tt
     - 27
     - 3.3
     - wcs
     - 2.449
     - 9.173
     - 2.449
     - 9.171
   * - tt_bcs
     - tt
     - 27
     - 3.3
     - bcs
     - 3.085
     - 9.795
     - 3.085
     - 9.793

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Least delivered current
     - 2.118 uA at ff_85_3v0_wcs
     - 2.118 uA at ff_85_3v0_wcs
   * - Greatest delivered current
     - 3.477 uA at ss_m40_3v6_bcs
     - 3.476 uA at ss_m40_3v6_bcs
   * - Spread, greatest over least
     - 1.642
     - 1.641

The extracted currents lie within 1 nA of the schematic ones, so the layout adds nothing to the spread. What we learn from the sweep:

- The passives set the current. With the transistors, temperature and supply held, bcs gives 1.25 to 1.27 times the current of wcs.
- From -40 C to 85 C the current falls by 10 % to 13 %, and ff lies 12 % to 14 % under ss. The corners of the specification count on rppd falling at bcs to offset the fall of VGS(MV1) at ff and at 85 C, and over the range the two are independent.
- From 3.0 V to 3.6 V the current rises by 0.4 % to 0.5 %. sf and fs lie 3.4 % above and 3.6 % under tt.
- Seven crossings, all with wcs passives, deliver less than the 2.5 uA floor of ``bias_least``: ff at 85 C (2.118 and 2.129 uA), ff at -40 C (2.420 and 2.430 uA), tt_wcs (2.449 uA) and ss at 85 C (2.460 and 2.470 uA). None exceeds the 3.75 uA of ``bias_greatest``.
- The spread over the range is 1.642, against the ``bias_spread`` of 1.5 in ``design/opamp.spec`` and the 1.023 of the three corners. The tool sizes RV at the three corners only, so its margin of 15 % over the floor cannot cover the crossings.
- The reference's own current passes the 12 uA of the stretch row ``bias_supply`` at ff with bcs passives and 3.6 V, 13.36 uA at 85 C (ff_hot) and 12.33 uA at -40 C.

These are the bias bench alone. The crossings of ac, slew, op and enable remain open under ``todo:study:crossings`` of ``signoff/pending``.

The sign-off must hold a corner where the reference delivers its least and its greatest current, so ``make test`` runs the sweep on the committed design and checks where the two fall. ``tests/corners.test`` (case corners-extremes-covered) runs ``tools/bias_sweep.tcl -j 2 --cells cells --check signoff/opamp.toml`` on the schematic netlists of ``cells/``, in a scratch folder of its own, and ``make bias-check`` runs the same into ``build/bias_check``. A crossing is covered by a ``[[corner]]`` of ``signoff/opamp.toml`` or its includes with the same process, temperature, supply and passives, whatever its name, so ``ss_m40_3v0_wcs`` is covered by ss_cold. The check prints a line for the least and for the greatest with the crossing, its current and the covering corner, then a verdict line. It exits 1 when either extreme lies at no corner of the sign-off, and also when the configuration or a crossing's figure cannot be read. Where corners tie at an extreme, an uncovered one is named. On the weighted-sum reference the least falls at ff_85_3v0_wcs (2.639 uA) and the greatest at ss_m40_3v6_bcs (3.674 uA), so ``signoff/opamp.toml`` holds both as the corners least_current and greatest_current, and the check passes. Its 25 runs take about 8 s on two cores.

The signoff run on a scratch checkout of commit e05bd1b (``make``, SIGNOFF PASS at the five corners) gave, on the extracted netlists:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delivered (uA)
     - Own (uA)
     - Start-up, 1 us ramp (us)
     - Start-up, 1 ms ramp (us)
     - Settle (us)
   * - least_current (ff, 85 C, 3.0 V, wcs)
     - 2.638
     - 9.471
     - 1.147
     - 600.0
     - 1.428
   * - greatest_current (ss, -40 C, 3.6 V, bcs)
     - 3.674
     - 3.384
     - 1.103
     - 500.0
     - 1.269

The rows bias_least and bias_greatest bind at these two corners, with 5.5 % and 2.0 % to spare. The reference's own current is greatest at ff_hot (11.93 uA against the 12 uA of the stretch row bias_supply). The amplifier's figures at the two corners are in ``doc/refine.rst``, The design after extraction.

The check's own cases are in ``tests/bias_sweep.test``, on planted sweeps and on the configurations of ``tests/cases/bias_check``:

- bias-sweep-covering-renamed, bias-sweep-covering-typical and bias-sweep-covering-one-off match a crossing to a corner, and a corner one condition away (fs, 86 C, 3.05 V, bcs resistors or bcs capacitors) matches nothing.
- bias-sweep-check-least-outside, bias-sweep-check-least-covered, bias-sweep-check-greatest-outside and bias-sweep-check-greatest-covered put two unequal currents at a crossing outside the corners and at a corner, in both orders.
- bias-sweep-check-both-outside, bias-sweep-check-both-covered, bias-sweep-check-res-off, bias-sweep-check-renamed and bias-sweep-check-tie judge whole sweeps, and bias-sweep-check-unknown-corner refuses a current of a corner that the sweep does not hold.
- bias-sweep-check-config-absent, bias-sweep-check-config-garbled, bias-sweep-check-config-no-corners and bias-sweep-check-config-first refuse a configuration that cannot be read, before any file is written.
- bias-sweep-check-main-fail, bias-sweep-check-main-pass, bias-sweep-check-missing-crossing and bias-sweep-check-exit run the script with a stand-in signoff, which must exit 1 on an uncovered extreme or a missing crossing and 0 when both extremes are covered.

Start-up and bias_ok
--------------------

With en tied to vdd and the supply ramped from 0 in 1 us, bias_ok rises 0.95 us (tt), 1.24 us (ss_cold) and 0.75 us (ff_hot) after the start of the ramp (startup bench in ``.ci/run`` on commit beab6fc, the same design). The bench counts bias_ok as high once it lies above half the supply while the supply holds at least 1.8 V. Over a 1 ms ramp the reference is running before the supply reaches 1.8 V, so the bench reads the time at which the supply passes 1.8 V. The bench therefore cannot tell a bias_ok that rose early from one that rose with the reference, and the enable bench of the sequencer is what will judge the order of clamp and bias_ok.

The detector switches at 1.456 uA in a sweep of the current into d, against 1.469 uA by hand from the simulated 0.763 V at the 2.96 uA of MD3 with the narrowing of rhigh (``tests/detector.test``), 0.533 of the delivered tt current. CE was added after the first start-up runs, in which the node e sat below vss during a 1 us ramp and bias_ok followed the supply before the reference ran. MD3 was then shortened from 100 um to 50 um for the same reason at ff_hot.

The kit's PCell library allows at most 10 um of length (``pmosHV_maxL`` of its ``sg13g2_tech.json``). MS2 is therefore a stack of ten 0.5/10 um devices in series, with the length of the earlier 0.5/100 um device. Only the device at the drain takes enb, and the others are held on by vss. With every device on enb, the nodes inside the stack floated once it turned off, were coupled above vdd, and the enable transient stopped. MD3 was first a stack of five 0.5/10 um devices in the same way, but the slow supply ramp of the startup bench stopped on nodes inside it on two extractions (at tt and at ss_cold, "Timestep too small" near VDD = 0.7 V). It is now one 0.3/10 um device, which gives about three times the current of the 0.5/50 um device, and RD follows from that current. The block then draws about 2 uA more (110.1 uA at tt on the schematic, against 108.0 uA with the stack, op bench under signoff sim).

Layout
------

``layout/opamp_bias.py`` draws the cell from its device record. RB, RV and RD lie side by side along the bottom, each with a dummy segment at both ends on vss. Above them a row of NMOS devices on the left and the PMOS devices in their own n-well on the right run up into a channel of Metal2 tracks, and the long devices MS2 and MD3 sit above the channel, MS2 as a row of ten series gates, whose first gate is barred to enb beside a bar that holds the other nine on vss, and MD3 as one gate on vss. The multiplier's units lie in one row in the order D B2 B2 B1 B2 B2 D, with diffusion breaks around MB1. A p+ ring on vss surrounds the cell. With the weighted sum it measures 11658 um2 (signoff run of ``make`` on the tree of commit 066d655), against 109.1 um x 64.7 um (7058 um2) for the first reference on commit 3842eee. The top cell places it above opamp_core and joins ibias and vdd on Metal3, and the clamp switch sits beside the core's second stage. The block measures 16886 um2 on commit 066d655. It measured 112.6 um x 117.3 um (13207 um2) with the core and reference of commit 3842eee, and 11291 um2 with the core of commit bb7ce9a and the first reference.
