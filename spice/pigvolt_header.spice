* pigvolt_header

.subckt pigvolt_header vdd vss vddr hdr_g

* header
* w/l of 20 each keeps the pair near 2 kohm at slow, 2.2 V and -40 C, against 6.7 kohm.
* Both sit in one well on vdd, which also holds the cascode further off while the header is off.
xmt middle hdr_g vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2
* The cascode holds the middle node a threshold above its own gate while vddr is dead, so
* neither device sees vdd across its oxide once the header is off.
xmc vddr cascode middle vdd sg13_hv_pmos w=10u l=0.5u ng=2

* cascode gate
* An nmos with its gate on vdd passes the low level of hdr_g to the cascode's gate, and stops
* a threshold (with body effect, about 1 V) below vdd when hdr_g rises. Its gate-to-channel
* voltage is vdd less the low level of hdr_g, 3.3 V at most.
xmf cascode vdd hdr_g vss sg13_hv_nmos w=1u l=1u
* The pass device would creep on its subthreshold current toward vdd over a long hold. An off
* nmos four times wider holds the node where the two leak alike, near vdd less the pass
* device's threshold, and draws picoamperes from hdr_g while the header is off.
xmk cascode vss vss vss sg13_hv_nmos w=4u l=1u

* estimated wire loads
cwmiddle middle vss 5f
cwcascode cascode vss 3f

.ends pigvolt_header
