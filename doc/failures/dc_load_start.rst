No start into a resistive load
==============================

With a load from vref to ground in place from the start of the supply ramp, the reference stayed armed. Single runs of the startup bench at the typical corner with a 1 us ramp to 3.3 V gave the following VREF after 600 us.

.. list-table::
   :header-rows: 1

   * - Load to ground
     - VREF
   * - 1.2 Mohm
     - 0.343 V
   * - 4 Mohm
     - 0.732 V

While the switches are closed, the vref leg and the held output stage are the only sources into vref. In the 1.2 Mohm run they carried 0.34 uA and 0.06 uA. At 0.343 V the load and the divider take all of it, the bases sit at 0.29 V and the core carries no current, so the comparator never sees the core and the armed state is an equilibrium. With 4 Mohm the balance falls at 0.73 V, still below the level at which the core passes the sink. Both sources are copies of the start-up bias, and a leg large enough for 1.2 Mohm at the slow corner and -40 C would carry several microamperes at the fast corner and 85 C, far above what the overshoot rows allow.

The start-up now has a pre-charge. While the switches are closed, a comparator pulls out1 down until vref reaches a target of five bias currents through a resistor above the low rail, 0.85 to 0.93 V over the corners and both temperature ends. The held stage copies a quarter of that pull into vref, so the stage itself lifts the load. The pull ends on vss, so when the switches open the stage already carries the load and out1 does not move. Start-up into 1.2 Mohm and 2 pF is a project row (startup_load_time).

The pre-charge took several attempts. Each was run with ``signoff sim signoff/pigvolt.toml startup rearm dead stress --corner typical,slow,fast`` and with the startup bench at 1.2 Mohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What went wrong
   * - An nmos follower into vref from its own switch to vdd, its gate a diode and an npn diode above a resistor drop
     - It started into 1.2 Mohm at every corner, but in the dead bench the follower's gate capacitance bootstrapped its gate and VREF reached 2.17 V at the fast corner and 85 C. With a smaller follower and a capacitor on its gate the core collapsed after the switches opened (two reclosures at typical and -40 C), because the follower and not the stage carried vref's load when it was switched off.
   * - The same follower with its drain on out1
     - The core collapsed after the switches opened in the dead bench (one reclosure at typical and -40 C), for the same reason.
   * - A comparator pulling out1 to vss, target from an npn diode above a resistor drop
     - The hand-over was clean, but the pull-down's input, emptied only through its diode, kept pulling out1 after the hold let go, and VREF overshot by 20 to 32% into 1.2 Mohm. Once the switches opened, the target and the pair's sources rested on leakage, and the small-signal operating points failed to converge at one or more corners.
   * - The target moved onto the low rail through a resistor, the pair's sources reset to the low rail, a 10 Mohm drain on the pull-down's input, mirror of gain 14
     - Every row was met, but the overshoot at the slow corner and 85 C was 8.4%, again from the pull that outlasted the hold.
   * - Mirror of gain seven on short devices, tail of 96 bias currents
     - Every row was met, but into 1.2 Mohm with a 1 us ramp VREF overshot by up to 23% at the slow corner and 85 C. Under a load, vref sits below the target when the switches open, so the pull is still large, and it outlasted the hold diode that balanced it on out1, which then fell by 0.26 V.
   * - A 5 Mohm drain on the pull-down's input in place of 10 Mohm
     - Every row was met, and the pull ends before the hold diode lets go. But with the pair's wells on its sources, the model bench's run of the trimmed code of the crossed-pin fault (code 7 at the slow corner, -40 C and 2.9 V) stopped on a time step too small 18 us into the ramp, so the planted fault could not be judged. The same deck runs through with the wells on vdd.
   * - The pair in the vdd well
     - The mirror's output device on out1 saw 3.40 V from gate to drain at the slow corner, code 31 and a 1 us ramp to 3.6 V, since out1 follows the ramp while the pull node stays at 0 V. The small-signal operating points of the noise, loop and psrr benches also failed to converge at the slow corner.
   * - A cascode between the mirror and out1, gated by the hold diode's source
     - The transient rows were met, but the node between mirror and cascode rested on leakage once the hold let go, and the operating points differed from the settled transients by 1.2 V there.
   * - That node switched to the low rail once the hold lets go
     - The switch closed while the cascode still conducted and pulled out1 down, and VREF overshot by 162% at the typical corner and -40 C.
   * - That node sunk to the low rail by half a bias current
     - The sink pulled out1 while the start-up bias overshot, and the stress overshoot rose to 13.5% at the slow corner and code 31.
   * - That node tied to the hold diode's source, which reaches the low rail once the cascode is off
     - Met, as built. The cascode also ends the pull at the same instant as the hold. The overshoot into 1.2 Mohm is held by a project row (overshoot_load).
