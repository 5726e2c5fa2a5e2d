* pigvolt_trim

.subckt pigvolt_trim vss low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4

* trim switches
* 60 um keeps each on-resistance under 2% of the quarter-unit step at slow, 2.2 V and -40 C.
xms4 emitter trimgate4 t3 vss sg13_hv_nmos w=60u l=0.6u ng=6
xms3 t3 trimgate3 t2 vss sg13_hv_nmos w=60u l=0.6u ng=6
xms2 t2 trimgate2 t1 vss sg13_hv_nmos w=60u l=0.6u ng=6
xms1 t1 trimgate1 t0 vss sg13_hv_nmos w=60u l=0.6u ng=6
xms0 t0 trimgate0 r2top vss sg13_hv_nmos w=60u l=0.6u ng=6

* level limiters
* The pin reaches the switch gate through a diode-connected pmos, so the gate stays a
* threshold below a 3.6 V pin and no switch sees more than 3.3 V to its channel.
xml0 trimgate0 trimgate0 trim0 trim0 sg13_hv_pmos w=2u l=1u
xml1 trimgate1 trimgate1 trim1 trim1 sg13_hv_pmos w=2u l=1u
xml2 trimgate2 trimgate2 trim2 trim2 sg13_hv_pmos w=2u l=1u
xml3 trimgate3 trimgate3 trim3 trim3 sg13_hv_pmos w=2u l=1u
xml4 trimgate4 trimgate4 trim4 trim4 sg13_hv_pmos w=2u l=1u

* pull-downs
* Half-strength copies of the start-up bias, sourced on its low rail, so that a high pin
* carries at most half a bias current. A low pin leaves its switch gate at the low rail.
xmd0 trimgate0 mirror low vss sg13_hv_nmos w=1u l=8u
xmd1 trimgate1 mirror low vss sg13_hv_nmos w=1u l=8u
xmd2 trimgate2 mirror low vss sg13_hv_nmos w=1u l=8u
xmd3 trimgate3 mirror low vss sg13_hv_nmos w=1u l=8u
xmd4 trimgate4 mirror low vss sg13_hv_nmos w=1u l=8u

* estimated wire loads
* plain capacitors, because the kit's cparasitic needs cap_cpara, which no corner file sets
cwgate0 trimgate0 vss 3f
cwgate1 trimgate1 vss 3f
cwgate2 trimgate2 vss 3f
cwgate3 trimgate3 vss 3f
cwgate4 trimgate4 vss 3f

.ends pigvolt_trim
