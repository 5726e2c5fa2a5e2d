Sequencer
=========

pigvolt_seq is the sequencer of the sample-and-hold top, pigvolt_sh. It runs from the 32.768 kHz clock of the always-on domain on the 1.2 V logic supply, and turns the reference's header off and on and opens and closes the sample switch, so that VREF stays on its pin while the reference sleeps. The RTL is rtl/pigvolt_seq.sv, synthesisable SystemVerilog with 25 flip-flops: a 14-bit counter shared by the hold, settling, sample and timeout counts, four state bits, two two-flop synchronisers, the two bits of the hold code in use and ready.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32.768 kHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, into continuous mode
   * - sleep
     - input
     - sleep mode when high; asynchronous, passed through a two-flop synchroniser
   * - hold0, hold1
     - input
     - hold code, hold1 the high bit; read directly at the start of each hold and on every clock of it
   * - running_d
     - input
     - the start-up's running signal, shifted down to vddd; asynchronous, passed through a two-flop synchroniser
   * - hdr_off
     - output
     - turns the reference's header off when high
   * - smp_open
     - output
     - opens the sample switch when high
   * - ready
     - output
     - high while the pin follows a settled core or holds a valid sample

hdr_off and smp_open are two bits of the state register, so both come straight from flip-flops and cannot glitch. With both low the header is on and the switch closed, which is continuous mode. Reset gives that state, as an absent vddd does through the shifters.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - hdr_off
     - smp_open
     - Action
   * - CONTINUOUS
     - 0
     - 0
     - Reset state. The pin follows the core. ready rises once running has been seen for the settling count and falls if running falls. Goes to OPENED on sleep once ready is high.
   * - OPENED
     - 0
     - 1
     - The switch is open for one clock with the header still on. Latches the hold code and goes to HOLDING, or to WAKING if sleep has fallen.
   * - HOLDING
     - 1
     - 1
     - The header is off. Counts the hold and goes to WAKING at its end, or at once when sleep falls.
   * - WAKING
     - 0
     - 1
     - The header is on. Waits for running and goes to SETTLING. At the timeout ready falls, and in sleep mode the sequencer goes back to HOLDING for another hold.
   * - SETTLING
     - 0
     - 1
     - Counts the settling time while running stays high, then raises ready and closes the switch into SAMPLING, or into CONTINUOUS if sleep has fallen. Goes back to WAKING if running falls.
   * - SAMPLING
     - 0
     - 0
     - The switch is closed onto the settled core for the sample count, then the sequencer goes to OPENED. Goes to WAKING, which opens the switch, if running falls, and to CONTINUOUS if sleep falls.

Counts
------

.. list-table::
   :header-rows: 1

   * - Count
     - Parameter
     - Default (clocks)
     - Time at 32.768 kHz
   * - Hold
     - none
     - 256, 1024, 4096 or 16384 for hold codes 0 to 3
     - 7.8 ms, 31.3 ms, 125 ms, 0.5 s
   * - Settling
     - SETTLE
     - 8
     - 244 us
   * - Sample
     - SAMPLE
     - 4
     - 122 us
   * - Timeout
     - TIMEOUT
     - 32
     - 977 us

The settling, sample and timeout defaults are placeholders until the wake bench fixes them at the slow corner. The hold is counted from the clock on which hdr_off rises, and hdr_off stays high for exactly the hold count.

The synchronisers add two clocks. A wake's switch therefore closes on the clock edge at which running_d has been sampled high with the header on at SETTLE + 3 consecutive edges: two in the synchroniser, one to enter SETTLING and SETTLE for the count. After reset, CONTINUOUS counts one clock more than SETTLING so that ready rises after the same number of edges. The timeout is counted from the edge on which the header turns on, and ready falls on the TIMEOUT-th edge after it.

Operation
---------

After reset the sequencer is in continuous mode. It waits for running, counts the settling time and raises ready. Sleep mode is entered only once ready is high. Each period opens the switch, turns the header off one clock later, counts the hold, turns the header on, waits for running, counts the settling time, closes the switch for the sample and opens it again. ready stays high through the cycle.

