* pigvolt_startup

.subckt pigvolt_startup vdd vss pgate vref casc low mirror out1 first bias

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
* low, and the start device on, until the bias is near its running value. Its gate comes
* from a pmos copy of the bias rather than from the mirror node, because the start current
* lifts the mirror node far above its level and would keep the start device on until the
* bias overshoots several times.
xmphb heldfeed bias vdd vdd sg13_hv_pmos w=1u l=8u
* A pmos diode in series keeps the copy's gate-drain voltage under 3.3 V while the bias
* gate still sits near a 3.6 V supply.
xmphc heldgate heldgate heldfeed vdd sg13_hv_pmos w=1u l=2u
xmnhb heldgate heldgate low vss sg13_hv_nmos w=1u l=4u
xmnh held heldgate heldsource vss sg13_hv_nmos w=4u l=4u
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
* The second inverter pulls up through a short bias copy, so the switches cannot open
* before the bias runs, and open within a few microseconds once it does. Without the copy
* a slow ramp leaves the sensor's leakage holding the comparator node high while nothing runs.
xmi2b starve bias vdd vdd sg13_hv_pmos w=1u l=1u
xmi2p second first starve vdd sg13_hv_pmos w=0.5u l=4u
* leaker, so that second stays low while nothing is biased
xmnl second low low vss sg13_hv_nmos w=40u l=1u ng=4
xmi2n second first low vss sg13_hv_nmos w=0.5u l=4u

* injector legs
* Twenty-four bias currents into vref and four into casc, each behind its own switch. With
* the held output stage they lift the bases far enough for the core to pass the sink at
* -40 C. The four into casc stay below the 0.09 to 0.17 uA that the follower carries in
* operation at the slow and typical corners, so the follower holds casc near its running
* level and VCE of Q1 and Q2 stays under 1.0 V while casc is injected.
xmjv jv bias vdd vdd sg13_hv_pmos w=24u l=8u ng=2
xmsv vref second jv vdd sg13_hv_pmos w=1u l=1u
xmjc jc bias vdd vdd sg13_hv_pmos w=4u l=8u
xmsc casc second jc vdd sg13_hv_pmos w=1u l=1u

* output stage hold
* While the switches are closed, a diode copy of the common-source stage with four times its
* w/l sits on out1 and carries sixteen bias currents, so the stage sources four bias
* currents and a quarter of what the core pulls from out1 instead of following the supply,
* and it is ready to conduct when the hold lets go. The diode is switched at its source,
* because a series switch at out1 cannot turn on at 2.2 V. Its current comes from a pmos
* copy, because the nmos bias gate runs far above its level while the bias starts.
xmhp holdfeed bias vdd vdd sg13_hv_pmos w=16u l=8u ng=2
xmhps holdgate second holdfeed vdd sg13_hv_pmos w=1u l=1u
xmhm holdgate holdgate low vss sg13_hv_nmos w=2u l=4u
xmhi out1 holdgate low vss sg13_hv_nmos w=2u l=4u
xmhs holdsource second vdd vdd sg13_hv_pmos w=4u l=1u
xmhd out1 out1 holdsource vdd sg13_hv_pmos w=20u l=3u ng=2
* Once the hold lets go, the sink's gate is pulled to the low rail, because the leakage of
* the open feed switch would otherwise leave the sink loading out1.
xmhr holdgate second low vss sg13_hv_nmos w=1u l=1u
* Once the hold lets go, the diode's source is pulled to the low rail, which leaves the diode
* off with no gate drive. A tie to out1 was used before, but at slow and -40 C its gate drive
* from the low rail stays below threshold, so the source hung on leakage for tens of milliseconds.
* With the switch above, this device forms an inverter on second, so it is small to keep the
* crossing current off the low rail.
xmhn holdsource second low vss sg13_hv_nmos w=0.5u l=20u

* ramp feed
* On a fast supply ramp out1 must charge the Miller capacitor as it follows vdd, and the hold
* diode would carry that current while the stage copies a quarter of it into vref. A pmos
* gated from a capacitor behind a diode copy supplies it instead, eight times the
* capacitor's own current (about 5 uA on a 1 us ramp to 3.6 V), and nothing on a slow ramp.
xmrd ramp ramp vdd vdd sg13_hv_pmos w=1u l=1u
xcr ramp vss cap_cmim w=11u l=11u
xmru out1 ramp vdd vdd sg13_hv_pmos w=8u l=1u
* Once the hold lets go, the gate is tied to vdd, because on the diode's leakage alone it
* would take milliseconds to settle. The tie is long, because first lags a fast ramp and a
* strong tie would turn the feed off while it is needed.
xmrr ramp first vdd vdd sg13_hv_pmos w=0.5u l=20u

