Sequencer at transistor level stops on a time step
==================================================

The synthesised sequencer (build/seq/pigvolt_seq.spice on the kit's standard-cell SPICE, typical corner, vddd = 1.2 V, the signoff header's method=gear, reltol=1e-4 and trtol=1) stopped with "timestep too small" in two ways.

At the first time point. A run with uic, every node at 0 V against vddd at 1.2 V, stopped at the initial time point on node xseq.x0.b. The flip-flops have no defined state there. With an operating point taken instead, rst_n held low for the first quarter clock, every flip-flop starts cleared and the run goes on. ngspice needs its dynamic gmin stepping for that point, and completes it. The whole-period run starts this way, and the windows of the sleep-current command take their operating point with their flip-flops set through .ic.

At a clock edge. With a print step of 100 ns and a largest step of 2 us, two runs stopped at a clock edge after several clocks had run normally, each time with a step of 2.5e-18 s, an eighth of ngspice's smallest step for that largest step (2e-17 s), and each on a node that was not switching:

.. list-table::
   :header-rows: 1

   * - Run
     - Clock
     - Stopped at
     - Node
   * - wake window from .ic
     - pulse source, delay and period to nine digits
     - 350.952 us, the twelfth rising edge
     - xseq.3.1
   * - end of a hold from .ic (tail)
     - PWL, every edge listed
     - 213.623 us, the seventh falling edge, 0.3 ns into the 1 ns edge
     - xseq.x0.b

The same wake window with the PWL clock ran all its 19 clocks, which first suggested the pulse source, but the tail run then stopped with the PWL clock. The stop repeats exactly on the same deck, also when only the stop time is shortened, and it moves with anything that changes the step history. The tail deck ran past the failing edge with either of two changes: a largest step of 0.5 us (smallest step 5e-18 s), or a capacitor of 1e-17 F from every node to ground (ngspice's cshunt). Run to its end, the tail with the smaller step stopped again at 762.94 us, on a falling edge, with a step of 6.25e-19 s on node hdr_off, while the tail with the shunt ran all its 26 clocks to the next opening of the switch. The decks of the sleep-current command therefore keep the 2 us largest step and add the shunt. The shunt moved the charge a hold clock of the hold window from 667.98 to 668.86 fC and left its leakage at 24.12 nA. What in the cells' models leaves the solver without a solution at such an edge was not found, so a later deck that stops the same way is a failure of the command, not a figure.

The step control also decides whether a run finishes at all. With a print step of 10 ns, which ngspice also takes as the largest step, 600 us from reset did not finish in 10 minutes. With a largest step of 1 us, or of 5 us, it took 4 minutes. A clock costs about 19 s on one thread.

The failure of the kit's sg13g2_dfrbpq_1 to capture its input with the trapezoidal method and a largest step of 10 to 100 ns was not looked at again, since every deck here uses the header's method=gear.
