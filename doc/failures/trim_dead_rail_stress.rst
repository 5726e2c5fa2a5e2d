Trim dead-rail path overstressed in the reference
=================================================

The trim leaf was given a dead-rail path for the sample-and-hold. Each limiter fed its switch gate through a pmos whose gate came from a node held below the highest pin, a pmos gated from vddr passed that level only while vddr was dead, and a leaker held each switch gate at vss. With vddr at 0 V the trim_dead bench kept every gate of the leaf within 2.97 V at 3.6 V.

In pigvolt, where vddr is vdd, that pmos sits with its gate on vdd and its source on the pins' high node, which follows the highest pin. With every pin low (code 0) the node rests near 0.18 V, so the full signoff run of signoff/pigvolt.toml on commit 68bb72c gave 3.42 V from gate to source at the fast corner with a 10 ms ramp to 3.6 V, against 3.3 V. In the same run the model bench of the crossed-pins fault stopped on a time step at node trim4 at the slow corner, so the fault was not caught.

The path was taken out and the trim leaf is as before, so R23 at the trim leaf is open in signoff/pending. A path whose gate level is limited against the pins' node as well as against vddr would avoid the overstress.
