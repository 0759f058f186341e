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
     - 68.64/0.5
     - 8
     - 3.958 uA
   * - M3, M4
     - sg13_hv_nmos
     - 2.76/1.07
     - 2
     - 3.958 uA
   * - M5
     - sg13_hv_pmos
     - 21.81/2
     - 3
     - 7.916 uA
   * - M6
     - sg13_hv_nmos
     - 47.95/1.07
     - 35
     - 68.61 uA
   * - M7
     - sg13_hv_pmos
     - 189.02/2
     - 26
     - 68.61 uA
   * - M8
     - sg13_hv_pmos
     - 7.27/2
     - 1
     - 2.639 uA
   * - Cc
     - cap_cmim
     - 25.53 x 25.53
     -
     - 0.98 pF typical, 1.08 pF at wcs
   * - Rz
     - rppd
     - 6 x (1 x 10.44)
     -
     - 16.3 kOhm typical

The currents are those at the least current that opamp_bias delivers over the five corners of the sign-off, 2.639 uA at least_current (ff, 85 C, 3.0 V, wcs), which refine measures with the bias bench. The whole amplifier then takes 79.2 uA, and the reference its own 3.7 uA to 12.4 uA on top (``doc/refine.out``). M3, M4 and M6 work at gm/ID = 10. They are 1.07 um long and M5, M7 and M8 2 um, which lifts the gain over the 80 dB of the stretch row gain_80 at every corner (``doc/refine.rst``). least_current is the least current of the whole range on the schematic (``doc/opamp_bias.rst``, Sweep over the range), so the amplifier is sized where its slew rate and bandwidth are least.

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

Bench run times
---------------

The slew, enable and startup benches are transients on the extracted netlist, which has about 2100 equations, and each Newton iteration there cost about 6 ms in load and factorisation on this machine. The run time of a bench is therefore set by its number of time points. ngspice's ``rusage`` on the tt decks of the signoff run on 137b609 (the tree had uncommitted changes) showed where they went:

- The slew bench took every step of its 4.5 us at its 1 ns limit, 4537 points. Through each edge ngspice's own error control takes steps of a few ns, and the rates are read by interpolation between points, so the 1 ns limit moved them by at most 0.11 % (table below).
- The enable bench took 3792 points. 1800 of its steps lay at the 50 ns limit while the block was off or settled. The rest came in bursts of 30 to 180 steps, down to 4 ps, wherever en, clamp or bias_ok switched. ngspice lowers trtol from 7 to 1 for a deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in each log), and with the chgtol of ``signoff/opamp.toml`` its error control keeps these steps short.
- The fast ramp of the startup bench took 930 of its 1228 steps at the 20 ns limit after bias_ok had risen, and the slow ramp 2015 of its 2168 steps at its 0.5 us limit. At every corner bias_ok is already high when the supply passes 1.8 V, so the slow figure was the first point past that crossing and read up to one step late.

We raised the limits as follows and left the tolerances alone:

.. list-table::
   :header-rows: 1

   * - Bench
     - Old
     - New
     - Reason
   * - slew
     - ``tran 1n 4.5u``
     - ``tran 10n 4.5u``
     - ngspice's own steps through each edge are shorter than the limit
   * - enable
     - ``tran 50n 96u``
     - ``tran 50n 96u 0 200n``
     - the limit only bounds the steps while the block is off or settled
   * - startup, fast ramp
     - ``tran 10n 20u 0 20n``
     - ``tran 10n 20u 0 200n``
     - as for enable, after bias_ok has risen
   * - startup, slow ramp
     - ``tran 1u 1.02m 0 0.5u``
     - ``tran 1u 1.02m 0 2u``
     - the row's limit of 1002 us lies 2 us past the end of the ramp. A bias_ok that is already high now reads the 1.8 V crossing interpolated between points, which does not depend on the step

