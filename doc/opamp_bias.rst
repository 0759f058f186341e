opamp_bias
==========

opamp_bias is the reference of the block. A beta multiplier sets a current close to PTAT, that current sets the VGS of an NMOS, and a local loop holds that VGS across an rppd resistor. The resulting current flows straight through M8 of the amplifier, so the amplifier's bias is the VGS/R current with no mirror between. VGS falls with temperature and at the ff process while rppd falls at bcs, so the current barely moves over the corners. A detector drives bias_ok, a start-up branch pulls the multiplier out of its zero-current state, and en gates the whole cell.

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
     - high to run the reference, low to gate it off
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
     - beta-multiplier pair, MB2 as K = 4 units of MB1, with RB from its source to vss
     - 2/2 a unit
   * - MB3, MB4
     - PMOS mirror of the multiplier
     - 2/2
   * - MB6, MV1
     - a copy of the multiplier's current sets the VGS of MV1
     - 2/2
   * - MV3
     - follower that holds VGS of MV1 across RV, its drain on ibias
     - 4/1
   * - CY
     - cap_cmim on the loop's high-impedance node y, for its stability
     - 10 x 10
   * - MS1, MS2, MS3
     - start-up: MS2 pulls s high while the multiplier is off, MS1 then pulls pb down, and MS3 turns it off once nb rises
     - 0.5/1, ten of 0.5/10 in series, 2/1
   * - MD1, RD, MD2, MD3
     - detector: MD1 copies the current of M8 into RD (rhigh), and MD2 pulls e down once d reaches its VGS at the current of the weak pull-up MD3
     - M8's size, 6 segments, 2/1, 0.3/10
   * - CE
     - cap_cmim from e to vdd, which holds e high while the supply ramps and the reference is still off
     - 6 x 6
   * - MO1, MO2
     - inverter from e to bias_ok
     - 1/0.5
   * - MI1, MI2, MG1 to MG7
     - inverter to enb and the gating switches: pb and ibias to vdd, nb, y, s and d to vss, and e to vdd, so that bias_ok reads low while en is low
     - 1/0.5

The architecture planned a sum of the PTAT current and the VGS/R share. In our first probe the PTAT branch spread by 1.82 between ss_cold and ff_hot while the VGS/R loop stayed within 1.1, so the PTAT share only widens the spread and its weight is zero. The multiplier now only biases MV1.

Hand calculation
----------------

``todampsizer size design/opamp.spec`` sizes the reference from ``bias_floor`` (2.5 uA) and ``bias_spread`` (1.5). Its printout is in ``doc/sizing.rst`` (Starting point on SG13G2).

