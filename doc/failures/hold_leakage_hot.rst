Held pin drooping at the fast corner
====================================

The hold bench at the fast corner (3.6 V, 85 C) gave a droop of 10.7 mV over one hold of 1024 clocks and a held error of 10.9 mV, against 0.3 mV and 1 mV. The typical corner gave 0.08 mV and 0.35 mV.

An operating point of the sample leaf at the fast corner, with the pin at 1.2 V, the core's side at 0 V and the switch's gate at 3.0 V, draws 3.8 pA from the pin: 2.15 pA into the n-well's junction to the substrate (ddnwpsub at the estimated 6 by 8 um), 1.49 pA of gate-induced drain leakage in the switch and 0.14 pA into its drain junction. The budget assumed about 0.1 pA. With the gate at 2.2 V the switch's share falls to 0.46 pA, and a well of 4 by 5 um still leaks 1.3 pA, so the well's junction alone droops the 10 pF capacitor by about 4 mV in a hold.

This is not fixed. The benches now take the switch's gate to 2.5 V at most, and the hold bench at the fast corner gives a droop of 8.3 mV and a held error of 8.3 mV (0.03 and 0.18 mV at typical, 0.01 and 0.15 mV at slow). The well's junction needs either a compensating junction that feeds the pin from vdd, a well driven by a follower of the pin instead of the pin itself, or a much larger capacitor.