The enable bench now takes 2459 points at tt, the fast ramp 389 and the slow ramp 672. Newton's path changes with the steps, so we ran the new decks on several extractions (Convergence, below).

``doc/probe/bench_steps.sh`` writes the old decks of HEAD beside the new ones and runs both under one ``signoff sim`` at -j 2, which extracts the layout of the last signoff run again. A wrapper around ngspice records the wall and CPU seconds of each run. The table comes from ``doc/probe/bench_steps.out``, run on commit 137b609 with uncommitted changes in the tree (among them the new decks), on a machine shared with other work. The seconds are CPU seconds per run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Old
     - New
     - Difference (%)
     - Old (s)
     - New (s)
   * - slew
     - tt
     - sr_rise_vus
     - 6.12038
     - 6.11958
     - -0.013
     - 58.7
     - 10.9
   * - slew
     - tt
     - sr_fall_vus
     - 7.72361
     - 7.71784
     - -0.075
     - 58.7
     - 10.9
   * - slew
     - ss_cold
     - sr_rise_vus
     - 5.75275
     - 5.75283
     - +0.001
     - 60.4
     - 11.1
   * - slew
     - ss_cold
     - sr_fall_vus
     - 6.53202
     - 6.53433
     - +0.035
     - 60.4
     - 11.1
   * - slew
     - ff_hot
     - sr_rise_vus
     - 6.54951
     - 6.54826
     - -0.019
     - 57.8
     - 10.7
   * - slew
     - ff_hot
     - sr_fall_vus
     - 9.1724
     - 9.16257
     - -0.107
     - 57.8
     - 10.7
   * - enable
     - tt
     - settle_us
     - 1.33237
     - 1.33246
     - +0.007
     - 56.1
     - 43.2
   * - enable
     - ss_cold
     - settle_us
     - 1.35169
     - 1.35193
     - +0.018
     - 63.1
     - 45.2
   * - enable
     - ff_hot
     - settle_us
     - 1.19681
     - 1.19686
     - +0.005
     - 60.7
     - 41.9
   * - startup
     - tt
     - startup_fast_us
     - 1.04201
     - 1.04201
     - -0.001
     - 49.2
     - 20.6
   * - startup
     - tt
     - startup_slow_us
     - 545.679
     - 545.455
     - -0.041
     - 49.2
     - 20.6
   * - startup
     - ss_cold
     - startup_fast_us
     - 1.21439
     - 1.21435
     - -0.003
     - 58.0
     - 27.3
   * - startup
     - ss_cold
     - startup_slow_us
     - 600.326
     - 600
     - -0.054
     - 58.0
     - 27.3
   * - startup
     - ff_hot
     - startup_fast_us
     - 0.856915
     - 0.856915
     - -0.000
     - 44.8
     - 17.3
   * - startup
     - ff_hot
     - startup_slow_us
     - 500.264
     - 500
     - -0.053
     - 44.8
     - 17.3

Every figure lies within 0.11 % of the old deck's, and settle_us within 0.02 %. The slow start-up figures now read the 1.8 V crossing itself (545.455 us at tt) in place of the next point, and move by -0.04 % to -0.05 %. A slew run takes 18 % to 19 % of its old time, a startup run 39 % to 47 % and an enable run 69 % to 77 %, since the enable bench's bursts at the switching events remain.

Convergence
~~~~~~~~~~~

``doc/probe/bench_converge.sh 4`` ran the new decks at the three corners on four more extractions, each with its own node order (``doc/probe/bench_converge.out``, same tree). All 36 runs converged. Their slew and start-up figures agree with the table within 0.01 %, and settle_us within 0.08 % (1.33281 us to 1.33347 us at tt), about as much as the old deck's moved between the extraction of the signoff run and that of the table. The old startup deck ran beside them and converged on all four. On an earlier run of ``bench_steps.sh`` on the same tree, whose output was not kept, the old startup deck stopped at ss_cold on its fast ramp with "Timestep too small" at 0.551 us on a piece of vss, the stop of ``doc/enable.rst`` (Start-up), while the new deck converged on that extraction. The new decks have thus converged at every corner on seven extractions: that of the table, the four of ``bench_converge.out`` and those of two earlier runs of ``bench_steps.sh``.

