gm/ID tables
============

``todampsizer size`` works from two square-law constants, k' and the overdrive, fitted at tt between VGS of 0.9 V and 1.1 V. They do not hold in weak inversion, where the input pair of opamp_core works, they hold no output conductance, and they say nothing of the other corners. We replace them with tables swept in ngspice from the kit's own models of sg13_hv_nmos and sg13_hv_pmos at each corner of the specification. A device is then sized by gm/ID. The bandwidth sets gm/ID, the table gives ID/W and VGS at that gm/ID, and the current gives W.

Sweep
-----

``bin/todampsizer tables`` writes one table a device, corner and length to ``build/tables`` (for example ``sg13_hv_pmos_tt_l0.5.tbl``). Each table comes from one ngspice run of a single device, its gate swept from 0 V to the corner's VDD at each pair of VDS and VSB in the grid below. Voltages are magnitudes, and the PMOS is swept with the signs reversed. ID, gm, gds, gmb and Cgg are read from the device's operating-point vectors.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - Devices
     - sg13_hv_nmos, sg13_hv_pmos
   * - Corners (from ``signoff/opamp.limits.toml``)
     - tt (mos_tt, res_typ, cap_typ, 3.3 V, 27 C), ss_cold (mos_ss, res_wcs, cap_wcs, 3.0 V, -40 C), ff_hot (mos_ff, res_bcs, cap_bcs, 3.6 V, 85 C)
   * - L
     - the kit's least (0.45 um for the NMOS, 0.40 um for the PMOS, from the kit's PCell technology file), 0.5, 0.7, 1, 1.5, 2, 3 and 4 um
   * - VGS
     - 0 V to VDD in 10 mV steps (331, 301 and 361 points at tt, ss_cold and ff_hot)
   * - VDS
     - 0.3, 0.6, 1.0, 1.65 and 2.4 V
   * - VSB
     - 0 and 1.0 V
   * - W
     - 10 um, one finger

A row holds VGS, VDS, VSB, ID/W (A/m, which equals uA/um), gm/ID (1/V), gm/gds, gmb/gm, Cgg/W (F/m) and fT = gm/(2 pi Cgg).

Each run gets a folder of its own with a copy of the kit's ``.spiceinit`` and runs with PDK=ihp-sg13g2 set, whatever the environment holds, because that file builds the model search path and loads the PSP model from ``$PDK_ROOT/$PDK``. The corner is loaded by its ``.lib`` sections and ``.temp``. The log of each run is searched for errors, timestep failures and unmatched instances, and a run that shows any of them gives no table. Runs go as separate processes, as many at once as ``-j`` allows (half the cores by default).

Cache
-----

The header of a table names the device, the corner with its kit sections, temperature and VDD, the length, the width, the VGS step, the VDS and VSB values, the CRC-32 of seven kit files (cornerMOShv.lib, sg13g2_moshv_mod.lib, sg13g2_moshv_parm.lib, cornerRES.lib, cornerCAP.lib, psp103.osdi and .spiceinit) and the columns. The last line is ``# rows N``. A later command uses a table only when its header equals the one it would write, its last line counts the rows it holds and each row reads as 9 numbers. Otherwise the tool names the file and the reason and sweeps it again, so a change of the kit's models or a table cut short is swept afresh. Tables are written to a ``.part`` file and renamed when complete.

Look-up
-------

``bin/todampsizer lookup DEVICE CORNER L=LENGTH gm_id=VALUE [vds=VOLTS] [id=CURRENT]`` prints VGS, ID/W, gm/gds and fT at a gm/ID, and W when a current is given. On the curve at VSB = 0 it looks for the target only on the strong-inversion side of the gm/ID peak, where gm/ID falls as VGS rises and each gm/ID has one bias. Between the two VGS rows around the target it interpolates linearly, and in the same way between the two VDS values around the given VDS (VDD/2 of the corner by default) and between the two swept lengths around L. A gm/ID above the peak or below the least of the table, an L outside the swept lengths and a VDS outside 0.3 V to 2.4 V are refused with the limit in the message. Nothing is extrapolated. The rows at VSB = 1.0 V are in the tables but the look-up does not use them yet.

