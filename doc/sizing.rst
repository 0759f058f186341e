Square-law sizing
=================

``todampsizer size SPEC`` sizes opamp_core by the square-law method of the course report (Two-stage op-amp, schematic-level design, layout and post-layout simulation, Appendix, sections 2.1 to 2.6). It is the first estimate of a sizing. The tables and the refinement on simulation come after it.

Method
------

The specification file holds one ``name value`` pair a line, in SI units with SPICE suffixes (``10p``, ``5meg``, ``200u``), and ``#`` starts a comment.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Range
   * - vdd
     - V
     - supply voltage
     - 1 V to 3.63 V
   * - idd_max
     - A
     - greatest supply current
     - 100 nA to 100 mA
   * - cl
     - F
     - load capacitance
     - 10 fF to 10 nF
   * - slew
     - V/s
     - least slew rate
     - 10 kV/s to 1 GV/s
   * - gbw
     - Hz
     - least unity-gain bandwidth
     - 1 kHz to 10 GHz
   * - vov
     - V
     - overdrive of every device
     - 50 mV to 1 V
   * - kn, kp
     - A/V2
     - k' = uCox of the NMOS and the PMOS
     - 1 uA/V2 to 1 mA/V2
   * - wl8
     - 
     - W/L of the bias master M8
     - 0.1 to 1000
   * - length (optional)
     - m
     - channel length of every device, 1 um if not given
     - the kit's range of each device
   * - ibias, itail, iout (optional)
     - A
     - currents of M8, M5 and M7
     - 1 nA to 10 mA
   * - cc (optional)
     - F
     - Miller capacitance, 0.22 CL if not given
     - 10 fF to 100 pF
   * - gm1 (optional)
     - S
     - transconductance of each input device
     - 1 nS to 100 mS
   * - bias_floor (optional)
     - A
     - least current that opamp_bias delivers to M8
     - 1 uA to 10 uA
   * - bias_spread (optional)
     - 
     - greatest over least delivered current
     - 1 to 10
   * - gain, pm (for refine)
     - dB, deg
     - least open-loop gain and phase margin, which refine holds with 10 % margin
     - 1 to 200, 1 to 90
   * - gain_stretch (optional, for refine)
     - dB
     - least gain of a stretch row, which refine holds with 0.5 dB to spare for the layout
     - 1 to 200

