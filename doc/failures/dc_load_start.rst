No start into a resistive load
==============================

The model bench first measured the output resistance with 1.2 Mohm from vref to ground in place from the start of the supply ramp. The reference did not start and VREF settled at 0.343 V. Single runs at the typical corner with a 1 us ramp to 3.3 V gave the following VREF after 500 us.

.. list-table::
   :header-rows: 1

   * - Load to ground
     - VREF
   * - 1.2 Mohm
     - 0.343 V
   * - 2.4 Mohm
     - 0.534 V
   * - 4 Mohm
     - 0.732 V
   * - 12 Mohm
     - 1.20087 V
   * - 120 Mohm
     - 1.20089 V

The cause has not been analysed, and the circuit is unchanged. The specification loads VREF with the 2 pF input of the ADC reference buffer alone, so the datasheet states that VREF carries no DC load while the supply comes up. The model bench switches its 1.2 Mohm load in through a source at 300 us, after the reference has settled.
