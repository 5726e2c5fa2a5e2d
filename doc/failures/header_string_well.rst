Header string drawing nanoamperes
=================================

The header bench, with the header off at 3.6 V and the reference's rail held at 0 V, drew 6.3 nA at the fast corner and 85 C, against a sleep budget of under 1 nA for the header and the switch. The cascode gate came from ten diodes of w=0.5u and l=10u.

Each diode's well was tied to its drain rather than its source, so every source-to-well junction was forward biased by the diode's own 0.36 V.

Each well now sits on its own source, and the string has fourteen diodes of l=40u, tapped three above vss, so each sits at 0.26 V or less. The same bench draws 0.09 nA at the fast corner and 0.15 nA at the typical corner, which at the typical corner is mostly the solver's gmin.
