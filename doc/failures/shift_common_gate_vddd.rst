Common-gate input sourced on a live vddd
========================================

The first cut of the level shifters forced the safe state with a second common-gate input on each latch, whose source was vddd itself, so that it pulled the latch towards the safe state whenever vddd was at 0 V. Once the buffered common-gate input had pulled the shared node below vddd, that device conducted from the live vddd into the node, and on through the buffered input to vss. At the typical corner vddd then carried 122 uA in the safe state.

A pmos floor diode in front of each input blocked the reverse path, but the fix that stayed removes the device: the common-gate input now has vddd on its gate and the buffered input on its source, and a separate detector node handles the case of vddd at 0 V (shift_bias_leakage.rst).
