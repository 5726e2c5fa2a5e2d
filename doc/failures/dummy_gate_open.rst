Open gate on a dummy mirror finger
==================================

KLayout LVS found the right-hand dummy PMOS with its gate on a net of its own. The dummies' gate strip was joined to the source on Metal1 at the height of the gate contacts, above the top end of the source's Metal1, so the two never touched. The left-hand dummy was joined only because its vdd stub to the spine happened to cross the joint.

The joint now runs down the source's Metal1 into the device as well.