* ramp sink
* The Miller capacitor charges from out1 through the nulling resistor, and on a fast ramp its
* other plate drives the same current into vref, which the divider alone drains too slowly.
* A copy of the ramp's rate, from a capacitor on vdd into an nmos diode, sinks ten times
* the capacitor's own current from vref (about 6 uA on a 1 us ramp to 3.6 V). Its gate then
* decays on the diode, so the sink falls with the Miller capacitor's current and needs no tie,
* which could not switch it off with its gate-drain voltage within 3.3 V.
xcs vdd sinkgate cap_cmim w=11u l=11u
xmsd sinkgate sinkgate vss vss sg13_hv_nmos w=1u l=1u
xmsk vref sinkgate vss vss sg13_hv_nmos w=10u l=1u

* pre-charge
* While the switches are closed, a comparator pulls out1 down until vref reaches a target, so
* that the held stage lifts vref into a load of up to 1.2 Mohm, which the vref leg alone
* cannot. The pull ends on vss rather than in vref, so the stage already carries the load when
* the switches open and the loop takes over without a step.
* target of five bias currents through 0.55 of rb above the low rail
xmqs stackfeed bias vdd vdd sg13_hv_pmos w=5u l=8u
xmqw stack second stackfeed vdd sg13_hv_pmos w=1u l=1u
xrq stack low vss rhigh w=0.5u l=108u b=5
* short tail copy of nominally 96 bias currents
xmqt tail bias vdd vdd sg13_hv_pmos w=12u l=1u
xmqu pairsource second tail vdd sg13_hv_pmos w=1u l=1u
* Once the switches open, the pair's sources are pulled to the low rail, so that no node of
* the comparator floats. With the switch above, this device forms an inverter on second, so
* it is small.
xmqr pairsource second low vss sg13_hv_nmos w=0.5u l=4u
* wide pair near weak inversion, so the pull stops within about 0.15 V of the target
xmqa pull vref pairsource vdd sg13_hv_pmos w=20u l=1u ng=2
xmqb vss stack pairsource vdd sg13_hv_pmos w=20u l=1u ng=2
* The mirror has a gain of seven on short devices, and 5 Mohm empties its input, so the pull
* on out1 ends within a microsecond of the switches opening, before the released stage can
* lift vref past its final value.
xmqm pull pull vss vss sg13_hv_nmos w=1u l=0.5u
xrqp pull vss vss rhigh w=0.5u l=245u b=12
xmqp pulldrain pull vss vss sg13_hv_nmos w=7u l=0.5u
* The mirror reaches out1 through a cascode gated by the hold diode's source, which keeps its
* gate-drain voltage under 3.3 V while out1 follows a fast ramp to 3.6 V, and cuts the pull
* off at the same instant as the hold.
xmqc out1 holdsource pulldrain vss sg13_hv_nmos w=7u l=0.5u
* Once the hold lets go, the node between the two is tied to the hold diode's source, so that
* it does not rest on leakage. The tie turns on only as that source falls to the low rail,
* after the cascode is off. A switch to the low rail pulled out1 down through the cascode
* before the source had fallen, and a bias sink pulled it while the bias overshot.
xmqz pulldrain second holdsource vss sg13_hv_nmos w=0.5u l=4u

* estimated wire loads
* plain capacitors, because the kit's cparasitic needs cap_cpara, which no corner file sets
cwsense sense vss 5f
cwbias bias vss 3f
cwmirror mirror vss 3f
cwlow low vss 5f
cwsecond second vss 5f
cwheld held vss 3f
cwheldgate heldgate vss 3f
cwheldfeed heldfeed vss 3f
cwhold holdsource vss 3f
cwholdgate holdgate vss 3f
cwramp ramp vss 3f
cwsinkgate sinkgate vss 3f
cwstackfeed stackfeed vss 3f
cwstack stack vss 3f
cwtail tail vss 3f
cwpairsource pairsource vss 3f
cwpull pull vss 3f
cwpulldrain pulldrain vss 3f

.ends pigvolt_startup
