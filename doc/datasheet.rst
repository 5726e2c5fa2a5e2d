Pigvolt 1.2 V bandgap reference
===============================

Pigvolt is a 1.200 V Brokaw bandgap reference in IHP SG13G2 for the always-on domain of a battery microcontroller. It draws 1.5 uA at 3.3 V, works from 2.2 to 3.6 V and -40 to 85 C, and drives the 2 pF input of an ADC reference buffer. A 5-bit code on static pins trims VREF once at 27 C, which restores both its level and its slope.

The start-up senses zero current in the core and then injects into the core and the amplifier bias while it holds the output stage ready to conduct, and it drives that stage to lift VREF into a load of up to 1.2 Mohm. Once the core current is up, series switches disconnect the injectors, so no biased-off device is left on a high-impedance node. The start-up re-arms whenever the core current collapses.

Block diagram
-------------

.. code-block:: text

                  +---------------------------- pigvolt_core (drawn) -------------------------+
     vdd -------->| PMOS mirror --- NMOS cascodes --- Q1 (4 units)    Q2 (32 units) --- R1      |
                  |   |       |         ^ casc        |   bases   |           R2 with taps      |
                  |   pgate   out1      |             +--- vbase --- Ra/Rb divider ----------- |---> vref
                  +---|-------|---------|---------------------------------------|---------^---+
                      |       |         |                    emitter, taps      |         |
                      |       |         |        +--- pigvolt_trim -------------v--+      |
     trim[4:0] -------|-------|---------|------->| switches, level limiters,       |      |
                      |       |         |        | pull-downs from the start-up    |      |
                      |       v         |        +---------------------------------+      |
                      |   +--- pigvolt_amp (drawn) -------------------------------+       |
                      |   | PMOS common-source stage, Miller C and nulling R ------------+
                      |   | cascode bias: pgate copy and follower on vbase --|---> casc
                      |   +--------------------------------------------------+
                      v
                  +--- pigvolt_startup ---------------------------------------------+
                  | own bias, copy of pgate against a sink, two inverters           |---> injector leg into vref
                  | two series switches, output stage hold on out1                  |---> injector leg into casc
                  | pre-charge comparator pulling out1, ramp feed into out1         |<--- vref
                  | ramp sink on vref while the supply rises                        |
                  +-----------------------------------------------------------------+

Q1 and Q2 run at equal collector currents set by the PMOS mirror, with Q2 eight times the emitter area of Q1. The difference of their base-emitter voltages lies across R1, and twice the emitter current flows in R2, so the base node holds a base-emitter voltage plus a drop that rises in proportion to absolute temperature. The divider sets VREF at k = 1 + 16.5/96 times the base node. The trim switches short segments of R2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 2.2 to 3.6 V
   * - vss
     - supply
     - ground
   * - vref
     - output
     - 1.200 V after trim, for a capacitive load of up to 5 pF, and starts into up to 1.2 Mohm to ground
   * - trim0 to trim4
     - input
     - static trim code at vdd or vss levels, trim0 the least significant bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Maximum
     - Unit
   * - Supply vdd
     - 2.2
     - 3.6
     - V
   * - Temperature
     - -40
     - 85
     - C
   * - Load capacitance at vref
     - 0
     - 5
     - pF
   * - Resistance from vref to ground while the supply comes up
     - 1.2
     - --
     - Mohm
   * - Supply ramp from 0 V, with ramps between the two described in `Start-up and re-arm`_
     - 1 us
     - 10 ms
     -

VREF starts with 1.2 Mohm or more from vref to ground in place from the start of the supply ramp (row startup_load_time), since the start-up lifts vref through the output stage until the core runs (doc/failures/dc_load_start.rst). Once running, VREF carries a DC load through its output resistance, which the model states. The loop margins and the load step are given for capacitive loads alone.

Electrical characteristics
--------------------------

Normal operation
~~~~~~~~~~~~~~~~

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 2.2 V, -40 C, with the worst-case resistor, capacitor and HBT models) and fast (ff, 3.6 V, 85 C, with the best-case models). Where a row sets its own temperature, load or ramp, the figure is the worst of those runs at each corner. A row that names no load was run with 2 pF on vref. Minimum and maximum are taken over the three corners, and a dash marks a figure that is held at one corner alone.

Every figure in the tables below comes from one run, ``signoff run signoff/pigvolt.toml`` on commit a47ce82, unless the row says otherwise. In that run the core and the amplifier are simulated from their extracted layouts (capacitance only) and the trim and start-up leaves from their schematics, which the source column marks as extraction.