A value outside its range is refused with the range named, because the method means nothing there (a k' of 1e-15 A/V2 asks for a width of kilometres). The range of bias_floor is what the reference can deliver (section Reference below). A number needs its SPICE suffix, so ``cl 10`` is 10 F and is refused, and ``10pF`` is refused as text.

The steps follow the course report.

1. Cc is 0.22 CL unless the file gives it. A given Cc below 0.22 CL is sized with one warning line on stderr, because the method's phase-margin estimate rests on that rule and is then optimistic.
2. The tail current is I5 = SR Cc and the output current I7 = SR (CL + Cc) unless the file gives them. M8 takes ibias, or by default the current that the square law gives for (W/L)8 at the overdrive.
3. M5 and M7 are whole units of M8, so (W/L)5 and (W/L)7 are (W/L)8 times those counts. Each count is its current ratio (I5/I8 or I7/I8) rounded to the nearest whole number. Where that count would miss a target that the unrounded ratio meets, the ratio is rounded up instead. The targets of M5 are SR Cc and, when gm1 is not given, the tail current 2 pi Cc GBW Vov of the bandwidth row, and the target of M7 is SR (CL + Cc). A need of 13.01 units therefore gets 14 and one of 12.99 gets 13, while a given current of 13.49 units above its targets gets 13. A ratio below one is refused with the inputs that would raise it (a lower ibias or wl8, with bias_floor where the reference is sized, or a higher slew, itail or iout). The mirrors then deliver the count times I8, and every later step uses these currents.
4. M1 to M4 carry I5/2 each. (W/L)1 = 2 I1/(k'p Vov^2), or gm1^2/(2 k'p I1) when gm1 is given, and (W/L)3 = 2 I3/(k'n Vov^2).
5. (W/L)6 follows from the systematic-offset condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5.
6. Every other computed W/L is rounded down to an even integer. (W/L)8 is a design input and is taken as given.
7. The figures are GBW = gm1/(2 pi Cc), with gm1 = 2 I1/Vov unless given, the internal slew limit I5/Cc and the output-stage limit I7/(CL + Cc). The lower of the two limits is the slew rate. The supply current is I5 + I7 + I8.
8. A figure meets its row when it reaches the limit within 1e-9 of the limit, compared before any rounding for print, so a figure exactly at its limit is met. The command prints the whole table and exits 1 when a row is not met, and still writes the sizes file of ``--json``.

For a sizes file that the netlist step and the layout can use, the sizer also splits each device into fingers and draws the passives. Every finger lies within the kit's widest (``pmosHV_maxW`` and ``nmosHV_maxW`` of the PCell library's ``sg13g2_tech.json``, 10 um), the pair and the mirror load have even finger counts because the layout interdigitates each with its twin, and M5 and M7 repeat the fingers of M8, from which the layout builds all three. Cc is a square of cap_cmim at the kit's typical area capacitance (``cap_carea`` of ``cap_typ``), and Rz = (1 + CL/Cc)/gm6 is the least even count of rppd segments of 1 um width and at most 13 um length at the kit's typical sheet resistance (``rsh_rppd`` of ``res_typ``), so that the chain ends beside Cc. refine draws Cc and Rz by the same procedure. The perimeter term of cap_cmim and the heads of rppd are left out, about 0.3 % and 2 % of these values. Every size is then held to the kit's ranges of finger width, length and finger count, which the netlist step holds again for every sizes file it reads.

``todampsizer check-ratios SIZES`` reads a sizes file and holds the mirror ratios (M2 to M1, M4 to M3, M5 and M7 to M8 against their currents) and the systematic-offset condition to 1 %. It names the condition and both sides of any that fail.

Hand calculation of the course report
-------------------------------------

The course report (Appendix, sections 2.1 to 2.4 and 2.6) takes I8 = 10 uA, I5 = 40 uA, I7 = 80 uA, Cc = 2 pF, CL = 10 pF, k'n = 125 uA/V2, k'p = 60 uA/V2, Vov = 0.2 V, gm1 = 200 uA/V and (W/L)8 = 10. Its hand results are below, with the output-stage limit added from the same numbers. ``tests/size.test`` compares the sizer's method with this table.

.. csv-table:: Hand calculation on the course report's inputs
   :header: Quantity, Hand value, Unit
   :name: hand-course-report

   M1, 16, W/L
   M2, 16, W/L
   M3, 8, W/L
   M4, 8, W/L
   M5, 40, W/L
   M6, 32, W/L
   M7, 80, W/L
   M8, 10, W/L
   gbw, 15.92, MHz
   slew_internal, 20, V/us
   slew_output, 6.667, V/us
   slew, 6.667, V/us

The raw square-law values are 16.67 for M1 and M2 and 8.33 for M8. The report uses 16 for the pair and takes 10 for M8 as a choice, and the method keeps both by rounding down to an even integer and by taking (W/L)8 as given.

``todampsizer size`` sizes the report's own inputs (``tests/cases/course_report.spec``) and prints these W/L, 15.92 MHz, 20 V/us inside and 6.667 V/us at the output. The report's Cc of 2 pF lies below 0.22 CL = 2.2 pF, which gives the warning line of step 1. With Cc raised to 2.2 pF (``tests/cases/course_report_rule.spec``) the command gives the same sizes, 14.47 MHz, 18.18 V/us inside and 6.557 V/us at the output.

Starting point on SG13G2
------------------------

``design/opamp.spec`` holds the inputs of our block: 3.3 V, a load of 10 pF, the specification's slew rate (5 V/us), bandwidth (10 MHz) and supply current (151 uA), the bias of 2.5 uA that the benches give at every corner (the ss_cold floor), an overdrive of 0.2 V, and k'n = 106 uA/V2 and k'p = 28.2 uA/V2 from the probe of the kit's models at tt (``doc/probe/devices.sp``, printed values in ``doc/probe/devices.out``). The file gives the tail and output currents as five and 27 units of M8 (12.5 uA and 67.5 uA). Taken from the slew rate instead, they would be 4.4 and 24.4 units, which step 3 rounds up to 5 and 25, because 4 and 24 would miss the slew rate.

``todampsizer size design/opamp.spec`` prints the table below and exits 1, because the square law's bandwidth misses its row (point 1 below). Because the file gives ``bias_floor`` and ``bias_spread``, the command also sizes the reference opamp_bias from the tables (``doc/opamp_bias.rst``, Hand calculation), and its resistors and predicted currents close the table. ``tests/size.test`` (case size-design-doc) runs the command and compares its output with this copy, line by line.

.. code-block:: text
   :name: size-design-opamp

   device  type    W/L     W/L (um)  fingers  current (uA)  overdrive (V)
   M1      pmos     10         10/1        2          6.25          0.211
   M2      pmos     10         10/1        2          6.25          0.211
   M3      nmos      2          2/1        2          6.25          0.243
   M4      nmos      2          2/1        2          6.25          0.243
   M5      pmos     25         25/1        5          12.5          0.188
   M6      nmos     20         20/1        2          67.5          0.252
   M7      pmos    135        135/1       27          67.5          0.188
   M8      pmos      5          5/1        1           2.5          0.188

   Cc 2.2 pF (cap_cmim 38.3 um square), Rz 10.37 kohm (rppd 4 x 1/9.97 um)

   figure                                          value   specification  verdict
   supply current                                82.5 uA       <= 151 uA  met
   unity-gain bandwidth, gm1/(2 pi Cc)         4.521 MHz       >= 10 MHz  NOT MET
   slew rate inside, I5/Cc                    5.682 V/us
   slew rate at the output, I7/(CL + Cc)      5.533 V/us
   slew rate, the lower of the two            5.533 V/us       >= 5 V/us  met

   reference: RB 165.8 kohm, RV 331.3 kohm, RD 529.9 kohm (rhigh)
   corner   delivered (uA)    branch (uA)       own (uA)
   tt                2.829            0.5          7.085
   ss_cold           2.625         0.3618          6.172
   ff_hot            3.054         0.6579          8.017
   over the 3 corners of opamp.limits.toml: least 2.625 uA at ss_cold, greatest 3.054 uA at ff_hot
   spread 1.16, detector threshold 1.414 uA

The reference that we build is sized over the 20 crossings of the range and the three corners, not over the corners alone, by the same command with ``--limits build/bias_sweep/crossings.toml``, the configuration that ``make bias-sweep`` writes (``doc/opamp_bias.rst``, Redesign over the range). Over the corners alone RV comes out 17 % higher, and the least current of the range would fall below the floor.

Beside the hand sizing of opamp_core (``doc/opamp.rst``, Hand calculation):

.. list-table::
   :header-rows: 1

   * - Device or figure
     - size on design/opamp.spec
     - hand sizing of opamp_core
   * - M1, M2
     - 10/1 at 6.25 uA
     - 150/0.5 at 5 uA
   * - M3, M4
     - 2/1 at 6.25 uA
     - 4/1 at 5 uA
   * - M5
     - 25/1 at 12.5 uA
     - 12/1 at 10 uA
   * - M6
     - 20/1 at 67.5 uA
     - 56/1 at 70 uA
   * - M7
     - 135/1 at 67.5 uA
     - 84/1 at 70 uA
   * - M8
     - 5/1 at 2.5 uA
     - 3/1 at 2.5 uA
   * - Cc
     - 2.2 pF
     - 1.31 pF
   * - Rz
     - 10.37 kOhm
     - 13.6 kOhm
   * - GBW, gm1/(2 pi Cc)
     - 4.52 MHz
     - 13.9 MHz
   * - Slew rate inside / at the output
     - 5.68 / 5.53 V/us
     - 7.6 / 5.9 V/us

The square law is off for these thick-oxide devices in three places.

1. **Input pair.** At an overdrive of 0.2 V the method gives gm1 = 2 I1/Vov = 62.5 uS, a gm/ID of 10 /V, and 4.52 MHz. For 10 MHz at Cc = 2.2 pF the pair needs gm1 = 138 uS at 6.25 uA, a gm/ID of 22 /V. Given ``gm1 138.2u`` in the same file, the method asks for W/L = 54 at an overdrive of 91 mV and reports 9.998 MHz, just short of the row. That overdrive lies near weak inversion, where gm/ID no longer grows as 2/Vov: the probe's pair device reaches 22.9 /V at W/L = 300 and 5 uA, and the tables of the next step show that no width gives more than about 21 /V at ff_hot. The square law promises any gm/ID that a small enough overdrive asks for. The hand sizing went the other way: a wide, short pair at the highest gm/ID the device gives, and Cc of 1.31 pF, below the 0.22 CL rule, with Rz on the second pole to hold the phase margin. ``size`` warns of that Cc, because its phase-margin estimate rests on the rule.

2. **Gain.** The square law holds no output conductance, so the method says nothing of the gain row (70 dB). The probe shows that at the same current the NMOS M6 has ten times the output conductance of the PMOS M7, and M6 sets the second stage's gain.

3. **k' and overdrive.** k' comes from a two-point fit at VGS of 0.9 V and 1.1 V, an overdrive of about 0.3 V to 0.5 V. Below that, the devices leave the square law, and the fit does not say by how much. The overdrive column of the table is the square law's, not the kit's.

The gm/ID tables of the next step, swept in ngspice from the kit's models at each corner, replace k', the overdrive and the missing output conductance.

Reference
---------

When the file gives ``bias_floor`` and ``bias_spread``, ``size`` also sizes the reference opamp_bias (``doc/opamp_bias.rst``, Hand calculation). RV is found by bisection so that the least delivered current over the corners lies 5 % above the floor, and it is drawn as 28 segments of rppd, 1 um wide. The length of a segment bounds the floors that the reference can serve.

- The longest segment is the kit's ``rppd_maxL`` of 1 mm. There the VGS/R share is small and the PTAT copy carries most of the current, so the least floor served is 0.838 uA over the three corners of ``signoff/opamp.limits.toml`` and 0.818 uA over the 20 crossings and the three corners.
- The shortest segment is 6 um. The sizer leaves out the heads of each segment (35 ohm each at 1 um width), and below 6 um they take the whole 5 % margin at the least corner. The greatest floor served is 13.13 uA over the corners and 10.48 uA over the crossings.

``bias_floor`` is therefore held to 1 uA to 10 uA, which both configurations serve. A floor outside what the corners of the ``--limits`` file serve is refused with that range named. The table below gives the least current predicted at the three corners and the one simulated in an operating point of the sized cell, with a diode M8 on ibias at each corner. At 15 uA, which ``size`` refuses, the heads bring the least current below the floor.

.. list-table::
   :header-rows: 1

   * - bias_floor
     - RV segment
     - least predicted
     - least simulated
   * - 1 uA
     - 331.5 um
     - 1.05 uA at ss_cold
     - 1.052 uA at ss_cold
   * - 10 uA
     - 8.18 um
     - 10.5 uA at ff_hot
     - 10.16 uA at ff_hot
   * - 13 uA
     - 6.06 um
     - 13.65 uA at ff_hot
     - 13.06 uA at ff_hot
   * - 15 uA
     - 5.17 um
     - 15.75 uA at ff_hot
     - 14.95 uA at ff_hot

The table of the reference also gives its own supply current at each corner, which is the three branches of the multiplier and MV1, the detector's copy MD1 of the delivered current and the weak pull-ups MD3 and MS2. It reads about 10 % below an operating point of the cell (7.085 uA against 7.863 uA at tt for ``design/opamp.spec``), mostly because MD3 is scaled from the 4 um table. M8 draws the delivered current. Where the reference and M8 together draw more than half of ``idd_max`` at the corner of their greatest sum, ``size`` prints one warning line on stderr that names ``bias_floor``, in the wording that refine uses for its simulated currents. On ``tests/cases/size_share.spec`` it reads::

   the reference and M8 draw 8.3 uA, more than half of idd_max (15 uA); lower bias_floor to leave the amplifier more
