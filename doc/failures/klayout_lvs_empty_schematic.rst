KLayout LVS read an empty schematic
===================================

The first run of the kit's KLayout LVS on the core reported "Netlists don't match" with no device or net paired. The schematic side of its database was empty, because the kit's reader builds devices only from M, Q, R, C, D and L elements and takes every x line as a call to an undefined subcircuit. Once the devices were given as elements, the npn13G2 units still failed, since the reader compares the emitter size and the schematic gives none. ``run_lvs.py`` also exits with 0 on a mismatch.

``make klayout-lvs`` now turns the schematic's device calls into M, Q and R elements, adds we=0.07u and le=0.9u to each npn13G2, and reads the verdict from the log instead of the exit code.
