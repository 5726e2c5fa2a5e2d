* pigvolt_header

.subckt pigvolt_header vdd vss vddr hdr_g

* header
* w/l of 20 each keeps the pair near 2 kohm at slow, 2.2 V and -40 C, against 6.7 kohm.
* Both sit in one well on vdd, which also holds the cascode further off while the header is off.
xmt middle hdr_g vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
* The cascode holds the middle node near a threshold above its gate while vddr is dead, so
* neither device sees vdd across its oxide once the header is off.
xmc vddr cascode middle vdd sg13_hv_pmos w=10u l=0.5u ng=2

* cascode gate
* Ten equal long diodes from vdd to vss, tapped two above vss, put the gate at a fifth of vdd
* (0.72 V at 3.6 V, 0.44 V at 2.2 V). Each sits at 0.36 V or less, so the string draws tens of
* picoamperes at the fast corner and 85 C.
xmg1 chain1 chain1 vdd chain1 sg13_hv_pmos w=0.5u l=10u
xmg2 chain2 chain2 chain1 chain2 sg13_hv_pmos w=0.5u l=10u
xmg3 chain3 chain3 chain2 chain3 sg13_hv_pmos w=0.5u l=10u
xmg4 chain4 chain4 chain3 chain4 sg13_hv_pmos w=0.5u l=10u
xmg5 chain5 chain5 chain4 chain5 sg13_hv_pmos w=0.5u l=10u
xmg6 chain6 chain6 chain5 chain6 sg13_hv_pmos w=0.5u l=10u
xmg7 chain7 chain7 chain6 chain7 sg13_hv_pmos w=0.5u l=10u
xmg8 cascode cascode chain7 cascode sg13_hv_pmos w=0.5u l=10u
xmg9 chain9 chain9 cascode chain9 sg13_hv_pmos w=0.5u l=10u
xmg10 vss vss chain9 vss sg13_hv_pmos w=0.5u l=10u
* The string settles over seconds when cold, so the same fifth is set by capacitors on a
* supply ramp and kept by them when the cascode's channel swings.
xcgt vdd cascode cap_cmim w=8u l=8u
xcgb cascode vss cap_cmim w=16u l=16u

* estimated wire loads
cwmiddle middle vss 5f
cwcascode cascode vss 3f

.ends pigvolt_header
