Design notes
============

Divider ratio k
---------------

VREF is k times the base voltage VB, and the trim sets R2 so that VREF is 1.200 V at 27 C. The trimmed part is flat only if 1.200 V over k equals the base voltage at which the core has no slope, so k was fixed from a temperature sweep of VB at the typical corner with the trim code standing in for R2.

The sweep below was made by ``make ksweep`` (``python3 -m pigvolt.ksweep``), which powers the schematic up at each temperature with a 1 us ramp and averages VREF over the last 100 us of a 500 us transient. VB is VREF over the built k. The slope is that of a straight-line fit from -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Code
     - R2 over its centre value
     - VB at 27 C (V)
     - Box TC of VB (ppm/C)
     - Slope (ppm/C)
   * - 0
     - 1.1974
     - 1.1071
     - 266.9
     - +266.4
   * - 8
     - 1.0921
     - 1.0632
     - 133.3
     - +133.1
   * - 15
     - 1.0000
     - 1.0248
     - 8.0
     - +7.8
   * - 23
     - 0.8947
     - 0.9807
     - 148.3
     - -148.6
   * - 31
     - 0.7895
     - 0.9368
     - 318.5
     - -319.3

The slope crosses zero at VB = 1.0226 V, which gives k = 1.1735. The divider is built as Ra of 16.5 units over Rb of 96 units, so k = 1 + 16.5/96 = 1.1719, within 0.14% of the sweep. R2 at the centre code (19 units against 5 for R1) puts the zero-slope point at the centre of the trim range, so the trim reaches about 8% each way from it.

Start-up bias
-------------

The start-up runs from its own weak-inversion beta multiplier (xmna to xmnb at 8 to 1 in width over length, rb near 6.4 Mohm), which sets about 9.5 nA at the typical corner independent of the supply. The comparator sink, the kick, the second inverter's pull-up, the injector legs, the output stage hold and the trim pull-downs are copies of it. The multiplier leaves its dead state through a small PMOS start device driven by the held node. That node is pulled down by four bias currents through a resistor equal to rb while the bias is far below its level, and lifted by one bias copy once the bias is near its level, so the start device turns off as the bias arrives. The pull-down takes its gate from a PMOS copy of the bias, because the start current lifts the mirror node far above its level. A wide leaker keeps the node low when nothing is biased at all.

The inverters and the start-up bias share the low rail, a diode-connected NMOS a threshold above vss, which keeps every gate driven from it within 3.3 V of vdd. A 0.2 pF cap_cmim decouples it, which slows the step that the comparator's snap puts on it.

While the switches are closed, the injector legs carry twenty-four bias currents into vref and four into casc.

Output stage and its hold
-------------------------

The common-source stage has the w/l of a mirror device and draws straight from vdd. Its Miller capacitor is one 44.7 um square cap_cmim of about 3 pF, in series with a nulling resistor of ten rhigh strips, about 375 kohm.

Above the nulling zero the loop gain does not keep falling. It flattens at Gm1 (Rz - 1/gm_o)/k, where Gm1 is the core's transconductance into out1, gm_o that of the stage and k the divider ratio. This floor is a ratio of resistors, so no corner escapes it, and it also sets the zero's phase lead at crossover. The earlier 900 kohm and 2 pF put the floor near 0.69, which left gain margins of 2.4 to 5.4 dB with no load while the phase margin read 64 degrees or more. Rz is now chosen for a floor near 0.25, and the larger capacitor lowers the crossover against the output pole, which restores the phase margin at the fast corner with 5 pF. The cost is about 3 dB of supply rejection at 100 Hz, where the rejection follows the loop gain's slope (51.6 dB at the typical corner in the full run on commit a47ce82, against 54.6 dB on commit 4bc4a5d).

The loop is broken at two places. The out1 break lies between the core and the amplifier. The stage's gate is a port of pigvolt_amp, joined to out1 in the top, and the second break lies in series with it, so that it sees the stage's own loop through vref, the Miller capacitor and the nulling resistor. The circuit opened at the gate has a right-half-plane pole, near 50 Hz at the typical corner, where the phase of T at that break passes +45 degrees, so its phase rises towards +180 degrees and a margin read from the phase alone means nothing there. Both breaks are therefore read by distance from -1. The phase margin is the least angle between T and -1 at any unity crossing, and the gain margin the least distance of \|T\| from unity at any crossing of the negative real axis, above or below unity. The loop bench also prints the least value of \|1+T\| at each break.

