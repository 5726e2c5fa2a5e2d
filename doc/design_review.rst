Design review
=============

The table holds the faults found in the plan before design and the cases of a second reading of the plan. Each row names the fix as built and the bench or run that covers it. Rows whose run does not exist yet are listed in ``signoff/pending``. The figures of rows R4, R6 and R12 come from ``signoff sim signoff/pigvolt.toml BENCH --corner NAME -j 2`` at each corner, and those of R9 from ``signoff sim signoff/pigvolt.toml trim --samples 20 -j 2``, all on the schematic. The figures of rows R18 to R21 come from ``signoff run signoff/pigvolt.toml`` on commit 4bc4a5d, with the core extracted, and those of rows R27 to R31 from the same command on commit a47ce82, with the core and the amplifier extracted. The figures of rows R22 to R26 and R33 come from ``signoff run signoff/pigvolt_sh.toml`` on commit c5c6ee0, a first cut of the sample-and-hold in which the hold, sleep_current, sh_startup and sh_modes benches simulate the top with its shifters and the sequencer in d_cosim, and the loop and stress benches drive the header's and the switch's gates from ideal sources. Their open parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - At 3.6 V a rail-to-rail inverter, a switch or injector gate at vss, or a trim switch driven from a vdd-level pin puts more than 3.3 V across a gate oxide.
     - high
     - The comparator inverters run between vdd and the low rail, a diode above vss. The switch gates swing between the low rail and vdd. Each trim pin reaches its switch gate through a diode-connected PMOS, and the trim string sits at the emitter end of R2.
     - The stress bench prints the largest gate-source and gate-drain voltage of every sg13_hv device over both power-up ramps at 3.6 V and trim codes 0 and 31 (rows gate_stress_source and gate_stress_drain at every corner).
   * - R2
     - The npn13G2 thermal network stalls when cold and at zero current, so -40 C start-up and rearm runs give no figure.
     - high
     - ``selft=0`` on every npn13G2 instance, dummies included.
     - startup and rearm at -40 C at the three corners finish and print figures.
   * - R3
     - A k taken from a wrong estimate of the base voltage leaves the trim reach at the 6% limit and costs slope.
     - high
     - k from a temperature sweep at the typical corner, recorded in ``doc/design_notes.rst``. R2 trims by plus and minus 20% in 31 quarter-unit steps with switches of w=60u.
     - trim_span at the three corners.
   * - R4
     - The cascode bias has no reference, so Q2 either saturates when hot or leaves too little headroom at 2.2 V.
     - high
     - Port vbase, sensed only by the gate of a PMOS follower fed from a copy of pgate, so casc tracks the bases.
     - The headroom bench prints VCE of Q1 and Q2 settled after power-up at -40 and 85 C (rows vce_low, at least 0.4 V, and vce_high, at most 1.0 V). The smallest is 0.560, 0.534 and 0.599 V and the largest 0.728, 0.714 and 0.750 V at the typical, slow and fast corners, both from Q2 at 85 C and Q1 at -40 C. The dropout bench lets the supply fall from 3.3 V at 0.1 mV/us and prints the supply at which VREF leaves 1% of its 3.3 V value (row lowest_supply, at most 2.2 V at the slow corner). It is 1.658 V at the slow corner and -40 C, a margin of 0.542 V, and 1.546 and 1.375 V at the typical and fast corners. The stress bench prints the largest VCE over power-up at 3.6 V (row vce_stress).
   * - R5
     - A stuck injector or switch leaves VREF high and settled, so the start-up rows pass on a broken part. A measured 2.2 V crossing can be missed at the slow corner.
     - high
     - The start-up and rearm post scripts print a settle time only when the run ends with both switches open, injector current below 10 nA and VREF within 7% of 1.200 V and still. The crossing comes from the PWL definition. Each injector leg is thirty start-up bias currents, sized to stay below the divider current.
     - Post-script cases with a closed switch, an injector left on, a moving and a low VREF (``tests/test_post.py``). The planted stuck-switch fault on the netlist is still to come.
   * - R6
     - A small copy against a large sink gives too little comparator margin at slow and -40 C.
     - medium
     - A full-branch copy of the mirror device, a sink of one start-up bias current, hysteresis from a kick of two bias currents while the switches are closed, and two injector legs with their own switches.
     - The comparator bench prints the Q1 branch current, which the copy can carry, the sink current and their ratio, settled at -40 and 85 C (row comparator_margin, at least 6). The smallest ratio is 38.6 (typical), 42.6 (slow) and 36.6 (fast), all at -40 C, with 223 nA against 5.2 nA at slow and -40 C.
   * - R7
     - A shallow dip keeps the core running when hot, so the rearm row never tests re-arm.
     - medium
     - The dip goes to 0.3 V for 100 us.
     - The rearm post script fails unless the core current falls below 10 nA during the dip.
   * - R8
     - The 10% area sigma of each npn13G2 instance makes a single-unit Q1 spread VREF beyond the trim reach.
     - high
     - Q1 of four and Q2 of thirty-two instances with a ring of 28 dummies.
     - vref_trimmed_mismatch and vref_untrimmed_sigma with twenty samples, and ``make mismatch300`` outside CI (doc/mismatch.rst), where 299 of 300 samples trimmed within the limits and one run stopped on a time step.
   * - R9
     - A mirror threshold offset turns into slope after the 27 C trim.
     - high
     - Mirror devices of w=20u, l=12u (240 um2).
     - Row tc_box_mismatch holds the box TC of the twenty mismatch samples of the trim bench to 60 ppm/C at the typical corner. The samples give 1.3 to 18.4 ppm/C on the extracted core (signoff sim signoff/pigvolt.toml trim --corner typical --samples 20).
   * - R10
     - With a 1 us ramp to 3.6 V, vref reached 3.3 to 3.5 V for several microseconds at every corner, because the out1 clamp left the common-source stage nearly fully on.
     - high
     - The clamp is gone. While the start-up is armed, out1 is held by a diode copy of the stage with four times its w/l, switched at its source and fed sixteen bias currents. The start-up bias no longer overshoots while it starts, and the nulling resistor is 900 kohm (doc/failures, notes on the output stage hold and the bias start latch).
     - Rows overshoot_startup, overshoot_rearm, overshoot_dead and overshoot_stress hold VREF to 110% of its own settled value from the 2.2 V crossing, at every corner, both temperature ends and both ramps.
   * - R11
     - The trim pull-downs drew about 90 nA from each high pin and the idd bench fed the pins from a separate source, so the supply current left 0.36 uA out.
     - medium
     - The pull-downs are half-strength copies of the start-up bias sourced on its low rail, in the new leaf pigvolt_trim. The idd bench feeds the pins from its supply source through 10 kohm.
     - Row trim_pin_current (at most 20 nA at every corner) and supply_current, which now includes the pin current.
   * - R12
     - The DC solver reports a second state with VREF of 2.24 to 2.57 V and 10.6 to 14.2 uA at the typical corner (-40 and 27 C), so a bench that trusts its operating point could measure it.
     - medium
     - The psrr bench measures a transient. The loop and noise benches take their operating point from a 1 ms transient from rest and refuse a VREF away from 1.2 V. The reported state is the end of the solver's transient operating-point search and not a DC solution of this netlist (design notes, section Second DC solution).
     - The second bench holds VREF at 2.4 V (2.1 V at the slow corner), releases it and prints the time until VREF is within 1% of the running point, at -40 and 85 C (row second_return, at most 400 us).
   * - R13
     - A plain hold of out1 at vdd fires the start-up over and over, because after release the stage conducts only once vref has nearly collapsed.
     - high
     - The hold leaves the stage carrying four bias currents and a quarter of the core's pull, so it conducts at release.
     - Rows startup_reclosures and dead_reclosures (no closing of the switches after they first open, supply at or above 2.2 V) and rearm_firings (exactly one).
   * - R14
     - A plain out1 hold puts more than 3.3 V from gate to drain on the stage for several microseconds after each power-up.
     - high
     - As R13, out1 sits a source-gate voltage below vdd while held.
     - gate_stress_drain over the armed state in the stress runs.
   * - R15
     - A fixed 1.32 V cap on VREF fails a good part at code 0, fast corner and 85 C.
     - medium
     - The overshoot limit is 110% of each run's own settled VREF.
     - As R10.
   * - R16
     - A trim pull-down copied from the start-up bias and sourced on vss would carry microamperes.
     - medium
     - pigvolt_startup brings out its low rail and bias gate (low, mirror), and the pull-downs in pigvolt_trim are sourced on the low rail.
     - trim_pin_current and supply_current.
   * - R17
     - model_agreement cannot fail when it compares the trimmed curve only, and a model fitted on the very runs it is compared with follows any circuit fault.
     - high
     - The model takes the trim code through the design's trim law, with the drop across R2 and its slope measured at the centre code. It is fitted at the centre code from -40 to 85 C and at two supplies, and compared at the trimmed code and codes 0 and 31 from -40 to 85 C, and at 2.9 V, which no fit uses.
     - model_agreement at every corner, and the planted fault ``tests/faults/trim_pins_crossed.patch`` (the pins of trim bits 3 and 4 crossed), which leaves every fitted run valid and must fail model_agreement.
   * - R18
     - An armed state is stable under a small load. At the typical corner with a 1 us ramp, VREF stays at 0.34 V with 1.2 Mohm from vref to ground and at 0.73 V with 4 Mohm, the switches closed.
     - high
     - A pre-charge in the start-up. While the switches are closed, a comparator pulls out1 to vss until vref reaches a target of five bias currents through 0.55 of rb above the low rail, 0.85 to 0.93 V, and the held stage lifts vref into the load. The pull ends on vss through a cascode gated by the hold diode's source, so the stage already carries the load when the switches open and the pull ends with the hold (doc/failures/dc_load_start.rst).
     - Project row startup_load_time, 1.2 Mohm and 2 pF from the start at every corner, -40 and 85 C, 1 us and 10 ms ramps, within 200 us, where a run that ends armed is a miss: 46.1, 96.1 and 27.1 us at typical, slow and fast, with an overshoot of at most 0.10% (project row overshoot_load). Every start-up, re-arm, dead-state, stress and overshoot row in the same run.
   * - R19
     - The noise bench printed 1105 uVrms at typical, twenty times the slow and fast figures.
     - medium
     - The cause was ngspice's transient operating point, whose last time step left its companion terms in the small-signal model. The noise, loop and psrr benches power up from rest, nodeset the start-up nodes to their settled values and take an ordinary operating point with optran off (doc/failures/transient_operating_point.rst).
     - Rows noise_operating_point, loop_operating_point and psrr_operating_point, at most 10 mV between the operating point and the settled transient at the start-up nodes, the ports and vref: 0.01 mV at most. noise_stretch from that point: 78.6, 82.9 and 69.7 uVrms.
   * - R20
     - The loop gain below 100 Hz changed with the load capacitor.
     - medium
     - As R19.
     - The loop bench prints the gain at 1 Hz: 80.23, 85.16 and 74.90 dB at typical, slow and fast, the same within 0.01 dB for 0, 2 and 5 pF. The pending row is removed.
   * - R21
     - The overshoot at 3.6 V, code 31 and a 1 us ramp was 12.3% at the fast corner, while the hold diode carried 2.7 uA 1 us into the ramp.
     - medium
     - The hold's sink carried no current at that instant, so the diode's current was the charging current of the Miller capacitor as out1 follows the supply, not a copy of the bias. A ramp feed on out1, gated from a capacitor behind a diode copy, now supplies it on a fast ramp (doc/failures/output_stage_hold.rst).
     - overshoot_stress at every corner: 5.4, 5.8 and 6.1% at typical, slow and fast.
   * - R22
     - A sample switch with its well on vdd is barely on, so its conductance moves about 300 times over 2.2 to 3.6 V.
     - high
     - The switch (w=1u, l=0.5u) and the dummy of pigvolt_sample have their wells on the pin.
     - Project row switch_conductance_spread and the sh_switch bench: 58.4, 53.3 and 63.0 uS at typical, slow and fast, the same within 1% from 2.2 to 3.6 V. sh_startup_time on the top 41.6, 90.9 and 24.8 us.
   * - R23
     - Oxide overstress in every hold, at the switch gate, the header's gate and the trim switches.
     - high
     - The header is a cascoded pair whose cascode gate stops about 1 V below vdd. The shifters have cascoded outputs and take the switch's off level from a hold rail a threshold below vdd. A dead-rail path in the trim leaf was tried and taken out, because it overstressed its own pmos in pigvolt (doc/failures/trim_dead_rail_stress.rst).
     - Project rows sh_gate_stress_source and sh_gate_stress_drain on the header and sample leaves (3.20 V at every corner), shift_gate_stress_source and shift_gate_stress_drain on the shifters (3.08 V at most), at trim code 15. Codes 0 and 31, the trim leaf in a hold and the switch's off level of 1.44 V at slow and 2.2 V, short of the plan's 2.2 V, are open in signoff/pending.
   * - R24
     - The hold capacitor could break the start-up at slow and the phase margin at fast.
     - high
     - The 10 pF hold capacitor sits behind 1.76 Mohm of rhigh and is connected from the start, since the pin starts in time without gating.
     - sh_startup_time 90.9 us at slow on the top, with vddd at 0 V and the shifters holding the header on and the switch closed, and sh_phase_margin 65.8 degrees at fast with 5 pF.
   * - R25
     - The running node cannot be shifted down by voltage.
     - high
     - An eighth of the start-up's bias is copied on vddr and passed only while first is low, into an nmos mirror that pulls a vddd node against a weak vddd pull-up.
     - Project rows running_dead and running_armed (0.1 mV at most) and running_high (vddd at every corner). In sh_modes at the typical corner a wake at 0.9 V, where the core cannot start, keeps running_d low and ready falls at the sequencer's timeout (rows sh_modes_dead_wake_running and sh_modes_dead_wake_ready).
   * - R26
     - A whole period of the synthesised sequencer at transistor level takes too long for CI, and the logic draws more than budgeted.
     - medium
     - The sleep_current bench is a command that runs the hold bench's deck of the top for one whole period for the supply currents, and takes the sequencer's charge a clock and leakage in each state from short transistor-level windows of its synthesised netlist, scaled to the period. ``make sleep-current-full`` runs a whole period outside CI.
     - sleep_current 72.2 nA at the typical corner against 100 nA: 24.8 nA from vdd and the trim pins, 0.8 nA for the shifters and 46.6 nA for the sequencer (doc/sleep_current.rst). The whole-period run was stopped after 90 clocks, which signoff/pending lists.
   * - R33
     - The hold branch loads the loop at the pin inside the crossover, and sh_loop covered only the closed switch.
     - high
     - The hold resistor is 1.76 Mohm, which puts the branch's corner near 9 kHz. sh_loop breaks the loop at out1 and at the stage's gate with the switch closed at 0, 2 and 5 pF and with the switch open.
     - sh_phase_margin 65.8 degrees at fast with 5 pF, 15.8 degrees above the row, and the project rows sh_gain_margin, sh_stage_phase_margin, sh_stage_gain_margin and the four open-switch rows, all met at every corner.
   * - R27
     - The gain margin was 2.4 dB at slow with no load, 3.8 dB at typical and 5.4 dB at fast, and a 20 nA load step at slow with no load rang at about 1 MHz. The phase margin row read 64 to 112 degrees and hid it.
     - high
     - The compensation is 3 pF (one cmim of 44.7 um square) and 375 kohm (ten strips of 1.5 units). The resistor sets the shelf of abs(T) above the nulling zero near a quarter, and the larger capacitor lowers the crossover against the output pole (doc/design_notes.rst).
     - Project row gain_margin at the out1 break, at least 10 dB at 0, 2 and 5 pF every corner: 16.2, 13.8 and 14.8 dB at typical, slow and fast, the worst of the three loads.
   * - R28
     - With PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, ``.ci/run`` and the README's set-up command stopped at their first pip install, which Debian's python 3.13 refuses under PEP 668.
     - medium
     - The Makefile makes a virtual environment under build/venv with ``python3 -m venv``, installs requirements.txt there and puts its bin first on the PATH for pytest, the layout scripts and signoff's post commands. ``.ci/run`` installs make and python3-venv with apt where they are missing.
     - ``.ci/run`` on a clean clone with that PATH and an empty HOME.
   * - R29
     - Each fix offered for R27 traded gain margin for phase margin, since the zero's phase lead at crossover is set by the same shelf as the gain margin.
     - high
     - As R27. The ramp feed capacitor grew from 9 to 11 um square, and a ramp sink on vref drains the Miller capacitor's current while the supply rises, since with 3 pF the stress overshoot reached 30% (doc/failures/miller_ramp_overshoot.rst).
     - phase_margin, gain_margin and the stage rows at every corner and load, with the start-up, overshoot, stress and supply rejection rows of the same run: phase margin 73.2, 81.9 and 62.1 degrees, overshoot_stress 5.2, 5.6 and 4.9%, gate stress at most 3.24 V, psrr_100hz 51.6, 47.6 and 56.1 dB.
   * - R30
     - The out1 break did not see the stage's own loop from its gate through vref, the Miller capacitor and the nulling resistor, and a trial break at the gate read 22 degrees from -1 at slow with no load.
     - high
     - The stage's gate is a port of pigvolt_amp, joined to out1 in spice/pigvolt.spice, and the loop bench breaks it with a second Tian probe. Both breaks are read by distance from -1 at every unity crossing and every crossing of the negative real axis up to 100 MHz, and the least abs(1+T) is printed for each.
     - Project rows stage_gain_margin, at least 10 dB, and stage_phase_margin, at least 50 degrees, at 0, 2 and 5 pF every corner: 22.5, 25.2 and 19.7 dB, and 60.1, 63.3 and 53.4 degrees at typical, slow and fast. The least abs(1+T) is 0.69 at the out1 break, at fast with 5 pF, and 0.86 at the gate break, at slow with 2 pF.
   * - R31
     - A first-overshoot limit on a load step passes a marginal loop.
     - medium
     - The load_step bench switches a 20 nA sink on vref on and off and prints the first excursion, the settling time to 0.1 mV and the ratio of the second excursion in the direction of the first to the first, for each edge.
     - Project row load_step_ring, at most 0.1 at 0, 2 and 5 pF every corner: 0.0027 at most, at fast with 5 pF. The first excursion is 5.28 mV at most, at slow with no load, and VREF settles within 25.2 us.
   * - R32
     - An amplifier-alone row driven by an ideal source on out1 measures nothing that the layout moves.
     - medium
     - The amplifier is drawn (doc/layout.rst), and every bench of signoff/pigvolt.toml simulates its extraction. signoff/pigvolt_amp.toml lists it alone, and its one row is the locked phase_margin of the loop bench with the extracted amplifier closed around the core.
     - ``signoff run signoff/pigvolt_amp.toml`` on commit eba91f0: DRC, LVS and phase_margin passed, 63.96 degrees at fast with 5 pF.
   * - C1
     - Every start-up begins with out1 near 0 V, so the common-source stage lifts vref without the vref leg, and no run shows a restart from out1 at vdd and vref at 0 V.
     - high
     - The start-up injects into vref and casc until the core current is up, whatever the state of out1. The stage no longer draws through a copy of pgate.
     - The dead bench holds out1 at vdd and vref at 0 V until the core is dead, at power-up and after the dip, then releases them (rows dead_start_time and dead_rearm_time at both temperature ends and every corner).
   * - C2
     - Rows that the specification holds on the extracted circuit are judged on the schematic, so layout coupling could pass unseen.
     - high
     - The core is drawn (doc/layout.rst), and every bench of signoff/pigvolt.toml simulates its extraction with the other leaves as schematic. signoff/pigvolt_core.toml requires zero DRC errors, an LVS match and capacitance extraction, and holds the trimmed VREF on the extracted core at every corner.
     - signoff run on both configurations, and ``make klayout-lvs`` with the kit's KLayout LVS.
   * - C3
     - No run measures gate-oxide voltage or VCE, so an overstressed device could pass every row.
     - high
     - As R1, with casc driven through the follower so that VCE stays bounded while it is injected.
     - The stress bench at 3.6 V, 1 us and 10 ms ramps, trim codes 0 and 31, with rows at 3.3 V for the gates and 1.0 V for VCE.
