Bias copies of the running path at the wake
===========================================

The running path's copies of the start-up bias first had their drains straight on the nmos diodes of their mirrors. As the header turns on, vddr rises within a microsecond while the bias gate follows it until the start-up's beta multiplier has started, so the copies' drains sat at 0 V with their gates at 3.4 V. The stress run at the fast corner measured 3.41 V from gate to drain. An nmos cascode on the hold rail did not help, since it passes a low level, and a capacitor of 96 fF on the drain held it at 0 V for the same reason.

The switch gated by first now sits below the running copy, with a pmos diode whose well is on vddr between the switch and the mirror, so the switch's drain stays 0.7 V or more above vss while first is at vddr. The copy's drain follows first through a capacitor of 3 um square, and the keeper's copy follows vddr through one of 8 um square into its own floor diode. The largest gate-to-drain voltage of the shifter at 3.6 V is then 3.08 V, at the fast corner with a 1 us ramp.
