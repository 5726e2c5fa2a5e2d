Trim sweep timed out on the extracted core
==========================================

The trim bench of signoff/pigvolt_core.toml at the slow corner stopped after 900 s in its temperature sweep, which takes about a minute on the schematic. The extraction drops selft=0 from the npn13G2 units, which was the first suspect, but one 500 us transient at -40 C took 53 s on the extracted netlist both with and without selft=0, against 2.6 s on the schematic. The cost came from the 153 nets that the extraction gives for the rhigh strip bodies, each held only by capacitors and a 1e15 ohm resistor to ground. With those nets removed, or tied through 1e9 ohm instead, the same run took 3 to 4 s and gave the same VREF.

``layout/extracted.py`` now eliminates those nets exactly and folds their capacitance into the capacitance between the nets they couple, and adds selft=0 to every unit as the schematic does. The benches simulate its netlist through the ``extracted`` key. The slow corner's trim then took 77 s.
