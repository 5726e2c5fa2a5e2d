Output stage hold
=================

The hold took several attempts, each run on the schematic at the three corners with 1 us ramps at -40 and 85 C and at 3.6 V with codes 0 and 31. The overshoot figures are the largest VREF over its own settled value after the 2.2 V crossing.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest overshoot
     - What went wrong
   * - Diode copy of the stage (1:1, four bias currents) behind a series switch at out1, vref leg of thirty bias currents
     - 142%
     - The start-up bias overshot about six times for 15 us, and the vref leg and the hold current followed it.
   * - Held pull-down gated from a pmos copy of the bias, vref leg of eight bias currents
     - 50% to 87%
     - The core, saturated while casc was still low, pulled out1 down, and the 1:1 hold passed all of it to the stage.
   * - Hold diode of eight times the stage's w/l, stage of w=1u and l=6u
     - 22%
     - The series switch at out1 could not turn on at 2.2 V, and the narrow stage cost 22 dB of loop gain at the slow corner.
   * - Diode switched at its source, sixteen times the stage
     - stuck at 0.2 to 0.8 V at -40 C
     - The armed state became a stable equilibrium, because the hold passed too little of the core's pull to lift the bases.
   * - Diode switched at its source, four times the stage's w/l, sixteen bias currents, vref leg of twenty-four bias currents, 900 kohm nulling resistor
     - 8.5% (typical, code 31)
     - Met. A floating diode source and sink gate once the hold let go were mended by a reset of the sink gate and a long pmos tie from the diode source to out1.

On the extracted core the last row gives 12.3% at the fast corner and 10.7% at typical (3.6 V, 1 us ramp, code 31), so the stress overshoot row is listed as missed. A sixth attempt, a 1.05 Mohm nulling resistor, gave 10.8% at the fast corner and made the loop-gain run at typical and 2 pF fail, so it was not kept. A seventh, a hold diode of six times the stage's w/l fed twenty-four bias currents, gave 7.2% on the extracted core, but the start-up at the slow corner and -40 C took 193 us against the 200 us limit of the specification and the loop-gain run at typical and 2 pF failed again, so it was not kept either.

The present hold is the fifth row. The narrow stage of the third attempt was returned to the mirror's w/l, and the larger nulling resistor took over its job of loosening the Miller capacitor's grip on out1 during a fast ramp.
