Trim switch gates while vddr is dead
====================================

In the sample-and-hold top the trim leaf runs on vddr, which is at 0 V for the whole hold while the trim pins stay at vdd through 10 kohm. The pull-downs of the level limiters are bias copies, which carry nothing then, so a high pin charged its switch gate through the limiter diode to within 0.23 V of the pin against R2 at 0 V, about 3.4 V across the oxide at 3.6 V. A leaker alone does not mend it, because the limiter diode needs 3 nA or more at the fast corner and 85 C to drop 0.3 V, and a high pin would draw that for the whole hold.

Each limiter now feeds its switch gate through a pmos whose gate is the feed gate. While vddr is dead, a pmos gated from vddr passes to the feed gate the level of nmos diodes from the pins, which body effect holds 0.65 V or more below the highest pin at leakage currents, so the feeds are off and a leaker gated from the feed gate holds each switch gate at the low rail, which is then at vss. In operation a half-strength bias copy pulls the feed gate to the low rail, so the feeds are on and the leakers off, and the switch gate at the slow corner, 2.2 V and -40 C is 1.5568 V against 1.5569 V before. With vddr at 0 V, vdd at 3.6 V and four pins high, the feed gate is at 2.80 to 2.97 V, every switch gate below 0.1 mV, and the pins draw 0.01 to 34 nA together over the three corners and -40 to 85 C (0.9 nA at the typical corner and 27 C).

This path was later taken out, because in pigvolt its pmos gated from vddr put 3.42 V from gate to source at the fast corner with code 0 (doc/failures/trim_dead_rail_stress.rst).
