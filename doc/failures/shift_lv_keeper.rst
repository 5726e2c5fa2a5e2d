Leakage of lv keepers on the running sense node
===============================================

The sense node of the running signal, pulled down by a mirror of about 3 nA at the fast corner, was first kept high by an lv pmos keeper and set high in the hold by an lv pmos of l=0.13u. At the fast corner and 85 C their leakage matched the mirror current, so the node rested near mid-rail, running_d reached only 0.93 V and the lv output inverter drew 19 uA from vddd while the reference ran.

Both are now sg13_hv pmos devices, whose leakage is tens of picoamperes. The same run gives running_d at 1.32 V within 10 us of the switches opening and 3.9 nA from vddd.
