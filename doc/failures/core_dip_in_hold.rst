Core output below ground as the rail dies
=========================================

The stress bench of the sample-and-hold at 3.6 V (typical corner, both ramps) gave a gate-to-drain voltage of 3.47 V on the sample switch, with its gate at the off level of 3.2 V. About 18 us after the header turns off, while the reference's rail falls through 1.2 V, the core's output dips to -0.27 V and recovers over about 200 us. At 3.3 V the dip is only 12 mV.

The off level of the switch's gate was chosen against a core output of 0 V while the reference sleeps, and the dip is not covered by that choice.

At 3.0 V the typical corner gave 3.27 V and the fast corner 3.37 V, where the dip reaches -0.37 V. The benches now drive the switch's gate to an off level of vdd, at most 2.5 V, which is 1.3 V above the pin and also cuts the switch's drain leakage in a hold (see the note on the held pin at the fast corner). The level shifter's off rail must stay within 2.2 to 2.5 V.
