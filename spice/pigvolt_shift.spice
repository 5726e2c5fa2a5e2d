* pigvolt_shift

.subckt pigvolt_shift vdd vddd vss vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d

* input buffers on vddd
xmhi1p hdrn hdr_off vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmhi1n hdrn hdr_off vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsi1p smpn smp_open vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmsi1n smpn smp_open vss vss sg13_lv_nmos w=0.3u l=0.13u
* The second stage is hv, because the common-gate inputs below lift its output to about
* 0.6 V through the pmos junction while vddd is at 0 V.
xmhi2p hdrin hdrn vddd vddd sg13_hv_pmos w=2u l=0.5u
xmhi2n hdrin hdrn vss vss sg13_hv_nmos w=2u l=0.6u
xmsi2p smpin smpn vddd vddd sg13_hv_pmos w=2u l=0.5u
xmsi2n smpin smpn vss vss sg13_hv_nmos w=2u l=0.6u

* common-gate bias
* An nmos diode over a pmos diode with its well on vdd, fed by the leakage of an off pmos,
* holds the gate of the common-gate inputs at 1.1 to 1.7 V, mostly from body effect. That
* turns the inputs on with their sources at 0 V and leaves them off with their sources at vddd
* at every corner. The capacitor lifts it with vdd at power-up.
xmzl cgate vdd vdd vdd sg13_hv_pmos w=4u l=0.5u
xmz1 cgate cgate cgatemid vss sg13_hv_nmos w=0.5u l=4u
xmz2 cgatemid vss vss vdd sg13_hv_pmos w=1u l=1u
xcz vdd cgate cap_cmim w=5u l=5u

* header latch on vdd
* The pull-ups are weak, so the inputs win through the floors at slow, 2.2 V and -40 C.
xmhp hdrq hdrqb vdd vdd sg13_hv_pmos w=0.5u l=4u
xmhpb hdrqb hdrq vdd vdd sg13_hv_pmos w=0.5u l=4u
* floors
* A pmos diode with its well on vdd stops each pull-down 0.7 to 1.2 V above vss by body
* effect, so no gate on these nodes sees more than 3.3 V at 3.6 V and no current flows once
* the node has fallen.
xmhf hdrq hdrf hdrf vdd sg13_hv_pmos w=1u l=0.5u
xmhfb hdrqb hdrfb hdrfb vdd sg13_hv_pmos w=1u l=0.5u
* input, 1.08 V of drive at slow and -40 C, under a cascode that keeps its drain below the
* common-gate bias while the floor diode leaks the node up towards vdd
xmhk hdrf cgate hdrk vss sg13_hv_nmos w=2u l=0.6u
xmhn hdrk hdrin vss vss sg13_hv_nmos w=2u l=0.6u
* The common-gate pair holds the safe state: one takes its source from the buffered input,
* the other from vddd itself, so it pulls whenever vddd is at 0 V. Each has its own floor
* diode, which blocks the current that the second would otherwise pass from a live vddd.
xmhc hdrfb cgate hdrin vss sg13_hv_nmos w=2u l=0.6u
xmhfd hdrqb hdrfd hdrfd vdd sg13_hv_pmos w=1u l=0.5u
xmhcd hdrfd cgate vddd vss sg13_hv_nmos w=2u l=0.6u
* power-up bias towards the safe state
xchq vdd hdrq cap_cmim w=3u l=3u
xchqb hdrqb vss cap_cmim w=3u l=3u

* header gate
* strong pull-up, so the header turns off within a few hundred nanoseconds
xmhu hdr_g hdrq vdd vdd sg13_hv_pmos w=4u l=0.5u
xmhgf hdr_g hdrgf hdrgf vdd sg13_hv_pmos w=1u l=0.5u
* weak pull-downs, one from the buffered input and one while vddd is at 0 V
xmhsk hdrgf cgate hdrsk vss sg13_hv_nmos w=0.5u l=0.6u
xmhs hdrsk hdrn vss vss sg13_hv_nmos w=0.5u l=20u
xmhgd hdr_g hdrgd hdrgd vdd sg13_hv_pmos w=1u l=0.5u
xmhsd hdrgd cgate vddd vss sg13_hv_nmos w=0.5u l=20u

* hold rail
* An nmos follower from vdd gives vdd less a body-effect threshold with no static current,
* which keeps the switch gates at or below 3.0 V at 3.6 V.
xmr vdd vdd vhold vss sg13_hv_nmos w=10u l=0.6u
xcr vhold vss cap_cmim w=8u l=8u

* sample latch on the hold rail
xmsp smps smpsb vhold vhold sg13_hv_pmos w=1u l=2u
xmspb smpsb smps vhold vhold sg13_hv_pmos w=1u l=2u
xmsn smps smpin vss vss sg13_hv_nmos w=2u l=0.6u
xmsc smpsb cgate smpin vss sg13_hv_nmos w=2u l=0.6u
xmsfd smpsb smpfd smpfd vhold sg13_hv_pmos w=1u l=0.5u
xmscd smpfd cgate vddd vss sg13_hv_nmos w=2u l=0.6u
xcsq vhold smps cap_cmim w=3u l=3u
xcsqb smpsb vss cap_cmim w=3u l=3u

* switch gates
xmgp smp_g smps vhold vhold sg13_hv_pmos w=2u l=0.5u
xmgn smp_g smps vss vss sg13_hv_nmos w=1u l=0.6u
xmgbp smp_gb smpsb vhold vhold sg13_hv_pmos w=2u l=0.5u
xmgbn smp_gb smpsb vss vss sg13_hv_nmos w=1u l=0.6u

* running signal
* An eighth of the start-up bias, passed only while the first inverter is low, against a
* sixteenth of it mirrored into a vddd pull-up, so running_d needs the switches open and the
* bias up.
xmrg runfeed first vddr vddr sg13_hv_pmos w=1u l=1u
xmrb runmirror bias runfeed vddr sg13_hv_pmos w=0.5u l=32u
xmrd runmirror runmirror vss vss sg13_hv_nmos w=1u l=4u
xmro runsense runmirror vss vss sg13_hv_nmos w=1u l=4u
xmkb keepmirror bias vddr vddr sg13_hv_pmos w=0.5u l=64u
xmkd keepmirror keepmirror vss vss sg13_hv_nmos w=1u l=4u
xmkn keepgate keepmirror vss vss sg13_hv_nmos w=1u l=4u
xmkp keepgate keepgate vddd vddd sg13_lv_pmos w=1u l=2u
xmku runsense keepgate vddd vddd sg13_lv_pmos w=0.5u l=2u
* The sense node is set high while the header is off, because the mirrors carry nothing then.
xmkr runsense hdrn vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmop running_d runsense vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmon running_d runsense vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends pigvolt_shift