Plot
----

``make plots`` runs ``bin/todampsizer tables`` and then ``python3 doc/plot_tables.py build/tables``, which writes the figure below and prints the greatest gm/ID of each table to ``build/tables_peaks.txt``. The script stops with the file's name, and writes no figure, when a table is missing, does not end in ``# rows N`` with N rows, or holds a row that is not 9 numbers. The plot and every figure of this note come from the commit that adds this note, on 2026-12-25, each from the command named with it.

.. image:: tables.svg

The upper panels give gm/ID against ID/W at L = 1 um, VDS = 1.65 V and VSB = 0, with the greatest gm/ID of each curve marked. The lower panels give the intrinsic gain gm/gds against gm/ID on the strong-inversion side of the peak, the side that the look-up uses. The corners move gm/gds little at a given gm/ID, but the PMOS has 8.5 times the gain of the NMOS at L = 1 um (1171 against 137.7 at gm/ID = 15 and tt, from the look-ups of the check against a direct simulation below).

Weak-inversion limit
--------------------

The greatest gm/ID of each curve is the weak-inversion limit of the device at that corner. The table below gives it at VDS = 1.65 V and VSB = 0 with the VGS and ID/W (uA/um) where it lies, from ``build/tables_peaks.txt`` of ``make plots``. The printout holds all eight lengths of each device.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - tt
     - ss_cold
     - ff_hot
   * - sg13_hv_nmos
     - 0.45
     - 28.13 /V, 0.44 V, 4.83e-3
     - 36.39 /V, 0.56 V, 1.92e-3
     - 22.99 /V, 0.33 V, 1.16e-2
   * - sg13_hv_nmos
     - 0.5
     - 28.56 /V, 0.46 V, 4.53e-3
     - 37.12 /V, 0.57 V, 1.57e-3
     - 23.36 /V, 0.35 V, 9.32e-3
   * - sg13_hv_nmos
     - 1
     - 28.89 /V, 0.44 V, 1.39e-3
     - 37.89 /V, 0.56 V, 7.95e-4
     - 23.66 /V, 0.34 V, 3.27e-3
   * - sg13_hv_nmos
     - 4
     - 28.24 /V, 0.39 V, 2.97e-4
     - 37.01 /V, 0.51 V, 1.24e-4
     - 23.17 /V, 0.27 V, 5.15e-4
   * - sg13_hv_pmos
     - 0.4
     - 26.10 /V, 0.39 V, 1.21e-3
     - 34.16 /V, 0.54 V, 5.12e-4
     - 21.46 /V, 0.25 V, 2.53e-3
   * - sg13_hv_pmos
     - 0.5
     - 25.63 /V, 0.41 V, 9.83e-4
     - 33.55 /V, 0.56 V, 4.45e-4
     - 21.07 /V, 0.28 V, 2.34e-3
   * - sg13_hv_pmos
     - 1
     - 25.14 /V, 0.45 V, 6.31e-4
     - 32.91 /V, 0.60 V, 3.19e-4
     - 20.67 /V, 0.31 V, 1.09e-3
   * - sg13_hv_pmos
     - 4
     - 25.09 /V, 0.47 V, 1.64e-4
     - 32.85 /V, 0.61 V, 5.85e-5
     - 20.63 /V, 0.33 V, 2.84e-4

The limit is set by the temperature far more than by the length. Over the swept lengths it moves by 1.2 /V for the NMOS and 1.0 /V for the PMOS at tt, and above 1 um the PMOS limit changes by less than 0.1 /V. Between the corners it follows 1/T within 2.5 % at every length, as 1/(n UT) would with a slope factor n of 1.32 to 1.37 for the NMOS and 1.48 to 1.54 for the PMOS at tt. It lies at 6e-5 to 1.2e-2 uA/um, so a device biased at the peak with 5 uA would be 0.4 mm to 85 mm wide, and a design works below it.

