Leakage-fed bias of the common-gate inputs
==========================================

The common-gate inputs of the level shifters, which hold the safe state with vddd at 0 V, first took their gate from a node fed only by the leakage of an off pmos and held up by a stack of diodes. Such a node moves by picoamperes into some tens of femtofarads, so within a bench it stays wherever the operating point put it, and the solver's own conductance of 1 pS is as large as the leakage at the typical corner. The same netlist gave the node 1.8 V in one deck and 0.7 to 1.1 V in another. At 1.8 V and the typical corner the inputs leaked about 5 nA into vddd in the hold; at 0.7 V and the slow corner the cascodes on the same node never conducted, so the header did not turn off and the switch did not close. A feed from vdd through a pmos gated by the hold rail defined the node, but its current moved a thousandfold between 2.2 and 3.6 V.

The common-gate inputs now take vddd on their gates, which is exact while vddd is up, and the cascodes sit on the hold rail. A separate detector node is held at vss by an nmos gated from vddd and otherwise rises to the hold rail. Its capacitor from the hold rail lifts it at power-up, so the safe state at power-up needs no leakage. With vddd lost while the supply stays up, the node rises only on the leakage of a wide off pmos, which is slow when cold.