.. list-table::
   :header-rows: 1
   :widths: 28 26 8 8 8 8 14

   * - Parameter
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - VREF after trim
     - 27 C, trimmed at 27 C
     - 1.1973
     - 1.2009
     - 1.2024
     - V
     - extraction
   * - Box temperature coefficient
     - -40 to 85 C after the 27 C trim
     - 1.5
     - 8.5
     - 11.7
     - ppm/C
     - extraction
   * - Trim reach, smaller side
     - from code 15
     - 8.00
     - 8.04
     - 8.04
     - %
     - extraction
   * - Supply current
     - 3.3 V, 27 C, pins included
     - --
     - 1.49
     - --
     - uA
     - extraction
   * - Supply current
     - corner process and supply, 27 C, code 15, pins included
     - 1.19
     - 1.49
     - 1.99
     - uA
     - model bench
   * - Current into a high trim pin
     - through 10 kohm from vdd
     - 2.7
     - 5.3
     - 10.1
     - nA
     - extraction
   * - PSRR at 100 Hz
     - transient tone on the supply
     - 47.6
     - 51.6
     - 56.1
     - dB
     - extraction
   * - Loop phase margin, out1 break
     - 0, 2 and 5 pF load
     - 62.1
     - 73.2
     - 81.9
     - deg
     - extraction
   * - Loop gain margin, out1 break
     - 0, 2 and 5 pF load
     - 13.8
     - 16.2
     - 16.2
     - dB
     - extraction
   * - Loop phase margin, gate break
     - 0, 2 and 5 pF load
     - 53.4
     - 60.1
     - 63.3
     - deg
     - extraction
   * - Loop gain margin, gate break
     - 0, 2 and 5 pF load
     - 19.7
     - 22.5
     - 25.2
     - dB
     - extraction
   * - Output noise, 10 Hz to 10 kHz
     - estimate from .noise
     - 69.7
     - 78.5
     - 82.4
     - uVrms
     - extraction
   * - Supply sensitivity
     - 27 C, code 15, fitted between two supplies
     - -0.209
     - -0.209
     - -0.171
     - mV/V
     - model bench
   * - Output resistance
     - 27 C, code 15, 1.2 Mohm load
     - 159.7
     - 159.9
     - 169.5
     - ohm
     - model bench
   * - Lowest supply
     - VREF within 1% of its 3.3 V value, slow corner
     - --
     - --
     - 1.66
     - V
     - extraction
   * - Collector-emitter voltage of Q1 and Q2
     - in operation, -40 and 85 C
     - 0.53
     - 0.56 to 0.73
     - 0.75
     - V
     - extraction

The model bench rows come from the model bench of the same run, which measures them on the same extracted core before it fits the model. The trim reach is the smaller of the two sides of the code range. The loop margins are those of the amplifier loop from two Tian probes, one in series with out1 and one in series with the stage's gate, at an operating point whose start-up nodes are set to the end of a 1 ms power-up from rest. Each minimum, typical and maximum is the worst of the three loads at a corner.

.. image:: pigvolt_psrr.png

.. image:: pigvolt_loop_gain.png

The supply rejection falls by 20 dB a decade above 10 Hz. Its 71.4 dB at 10 Hz and the typical corner lies 2.2 dB below the 73.6 dB that the model bench's DC supply sensitivity of -0.209 mV/V gives. Each point is a transient tone of the psrr bench set by ``--at tone_frequency``. The loop gain is drawn at the typical corner for the three loads at both breaks, and below 100 Hz it is the same for all three (80.07 dB at 1 Hz at the out1 break). A circle marks the unity crossing that sets each phase margin and a square the crossing of the negative real axis that sets each gain margin. The plots in this datasheet are drawn by ``make plots`` from its own runs in ``build/sim/plots_*``, with the netlists and benches of commit a47ce82.

Loop stability
~~~~~~~~~~~~~~

The amplifier closes the loop around the core through a common-source PMOS stage with a Miller capacitor of 3 pF and a nulling resistor of 375 kohm. The loop is broken twice. The out1 break sees the loop through the core, and the gate break also sees the stage's own loop from its gate through vref, the capacitor and the resistor. The circuit opened at the gate has a right-half-plane pole, because out1 drives vref through the capacitor and vref drives the core through the divider, so T at that break starts near +180 degrees, and both breaks are read by distance from -1. The phase margin is the least angle between T and -1 at any unity crossing, and the gain margin the least distance of abs(T) from unity at any crossing of the negative real axis, above or below unity. Above the nulling zero abs(T) at the out1 break flattens at about a quarter, which the ratio of the nulling resistor to the core's resistors sets at every corner, and that shelf holds the gain margin above 10 dB.