``signoff sim signoff/opamp.toml slew enable --corner tt --samples 30 -j 2`` ran the new decks on the 30 mismatch samples at tt, on yet another extraction, and all 62 runs converged. Against the old decks' samples in the signoff run on 137b609, sample by sample, sr_rise moved by -0.02 % to 0 %, sr_fall by -0.24 % to +0.07 % and settle_us by -0.14 % to +0.14 %. These differences hold the change of extraction as well as that of the decks. The worst samples read 5.6711 V/us rising, 7.1153 V/us falling and 1.3592 us, against 5.6720 V/us, 7.1195 V/us and 1.3594 us.

We left two other ways to shorten the runs:

- ``set xtrtol=7`` in the enable deck restores trtol for the XSPICE run. On the tt deck of the signoff run, with the 200 ns limit, it halved the run time, but settle_us read 1.4171 us against 1.3325 us, 6 % more.
- We did not try the KLU solver at the time, because the kit's ``.spiceinit`` notes that it does not yet work for every simulation. It was compared later and taken (KLU solver, below).

The faults check of ``signoff run`` runs the enable bench on the no_startup fault. The signoff runs on commit e05bd1b and on a clean clone of commit 2ae6c61 (``.ci/run``) ran the new enable deck there, and the fault failed settle as it must. ``tests/enable.test``, whose en-low case runs the deck with the reference held off, passes too.

Sweep points and the enable clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac bench swept ``ac dec 100 1 1G``, 901 points, and now sweeps ``ac dec 20 1 1G``, 181 points. The deck reads the gain and the phase at its first point, 1 Hz, and interpolates the crossing and its phase in log frequency between the two points around it, so only the crossing depends on the grid. ``doc/probe/bench_points.sh`` reads the old deck's sweep as the deck would on every coarser grid that the sweep holds. The grids that start past 1 Hz place the crossing elsewhere between their points, so the worst of them bounds the error wherever the crossing falls, in a mismatch sample as well. Over the three corners on the extraction and the five on the schematic, the worst errors against the full sweep were:

.. list-table::
   :header-rows: 1

   * - Points a decade
     - gbw_mhz (%)
     - pm_deg (%)
   * - 10
     - -0.432
     - -0.156
   * - 20
     - -0.104
     - -0.038
   * - 25
     - -0.068
     - -0.022

The worst crossing is that of ss_cold. At 10 points a decade it can read 0.43 % low, too close to the 0.5 % we allow, so the deck takes 20. The planted resonance of ``tests/bench_measure.test`` (ac_three_crossings) lies above 0 dB from 22 to 34 MHz (from the parameters of the test), which holds three or four points of the new grid, and still reads as two falling crossings and one rising one. The psrr bench already reads one frequency (``ac lin 1 200k 200k``) and is unchanged.

The enable bench is unchanged, because its clock costs no time points. Every edge of the 10 MHz d_osc was thought to force one, and we tried stopping the clock where the sequencer has nothing to do. ngspice handles the events of d_osc and of the sequencer between analog time points and sets a breakpoint only where an event changes an analog output, here en and clamp through the bridge. Of the 2583 points of the tt run, 9 lie within 1 ps of a clock edge. The points lie in the bursts where en, clamp and bias_ok switch, and at the 200 ns limit elsewhere.

