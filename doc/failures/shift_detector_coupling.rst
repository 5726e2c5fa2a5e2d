Detector node loaded by a long gate
===================================

With vddd at 0 V and a 1 us ramp to 3.3 V, the header stayed off (the stand-in rail reached 0.6 mV) although the sample latch took its safe state. The detector node, lifted at power-up by a 5 um square capacitor from the hold rail, also drove the gate of the header's fallback pull-down, a device of w=0.5u and l=100u with about 115 fF of gate. The capacitive divider left the node at 0.7 V, below the threshold of the devices it gates, and its leakage could not raise it within the run.

The fallback pull-down is now w=0.5u and l=2u, and the capacitor is 8 um square. The node then reaches 2.3 V at the typical corner, 1.36 V at the slow corner and 2.6 V at the fast corner after a 1 us ramp, and the header drive is 1.09 V or more from the 2.2 V crossing at every corner and both ramps.
