Gate-to-well charge of the sample switch
========================================

The first hold run at the typical corner (hold bench, two refresh periods at hold[1:0] = 1) gave a held error of 1.09 mV against 1 mV. Each opening of the switch lifted the pin by 0.9 mV for a few microseconds, and 0.16 mV stayed on the pin once the hold capacitor had shared the charge. The dummy was half the switch's width at the same length.

With both wells on the pin, the switch's gate couples to the pin through its well as well as through its channel and overlap. Once the switch is off its gate sits 1.8 to 2.0 V above the well in accumulation, and that charge is about four times the channel charge. A half-size dummy cancels the overlap and channel charge but only half of the gate-to-well charge.

The dummy keeps half the width, which matches the overlap charge, and is lengthened from 0.5 to 0.9 um, so that its gate area is 0.9 of the switch's. The same run then gave a held error of 0.47 mV, with a settled step of 0.14 mV after an edge. With the switch's off level later lowered from 3.2 to 2.5 V, the held error at the typical corner is 0.18 mV.
