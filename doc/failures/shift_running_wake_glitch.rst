Running signal at the wake
==========================

With the running copy's drain lifted from vddr, or from the bias gate, through a capacitor of 8 um square, the running bench at the slow and fast corners saw running_d high for about 3 us at the first wake, 1.5 to 6 us after the header turned on and long before the start-up had opened its switches. The drain rose to 2.9 V within half a microsecond while first, the gate of the switch below it, lagged vddr at 2.0 V, so the switch passed the capacitor's charge into the mirror and pulled the sense node down.

The drain now follows first itself through a capacitor of 3 um square, so it stays below first while the rail rises and the switch stays off. At the slow and fast corners running_d then stays below 0.1 mV while the start-up is armed, and rises 13 to 36 us after first falls.
