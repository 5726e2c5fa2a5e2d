Sleep current of the sample-and-hold
====================================

The row sleep_current holds the average current from vdd and vddd in sleep mode at hold code 1 and the typical corner. Its bench is a command, ``python3 -m pigvolt.sleep_current --hold-deck benches/hold.sp``, whose cells are every leaf of the top. It runs the hold bench's deck of the top for one whole refresh period and averages the supply currents over it. It takes the sequencer's share from short windows of the synthesised netlist (build/seq/pigvolt_seq.spice) on the kit's standard-cell SPICE at transistor level, since a whole period of the logic at transistor level runs for hours, and scales the windows to one refresh period by the clocks that each state takes in it.

Refresh period
--------------

At hold code 1 the period runs from one opening of the switch to the next:

.. list-table::
   :header-rows: 1

   * - State
     - Clocks
     - Set by
   * - OPENED
     - 1
     - the sequencer
   * - HOLDING
     - 1024
     - the hold count of code 1
   * - WAKING
     - 4
     - running_d, which rises about 37 us after the header turns on at the typical corner, then two clocks in the synchroniser
   * - SETTLING
     - 8
     - SETTLE
   * - SAMPLING
     - 4
     - SAMPLE

That is 1041 clocks (31.77 ms) in all at the typical corner, the same as the hold bench's record from one opening of the switch to the next. The average is taken over the whole period, not over the 1024 clocks of the hold alone.

Supply share
------------

The command builds its deck from benches/hold.sp with the corner's header and cells, as a signoff run does, and puts the project's own includes in whole, since ngspice does not replace $ROOT inside them. It stops the run 1,100 clocks after sleep rises, which holds one whole period from the header turning off to its turning off again, and leaves out the deck's measures of the second period. The vdd share is the mean current of the supply source and of the trim pins' source, which stands for the same supply, from the first rise of hdr_off to the last. The deck's vddd source feeds the shifters alone, since the sequencer runs there in d_cosim, and its mean is the shifters' share. The record also gives the time from the header turning on to running_d rising, which sets the wake window.

Windows
-------

Each window starts its flip-flops in a state through .ic on the slave latch of every sg13g2_dfrbpq_1, with rst_n high. The masters follow their inputs, since the clock is low at the start. The register bits are found in the netlist from the synchronisers' inputs, the jumpers of hdr_off and smp_open and the widths of the count and hold-code buses, so the command fails if a new synthesis names them otherwise.

.. list-table::
   :header-rows: 1

   * - Window
     - Start
     - Clocks
     - Gives
   * - holding
     - HOLDING, count 4, running_d low
     - 4
     - the charge a hold clock and the hold's leakage
   * - wake
     - WAKING, count 0, half a clock after the header turned on, running_d rising after the delay of the hold record
     - 5 at the typical corner
     - the charge a clock of WAKING and its leakage
   * - sample
     - SETTLING, count 3, running_d high
     - 10
     - the charge a clock of SETTLING, SAMPLING and OPENED
   * - settling_leakage, sampling_leakage, opened_leakage
     - each state, running_d high
     - none
     - the leakage of each state

Counting from 4 to 8 toggles two count bits a clock, the mean of a whole hold. The leakage is the mean current from 0.1 to 0.4 clocks, before the first edge, with the clock stopped low. The charge a clock is the mean current over the state's clocks, each taken from a quarter clock before its rising edge, less that leakage, divided by the clock frequency. It includes the charge that the clock source sends into the clock pins, which a clock driver on vddd draws from the supply. The drivers of sleep, running_d and rst_n are not counted. The state after each edge is read from hdr_off, smp_open and the two low state bits, and the command fails if a window leaves its expected sequence.

The wake window begins after the edge that enters the wake, so the clock in which the count returns from 1023 to 0 is not simulated there. The period counts it with the mean charge of the other waking clocks. The tail run below measures it.

