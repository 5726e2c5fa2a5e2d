Miller current lifts vref on a fast ramp
========================================

With the compensation of 375 kohm and 3 pF, the stress bench's 1 us ramp to 3.6 V lifted vref to about 1.43 V at trim code 31, an overshoot of 30% against the 10% of overshoot_stress. The previous compensation of 2 pF gave 5.4% in the same run. On a fast ramp out1 follows vdd and charges the Miller capacitor through the nulling resistor, and the capacitor's other plate drives the same current, about 4 uA, into vref. The divider alone drains it too slowly.

The attempts were recorded in this order at the corner and code where the overshoot was largest.

.. list-table::
   :header-rows: 1

   * - Change
     - overshoot_stress
   * - Ramp feed capacitor from 9 um to 11 um square
     - 30.1%
   * - Ramp feed capacitor 20 um to 30 um square, feed pmos 24 um wide
     - 32% to 51%
   * - Sink on vref mirrored from the pre-charge pair
     - no change
   * - Sink on vref copying the ramp's rate, 16 um wide
     - 4.8% to 5.0%, but 3.33 V gate to drain on the stage at slow, code 31
   * - Same sink, 8 um wide
     - 10.6%
   * - Same sink, 10 um wide
     - 5.29%

A larger ramp feed only pulls out1 up faster, which drives more current through the capacitor. The fix is the ramp sink in pigvolt_startup. A capacitor from vdd into an nmos diode copies the ramp's rate, and a 10 um nmos sinks about ten times that current from vref while the supply rises. Its gate then decays on the diode, so the sink stops with the Miller current and needs no tie. The run of the stress bench at every corner with the 10 um sink gave 5.29% at most, 3.134 V gate to source and 3.254 V gate to drain.
