Channel charge of the long header pull-down
===========================================

The weak pull-down of the header gate first had its long device (w=0.5u, l=100u) switched at the gate by the buffered input, under a cascode on the hold rail. In the stress run at the fast corner the node between the two rose to 18.6 V as the header turned on, and to -0.5 V as it turned off, which put 3.45 V across the cascode's oxide. Turning on a gate of 50 um2 draws about 70 fC of channel charge, and the small node beside it, isolated by the off cascode, took part of it. A capacitor of 96 fF on the node cut the step to a few hundred millivolts but not the 3.45 V.

The long device now has vddd on its gate all the time, its source is switched by a short device, and it needs no cascode because its drain sits at most 2.5 V above its gate. Only the small switch changes state, so no large channel charge moves.