If running falls during the settling count or the sample, the switch opens within three clocks of running_d falling (two of them in the synchroniser) and the wake starts again. If a wake waits longer than the timeout, ready falls, the header turns off for another hold, and ready rises only when a later wake has settled.

A change of the hold code during a hold ends that hold at the shorter of the old and new counts. The sequencer keeps the least code seen since the hold began, so a hold is never lengthened. If the shorter count has already passed when the change is seen, the hold ends on the next clock. The hold code is read without a synchroniser, since it is meant to change only between holds and the flip-flops that sample it have a whole clock period to settle. A change of both bits whose edges straddle a clock edge can be read for one clock as a third code, and if that code is lower it shortens the hold further.

When sleep falls during a hold, the hold ends two clocks later (through the synchroniser) and the sequencer returns through a full wake (header on, running, settling count) before the switch closes, so the pin never meets a core that has not settled. The switch then stays closed in continuous mode. When sleep falls during the sample, the switch stays closed and the sequencer goes to continuous mode as soon as the synchroniser passes sleep on.

Two limits remain. A reset during a hold closes the switch at once onto a core that is still starting. If clk stops during a hold, nothing refreshes the pin and ready stays high.

Invariants
----------

The testbench checks these between every two clock edges:

- the switch never closes unless the header has been on and running_d high for the whole settling time (SETTLE + 3 edges, as above);
- the header never turns off unless the switch has been open for a clock, and the header is never off with the switch closed;
- the switch is never closed onto a core that has not settled, except from reset until ready first rises and for the three clocks after running_d falls;
- a hold lasts exactly its count, a hold whose code changes ends at the shorter count (or on the clock after the change, if that count has passed), and a hold cut by sleep ends two clocks after sleep falls;
- the switch opens only while ready is high and sleep has been high for three edges, or within three clocks after running_d falls;
- a sample lasts exactly its count;
- ready rises only after the settling time, falls only at the timeout of a wake with no running, and must fall there;
- no output is unknown after reset.

Testbench
---------

tb/pigvolt_seq_tb.sv drives the sequencer with a model of the reference in 1 us steps. running_d rises 20 to 250 us after the header turns on and falls 2 to 20 us after it turns off, and the core settles 10 to 200 us after running_d rises. Each draw comes from a fixed seed. The rising clock edges fall on odd nanoseconds, so they never meet a step of the model. Every covered case below must occur at least once, or it counts as a failure. The test prints ``failures = N``.

.. list-table::
   :header-rows: 1

   * - Case
     - How it is made
   * - Start-up from reset
     - reset at the start and again during a hold
   * - Sleep entry
     - sleep raised in continuous mode with ready high
   * - Each hold code
     - codes 0 to 3 set between holds, each hold checked against its count
   * - Hold code raised during a hold
     - 0 to 2 after 50 clocks, ends at 256
   * - Hold code lowered during a hold
     - 3 to 0 after 100 clocks, ends at 256
   * - Hold code lowered past its count
     - 2 to 1 after 2000 clocks, ends on the next clock
   * - Sleep released during a hold
     - sleep low after 100 clocks of a hold, then 200 clocks in continuous mode
   * - running falls while settling
     - running_d low for 60 us three clocks after it rose, then a new running delay
   * - running falls during a sample
     - running_d low for 60 us on the first clock of a sample, the switch checked open three clocks later
   * - A wake whose core never starts
     - running_d held low through a wake, ready falls at the timeout and rises after a later wake
   * - Reset during a hold
     - rst_n low 10 clocks into a hold, the outputs checked clear 1 ns later

tb/pigvolt_seq_reset_tb.sv holds every input, clk and rst_n among them, unknown, then asserts reset with the others still unknown, and prints ``unknown_outputs = N``, the number of outputs that are unknown with reset asserted.

Not covered by the testbench: sleep falling during a wake, the settling count or a sample, and running_d falling in continuous mode. A timeout after running has fallen during the settling count is counted from the return to WAKING, not from the header turning on, and no case exercises it.