Hand sizing of opamp_core
-------------------------

The hand calculation of opamp_core (opamp_core, Hand calculation, step 7) needed gm1 = 123 uS for 15 MHz at Cc = 1.31 pF from a pair device at 5 uA, a gm/ID of about 25 /V. Square-law sizing (Starting point on SG13G2) asked the same 25 /V for its own Cc and found that no width gives it. The hand calculation put the limit at about 23 /V at 27 C and sized the pair at 150 um/0.5 um, which reached 22.9 /V. The tables place the limit of that PMOS at L = 0.5 um at 25.63 /V at tt and 21.07 /V at ff_hot.

At tt a width does give 25 /V, which lies just below the peak. ``bin/todampsizer lookup pmos tt L=0.5u gm_id=25 id=5u`` gives W = 563.4 um (W/L = 1127) at VGS = 0.4961 V and fT = 47.7 MHz, nearly four times the width of the hand pair. At ff_hot the look-up refuses 25 /V at every swept length, because the greatest there is 21.46 /V even at 0.4 um. The hand pair itself works at about 19.5 /V at ff_hot (``bin/todampsizer lookup pmos ff_hot L=0.5u gm_id=19.5 id=5u`` gives W = 148.5 um), and no width lifts it above 21.07 /V. This agrees with the simulation of opamp_core, where ff_hot is the bandwidth's worst corner (opamp_core, Results). A wider pair buys at most 1.6 /V there, so the rest of the bandwidth at ff_hot has to come from the current or from Cc, as in the hand sizing. A sizing from the tables has to meet the bandwidth with the pair's gm/ID at ff_hot.

The look-up also reproduces the probe of the hand pair. ``bin/todampsizer lookup pmos tt L=0.5u gm_id=22.9 vds=0.556 id=5u`` gives W = 149.7 um at VGS = 0.5552 V, where the probe's diode-connected 150 um/0.5 um device at 5 uA gave 22.9 /V at VSG = 0.5557 V (opamp_core, Hand calculation). The look-up is taken at the probe's VDS, and the probe's device has four fingers where the table's has one.

Check against a direct simulation
---------------------------------

The cases tables-direct-nmos and tables-direct-pmos of ``tests/tables.test`` look up each device at tt, L = 1 um, gm/ID = 15 and 5 uA, and then simulate a device of the looked-up W without the tables. Their deck loads the tt corner itself, holds VDS at 1.65 V with the body on the source and sweeps the gate in 0.5 mV steps. VGS and gm/ID are read where the drain current crosses 5 uA. A case passes when VGS agrees within 5 mV and the direct gm/ID lies within 2 % of 15. The last run (``tclsh tests/tables.test``, which prints the figures) gave the following.

.. list-table::
   :header-rows: 1

   * - Device
     - W from the look-up
     - VGS, look-up
     - VGS, direct
     - gm/ID, direct
   * - sg13_hv_nmos
     - 10.13 um
     - 0.6815 V
     - 0.6816 V
     - 14.989 /V
   * - sg13_hv_pmos
     - 37.08 um
     - 0.6941 V
     - 0.6945 V
     - 14.940 /V

The same look-ups, ``bin/todampsizer lookup nmos tt L=1u gm_id=15 id=5u`` and its PMOS twin, give the gm/gds figures of the plot section.

Run time
--------

A full sweep is 48 ngspice runs (2 devices x 3 corners x 8 lengths) and writes 16.7 MB of tables. From an empty cache, ``bin/todampsizer tables --cache DIR -j 1`` took 7.3 s of wall time and ``-j 4`` took 2.6 s, on the 8-core machine of this note's runs on 2026-12-25. A repeat of both gave 6.7 s and 2.1 s. With the cache in place the command starts no run and prints ``tables: 0 ngspice runs``.
