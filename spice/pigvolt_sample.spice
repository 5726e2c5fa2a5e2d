* pigvolt_sample

.subckt pigvolt_sample vdd vss vcore vref smp_g smp_gb

* sample switch
* The well sits on the pin, so the switch has no body effect at 1.2 V of drive. Short and
* narrow, because its resistance only has to stay far below the hold resistor's.
xms vcore smp_g vref vref sg13_hv_pmos w=1u l=0.5u
* dummy on the pin side, driven in antiphase
* Half the width matches the overlap charge. It is longer than the switch, 0.9 of its gate
* area, because with both wells on the pin the gate-to-well charge of the switch in
* accumulation outweighs its channel charge, and a plain half-size dummy left 0.9 mV on the pin.
xmd vref smp_gb vref vref sg13_hv_pmos w=0.5u l=0.9u

* hold branch
* 1.76 Mohm puts the branch's corner near 9 kHz, well below the loop's crossover, so the
* capacitor adds almost no load there.
xrh vref hold vss rhigh w=0.5u l=148u b=3
* about 10 pF of cap_cmim
xch hold vss cap_cmim w=81.6u l=81.6u

* well junction
* The junction of the shared n-well to the substrate, which no MOS model carries, is placed at
* the pin in pigvolt_sh as the kit's ddnwpsub, because the schematic check does not know that
* device in a leaf.

* estimated wire loads
cwvref vref vss 10f
cwhold hold vss 10f

.ends pigvolt_sample
