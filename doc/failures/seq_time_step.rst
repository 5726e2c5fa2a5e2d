Sequencer at transistor level stops on a time step
==================================================

The synthesised sequencer (build/seq/pigvolt_seq.spice on the kit's standard-cell SPICE, typical corner, vddd = 1.2 V, the signoff header's method=gear, reltol=1e-4 and trtol=1) stopped with "timestep too small" in two ways.

A run with uic, with every node at 0 V against vddd at 1.2 V, stopped at the initial time point on node xseq.x0.b. The flip-flops have no defined state there, and the cells' netlist carries no wiring capacitance, so several internal nodes have almost none. With the operating point taken instead, rst_n held low for the first quarter clock, every flip-flop starts cleared and the run goes on. ngspice needs its dynamic gmin stepping for that point, which it completes.

A run that put the sequencer into its wake through .ic and clocked it with a pulse source stopped at the twelfth rising edge (350.952 us) with a step of 2.5e-18 s, on the output of the second running synchroniser, xseq.3.1, whose input had been steady for a clock. The delay and period of the pulse were written with nine significant digits. A pulse source works out each of its edges from those two numbers as the run goes, and here one edge lay a rounding error away from the time already reached. The same window with the clock written as a PWL, every edge listed with twelve digits, ran all 19 clocks and left the wake through the expected states. Every deck of the sleep-current command now drives the clock and the inputs with PWL sources. A trial from reset with the period given exactly as a parameter (30.517578125u) and a pulse source ran 20 clocks without the failure, which fits rounding as the cause but does not prove it.

The step control also decides whether a run finishes at all. With a print step of 10 ns, which ngspice also takes as the largest step, 600 us from reset did not finish in 10 minutes. With a largest step of 1 us, or of 5 us, it took 4 minutes. Almost every point falls within 100 ns of a rising clock edge, where the steps go down to a picosecond, so a clock costs about 19 s on one thread whatever the largest step.

The failure of the kit's sg13g2_dfrbpq_1 to capture its input with the trapezoidal method and a largest step of 10 to 100 ns was not looked at again, since every deck here uses the header's method=gear.
