Slow clock edges and the sequencer in d_cosim
=============================================

The hold bench runs about 2,200 clocks of the top with the sequencer in d_cosim. With clock edges of 10 ns each edge cost about 19 time points, 38 a clock, because every breakpoint restarts the step near a nanosecond. A triangle clock has only two breakpoints a clock and cut the run to about a quarter, but the sequencer then counted too few clocks. In a deck of the sequencer alone, with its inputs as in the cosimulation bench and hold code 0, the header stayed off for 331 clocks at a largest step of 10 us instead of 256. A sine clock, which has no breakpoint at all, gave 256.2, 255.1 and 255.0 clocks at largest steps of 10, 5 and 3 us. Edges of 10 ns, 1 us and 3 us gave 256.0 each time.

The input bridge turns a crossing into an event at whatever time point first sees it, so on a slow edge the event lands inside a long step that the solver may still reject. The simulator behind d_cosim cannot step back with the analog solver, so such a crossing can be lost or counted twice. The benches of the top now drive the clock with edges of 3 us, which start and end on breakpoints and are crossed in short steps. That costs about 20 time points a clock.