``python3 -m pigvolt.sequence`` (``make seq-test``) compiles both tests with ``iverilog -g2012``, runs them with vvp and prints the two lines. It exits non-zero, printing neither, on a compile error, a crash, a run of more than five minutes, or a missing, repeated or unparsed line. The images and logs go to $SIGNOFF_DIR or build/sequence. With ``--netlist`` it tests the synthesised netlist on the kit's cell models instead (``make seq-gates``), with the default counts built in.

The planted fault tests/faults/seq_sample_one_clock_early.patch ends the settling count one clock early, which closes the switch and raises ready one clock before the settling time has passed.

Synthesis
---------

``make seq-netlist`` runs synth/pigvolt_seq.tcl in yosys. It reads the RTL with read_slang, synthesises onto the kit's standard cells with the typical Liberty (1.20 V, 25 C), and writes build/seq/pigvolt_seq.v and build/seq/pigvolt_seq.spice. synth/stdcells.py first reads the cells' subcircuits from the kit's SPICE and their pin directions from the Liberty, and writes blackbox cells with the SPICE port order and a map that ties each cell's VDD and VSS. write_spice then puts every cell on the subcircuit's supply ports, ``.subckt pigvolt_seq vddd vss clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready``, the same ports as the d_cosim wrapper. Two zero-volt sources join hdr_off and smp_open to their state bits, the jumpers that write_spice writes for an alias. The gate-level Verilog passes the testbench on the kit's cell models (``make seq-gates``). The SPICE netlist runs at transistor level with method=gear from an operating point taken with rst_n low, or with its flip-flops set through .ic, and with 1e-17 F from every node to ground. A run with uic stopped at its first time point, and runs without the shunt stopped at a clock edge, on a time step too small (see the note on the sequencer's time step in doc/failures). With ngspice's default trapezoidal method the kit's sg13g2_dfrbpq_1 alone failed to capture its input with the largest step held at 10 ns or 100 ns, and captured it at 2 ns. The netlist's supply current is measured by the sleep-current command (doc/sleep_current.rst).

D-cosim
-------

spice/pigvolt_seq_cosim.spice runs the compiled RTL (build/seq/pigvolt_seq.vvp, from ``make seq-vvp``) in Icarus through XSPICE d_cosim. Its inputs pass through adc_bridge against half of vddd, and its outputs through dac_bridge with 10 ns edges. dac_bridge takes its levels as fixed numbers, so it drives 0 to 1 V and a behavioural source multiplies that by v(vddd, vss). The deck benches/seq_cosim.sp (``make seq-cosim``) shows one sleep cycle at hold code 0, with an RC of 100 us from the header standing in for running_d. It takes vddd as a parameter, as a corner gives it, and the make target sets it (``VDDD=1.2`` by default).

The hold, sleep_current, sh_startup and sh_modes benches of signoff/pigvolt_sh.toml run the sequencer the same way inside the top spice/pigvolt_sh.spice, so its outputs drive the shifters' transistors. Their clock has edges of 3 us. The input bridge turns a crossing into an event at whichever time point first sees it, and on slower edges, a triangle or a sine, the sequencer counted too few or too many clocks (doc/failures/cosim_slow_clock.rst). The hold bench's post script therefore checks that each hold lasts 1024 clocks.

Results
-------

From the runs on commit 89f6783:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make seq-test``
     - failures = 0, unknown_outputs = 0
   * - ``make seq-gates``
     - failures = 0, unknown_outputs = 0
   * - The fault applied to a copy with ``git apply``, then ``python3 -m pigvolt.sequence``
     - failures = 15, unknown_outputs = 0
   * - ``make seq-netlist``
     - 172 cells, 25 of them sg13g2_dfrbpq_1, 2618 um2 of cell area
   * - ``make seq-cosim``, vddd = 1.2 V
     - ready 412 us after the start (reset released at 100 us), hold 256.0 clocks, 13.0 clocks from the header turning on to the switch closing, sample 4.0 clocks, 10 to 90% edge of hdr_off 8.9 ns, ready high at 1.200 V
   * - ``make seq-cosim VDDD=1.08``
     - the same times and edge, ready high at 1.080 V