Each window's deck includes $SIGNOFF_HEADER (method=gear, reltol=1e-4, trtol=1), the kit's sg13g2_stdcell.spice and the netlist. The clock and the inputs are PWL sources with 1 ns edges, each edge listed, and the transient runs with a 100 ns print step and a largest step of 2 us. Every node has 1e-17 F to ground (cshunt), without which runs stopped on a time step too small at a clock edge (see the note on the sequencer's time step in doc/failures). Each window and the hold deck is its own ngspice run with one thread, four at a time. Nearly every time point of a window falls within 100 ns of a clock edge, so a clock costs about 19 s on one thread. The wake window starts once the hold deck has finished, and the command took 7 minutes at the typical corner in the run below.

Figures
-------

The command prints these lines on stdout, and messages on stderr:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - logic_na
     - the sequencer's mean vddd current over the period
   * - logic_leakage_na
     - its leakage part, each state's leakage weighted by its clocks
   * - logic_charge_fc
     - the mean charge a clock above leakage
   * - clock_pin_charge_fc
     - the part of a hold clock's charge that the clock source sends into the clock pins
   * - period_clocks, waking_clocks
     - the clocks of the period and of its wake
   * - STATE_charge_fc, STATE_leakage_na
     - the charge a clock and the leakage of each state
   * - running_delay_us
     - the time from the header turning on to running_d rising, from the hold deck, or from ``--running-delay`` without it
   * - vdd_na, shift_vddd_na, hold_periods
     - with ``--hold-deck``: the mean vdd current of the hold deck's periods, the shifters' vddd current and the number of whole periods
   * - average_na
     - with ``--hold-deck``: the sum of vdd_na, shift_vddd_na and logic_na, the row's figure

It exits non-zero, with no figures, when ngspice reports an error or a time step too small, when a record is missing or holds a value that is not a number, when the hold record has no whole period or a wake whose running_d never rises, or when a window leaves its sequence. It builds the netlist with ``make seq-netlist`` and the sequencer's Icarus image with ``make seq-vvp`` when they are missing.

Outside signoff, ``make sleep-current`` takes the typical corner's header and ngspice start-up file from ``signoff sim signoff/pigvolt_sh.toml sequence --corner typical`` and runs the command into build/sleep/windows.

Whole period
------------

``make sleep-current-full`` runs one deck from reset: continuous mode until ready rises, sleep, and the whole period to the next opening of the switch, 1057 clocks, with the same sources and step control as the windows. It writes its raw file as it runs, and ``python3 -m pigvolt.sleep_current --progress --out build/sleep/full`` reads how far it has got, checks the states so far against the expected sequence and prints the mean current of the hold clocks completed. ``python3 -m pigvolt.sleep_current --tail`` runs the last seven clocks of a hold from .ic through a wake that starts on its own edge to the next opening, and prints the mean current of the wake (tail_wake_na).

Results
-------

The sleep_current bench of ``signoff run signoff/pigvolt_sh.toml`` on commit c5c6ee0, at the typical corner, took 7 minutes:

.. list-table::
   :header-rows: 1

   * - Share
     - Current (nA)
   * - vdd and the trim pins (vdd_na)
     - 24.78
   * - the shifters on vddd (shift_vddd_na)
     - 0.82
   * - the sequencer on vddd (logic_na)
     - 46.57
   * - average_na, against 100
     - 72.17

The hold record gave a period of 1041 clocks and a running delay of 36.7 us, so the wake holds 4 clocks. The windows gave these figures for the sequencer:

.. list-table::
   :header-rows: 1

   * - State
     - Clocks in the period
     - Charge a clock (fC)
     - Leakage (nA)
   * - HOLDING
     - 1024
     - 688.38
     - 23.99
   * - WAKING
     - 4
     - 720.44
     - 24.26
   * - SETTLING
     - 8
     - 683.19
     - 24.38
   * - SAMPLING
     - 4
     - 772.71
     - 24.18
   * - OPENED
     - 1
     - 926.20
     - 24.09

The sequencer draws 23.99 nA of leakage and 689.02 fC a clock on average, of which 116.36 fC goes into the clock pins. The budgets of the sample-and-hold in Revision 3 of the architecture give the sequencer 35 to 45 nA and the whole 70 to 75 nA.

Earlier, with a hold window of 8 clocks from count 8 and a wake window that ran to the next hold, the command of ``make sleep-current`` with ``--jobs 1`` on commit aec99de gave 46.08 nA for the sequencer, 668.86 fC a hold clock and 24.12 nA of hold leakage, in 8.5 minutes on one thread. The hold window of 4 clocks from count 4 reads 688.38 fC, 3% more, though both windows toggle two count bits a clock on average.

The tail run (``--tail``) on commit aec99de ran 26 clocks in 7.2 minutes, and its wake, from the edge that turns the header on to the next opening of the switch, drew 49.53 nA over 19 clocks. The windows' figures for the same clocks give 48.23 nA. The 1.3 nA between them is mostly the edge that enters the wake, which the wake window does not simulate (its count returns from 1023 to 0), and it adds 0.02 nA to the mean over the period.

``make sleep-current-full`` on commit 93c7bfe, without the shunt, ran from reset through continuous mode (13 clocks), OPENED and 75 clocks of the hold, 90 clocks in 23 minutes on one thread, in the expected sequence. Its hold clocks drew 45.84 nA, against 46.01 nA for a hold clock from the hold window on the same decks (24.12 nA and 667.98 fC a clock). It was stopped there to free its thread for the tail runs, since the whole period of 1057 clocks takes about 4.5 hours at that rate, longer than was left. The whole period has therefore not been compared with the scaled figure.