1. **RB.** The branch current I solves I RB = VGS(MB1) - VGS(MB2), with MB2 of K units. The weak-inversion relation gives n UT ln K = 48.7 mV (n UT from the NMOS tables' peak gm/ID of 28.5 /V at L = 2 um). At 0.5 uA/um the pair works in moderate inversion, and the tables give 104.5 mV at 1 uA, so RB = 104.5 kOhm for 1 uA at tt, twelve segments of 1 um x 33.89 um.
2. **RV.** The delivered current is VGS(MV1)/RV at every corner. RV is set so that the least of the three corners lies 15 % above the floor, 2.875 uA, and comes to 248.8 kOhm (24 segments of 1 um x 40.35 um). The tool predicts 2.886 uA at tt, 2.875 uA at ss_cold and 2.928 uA at ff_hot, a spread of 1.02.
3. **Detector.** The threshold is half the predicted tt current, 1.443 uA. MD3 gives about 2.4 uA at tt (the PMOS table at 4 um and a full VSG, scaled to 10 um), at which MD2 needs 0.749 V, so RD = 0.749 V/1.443 uA = 519 kOhm of rhigh. The kit draws rhigh 0.08 um narrower than its drawn width (weff and xw of its model), which the tool reads from the kit, so the six segments are 0.5 um x 26.73 um.
4. **Clamp.** The top cell's switch XMC (10 um/0.5 um) must hold out below 100 mV against the whole of M7's current. At ff_hot M7 carries 26 units of 2.708 uA, 70.4 uA, and the switch's on-resistance at VGS = 3.6 V is about 1/(106 uA/V2 x 20 x 3.1 V) = 152 Ohm, which leaves about 12 mV on out. The enable bench of the sequencer is to measure it.

The tables leave out the body effect of the MB2 units, whose sources sit on RB, so the branch runs below the 1 uA planned. The delivered current depends on it only through the logarithm in VGS(MV1), and ``tests/reference.test`` holds the predicted tt current within 15 % of an operating point of the committed cell.

Results
-------

The extracted figures come from ``signoff run signoff/opamp.toml`` in ``.ci/run`` on a clean clone of commit 42bd1f6, and the crossings from ``doc/probe/crossing.sh`` on the extracted netlists of that run (``doc/probe/crossing.out``). The delivered current is read by the bias bench, which holds ibias at VDD - 0.9 V in place of M8.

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

Sweep over the range
--------------------

The three corners of the specification pair the ss transistors with wcs passives and the ff transistors with bcs passives. There the VGS of MV1 and RV move the same way and the delivered current barely moves. ``make bias-sweep`` runs the bias bench of ``signoff/opamp.toml`` under ``signoff sim`` at those three corners and at 20 crossings of the range, which are

- ss and ff, each at -40 C and 85 C, at 3.0 V and 3.6 V, with wcs and with bcs passives (16 crossings, named like ``ss_m40_3v0_wcs``),
- sf and fs at 27 C and 3.3 V with typical passives (``sf_tt``, ``fs_tt``),
- tt at 27 C and 3.3 V with wcs and with bcs passives (``tt_wcs``, ``tt_bcs``).

``ss_m40_3v0_wcs`` has the conditions of ss_cold and ``ff_85_3v6_bcs`` those of ff_hot. We kept both so that the 16 crossings are complete, and they give the same figures as the corners.

The schematic figures come from ``make netlists`` and ``make bias-sweep BIAS_SWEEP_JOBS=3`` on commit 5a385b9 (printout in ``doc/bias_sweep.out``). The extracted figures come from ``make bias-sweep BIAS_SWEEP_JOBS=3 BIAS_SWEEP_NETLIST=layout`` on the same commit (``doc/bias_sweep_layout.out``), after a ``make`` that ended with SIGNOFF PASS. That ``make`` started on commit 2db0632, whose sizes, netlist writer and layout scripts are those of 5a385b9. Without ``--schematic``, ``signoff sim`` does not read the netlists of ``build/signoff/opamp``. It extracts ``build/gds/opamp_bias.gds`` again with Magic (parasitics rc) and Netgen in its own folder, and marks each figure ``layout`` in ``values.csv``. ``tools/bias_sweep.tcl`` therefore refuses a layout drawn after the last signoff run extracted it. Its netlist and the one of the signoff run differ only in how the pieces of vdd are numbered.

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

Redesign over the range
-----------------------

The sweep above leaves seven crossings with wcs passives below the floor of 2.5 uA. The window of the rows ``bias_least`` and ``bias_greatest`` is 2.5 uA to 3.75 uA, and we aim at 2.6 uA to 3.75 uA, a spread of at most 1.45, to leave room for mismatch. The VGS/R loop alone cannot reach it, because the branch current that feeds MV1 falls with the rppd of RB as well, so we tried the weighted sum of the PTAT current and the VGS/R current. VGS(MV1) falls with temperature while the PTAT current rises, and the weight sets how much of one cancels the other.

``doc/probe/bias_variants.sh``, run on commit f8476a9, makes each attempt as a scratch netlist of opamp_bias edited from the committed cells of ffb9c20 (``doc/probe/bias_variant.py``) and runs the bias bench at the 23 corners of ``build/bias_sweep/crossings.toml``. Its output is ``doc/probe/bias_variants.out``:

.. literalinclude:: probe/bias_variants.out
   :language: text

- **plain.** The PTAT copy MP1 went straight to ibias, with K = 16 units of 10 um/2 um and the mirror MB3, MB4 at 2 um/2 um. The start-up branch never turned off (MS1 still carried 1.0 uA to 1.5 uA at ss, -40 C), because the wider MB1 held nb too low for MS3 of 2 um/1 um, so the multiplier ran on the start-up current and VDD moved the delivered current by 25 %.
- **cascode.** MS3 at 20 um/1 um turns the start-up off, the mirror at 4 um/8 um and a cascode MP2 on the copy (gate on y) take VDD out (3.0 V to 3.6 V moves the current by 0.6 % at ss, -40 C), and the spread came to 1.410 with the least at 2.403 uA.
- **w30, w22, w20_rv39.** A weight of 3.0 turns the temperature over (the least moves to -40 C and the greatest to 85 C) and the spread rises to 1.451. Between 1.8 and 2.2 the spread stays near 1.40, and what is left is mostly the rppd's own 1.22 between wcs and bcs, which both shares carry.

We then made the tool size this topology (weight 2.2, RB from the branch with the body effect of MB2, RV by bisection so that the least over the 23 corners lies 5 % above the floor), on commit 404fcd7. Its sizes swept 2.639 uA at ff, 85 C, 3.0 V, wcs to 3.674 uA at ss, -40 C, 3.6 V, bcs, a spread of 1.392, and the tool predicted both within 0.6 %. On the schematic of those sizes, with refine's amplifier on them, bias_ok rose from both supply ramps and every enable pulse settled at all 23 corners, the loop of MV1 and MV3 had 84 deg of phase margin at the least and greatest crossings, and 30 mismatch samples at the least crossing all settled. A start-up pull-down MS1 of 0.5 um/1 um let the multiplier overshoot when en rose, so that the PTAT copy pulled ibias low and M7 lifted out to 160 mV against the clamp, and one of 0.5 um/10 um mended it. After extraction every row held with at least 11 % margin at the three corners (signoff run on commit 52e76f5).

That design is not on this branch yet, because its no_startup fault is not caught. In the copy without start-up, settle fails at tt and at ss_cold as it must (9.999 us), but at ff_hot the enable run on the extracted netlists stops at 9.051 us, just after en falls, with "Timestep too small". There ibias stands at 3.74 V, above the supply of 3.6 V, with the reference dead. Other solver options (rshunt 1e10, chgtol at its default, gear, reltol 1e-4) stop at the same instant, and a switch that holds the node between MP1 and MP2 at vss while en is low did not mend it either. Signoff then has no figure at ff_hot and reports the fault as not caught. The sized design, its layout and its notes are kept on the branch reference-sum of this repository.

Start-up and bias_ok
--------------------

With en tied to vdd and the supply ramped from 0 in 1 us, bias_ok rises 0.95 us (tt), 1.24 us (ss_cold) and 0.75 us (ff_hot) after the start of the ramp (startup bench in ``.ci/run`` on commit beab6fc, the same design). The bench counts bias_ok as high once it lies above half the supply while the supply holds at least 1.8 V. Over a 1 ms ramp the reference is running before the supply reaches 1.8 V, so the bench reads the time at which the supply passes 1.8 V. The bench therefore cannot tell a bias_ok that rose early from one that rose with the reference, and the enable bench of the sequencer is what will judge the order of clamp and bias_ok.

The detector switches at 1.456 uA in a sweep of the current into d, against 1.469 uA by hand from the simulated 0.763 V at the 2.96 uA of MD3 with the narrowing of rhigh (``tests/detector.test``), 0.533 of the delivered tt current. CE was added after the first start-up runs, in which the node e sat below vss during a 1 us ramp and bias_ok followed the supply before the reference ran. MD3 was then shortened from 100 um to 50 um for the same reason at ff_hot.

The kit's PCell library allows at most 10 um of length (``pmosHV_maxL`` of its ``sg13g2_tech.json``). MS2 is therefore a stack of ten 0.5/10 um devices in series, with the length of the earlier 0.5/100 um device. Only the device at the drain takes enb, and the others are held on by vss. With every device on enb, the nodes inside the stack floated once it turned off, were coupled above vdd, and the enable transient stopped. MD3 was first a stack of five 0.5/10 um devices in the same way, but the slow supply ramp of the startup bench stopped on nodes inside it on two extractions (at tt and at ss_cold, "Timestep too small" near VDD = 0.7 V). It is now one 0.3/10 um device, which gives about three times the current of the 0.5/50 um device, and RD follows from that current. The block then draws about 2 uA more (110.1 uA at tt on the schematic, against 108.0 uA with the stack, op bench under signoff sim).

Layout
------

``layout/opamp_bias.py`` draws the cell from its device record. RB, RV and RD lie side by side along the bottom, each with a dummy segment at both ends on vss. Above them a row of NMOS devices on the left and the PMOS devices in their own n-well on the right run up into a channel of Metal2 tracks, and the long devices MS2 and MD3 sit above the channel, MS2 as a row of ten series gates, whose first gate is barred to enb beside a bar that holds the other nine on vss, and MD3 as one gate on vss. The multiplier's units lie in one row in the order D B2 B2 B1 B2 B2 D, with diffusion breaks around MB1. A p+ ring on vss surrounds the cell. It measures 109.1 um x 64.7 um (7058 um2, signoff runs on commit 3842eee). The top cell places it above opamp_core and joins ibias and vdd on Metal3, and the clamp switch sits beside the core's second stage. The block measured 112.6 um x 117.3 um (13207 um2) with the core of commit 3842eee, and 11291 um2 with the core of commit bb7ce9a.