In the trial (enable_paused in the probe), tune follows a PWL, and the clock runs from 1 us before each enable edge to 5 us after a rising one and 1 us after a falling one. A release later than the 5 us of the settle row fails the row in either deck. d_osc of ngspice 45 keeps no phase over a stop and starts again with a rising edge as its control rises, so the control falls 10 ns after a falling edge and rises, in 1 ps, at the time of a due rising edge. At each corner the 295 rising edges that remain lay within 0.1 ps of the running clock's, and the sequencer's 13 events had the same states at times within 0.1 ps. Each step of the control is a breakpoint, after which ngspice starts again with short steps, so the run took 11 % more points and more CPU time, and we did not keep it.

The table comes from ``doc/probe/bench_points.out``, run on commit e05bd1b with uncommitted changes in the tree (among them the new ac deck), on an extraction of the layout then in ``build/gds``, and on the schematic netlists of ``build/cells``, which equal the committed ones. It runs both ac decks, the enable deck and the trial under one ``signoff sim`` at -j 2, on a machine shared with other work, and records the CPU seconds of each run. For enable, Old is the deck and New the trial.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Old
     - New
     - Difference (%)
     - Old (s)
     - New (s)
   * - ac
     - tt
     - gain_db
     - 81.7359
     - 81.7359
     - 0
     - 11.2
     - 6.8
   * - ac
     - tt
     - gbw_mhz
     - 16.4396
     - 16.4327
     - -0.042
     - 11.2
     - 6.8
   * - ac
     - tt
     - pm_deg
     - 72.1202
     - 72.0979
     - -0.031
     - 11.2
     - 6.8
   * - ac
     - ss_cold
     - gain_db
     - 81.7269
     - 81.7269
     - 0
     - 11.2
     - 6.8
   * - ac
     - ss_cold
     - gbw_mhz
     - 22.455
     - 22.4529
     - -0.009
     - 11.2
     - 6.8
   * - ac
     - ss_cold
     - pm_deg
     - 69.4978
     - 69.4984
     - +0.001
     - 11.2
     - 6.8
   * - ac
     - ff_hot
     - gain_db
     - 81.4586
     - 81.4586
     - 0
     - 11.7
     - 6.9
   * - ac
     - ff_hot
     - gbw_mhz
     - 13.5542
     - 13.552
     - -0.016
     - 11.7
     - 6.9
   * - ac
     - ff_hot
     - pm_deg
     - 67.8376
     - 67.8215
     - -0.024
     - 11.7
     - 6.9
   * - enable, trial
     - tt
     - settle_us
     - 1.29661
     - 1.29661
     - 0
     - 46.7
     - 47.1
   * - enable, trial
     - ss_cold
     - settle_us
     - 1.41837
     - 1.41904
     - +0.047
     - 50.4
     - 56.9
   * - enable, trial
     - ff_hot
     - settle_us
     - 1.27177
     - 1.27182
     - +0.004
     - 39.9
     - 50.2

The enable runs took 2583, 2663 and 2518 points, and the trial 2863, 2936 and 2790. On the schematic at the five corners of ``signoff/opamp.toml``, gbw_mhz moved by -0.090 % to -0.007 % and pm_deg by -0.037 % to +0.002 %. On the 30 mismatch samples at tt, on another extraction, gain_db did not move, gbw_mhz moved by -0.052 % to -0.005 % and pm_deg by -0.036 % to -0.004 %, sample by sample. The least samples read 15.6417 MHz and 70.9682 deg against 15.6441 MHz and 70.9774 deg. An ac run takes 51 % to 61 % of its old time, not a fifth. A hand run of the tt deck of the probe with ``ac dec 1 1 1G``, 10 points, still took 3.8 s, for the netlist and the operating point, which ngspice reaches by gmin stepping in 929 iterations.

Time of the spec check
~~~~~~~~~~~~~~~~~~~~~~

``signoff/opamp.toml`` runs ac, slew, op and enable at each corner and on 30 samples at tt, offset on the 30 samples only, and psrr, pd, bias and startup at each corner. From the CPU seconds per run of ``doc/probe/bench_points.out``, with each sample taking the time of its bench at tt and two more corners the mean of the three, the check needs on two cores at least:

