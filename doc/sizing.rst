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
   * - vdd
     - V
     - supply voltage
   * - idd_max
     - A
     - greatest supply current
   * - cl
     - F
     - load capacitance
   * - slew
     - V/s
     - least slew rate
   * - gbw
     - Hz
     - least unity-gain bandwidth
   * - vov
     - V
     - overdrive of every device
   * - kn, kp
     - A/V2
     - k' = uCox of the NMOS and the PMOS
   * - wl8
     - 
     - W/L of the bias master M8
   * - length (optional)
     - m
     - channel length of every device, 1 um if not given
   * - ibias, itail, iout (optional)
     - A
     - currents of M8, M5 and M7
   * - cc (optional)
     - F
     - Miller capacitance, at least 0.22 CL
   * - gm1 (optional)
     - S
     - transconductance of each input device

The steps follow the course report.

1. Cc is 0.22 CL unless the file gives it. A given Cc below 0.22 CL is refused, because the method's phase-margin estimate rests on that rule.
2. The tail current is I5 = SR Cc and the output current I7 = SR (CL + Cc) unless the file gives them. M8 takes ibias, or by default the current that the square law gives for (W/L)8 at the overdrive.
3. (W/L)5 and (W/L)7 are (W/L)8 times the exact current ratios I5/I8 and I7/I8. The mirrors then deliver I8 (W/L)5/(W/L)8 and I8 (W/L)7/(W/L)8, and every later step uses these currents.
4. M1 to M4 carry I5/2 each. (W/L)1 = 2 I1/(k'p Vov^2), or gm1^2/(2 k'p I1) when gm1 is given, and (W/L)3 = 2 I3/(k'n Vov^2).
5. (W/L)6 follows from the systematic-offset condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5.
6. Every computed W/L is rounded down to an even integer. (W/L)8 is a design input and is taken as given.
7. The figures are GBW = gm1/(2 pi Cc), with gm1 = 2 I1/Vov unless given, the internal slew limit I5/Cc and the output-stage limit I7/(CL + Cc). The lower of the two limits is the slew rate. The supply current is I5 + I7 + I8.

For a sizes file that the netlist step can read, the sizer also draws Cc as a square of cap_cmim at the kit's typical area capacitance (``cap_carea`` of ``cap_typ``) and Rz = (1 + CL/Cc)/gm6 as rppd segments of 1 um width at the kit's typical sheet resistance (``rsh_rppd`` of ``res_typ``). The perimeter term of cap_cmim and the heads of rppd are left out, about 0.3 % and 2 % of these values.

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

The report's Cc of 2 pF lies below 0.22 CL = 2.2 pF, so ``todampsizer size`` refuses the report's own inputs (``tests/cases/course_report.spec``). The test of the method above gives it Cc directly. With Cc raised to 2.2 pF (``tests/cases/course_report_rule.spec``) the command gives the same sizes, 14.47 MHz, 18.18 V/us inside and 6.557 V/us at the output.

Starting point on SG13G2
------------------------

``design/opamp.spec`` holds the inputs of our block: 3.3 V, a load of 10 pF, the specification's slew rate (5 V/us), bandwidth (10 MHz) and supply current (151 uA), the bias of 2.5 uA that the benches give at every corner (the ss_cold floor), an overdrive of 0.2 V, and k'n = 106 uA/V2 and k'p = 28.2 uA/V2 from the probe of the kit's models at tt (``doc/probe/devices.sp``, printed values in ``doc/probe/devices.out``). (W/L)8 = 5 lets M5 and M7 come out at whole even ratios. With (W/L)8 = 4 they round down to 16 and 96, deliver 10 uA and 60 uA, and miss the slew rate.

``todampsizer size design/opamp.spec`` prints the table below. Because the file gives ``bias_floor`` and ``bias_spread``, the command also sizes the reference opamp_bias from the tables (``doc/opamp_bias.rst``, Hand calculation), and its resistors and predicted currents close the table. ``tests/size.test`` (case size-design-doc) runs the command and compares its output with this copy, line by line.

.. code-block:: text
   :name: size-design-opamp

   device  type    W/L     W/L (um)  fingers  current (uA)  overdrive (V)
   M1      pmos      8          8/1        1           5.5          0.221
   M2      pmos      8          8/1        1           5.5          0.221
   M3      nmos      2          2/1        1           5.5          0.228
   M4      nmos      2          2/1        1           5.5          0.228
   M5      pmos     22         22/1        4            11          0.188
   M6      nmos     22         22/1        4            61          0.229
   M7      pmos    122        122/1       20            61          0.188
   M8      pmos      5          5/1        1           2.5          0.188

   Cc 2.2 pF (cap_cmim 38.3 um square), Rz 10.4 kohm (rppd 4 x 1/10 um)

   figure                                          value   specification  verdict
   supply current                                74.5 uA       <= 151 uA  met
   unity-gain bandwidth, gm1/(2 pi Cc)         3.979 MHz       >= 10 MHz  NOT MET
   slew rate inside, I5/Cc                        5 V/us
   slew rate at the output, I7/(CL + Cc)          5 V/us
   slew rate, the lower of the two                5 V/us       >= 5 V/us  met

   reference: RB 104.5 kohm, RV 248.8 kohm, RD 462.1 kohm (rhigh)
   corner   delivered (uA)    branch (uA)
   tt                2.886              1
   ss_cold           2.875         0.7563
   ff_hot            2.928          1.332
   spread 1.02, detector threshold 1.443 uA

Beside the hand sizing of opamp_core (``doc/opamp.rst``, Hand calculation):

.. list-table::
   :header-rows: 1

   * - Device or figure
     - size on design/opamp.spec
     - hand sizing of opamp_core
   * - M1, M2
     - 8/1 at 5.5 uA
     - 150/0.5 at 5 uA
   * - M3, M4
     - 2/1 at 5.5 uA
     - 4/1 at 5 uA
   * - M5
     - 22/1 at 11 uA
     - 12/1 at 10 uA
   * - M6
     - 22/1 at 61 uA
     - 56/1 at 70 uA
   * - M7
     - 122/1 at 61 uA
     - 84/1 at 70 uA
   * - M8
     - 5/1 at 2.5 uA
     - 3/1 at 2.5 uA
   * - Cc
     - 2.2 pF
     - 1.31 pF
   * - Rz
     - 10.4 kOhm
     - 13.6 kOhm
   * - GBW, gm1/(2 pi Cc)
     - 3.98 MHz
     - 13.9 MHz
   * - Slew rate inside / at the output
     - 5 / 5 V/us
     - 7.6 / 5.9 V/us

The square law is off for these thick-oxide devices in three places.

1. **Input pair.** At an overdrive of 0.2 V the method gives gm1 = 2 I1/Vov = 55 uS, a gm/ID of 10 /V, and 3.98 MHz. For 10 MHz at Cc = 2.2 pF the pair needs gm1 = 138 uS at 5.5 uA, a gm/ID of 25 /V. Given ``gm1 138.2u`` in the same file, the method asks for W/L = 60 at an overdrive of 81 mV and reports 9.998 MHz. That overdrive lies in weak inversion, where gm/ID no longer grows as 2/Vov: the probe's pair device reaches 22.9 /V at W/L = 300 and 5 uA. The tables of the next step show that 25 /V takes a width of 563 um at tt, and that no width gives it at ff_hot, where the limit lies near 21 /V. The square law promises any gm/ID that a small enough overdrive asks for. The hand sizing went the other way: a wide, short pair at the highest gm/ID the device gives, and Cc of 1.31 pF, below the 0.22 CL rule, with Rz on the second pole to hold the phase margin. ``size`` refuses that Cc, because its phase-margin estimate rests on the rule.

2. **Gain.** The square law holds no output conductance, so the method says nothing of the gain row (70 dB). The probe shows that at the same current the NMOS M6 has ten times the output conductance of the PMOS M7, and M6 sets the second stage's gain.

3. **k' and overdrive.** k' comes from a two-point fit at VGS of 0.9 V and 1.1 V, an overdrive of about 0.3 V to 0.5 V. Below that, the devices leave the square law, and the fit does not say by how much. The overdrive column of the table is the square law's, not the kit's.

The gm/ID tables of the next step, swept in ngspice from the kit's models at each corner, replace k', the overdrive and the missing output conductance.