While the start-up is armed, out1 is held by a diode copy of the stage with four times its w/l. Its source is switched to vdd by the second inverter and its current is sixteen bias currents, mirrored onto out1 from a PMOS copy of the bias. The stage then sources four bias currents and a quarter of what the core pulls from out1, which lifts the bases together with the vref leg without letting vref follow the supply, and it is ready to conduct when the switches open. The hold current is switched off with the legs, and its sink gate and the diode source are pulled to the low rail, so that no node of the hold rests on leakage in operation.

On a fast supply ramp out1 must follow vdd, and the Miller capacitor's charging current would flow through the hold diode and be copied into vref. A ramp feed supplies it instead, a PMOS on out1 gated from an 11 um square capacitor behind a diode copy, which carries eight times the capacitor's current on a 1 us ramp and nothing on a slow one (doc/failures/output_stage_hold.rst). The same charging current leaves the capacitor's other plate into vref. A ramp sink takes it out, an NMOS on vref whose gate sits on a diode fed by a second 11 um square capacitor from vdd, so that it sinks about ten times that capacitor's current while the supply rises (doc/failures/miller_ramp_overshoot.rst). Its gate then decays on the diode's subthreshold current and rests near 0.2 V for milliseconds, where the sink draws about 14 pA at the typical corner.

The vref leg and the held stage together source about 0.4 uA at the typical corner, which a load of 1.2 Mohm absorbs with the core still off. While the switches are closed, a pre-charge comparator therefore compares vref with a target of five bias currents through 0.55 of rb above the low rail, 0.85 to 0.93 V, and pulls out1 towards vss through a mirror of gain seven from a tail of 96 bias currents while vref is below it. The held stage copies a quarter of that pull into vref. The pull ends on vss, so the stage carries the load when the switches open. The mirror reaches out1 through a cascode gated by the hold diode's source, which keeps its gate-drain voltage within 3.3 V while out1 follows a fast ramp and ends the pull at the same instant as the hold, and the mirror's input is drained by 5 Mohm (doc/failures/dc_load_start.rst).

The table gives the largest overshoot of each run kind, from the full ``signoff run signoff/pigvolt.toml`` on commit a47ce82 with the core and the amplifier extracted and 2 pF on vref.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest VREF over its settled value
     - Case
   * - startup
     - 0.14%
     - typical, 10 ms ramp, -40 C
   * - rearm
     - 5.38%
     - slow, 10 ms return, -40 C
   * - dead
     - 0.0010%
     - fast, 85 C
   * - stress
     - 5.62%
     - slow, 1 us ramp to 3.6 V, code 31

Second DC solution
------------------

From some nodesets the DC solver reports a second state of the reference, with VREF well above its running value (2.11 V and 8.9 uA at the typical corner and 27 C, 2.54 V and 9.6 uA at -40 C). In this netlist that state is not a DC solution. It appears only after gmin and source stepping have failed, as the last point of the solver's transient operating-point search, and it carries DC current where none can flow (0.26 V across the nulling resistor in series with the Miller capacitor at -40 C, so 0.43 uA into the capacitor). A Newton solve started from its main node voltages lands on the running point. With the transient search alone, stopped after 1, 10, 20 and 100 us, the reported VREF at -40 C is 3.03, 1.92, 0.76 and 1.2004 V, which is a power-up snapshot and not a fixed point. The state moves with every change of the netlist or deck, so a nodeset cannot reach it reliably.

The ``second`` bench therefore starts from the level of that state rather than from the state itself. A switch holds vref at 2.4 V (0.1 V below the supply where the supply is lower, so 2.1 V at the slow corner) while the operating point is taken from a 1 ms transient from rest. The post script refuses an operating point with VREF at or below 2 V, releases the hold at 1 us and prints the time until VREF is within 1% of the running point for good. Row second_return holds it to 400 us at every corner and both temperature ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Held VREF (V)
     - Supply current while held (uA)
     - Return (us)
   * - typical
     - -40
     - 2.4
     - 2.80
     - 50.8
   * - typical
     - 85
     - 2.4
     - 4.00
     - 20.3
   * - slow
     - -40
     - 2.1
     - 1.30
     - 62.5
   * - slow
     - 85
     - 2.1
     - 2.06
     - 25.6
   * - fast
     - -40
     - 2.4
     - 4.04
     - 34.4
   * - fast
     - 85
     - 2.4
     - 5.74
     - 13.5

