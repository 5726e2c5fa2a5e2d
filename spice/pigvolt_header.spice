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
* Fourteen equal long diodes from vdd to vss, tapped three above vss, put the gate near a fifth
* of vdd (0.77 V at 3.6 V, 0.47 V at 2.2 V). Each sits at 0.26 V or less, so the string draws
* about 0.1 nA at the fast corner, 3.6 V and 85 C. Each diode has its well on its own source.
xmg1 chain1 chain1 vdd vdd sg13_hv_pmos w=0.5u l=40u
xmg2 chain2 chain2 chain1 chain1 sg13_hv_pmos w=0.5u l=40u
xmg3 chain3 chain3 chain2 chain2 sg13_hv_pmos w=0.5u l=40u
xmg4 chain4 chain4 chain3 chain3 sg13_hv_pmos w=0.5u l=40u
xmg5 chain5 chain5 chain4 chain4 sg13_hv_pmos w=0.5u l=40u
xmg6 chain6 chain6 chain5 chain5 sg13_hv_pmos w=0.5u l=40u
xmg7 chain7 chain7 chain6 chain6 sg13_hv_pmos w=0.5u l=40u
xmg8 chain8 chain8 chain7 chain7 sg13_hv_pmos w=0.5u l=40u
xmg9 chain9 chain9 chain8 chain8 sg13_hv_pmos w=0.5u l=40u
xmg10 chain10 chain10 chain9 chain9 sg13_hv_pmos w=0.5u l=40u
xmg11 cascode cascode chain10 chain10 sg13_hv_pmos w=0.5u l=40u
xmg12 chain12 chain12 cascode cascode sg13_hv_pmos w=0.5u l=40u
xmg13 chain13 chain13 chain12 chain12 sg13_hv_pmos w=0.5u l=40u
xmg14 vss vss chain13 chain13 sg13_hv_pmos w=0.5u l=40u
* The string settles over seconds when cold, so the same fifth is set by capacitors on a
* supply ramp and kept by them when the cascode's channel swings.
xcgt vdd cascode cap_cmim w=8u l=8u
xcgb cascode vss cap_cmim w=16u l=16u

* estimated wire loads
cwmiddle middle vss 5f
cwcascode cascode vss 3f

.ends pigvolt_header
