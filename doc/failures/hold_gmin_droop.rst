Droop from the solver's gmin
============================

The first hold run at the typical corner showed the pin drooping by 12 mV over one hold of 31 ms, about 4 pA out of the 10 pF hold capacitor. An operating point of the sample leaf alone, with the pin held at 1.2 V and the core's side at 0 V, drew 44 fA from the pin, almost all of it the switch's gate-induced drain leakage. Adding the well's diode (ddnwpsub) raised it to 4.8 pA, and lowering gmin from 1e-12 to 1e-15 S brought it back to 50 fA.

ngspice puts gmin across every junction of its diodes, and the kit's n-well diode holds four of them, each at 1.2 V.

The hold bench sets gmin to 1e-15 S. The droop over a hold is then 0.08 to 0.12 mV at the typical corner.
