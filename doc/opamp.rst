opamp_core
==========

opamp_core is the two-stage Miller amplifier of the block. A PMOS pair M1, M2 with its own n-well tied to the common source (tail) drives the NMOS mirror M3, M4. The second stage is the NMOS common source M6 with the PMOS current source M7. M5 feeds the tail, and M8 takes the bias current that opamp_bias sinks from the ibias port and sets the gates of M5 and M7. The Miller capacitor Cc (cap_cmim) runs from the first-stage output st1 through the nulling resistor Rz (rppd segments in series) to out, with its bottom plate on out because out is driven.

The top cell opamp holds opamp_core, the reference opamp_bias (``doc/opamp_bias.rst``) and the clamp switch on out, and has the ports vdd, vss, inp, inn, out, en, clamp and bias_ok. ibias is a net inside it.

Sizes
-----

The sizes in ``design/opamp_sizes.json`` are written by ``todampsizer refine`` for ``design/opamp.spec`` (``doc/refine.rst``), and ``make`` writes ``build/cells/opamp_core.spice``, ``build/cells/opamp.spice``, their device records and the layouts from them.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current at the least bias
   * - M1, M2
     - sg13_hv_pmos
     - 51.06/0.5
     - 6
     - 2.943 uA
   * - M3, M4
     - sg13_hv_nmos
     - 1.94/1
     - 2
     - 2.943 uA
   * - M5
     - sg13_hv_pmos
     - 7.7/1
     - 2
     - 5.886 uA
   * - M6
     - sg13_hv_nmos
     - 42.68/1
     - 44
     - 64.74 uA
   * - M7
     - sg13_hv_pmos
     - 84.7/1
     - 22
     - 64.74 uA
   * - M8
     - sg13_hv_pmos
     - 3.85/1
     - 1
     - 2.943 uA
   * - Cc
     - cap_cmim
     - 22.21 x 22.21
     -
     - 0.74 pF typical, 0.81 pF at wcs
   * - Rz
     - rppd
     - 8 x (1 x 10.7)
     -
     - 22.3 kOhm typical

The currents are those at the least current that opamp_bias delivers over the three corners, 2.943 uA at ss_cold, which refine measures with the bias bench. The whole amplifier then takes 73.6 uA, and the reference its own 5.9 uA to 12.4 uA on top (``doc/refine.out``). M3, M4 and M6 work at gm/ID = 10, which refine chose over 12 because the smaller devices let Cc shrink (``doc/refine.rst``). Over the range the reference delivers as little as 2.639 uA (``doc/opamp_bias.rst``), 10 % below the current on which the amplifier is sized, and the amplifier has not yet been simulated at those crossings.

Hand sizing
-----------

The first sizing of opamp_core was made by hand, and it was the one built and signed off up to commit 206842f. It is kept here with its results, and ``doc/refine.rst`` sets it against refine's.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Current at the ss_cold floor
   * - M1, M2
     - sg13_hv_pmos
     - 150/0.5
     - 4
     - 5 uA
   * - M3, M4
     - sg13_hv_nmos
     - 4/1
     - 2
     - 5 uA
   * - M5
     - sg13_hv_pmos
     - 12/1
     - 4
     - 10 uA
   * - M6
     - sg13_hv_nmos
     - 56/1
     - 28
     - 70 uA
   * - M7
     - sg13_hv_pmos
     - 84/1
     - 28
     - 70 uA
   * - M8
     - sg13_hv_pmos
     - 3/1
     - 1
     - 2.5 uA
   * - Cc
     - cap_cmim
     - 29.5 x 29.5
     -
     - 1.31 pF typical, 1.44 pF at wcs
   * - Rz
     - rppd
     - 4 x (1 x 13)
     -
     - 13.6 kOhm typical

With 2.5 uA from ibias the hand-sized amplifier takes 82.5 uA.


We follow the hand calculations of the course report (Two-stage op-amp, schematic-level design, layout and post-layout simulation, Appendix), with the design review's budget in place of the report's rule Cc >= 0.22 CL.

Device numbers come from a short ngspice probe of the kit's models at tt and 27 C (``doc/probe/devices.sp``, printed values in ``doc/probe/devices.out``, remade by ``make probe``).

.. list-table::
   :header-rows: 1

   * - Quantity
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - VT from a two-point square-law fit (VGS 0.9 V and 1.1 V)
     - 0.61 V
     - 0.62 V
   * - k' = uCox
     - 106 uA/V2
     - 28.2 uA/V2
   * - VGS of a diode at its current
     - 0.747 V (M3 at 5 uA)
     - 0.861 V (mirror unit at 2.5 uA)
   * - gm/ID of the pair device at 5 uA, W/L = 300
     -
     - 22.9 /V
   * - VSG of the pair device at 5 uA, body at source / 1.1 V above it
     -
     - 0.556 V / 0.978 V

The steps are as follows.

1. **Cc.** The smallest Cc that holds 60 deg with Rz on the second pole is about 1.3 pF (design review, findings 1 and 2). A 29.5 um square of cap_cmim gives 1.31 pF at typical (probe) and about 1.44 pF at wcs.