.. list-table::
   :header-rows: 1

   * - ac deck
     - 3 corners, 30 samples (s)
     - 5 corners, 30 samples (s)
   * - 100 points a decade
     - 1302
     - 1402
   * - 20 points a decade
     - 1228
     - 1324

The estimates assume no other load and no idle core. The enable bench takes 63 % of the check's CPU seconds. For the decks before the step limits were raised, CI measured 1656 s on a clean clone where ``doc/probe/bench_steps.out`` estimated 2262 s, so the estimates may run high.

KLU solver
~~~~~~~~~~

ngspice factors the circuit matrix with Sparse 1.3 unless an option names KLU. With ``klu`` on the options line of ``[spice]`` in ``signoff/opamp.toml``, signoff writes it into the ``.option`` line of every deck, and the log of each run reads "Using KLU as Direct Linear Solver". On the extracted netlist KLU takes a quarter to a half off the CPU time of a run, and about half off the enable bench. On the schematic it saves next to nothing, and a run takes 0.5 s to 2 s with either solver. The kit's ``.spiceinit`` leaves KLU off because it does not yet work for every simulation, so we compared it with Sparse on every kind of run that ``signoff/opamp.toml`` makes before taking it.

``doc/probe/bench_solver.sh`` runs both solvers under ``signoff sim`` from two copies of ``signoff/opamp.toml`` that differ only in ``klu``:

- every bench at the five corners, and ac, slew, op, offset and enable on the 30 samples at tt, on the extraction
- ac, slew, op and bias at the five corners, and ac, slew and op on the 30 samples, on the schematic as refine runs them
- the bias bench on the schematic at the 20 crossings of ``tools/bias_sweep.tcl``, as ``make bias-sweep`` and ``make bias-check`` run it
- every bench with KLU at the five corners on three more extractions

Each signoff sim extracts the layout again with a node order of its own, and the change of extraction alone moves settle_us by up to 0.08 % (Convergence, above). The probe therefore also runs the Sparse decks again with ``klu`` added to their option line, which compares the two solvers on the same extraction.

All 1016 runs converged, and none printed an error. With KLU the bias bench at least_current printed "Warning: singular matrix" for a node of the reference's extracted wiring on every extraction. It then reached the operating point by dynamic gmin stepping, as Sparse does in that run, with the same currents. On the same extraction, the largest moves at the five corners were -0.084 % in ipd_na (1 pA), +0.008 % in vos_mv and +0.037 % in settle_us, and every other figure moved by 0.002 % or less. Over the 30 samples, settle_us moved by -0.057 % to +0.094 % sample by sample and every other figure by 0.001 % or less. On its own four extractions KLU kept settle_us within -0.072 % to +0.035 % of Sparse's, ipd_na within -0.086 % and every other figure within 0.008 %. On the schematic and at the crossings no figure moved by 0.001 % or more. Every row of the specification has the same verdict with both solvers, and all are met.

