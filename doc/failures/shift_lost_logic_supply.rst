Safe state after losing vddd during a hold
==========================================

The shifters turn the header on and close the switch when vddd is absent, through a detector node on the hold rail that a wide off pmos leaks up and an nmos with vddd on its gate holds down. At power-up a capacitor lifts the node with the rail, so the safe state needs no leakage there, and the safe-state benches hold at every corner. When vddd falls to 0 V in the middle of a hold, the rail is already up and only the leakage of the off pmos lifts the node. In the sh_modes bench at the typical corner the header was still off and the switch still open 2 ms after vddd fell, so the reference stayed asleep with no sequencer to wake it. The pin held its value, which is why its recovery figure reads 0 us, and the row sh_modes_lost_logic_safe holds the state itself.

A detector that flips within the 200 us of the row needs a pull-up of a few nanoamperes that stops while vddd is up. A pmos on the hold rail with vddd on its gate cannot be turned off by 1.2 V against a rail of 2.5 V, and a diode in its source leaves no headroom at 2.2 V, where the rail is 1.44 V. The row stands in signoff/pending until the detector is redesigned.