A 20 nA sink on vref, switched on and off once the reference has settled, gives the load step below (load_step bench of the same run). The excursion is the first peak from the final value, the settling time the time to within 0.1 mV of it, and the ring the ratio of the second excursion in the direction of the first to the first. Each figure is the worst of the on and off edges and of the three loads at a corner, and the excursion is largest with no load.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - Parameter
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - First excursion of VREF
     - 20 nA step on vref, on or off
     - 3.63
     - 4.38
     - 5.28
     - mV
     - extraction
   * - Settling time to 0.1 mV
     - as above
     - 8.9
     - 14.7
     - 25.2
     - us
     - extraction
   * - Ring, second excursion over the first
     - as above, project row load_step_ring at most 0.1
     - 0.000005
     - 0.000005
     - 0.0027
     -
     - extraction

Start-up and re-arm
~~~~~~~~~~~~~~~~~~~

The reference starts from a supply ramp of 1 us to 10 ms with no further action. The start-up's own bias comes up with the supply, and its sensor compares a copy of the Q1 branch current against a sink. While the core current is below the sink, two injector legs feed vref and the cascode gate, and a diode copy of the output stage holds out1 one source-gate voltage below vdd, so that the stage conducts as soon as the core asks for current. A pre-charge comparator pulls out1 down through a cascode while vref is below a target of 0.85 to 0.93 V, so that the held stage lifts vref into a resistive load. On a fast ramp a ramp feed supplies the charging current of the Miller capacitor to out1, and a ramp sink draws the current that the capacitor's other plate drives into vref. When the core current passes the sink, the two series switches open, the hold releases out1 and the comparator stops. If the core current later collapses, for example after a supply dip, the sensor fires again and the same sequence repeats.

.. list-table::
   :header-rows: 1
   :widths: 30 26 8 8 8 8 12

   * - Parameter
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - Start-up time, VREF within 1%
     - from the 2.2 V crossing, 1 us and 10 ms ramps, -40 and 85 C
     - 19.7
     - 30.2
     - 80.0
     - us
     - extraction
   * - Start-up time into a load, VREF within 1%
     - as above, 1.2 Mohm and 2 pF on vref from the start
     - 30.1
     - 51.5
     - 103.0
     - us
     - extraction
   * - Re-arm time, VREF within 1%
     - from the return to 2.2 V after a dip that stops the core
     - 13.1
     - 20.2
     - 49.4
     - us
     - extraction
   * - Restart from a dead core
     - out1 held at vdd and vref at 0 V until released, -40 and 85 C
     - 19.3
     - 29.8
     - 42.2
     - us
     - extraction
   * - Injector current after settling
     - fast corner, 85 C
     - --
     - --
     - 0.0054
     - nA
     - extraction
   * - Overshoot of VREF at power-up
     - over its settled value, to the corner supply, 2 pF on vref
     - 0.11
     - 0.14
     - 0.14
     - %
     - extraction
   * - Overshoot of VREF at power-up to 3.6 V
     - 1 us ramp, code 31, 2 pF on vref
     - 4.9
     - 5.2
     - 5.6
     - %
     - extraction
   * - Closings of the injector switches after they first open
     - power-up and restart
     - 0
     - 0
     - 0
     -
     - extraction
   * - Largest gate voltage on any sg13_hv device
     - power-up to 3.6 V
     - 3.04
     - 3.04
     - 3.24
     - V
     - extraction

The overshoot at 3.6 V with a 1 us ramp comes from the output stage while the supply rises. The ramp feed supplies out1 with the Miller capacitor's charging current, and the ramp sink drains the same current from vref, which keeps it within the project's 10% row with 2 pF on vref (doc/failures/output_stage_hold.rst and doc/failures/miller_ramp_overshoot.rst). With no capacitance on vref, VREF overshoots by more than 10% after a 1 us ramp.

The start-up time and overshoot rows hold for the 1 us and 10 ms ramps. While the supply rises with the core already running, VREF stands above its settled value by an amount that grows with the rate of rise. With a ramp near 1 ms VREF is within 1% only once the supply stops rising, later than 200 us after the 2.2 V crossing, and with a ramp near 100 us it overshoots by more than 10%.

The power-up below is drawn from the startup bench at the typical corner.

.. image:: pigvolt_startup.png

