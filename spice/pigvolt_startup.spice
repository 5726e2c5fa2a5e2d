* pigvolt_startup

.subckt pigvolt_startup vdd vss pgate vref casc low mirror

* current sensor
* full-branch copy of the mirror device, so the copy over the sink is 6 or more at slow and -40 C
xmpc sense pgate vdd vdd sg13_hv_pmos w=20u l=12u ng=2

* bias
* A weak-inversion beta multiplier sets the sink and the injector currents from 60 mV over
* rb, independent of the supply and of the core. The start device below takes it out of its dead state.
xmpa bias bias vdd vdd sg13_hv_pmos w=1u l=8u
xmpb mirror bias vdd vdd sg13_hv_pmos w=1u l=8u
xmna bias mirror degenerate vss sg13_hv_nmos w=8u l=4u ng=2
xmnb mirror mirror low vss sg13_hv_nmos w=1u l=4u
xrb degenerate low vss rhigh w=0.5u l=196u b=9

* bias start
* A bias copy lifts the held node against the pull-down below, so the start device injects
* into the mirror node until the bias is near its level. The held node carries no large pmos gate, because
* a slow ramp drags such a gate up with vdd and the start device would never turn on.
xmpkk held bias vdd vdd sg13_hv_pmos w=1u l=8u
* held pull-down
* Four times the w/l of xmnb over a resistor equal to rb, it sinks four bias currents while
* the bias is far below its level and about 0.8 of one at its level. The held node is thus
* low, and the start device on, until the bias is near its running value.
xmnh held mirror heldsource vss sg13_hv_nmos w=4u l=4u
xrh heldsource low vss rhigh w=0.5u l=196u b=9
* leaker
* twenty times the w/l of xmna, so it wins over the copy of that device's leakage when dead
xmnkk held low low vss sg13_hv_nmos w=40u l=1u ng=4
* start device
* small gate for the reason above, and a few microamperes at 3.6 V for a few microseconds
xmps mirror held vdd vdd sg13_hv_pmos w=0.5u l=10u

* kick
* While the switches are closed, two more bias currents into the mirror node raise the
* sink, so the core current must pass a higher threshold before the switches open.
xmpk kick bias vdd vdd sg13_hv_pmos w=2u l=8u
xmpks mirror second kick vdd sg13_hv_pmos w=0.5u l=1u

* sink
* one bias current, so 44 nA or less at every corner
xmns sense mirror low vss sg13_hv_nmos w=1u l=4u

* low rail
* A diode-connected nmos holds the low rail a threshold above vss, so no gate driven from
* it sees more than 3.3 V at 3.6 V. It carries the bias and sink currents.
xmnd low low vss vss sg13_hv_nmos w=2u l=4u
* The rail is decoupled, because the inverters' crossing current otherwise moves it with
* the bias and the sink at the instant the comparator snaps.
xclow low vss cap_cmim w=10u l=10u

* inverters on vdd and the low rail
xmi1p first sense vdd vdd sg13_hv_pmos w=0.5u l=4u
xmi1n first sense low vss sg13_hv_nmos w=0.5u l=4u
* The second inverter pulls up through a bias copy, so the switches cannot open before
* the bias runs. Without this a slow ramp leaves the copy's leakage holding the
* comparator node high while nothing runs.
xmi2b starve bias vdd vdd sg13_hv_pmos w=1u l=8u
xmi2p second first starve vdd sg13_hv_pmos w=0.5u l=4u
* leaker, so that second stays low while nothing is biased
xmnl second low low vss sg13_hv_nmos w=40u l=1u ng=4
xmi2n second first low vss sg13_hv_nmos w=0.5u l=4u

* injector legs
* Thirty bias currents into vref, which keeps a stuck vref leg below the divider current
* at the high-resistance corner. Four into casc, below the 0.09 to 0.17 uA that the
* follower carries in operation at the slow and typical corners, so the follower holds
* casc near its running level and VCE of Q1 and Q2 stays under 1.0 V while casc is
* injected. Each leg sits behind its own switch.
xmjv jv bias vdd vdd sg13_hv_pmos w=30u l=8u ng=3
xmsv vref second jv vdd sg13_hv_pmos w=1u l=1u
xmjc jc bias vdd vdd sg13_hv_pmos w=4u l=8u
xmsc casc second jc vdd sg13_hv_pmos w=1u l=1u

* estimated wire loads
* plain capacitors, because the kit's cparasitic needs cap_cpara, which no corner file sets
cwsense sense vss 5f
cwbias bias vss 3f
cwmirror mirror vss 3f
cwlow low vss 5f
cwsecond second vss 5f
cwheld held vss 3f

.ends pigvolt_startup
