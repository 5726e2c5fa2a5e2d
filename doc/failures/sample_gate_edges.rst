Step of the pin at the shifter's switch edges
=============================================

The hold bench first drove the sample switch and its dummy from ideal sources, complementary ramps of 20 ns between 0 V and 2.5 V, and its largest excursion of the pin within 10 us of a switch edge was 0.135 mV at the typical corner. Once the bench ran the top with the shifter and the sequencer, the same figure was 1.03 mV at the typical corner, and the held error rose from 0.18 mV to 0.96 mV, against 0.2 mV and 1 mV.

A deck of the shifter and the sample leaf alone, with vcore fed from 1.2 V through 20 kohm and 2 pF at the pin, shows the cause. The shifter's gate inverters switch in about 1 ns. At closing the dummy's gate rises about 4 ns before the switch's gate falls, because the latch node that drives the dummy's inverter is pulled down directly while the other waits for the cross-coupled pmos. The dummy's released charge then lifts the pin, which has only its 2 pF until the switch conducts. At opening the switch's gate rises to about 2.1 V at once and creeps to the hold rail's 2.5 V over tens of microseconds, as the rail recovers through its follower. The pin's excursion decays with the 3 us of its 2 pF against the hold capacitor behind 1.76 Mohm, so it stays inside the 10 us window.

Three changes were tried on that deck at the typical corner. The table gives the largest excursion up and down within 10 us of each edge, in mV.

.. list-table::
   :header-rows: 1

   * - Drive
     - Opening
     - Closing
   * - ideal ramps of 20 ns
     - +0 and -0.126
     - +0.12 and -0
   * - shifter as built
     - +0.944 and -0.455
     - +1.143 and -0.221
   * - dummy's inverter driven from smp_g, so the dummy always follows the switch
     - +0.381 and -0.638
     - +0.171 and -0.936
   * - the same with the dummy's length 0.45, 0.6 and 0.75 um
     - +0.532 and -0.080 at 0.45 um
     - -0.956 at 0.45 um, -0.941 at 0.75 um
   * - both gates from current-starved inverters, 10 to 24 ns ramps
     - -1.064 and -0.844
     - -1.173 and -1.648

Letting the dummy follow the switch removes the closing spike of the dummy but leaves the charge that the switch's channel draws as it forms, about 2 fC, to come from the pin for the nanosecond before the dummy releases its own. The starved inverters slowed the ramps, but the dummy's gate still fell by 2 V in its first 5 ns, and the two ramps did not stay matched. None reached 0.2 mV, so the shifter is as built and the row refresh_step stands in signoff/pending with the figure of the top. A pin that sees less of the switch's charge needs the charge to meet a capacitance near the pin larger than 2 pF, or the two gates driven by one ramp, and either changes the loop or the shifter enough to need the loop and safe-state benches again.