Trim
----

Each set bit shorts its segment of R2, so VREF falls as the code rises. The step is a quarter of a resistor unit, about 6.5 mV at every code, and the centre code 15 leaves 19 units in R2. VREF at code N follows the trim law::

  VREF(N) = k Vbe + (VREF(15) - k Vbe) (15 + (31 - N)/4) / 19

with k = 1.171875 and Vbe = 0.6046 V. The part of VREF that the trim scales is the drop across R2, which rises in proportion to absolute temperature, so the code that brings VREF to 1.200 V at 27 C also flattens its slope.

Trim procedure
~~~~~~~~~~~~~~

1. Set code 15 and measure VREF at 27 C with any supply in range.
2. Compute VREF(N) for every code from the trim law and choose the code nearest 1.200 V. ``pigvolt.measure.trim_code`` does this step.
3. Fix the code on the trim pins.

The table gives R2 and the VREF that the law predicts for each code from the typical corner's 1.2009 V at code 15. At the typical corner the circuit gave 1.2975 V at code 0 and 1.0978 V at code 31 (trim bench of the same run), against 1.2981 and 1.0972 V from the law.

.. list-table::
   :header-rows: 1

   * - Code
     - R2 (units)
     - VREF (V)
     - Code
     - R2 (units)
     - VREF (V)
   * - 0
     - 22.75
     - 1.2981
     - 16
     - 18.75
     - 1.1944
   * - 1
     - 22.50
     - 1.2916
     - 17
     - 18.50
     - 1.1879
   * - 2
     - 22.25
     - 1.2851
     - 18
     - 18.25
     - 1.1815
   * - 3
     - 22.00
     - 1.2786
     - 19
     - 18.00
     - 1.1750
   * - 4
     - 21.75
     - 1.2722
     - 20
     - 17.75
     - 1.1685
   * - 5
     - 21.50
     - 1.2657
     - 21
     - 17.50
     - 1.1620
   * - 6
     - 21.25
     - 1.2592
     - 22
     - 17.25
     - 1.1555
   * - 7
     - 21.00
     - 1.2527
     - 23
     - 17.00
     - 1.1491
   * - 8
     - 20.75
     - 1.2462
     - 24
     - 16.75
     - 1.1426
   * - 9
     - 20.50
     - 1.2398
     - 25
     - 16.50
     - 1.1361
   * - 10
     - 20.25
     - 1.2333
     - 26
     - 16.25
     - 1.1296
   * - 11
     - 20.00
     - 1.2268
     - 27
     - 16.00
     - 1.1231
   * - 12
     - 19.75
     - 1.2203
     - 28
     - 15.75
     - 1.1167
   * - 13
     - 19.50
     - 1.2138
     - 29
     - 15.50
     - 1.1102
   * - 14
     - 19.25
     - 1.2074
     - 30
     - 15.25
     - 1.1037
   * - 15
     - 19.00
     - 1.2009
     - 31
     - 15.00
     - 1.0972

.. image:: pigvolt_vref_temperature.png

Mismatch
--------

Twenty fixed-seed mismatch samples at the typical corner and 27 C, each trimmed by the procedure above, gave VREF from 1.1957 to 1.2029 V after trim, against the specification's 1.194 to 1.206 V. The spread before trim was 16.5 mV (one sigma), and the box temperature coefficient after trim ranged from 1.3 to 18.4 ppm/C. These figures come from the same run as the tables above.

A longer run of 300 samples on commit 0176ffe, recorded in doc/mismatch.rst and not repeated after the start-up change, gave figures for 299 of them. Their VREF before trim has a sigma of 15.4 mV. After trim every one lies from 1.1957 to 1.2050 V, with a mean of 1.19996 V and a sigma of 1.98 mV, which is close to the spread of an error distributed evenly over one trim step. The box temperature coefficient after trim has a mean of 9.8 ppm/C and a worst of 43.8 ppm/C, and two samples exceed 30 ppm/C. The run of sample 168 stopped on a time step too small at -30 C, and the record gives the reason.

.. image:: pigvolt_mismatch.png

Noise
-----

ngspice has no noise in transient analysis, so the output noise is an estimate from a .noise analysis. Its operating point has the start-up nodes set to the end of a 1 ms power-up from rest, and the bench checks it against that transient (doc/failures/transient_operating_point.rst). The three corners gave 78.5, 82.4 and 69.7 uVrms from 10 Hz to 10 kHz at typical, slow and fast, within the 150 uVrms stretch row.