The figures come from the full ``signoff run signoff/pigvolt.toml`` on commit a47ce82, with the core and the amplifier extracted. The return is 2 to 18 us longer than in the run on commit 4bc4a5d, before the compensation and the start-up's ramp sink changed. The supply current while held is the current drawn from vdd, without what the hold source delivers into vref.

The loop and noise benches power the reference up from rest over 1 ms, nodeset the start-up nodes to their settled values and take an ordinary operating point, which the post script compares with the settled transient (doc/failures/transient_operating_point.rst). The psrr bench measures a 100 Hz supply tone in a transient, and takes the same kind of operating point after it only for that comparison.

Trim leaf on a dead rail
------------------------

In the sample-and-hold top the trim leaf runs on vddr, which is at 0 V through every hold while the trim pins stay at vdd, so a high pin charges its switch gate through the limiter diode to within 0.23 V of the pin. A dead-rail path that fed each limiter through a pmos cut off while vddr is dead held the leaf within 2.97 V in a hold, but it overstressed its own pmos in pigvolt (doc/failures/trim_dead_rail_stress.rst) and was taken out. The leaf is therefore as in pigvolt, and this case is open in signoff/pending.

Level shifters of the sample-and-hold
-------------------------------------

pigvolt_shift turns the sequencer's two outputs on vddd into the gate drives of the header and the sample switch, and the start-up's state on vddr into running_d on vddd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 2.2 to 3.6 V, ground
   * - vddd
     - supply
     - logic supply, 1.08 to 1.32 V, or 0 V while the always-on regulator is off
   * - vddr
     - input
     - the reference's switched rail
   * - hdr_off, smp_open
     - input
     - sequencer outputs at vddd levels
   * - hdr_g
     - output
     - header gate: vdd for off; for on, a weak fall to a floor 0.7 to 1.2 V above vss
   * - smp_g, smp_gb
     - output
     - switch and dummy gates: 0 V for closed; for open, the hold rail, vdd less a body-effect threshold
   * - first, bias
     - input
     - the start-up's first inverter output and its pmos bias gate, both on vddr
   * - running_d
     - output
     - high at vddd once the start-up has opened its switches

The header side is a latch of weak pmos devices on vdd. Each node is pulled down through a pmos diode whose well is on vdd, which body effect stops 0.7 to 1.2 V above vss once no current flows, so no gate on those nodes sees more than 3.3 V at 3.6 V, while the weak pull-ups still lose to the inputs at 2.2 V. The inputs are hv nmos devices driven from vddd under cascodes on the hold rail. One side is driven by a common-source input, the other by a common-gate input with vddd on its gate and the buffered input on its source, so the latch is driven in both states and carries no current in either. The header gate is pulled up by a strong pmos and pulled down by a long nmos with vddd on its gate, 30 to 120 nA, switched at its source and stopped by the same kind of floor diode.

The hold rail is an nmos follower from vdd, which gives vdd less a body-effect threshold with no static current. The sample latch, the switch and dummy drivers and every cascode run from it, so the open level of smp_g is at most 3.0 V at 3.6 V. At low supply it is below the 2.2 V that keeps the switch gate 1 V above the pin (about 1.44 V at the slow corner and 2.2 V), which is a known shortfall of this rail.

A detector node holds the safe state while vddd is at 0 V. An nmos gated from vddd holds it at vss while vddd is up. Otherwise it rises to the hold rail, lifted at power-up by a capacitor from the rail and later by the leakage of a wide off pmos, and it pulls both latches to the safe state and the header gate low. After power-up with vddd at 0 V the header is on and the switch closed at every corner. If vddd is lost while the supply stays up, the node rises only on leakage, which takes long when cold.

running_d is shifted by current (R25). An eighth of the start-up bias, copied on vddr and passed only while first is low, drives an nmos mirror that pulls the sense node on vddd against a sixteenth of the bias mirrored into a vddd pmos. A pmos sets the node high while hdr_off is high, because the mirrors carry nothing in the hold. With vddr dead, with the start-up armed, or with the bias not yet running, running_d is low, and it rises within a few tens of microseconds of the switches opening. The path draws a few nanoamperes while the reference runs and leakage otherwise.
