Enable and settling
===================

The sequencer ``rtl/sequencer.v`` enables the block and releases its clamp. On the clock edge that sees ``enable`` high it asserts en with clamp high. It then waits until its two-flop copy of bias_ok has been low and then high after en rose, counts three more cycles of the 10 MHz clock, and releases clamp. On the edge that sees ``enable`` low, clamp rises and en falls together. The second flop of the synchroniser is held high while the sequencer is off, so a bias_ok that rose in the cycle before en cannot stand in for the low that the sequencer waits for.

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
     - request from the system
   * - bias_ok
     - input
     - from the block, through two flops
   * - en, clamp
     - output
     - to the block

``tests/sequencer_tb.v`` checks the sequencer alone under Icarus (``tests/sequencer.test``): a normal pulse, a bias_ok that rises 7 ns after en, a stale bias_ok still high when enable rises, one that rose in the cycle before en, one that never rises, enable falling in each waiting state, and pulses back to back. At every edge clamp must be high while en is low.

The enable bench ``benches/enable.sp`` runs the block as a follower at VDD/2 with the sequencer under ngspice ``d_cosim`` (Verilator, built by ``make`` into ``build/sequencer``). It pulses enable with off-times of 1 us, 10 us and 50 us and a long final pulse, and settle_us is the worst time over the pulses from enable rising to the last entry into 0.1 % of VDD/2 around v(inp) plus the offset of the final pulse.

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

From ``signoff run signoff/opamp.toml`` in ``.ci/run`` on a clean clone of commit 63a6c94, on the extracted netlists:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - worst of 30 samples at tt
     - Limit
   * - settle_us
     - 1.331
     - 1.332
     - 1.222
     - 1.341 (sample 17)
     - at most 5

The extracted figure at tt is 0.1 us, one clock period, later than the schematic's 1.234 us: the sequencer's steps move in whole cycles of the 10 MHz clock. The no_startup fault of ``signoff/opamp.toml`` ties the gate of the start-up device MS1 to vss in schematic and layout. The reference then stays off, bias_ok never rises, the clamp stays high, and the settle row fails, which signoff's faults check saw in the same run.
