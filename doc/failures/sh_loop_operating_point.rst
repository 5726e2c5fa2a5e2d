Loop operating point behind the header
======================================

The sample-and-hold loop bench first failed its operating point at every load at the typical corner. The start-up nodes were nodeset as in the reference's loop bench, but the reference's rail, the header's middle node, the pin and the hold capacitor were not. Nodesets at those four nodes from the settled transient mended the typical and fast corners.

The slow corner still failed. The switch's gate there sat at -1.2 V instead of 0 V, because the behavioural source's level was written as a brace expression in front of a function, which ngspice read as 1 - closed times the level, and the open case of the earlier runs had the gate at 1 V instead of its off level. With the drive written in parentheses the closed switch converged at every corner, but the open switch failed at the slow corner, where the pin rests on junctions that carry femtoamperes.

A 1 Gohm tie from the pin to the core's output now defines the pin at DC. At the slow corner the operating point failed with no tie (switch open), with a 1 Tohm tie (both states) and with 1 Pohm (switch closed), and converged with 1 Gohm in both states. A nodeset on the core's output, tried on the way, made the typical and fast corners fail with the switch open and was taken out. The operating point of the reference behind the header is on a narrow edge, and each of these changes moved it.