The table gives each figure at the corner where KLU moved it most on the same extraction, or at tt where the corners tie. The seconds are the mean CPU seconds of a run over the five corners through ``signoff sim`` at -j 4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Sparse
     - KLU
     - Difference (%)
     - Sparse (s)
     - KLU (s)
   * - ac
     - tt
     - gain_db
     - 81.7359
     - 81.7367
     - +0.001
     - 5.4
     - 3.9
   * - ac
     - tt
     - gbw_mhz
     - 16.4327
     - 16.4327
     - +0.000
     - 5.4
     - 3.9
   * - ac
     - tt
     - pm_deg
     - 72.0979
     - 72.0978
     - -0.000
     - 5.4
     - 3.9
   * - slew
     - tt
     - sr_rise_vus
     - 6.821
     - 6.821
     - -0.000
     - 10.4
     - 6.6
   * - slew
     - tt
     - sr_fall_vus
     - 8.80673
     - 8.80673
     - -0.000
     - 10.4
     - 6.6
   * - psrr
     - tt
     - psrr_db
     - 67.05
     - 67.05
     - -0.000
     - 3.2
     - 2.2
   * - offset
     - ss_cold
     - vos_mv
     - -0.0613569
     - -0.0613522
     - +0.008
     - 3.6
     - 2.1
   * - op
     - tt
     - idd_ua
     - 102.126
     - 102.126
     - -0.000
     - 3.3
     - 1.9
   * - pd
     - tt
     - ipd_na
     - 1.23424
     - 1.23321
     - -0.084
     - 2.0
     - 1.5
   * - bias
     - tt
     - idel_ua
     - 3.12256
     - 3.12256
     - -0.000
     - 1.3
     - 0.9
   * - bias
     - tt
     - iref_ua
     - 8.4834
     - 8.4834
     - -0.000
     - 1.3
     - 0.9
   * - startup
     - ss_cold
     - startup_fast_us
     - 1.30384
     - 1.30383
     - -0.001
     - 19.7
     - 11.4
   * - startup
     - tt
     - startup_slow_us
     - 545.455
     - 545.455
     - +0.000
     - 19.7
     - 11.4
   * - enable
     - ss_cold
     - settle_us
     - 1.41848
     - 1.41901
     - +0.037
     - 43.2
     - 22.5

One at a time on an idle core, the tt run of enable took 38.5 s with Sparse and 22.3 s with KLU, startup 19.9 s and 9.7 s, slew 9.6 s and 5.4 s, and ac 5.4 s and 2.9 s. An earlier run of the probe, made before the crossings were added and not kept, gave 17.9 s for the enable run with KLU, so these seconds move by about 20 % with the load on the other cores.

From the CPU seconds of the probe's runs, the spec check with five corners and 30 samples takes 2600 CPU s with Sparse and 1454 CPU s with KLU. On two cores that is at least 1300 s and 727 s, with the assumptions of Time of the spec check (above). The enable bench is still 60 % of it.

CI on two cores
~~~~~~~~~~~~~~~

``.ci/run`` ran on clean clones with the shared files beside them, under ``taskset -c 0,1`` and an empty HOME, on a machine whose other cores ran other work. The figures are the wall seconds of the whole run and the seconds that signoff printed for its spec and faults checks.

.. list-table::
   :header-rows: 1

   * - Commit
     - Corners
     - What had changed
     - .ci/run (s)
     - spec (s)
     - faults (s)
     - Exit
   * - 137b609
     - 3
     - (before this work, as the issue measured it)
     - 2442
     - 1656
     -
     -
   * - ca4dcf6
     - 3
     - step limits of slew, enable and startup
     - 1921
     - 1297
     - 85
     - 1, the swapped_mirror patch no longer applied
   * - 2ae6c61
     - 5
     - least_current and greatest_current, ac at 20 points a decade
     - 2019
     - 1398
     - 136
     - 0
   * - d7eeb30
     - 5
     - KLU
     - 1176
     - 698
     - 65
     - 1, two tests of the configuration read its options line before klu

With the two new corners and KLU, ``.ci/run`` takes 1176 s, under the 25 minutes of our aim and the 60 minutes that CI may take at most. The spec check takes 59 % of it and ``make test`` about 390 s. The commit after d7eeb30 mends the two tests of the configuration's options line, which read the line and run nothing.

The figures come from ``doc/probe/bench_solver.out``, written by ``BENCH_SOLVER_JOBS=4 taskset -c 4,5,6,7 doc/probe/bench_solver.sh 3`` on commit 2ae6c61 with the probe itself not yet committed. It ran on the layout then in ``build/gds``, on the schematic netlists of ``build/cells``, which equal the committed ones, and on a machine with other work on the other four cores. ``signoff run``, its faults check (whose enable run on the no_startup fault now takes KLU) and ``make test`` have not run with KLU.
