Start-up bias held in its start phase
=====================================

The held pull-down of the start-up bias took its gate from the mirror node. The start device injects microamperes into that node, so the pull-down grew with the start current and kept the held node low, which kept the start device on. The bias left the start phase only once its pmos side had overshot about six times, and every bias copy (the injector legs, the hold current) overshot with it for about 15 us after a 1 us ramp.

The pull-down now takes its gate from an nmos diode fed by a pmos copy of the bias, which the start current does not reach. A pmos diode in series with that copy keeps its gate-drain voltage under 3.3 V while the bias gate still sits near a 3.6 V supply (3.31 V was measured without it).
