* pigvolt_trim

.subckt pigvolt_trim vss low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 vddr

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
xml0 limit0 limit0 trim0 trim0 sg13_hv_pmos w=2u l=1u
xml1 limit1 limit1 trim1 trim1 sg13_hv_pmos w=2u l=1u
xml2 limit2 limit2 trim2 trim2 sg13_hv_pmos w=2u l=1u
xml3 limit3 limit3 trim3 trim3 sg13_hv_pmos w=2u l=1u
xml4 limit4 limit4 trim4 trim4 sg13_hv_pmos w=2u l=1u

* feeds
* While vddr is dead the feeds are off and the leakers hold the switch gates at vss, because a
* high pin would otherwise charge a gate to within 0.23 V of the pin against R2 at 0 V. Wide
* and short, so they add little drop at slow, 2.2 V and -40 C, where their gates sit at the low rail.
xmf0 trimgate0 feedgate limit0 limit0 sg13_hv_pmos w=4u l=0.5u
xmf1 trimgate1 feedgate limit1 limit1 sg13_hv_pmos w=4u l=0.5u
xmf2 trimgate2 feedgate limit2 limit2 sg13_hv_pmos w=4u l=0.5u
xmf3 trimgate3 feedgate limit3 limit3 sg13_hv_pmos w=4u l=0.5u
xmf4 trimgate4 feedgate limit4 limit4 sg13_hv_pmos w=4u l=0.5u
xmk0 trimgate0 feedgate low vss sg13_hv_nmos w=1u l=2u
xmk1 trimgate1 feedgate low vss sg13_hv_nmos w=1u l=2u
xmk2 trimgate2 feedgate low vss sg13_hv_nmos w=1u l=2u
xmk3 trimgate3 feedgate low vss sg13_hv_nmos w=1u l=2u
xmk4 trimgate4 feedgate low vss sg13_hv_nmos w=1u l=2u

* feed gate
* Nmos diodes from the pins hold the dead-rail level of the feed gate a body-effect threshold
* below the highest pin (0.65 V or more at leakage currents), so no gate on it sees more than
* 3.3 V. A pmos gated from vddr passes that level only while vddr is dead, and a bias copy
* pulls the gate to the low rail once the bias runs, so neither carries static current.
xmn0 trim0 trim0 pinhigh vss sg13_hv_nmos w=1u l=1u
xmn1 trim1 trim1 pinhigh vss sg13_hv_nmos w=1u l=1u
xmn2 trim2 trim2 pinhigh vss sg13_hv_nmos w=1u l=1u
xmn3 trim3 trim3 pinhigh vss sg13_hv_nmos w=1u l=1u
xmn4 trim4 trim4 pinhigh vss sg13_hv_nmos w=1u l=1u
xmpd feedgate vddr pinhigh pinhigh sg13_hv_pmos w=1u l=1u
xmnd feedgate mirror low vss sg13_hv_nmos w=1u l=8u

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
cwfeedgate feedgate vss 5f
cwpinhigh pinhigh vss 3f

.ends pigvolt_trim
