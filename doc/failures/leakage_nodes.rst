Leakage-defined nodes after the hold lets go
============================================

Once the switches opened, the source of the hold diode and the gate of its sink were held only by picoampere leakage. The sink then loaded out1 at the slow corner, and the supply rejection measured by ac analysis moved between 24 and 57 dB with the current tolerance of the solver, while a transient with a 100 Hz tone gave 50.7 dB at the slow corner and 58.1 dB at the fast one. A reset of the sink gate to the low rail and a long pmos from the diode source to out1 now define both nodes. With both nodes defined, the ac analysis at a tight tolerance still gave 40 dB at the fast corner with one switch at the diode source and 57.6 dB with two in series, while the transient tone gives 58.1 dB with one switch. Two switches in series weakened the hold so that a re-arm at the fast corner overshot by 25 to 30%, so the single switch stays.

The psrr bench now measures the rejection from a transient tone, which agrees with the transient check at both corners. The disagreement of the ac analysis was later traced to the transient operating point (transient_operating_point.rst), and the tie to out1 was replaced by a pull-down to the low rail for the same reason.
