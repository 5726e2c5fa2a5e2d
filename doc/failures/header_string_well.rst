Header cascode string
=====================

The header bench, with the header off at 3.6 V and the reference's rail held at 0 V, drew 6.3 nA at the fast corner and 85 C, against a sleep budget of under 1 nA for the header and the switch. The cascode gate came from ten diodes of w=0.5u and l=10u.

Each diode's well was tied to its drain rather than its source, so every source-to-well junction was forward biased by the diode's own 0.36 V.

With each well on its own source and fourteen diodes of l=40u, the same bench drew 0.09 nA at the fast corner. The loop bench's operating point then failed at the typical and slow corners, because the string's femtoamperes leave its nodes to the solver's gmin, and in silicon the same currents would leave the cascode's gate to junction leakage when cold.

The string and its capacitors are gone. An nmos with its gate on vdd passes the low level of hdr_g to the cascode's gate and stops about a threshold below vdd when hdr_g rises, and an off nmos four times wider holds the node there. The header bench then puts the cascode's gate at 2.78 to 2.89 V with the header off at 3.6 V, and draws 0.007 to 0.12 nA.
