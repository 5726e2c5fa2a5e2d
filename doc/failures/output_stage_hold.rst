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

On the extracted core the last row gives 12.3% at the fast corner and 10.7% at typical (3.6 V, 1 us ramp, code 31), so the stress overshoot row was listed as missed. A sixth attempt, a 1.05 Mohm nulling resistor, gave 10.8% at the fast corner and made the loop-gain run at typical and 2 pF fail, so it was not kept. A seventh, a hold diode of six times the stage's w/l fed twenty-four bias currents, gave 7.2% on the extracted core, but the start-up at the slow corner and -40 C took 193 us against the 200 us limit of the specification and the loop-gain run at typical and 2 pF failed again, so it was not kept either.

The eighth attempt went after the current in the hold diode. In a stress run at the fast corner, code 31 and a 1 us ramp to 3.6 V, the diode carried 2.71 uA 1 us into the ramp while the hold's sink carried none. The current was therefore not a copy of the start-up bias but the charging current of the Miller capacitor, which out1 must carry as it follows the supply, and the stage copied a quarter of it into vref. A ramp feed now supplies it: a pmos on out1 whose gate sits on a capacitor behind a diode copy, so that it carries eight times the capacitor's current on a fast ramp and nothing on a slow one. A stress run with the feed alone (commit bda0355) gave 6.2%, and in the full signoff run on commit 4bc4a5d the diode carries 0.25 uA at 1 us in the same case and the feed 2.78 uA. The tie that returns the feed's gate to vdd once the hold lets go is long, because first lags a fast ramp, and a strong tie (w=1u, l=1u) turned the feed off and gave 21.8% at the slow corner in a trial run.

The present hold is the fifth row with the ramp feed. With the start-up's pre-charge (dc_load_start.rst) the full ``signoff run signoff/pigvolt.toml`` on commit 4bc4a5d gives 5.4% at typical, 5.8% at slow and 6.1% at the fast corner, and the row is met.