.. image:: pigvolt_noise.png

Verilog-A model
---------------

``model/pigvolt.va`` has the ports of the subcircuit and is compiled by OpenVAF (``make model``). Its VREF at code N, temperature T and supply V is::

  VREF = e(V) (VREF0 + tc1 dT + tc2 dT^2 + (r(N) - 1) P (1 + ptc dT) + s (V - Vnom))

where dT is T less 27 C, r(N) is the R2 ratio of the trim law and P = VREF0 - k vbe is the part of VREF that scales with R2 at 27 C. The enable e(V) is a cubic step from zero at the threshold less one width to one at the threshold plus one width. VREF follows this target through a first-order lag of time constant tau and reaches the pin through the output resistance rout. The supply draws the current fitted at 27 C whenever the model is enabled, and this current does not follow temperature. The trim pins read as one above half the supply.

The model bench fits every parameter at each corner from runs of the extracted core at code 15: a sweep from -40 to 85 C for VREF0, tc1 and tc2, the drop across R2 over the same sweep for vbe and ptc, a second supply for s, a 1.2 Mohm load for rout, a 1 ms power-up for the threshold and width, and a 1 us power-up for tau, both power-ups at the corner's own temperature. It then compares the compiled model with the circuit at the trimmed code and codes 0 and 31 from -40 to 85 C at the corner supply, and at the same codes at -40, 27 and 85 C at 2.9 V, which no fit uses.

.. list-table:: Fitted parameters (model bench of the same run, commit a47ce82)
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Unit
   * - vref0, VREF at code 15, 27 C and 3.3 V
     - 1.200893
     - 1.203786
     - 1.202403
     - V
   * - tc1, slope at 27 C
     - 10.23
     - 24.53
     - 14.03
     - uV/C
   * - tc2, curvature
     - 45.8
     - 60.4
     - 40.7
     - nV/C2
   * - s, supply sensitivity
     - -0.209
     - -0.186
     - -0.171
     - mV/V
   * - rout, output resistance
     - 159.9
     - 169.5
     - 159.7
     - ohm
   * - vbe, base-emitter voltage of the trim law
     - 0.60608
     - 0.60838
     - 0.60733
     - V
   * - ptc, slope of the R2 drop over its value at 27 C
     - 3493
     - 3494
     - 3493
     - ppm/C
   * - threshold, start-up threshold
     - 1.358
     - 1.597
     - 1.109
     - V
   * - width, start-up width
     - 0.139
     - 0.155
     - 0.160
     - V
   * - tau, start-up time constant
     - 5.29
     - 17.44
     - 2.78
     - us
   * - current, supply current at 27 C
     - 1.493
     - 1.193
     - 1.991
     - uA

.. list-table:: Model against the extracted core (same run)
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Unit
   * - model_agreement, largest difference from the circuit
     - at most 2
     - 0.35
     - 0.65
     - 0.42
     - mV
   * - model_tc_box (project), box coefficient at the trimmed code
     - at most 60
     - 8.2
     - 2.2
     - 11.4
     - ppm/C
   * - model_startup_time (project), 1% after the 2.2 V crossing, 1 us ramp
     - at most 200
     - 24.1
     - 80.0
     - 12.5
     - us

Layout
------

The core (pigvolt_core) is drawn by ``layout/pigvolt_core.py`` with the klayout.db module and measures 129.85 by 146.36 um (19,005 um2). The 64 npn13G2 units stand in an 8 by 8 array with Q1 as the centre 2 by 2, Q2 around it and a ring of dummies, so both share the array centre. The unit rhigh strips of R1, R2 and the divider stand side by side with the smaller resistor spread evenly through the larger and a dummy strip at each end. The mirror devices are split into fingers in the order dummy, 1, 2, 2, 1, dummy. Every port is labelled on Metal1 at the top of a spine along the left edge.

The amplifier (pigvolt_amp) is drawn by ``layout/pigvolt_amp.py`` in the same style and measures 84.95 by 47.61 um (4,044 um2). The nulling resistor is a row of ten rhigh strips with a dummy strip at each end, the Miller capacitor is one cap_cmim of 44.7 um square with its bottom plate on vref, the stage and the bias copy share an n-well, and the follower stands in a well of its own on its source.

For both cells the kit's KLayout DRC finds no error, its LVS and the sign-off LVS match the schematic, and ``make layout-rules`` measures LU.b and the space beside wide lines. doc/layout.rst gives the floorplans, the ties and the worst figures.

.. image:: pigvolt_layout.png
