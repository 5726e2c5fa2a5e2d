Time step at power-up behind the header
=======================================

The sample-and-hold start-up bench stopped at the slow corner, -40 C and the 1 us ramp with "timestep too small" in Q2, 0.21 us into the ramp. The same deck with the header replaced by 1 ohm finished, and settled in 85.5 us.

While the supply is below the header's threshold the reference's rail is held near 0 V by leakage alone, and the core's transistors at zero bias and -40 C are where the solver stalls (as in the note on the cold time step).

The bench held the maximum step to a twentieth of a short ramp, as the reference's stress bench does, and the run then settled in 85.2 us. Once the header's cascode gate came from an nmos pass device, the fast corner at -40 C stopped the same way 0.11 us into the ramp, so the step is now held to a fiftieth of a short ramp. The hold and stress benches force fine time points through their power-up and each wake for the same reason.