2. **Tail current.** The falling edge is SR = I5/(1.1 Cc). With 5 V/us, 10 % margin and 5 % for the 20 % to 80 % measure, I5 = 5 V/us x 1.44 pF x 1.155 = 8.3 uA, rounded up to 10 uA for bandwidth.

3. **Output current.** The rising edge is SR = I7/(CL + 1.1 Cc + Cpar) with Cpar = 0.5 pF, so I7 = 5 V/us x 11.94 pF x 1.155 = 69 uA, taken as 70 uA.

4. **Mirror unit.** M8 takes 2.5 uA, so M5 and M7 are 4 and 28 fingers of the same 3 um/1 um unit. At 2.5 uA a finger and an overdrive of 0.25 V the square law gives W/L = 2 I/(k'p Vov2) = 2.84, taken as 3. The probe gives VSG = 0.861 V, an overdrive of 0.24 V. L = 1 um keeps the output resistance of M7 high.

5. **Mirror load.** M3 and M4 carry 5 uA. At an overdrive of 0.15 V, W/L = 2 x 5 uA/(106 uA/V2 x 0.0225 V2) = 4.2, taken as 4 (two fingers of 2 um/1 um).

6. **Second stage.** The systematic-offset condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 gives (W/L)6 = 2 x 4 x 84/12 = 56, so M6 is 28 fingers of 2 um/1 um and carries 70 uA at VGS = 0.747 V, equal to that of M3. Its gm is 785 uS (probe).

7. **Input pair.** The bandwidth asks for gm1 = 2 pi GBW Cc. For 15 MHz at tt, gm1 = 123 uS, and the square law would give W/L = gm1^2/(2 k'p I1) = 54 at an overdrive of 81 mV. That overdrive is in weak inversion, where the square law no longer holds: gm/ID cannot exceed 1/(n UT). The tables of ``todampsizer tables`` (``doc/tables.rst``) put that limit for the PMOS at L = 0.5 um near 25.6 /V at tt and 21.1 /V at ff_hot, where the bandwidth is lowest. The pair is therefore made wide and short, 150 um/0.5 um (W/L = 300), which reaches gm/ID = 22.9 and gm1 = 114 uS. The hand figure is then GBW = gm1/(2 pi Cc) = 13.9 MHz.

8. **Rz.** Rz = (1 + CL/Cc)/gm6 = (1 + 10/1.31)/785 uS = 11.0 kOhm puts the zero on the second pole. We take four segments of 1 um x 13 um (13.6 kOhm), which places the left-half-plane zero at 1/(2 pi Cc (Rz - 1/gm6)) = 9.8 MHz, a little below the second pole at gm6/(2 pi (CL + Cpar)) = 11.9 MHz. The third pole, Rz with the 0.2 pF on st1, lies near 58 MHz. The choice trades phase margin at ss_cold for bandwidth at ff_hot, as the sweep of the segment length on the schematic shows (``doc/probe/rz_sweep.out``, written by ``doc/probe/rz_sweep.sh`` through ``make probe`` on the hand sizing):

   .. list-table::
      :header-rows: 1

      * - Segment length
        - gbw at ff_hot
        - pm at ss_cold
      * - 10 um
        - 10.48 MHz
        - 77.7 deg
      * - 12.5 um
        - 11.45 MHz
        - 72.3 deg
      * - 13 um
        - 11.68 MHz
        - 70.7 deg
      * - 13.75 um
        - 12.07 MHz
        - 68.0 deg

9. **Gain.** With the amplifier's operating point at tt as a follower at VDD/2 (probe: gm1 = 115 uS, gds2 = 0.40 uS, gds4 = 0.65 uS, gm6 = 797 uS, gds6 = 6.6 uS, gds7 = 0.64 uS), A1 = gm1/(gds2 + gds4) = 110 and A2 = gm6/(gds6 + gds7) = 110, so the gain is 81.6 dB. The NMOS M6 has ten times the output conductance of M7 at the same current and sets the second stage's gain.

10. **Phase margin.** PM = 90 - atan(GBW/p2) + atan(GBW/z) - atan(GBW/p3) = 90 - 49.4 + 54.8 - 13.4 = 82 deg at tt.

11. **Slew rate.** At tt, I5/Cc = 7.6 V/us falling and I7/(CL + Cc + Cpar) = 5.9 V/us rising. At ss_cold, with Cc at wcs, 6.9 V/us and 5.9 V/us.

Results of the hand sizing
--------------------------

The schematic figures come from ``signoff sim signoff/opamp.toml ac --schematic`` and the same for slew, on commit ccd95df. A rerun with the bench conditions of commit 64561da gave the same figures to the printed digits. The extracted figures come from ``signoff run signoff/opamp.toml`` (signoff 1.6c, parasitics "rc") in ``.ci/run`` on a clean clone of commit 64561da. All runs are of 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Hand, tt
     - Schematic tt / ss_cold / ff_hot
     - Extracted tt / ss_cold / ff_hot
   * - Gain (dB)
     - >= 70
     - 81.6
     - 81.57 / 81.79 / 81.16
     - 81.57 / 81.79 / 81.17
   * - Unity-gain bandwidth (MHz)
     - >= 10
     - 13.9
     - 15.45 / 23.42 / 11.68
     - 15.36 / 22.95 / 11.66
   * - Phase margin (deg)
     - >= 60
     - 82
     - 76.3 / 70.7 / 71.7
     - 74.4 / 68.2 / 70.4
   * - Slew rate, rising (V/us)
     - >= 5
     - 5.9
     - 5.84 / 5.80 / 5.89
     - 5.89 / 5.83 / 5.95
   * - Slew rate, falling (V/us)
     - >= 5
     - 7.6
     - 6.55 / 6.04 / 7.32
     - 6.59 / 6.09 / 7.32

The Rz chain carries no DC current because it ends at Cc, and Magic leaves each rppd body of the chain floating behind 1e15 ohm (row ``tool:pex:rppd_body`` of ``signoff/pending``). In some runs ngspice's first operating-point solve then reported a singular matrix at a node of that chain and converged by gmin stepping, with figures inside the spread of the others. Which runs did so changed from one extraction to the next: on the run of commit 64561da, 6 of the 60 mismatch runs, and on commit c2de37b the tt slew run and 6 mismatch runs. On commit 8a85b71, with refine's sizes, the operating point of the extracted slew run at ss_cold diverged altogether. Since commit 8f2e828 the configuration sets ``rshunt=1e12`` for every run, 1e12 ohm from every node to ground. The diverged run then gave 5.743 V/us rising and 7.091 V/us falling, the same as a run of the same sizes without the shunt whose operating point had converged, and no run of ``.ci/run`` on 8f2e828 reported a singular matrix.

Over 30 mismatch samples at tt the extracted netlist gave at least 81.49 dB (sample 24), 14.31 MHz (sample 1), 72.7 deg (sample 2), 5.63 V/us rising (sample 1) and 6.18 V/us falling (sample 1). Each is the least of its figure over the samples of the run on commit 64561da, so they come from different samples.

Where the hand calculation and the simulation part:

- The bandwidth is highest at ss_cold, not lowest. With a fixed bias current, gm/ID of the pair rises as the temperature falls, and at ff_hot it is lowest. ff_hot is therefore the bandwidth's worst corner until the reference gives more current there.
- The simulated bandwidth is above gm1/(2 pi Cc) because the zero of Rz lies below the crossing and lifts the gain there.
- The hand phase margin leaves out the mirror pole and its zero at mir, and the junction capacitance of the wide pair. It lies 6 deg above the simulation at tt.
- The falling edge reads 14 % under I5/Cc, more than the 2 % to 10 % that the design review saw on its circuit. We have not yet split this loss into its causes. The rising edge, which is the binding one, reads 1.5 % under I7/(CL + Cc + Cpar) at tt.
- The schematic figures of the 13 um row of the Rz sweep, made with the kit's corner libraries outside signoff, equal signoff's schematic figures to the printed digits, so both set up the same corners.

Layout
------

``layout/opamp_core.py`` draws opamp_core with KLayout from its device record (``build/cells/opamp_core.devices.json``, written by ``todampsizer netlist`` with the netlist), and ``layout/opamp.py`` places that cell's GDS and that of opamp_bias in the top cell and labels the ports from the top's record. The PMOS current sources run along the top beside the vdd rail in two diffusion islands side by side: M7, M5 and M8 in the first and M5 and M7 in the second, so that M8 lies in the middle with M5 on either side of it. Each island has a dummy at both ends. The input pair is one row of A B B A groups (A for M1, B for M2) in its own n-well, inside an n+ ring on tail and a p+ ring on vss, with a dummy at each end. M3 and M4 (D A B B A D) and M6 sit along the vss rail at the bottom, and Rz and Cc fill the right side. Every end dummy has its gate, drain and source on one net. Ports are labelled on metal in both cells. With the sizes of ``design/opamp_sizes.json`` opamp_core measures 2263 um2 (signoff run of ``make`` on the tree of commit 066d655). The sizes of commit ffb9c20 measured 2406 um2. The sizes of commit 3842eee, with a pair of 20 fingers of 9.4 um and Cc = 2.47 pF, measured 92.98 um x 51.17 um (4758 um2), the earlier pair of 6 fingers of 31.35 um 68.34 um x 53.48 um (3655 um2), and the hand sizing 58.08 um x 55.2 um (3206 um2).

Extraction of opamp_core adds 182.0 fF of wiring capacitance, of which about 36.2 fF is on st1 and 3.6 fF couples out to st1 (the extracted netlist of ``.ci/run`` on commit 42bd1f6, summed over its capacitors). For the hand sizing the same sums gave 155.5 fF, 33.9 fF and 3.4 fF on commit 64561da. Two faults of the extraction are listed in ``signoff/pending`` (rows ``tool:pex:diffusion_area`` and ``tool:pex:rppd_body``) with the schematic run that stands in for them.
