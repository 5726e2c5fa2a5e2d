* pigvolt_shift

.subckt pigvolt_shift vdd vddd vss vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d

* input buffers on vddd
xmhi1p hdrn hdr_off vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmhi1n hdrn hdr_off vss vss sg13_lv_nmos w=0.3u l=0.13u
xmsi1p smpn smp_open vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmsi1n smpn smp_open vss vss sg13_lv_nmos w=0.3u l=0.13u
* The second stage is hv, because the latches' common-gate inputs push their current into it.
xmhi2p hdrin hdrn vddd vddd sg13_hv_pmos w=2u l=0.5u
xmhi2n hdrin hdrn vss vss sg13_hv_nmos w=2u l=0.6u
xmsi2p smpin smpn vddd vddd sg13_hv_pmos w=2u l=0.5u
xmsi2n smpin smpn vss vss sg13_hv_nmos w=2u l=0.6u

* hold rail
* An nmos follower from vdd gives vdd less a body-effect threshold with no static current,
* 1.4 V or more at 2.2 V and 3.0 V or less at 3.6 V. It feeds the sample latch and the
* switch gates and biases every cascode.
xmr vdd vdd vhold vss sg13_hv_nmos w=10u l=0.6u
xcr vhold vss cap_cmim w=8u l=8u

* vddd detector
* While vddd is up the nmos holds the node at vss. At 0 V only the leakage of the wide off
* pmos acts on it, so it rises to the hold rail, and the capacitor lifts it with the rail at
* power-up so that the safe state needs no leakage there.
xmal absent vhold vhold vhold sg13_hv_pmos w=4u l=0.5u
xman absent vddd vss vss sg13_hv_nmos w=0.5u l=4u
xca vhold absent cap_cmim w=8u l=8u

* header latch on vdd
* The pull-ups are weak, so the inputs win through the floors at slow, 2.2 V and -40 C.
xmhp hdrq hdrqb vdd vdd sg13_hv_pmos w=0.5u l=4u
xmhpb hdrqb hdrq vdd vdd sg13_hv_pmos w=0.5u l=4u
* floors
* A pmos diode with its well on vdd stops each pull-down 0.7 to 1.2 V above vss by body
* effect, so no gate on these nodes sees more than 3.3 V at 3.6 V, and no current flows once
* the node has fallen.
xmhf hdrq hdrf hdrf vdd sg13_hv_pmos w=1u l=0.5u
xmhfb hdrqb hdrfb hdrfb vdd sg13_hv_pmos w=1u l=0.5u
* cascodes on the hold rail keep the inputs' drains low while a floor diode leaks its node up
xmhk hdrf vhold hdrk vss sg13_hv_nmos w=2u l=0.6u
xmhkb hdrfb vhold hdrkb vss sg13_hv_nmos w=2u l=0.6u
* input, 1.08 V of drive at slow and -40 C
xmhn hdrk hdrin vss vss sg13_hv_nmos w=2u l=0.6u
* The common-gate input has vddd on its gate and the buffered input on its source, so it
* conducts exactly when hdr_off is low and is off at vddd.
xmhc hdrkb vddd hdrin vss sg13_hv_nmos w=2u l=0.6u
xmha hdrkb absent vss vss sg13_hv_nmos w=1u l=0.6u
* power-up bias towards the safe state
xchq vdd hdrq cap_cmim w=3u l=3u
xchqb hdrqb vss cap_cmim w=3u l=3u

* header gate
* strong pull-up, so the header turns off within a few tens of nanoseconds
xmhu hdr_g hdrq vdd vdd sg13_hv_pmos w=4u l=0.5u
* The weak pull-down is a long device with vddd on its gate, 30 to 120 nA, switched at its
* source by a short one, below the floor diode. Its gate stays still, because a gate of
* 50 um2 moves about 70 fC of channel charge, which lifted the small node above it beyond
* vdd. The capacitor takes what its source step still moves.
xmhgf hdr_g hdrgf hdrgf vdd sg13_hv_pmos w=1u l=0.5u
xchg hdrgf vss cap_cmim w=8u l=8u
xmhs hdrgf vddd hdrsw vss sg13_hv_nmos w=0.5u l=100u
xmhsw hdrsw hdrn vss vss sg13_hv_nmos w=0.5u l=0.6u
* while vddd is at 0 V the detector turns the header on, under a cascode on the hold rail
xmhsk hdrgf vhold hdrsk vss sg13_hv_nmos w=1u l=0.6u
xmhsa hdrsk absent vss vss sg13_hv_nmos w=0.5u l=2u

* sample latch on the hold rail
xmsp smps smpsb vhold vhold sg13_hv_pmos w=1u l=2u
xmspb smpsb smps vhold vhold sg13_hv_pmos w=1u l=2u
xmsn smps smpin vss vss sg13_hv_nmos w=2u l=0.6u
xmsc smpsb vddd smpin vss sg13_hv_nmos w=2u l=0.6u
xmsa smpsb absent vss vss sg13_hv_nmos w=1u l=0.6u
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
xmrb runcopy bias vddr vddr sg13_hv_pmos w=0.5u l=32u
xmrg runswitch first runcopy vddr sg13_hv_pmos w=1u l=1u
* A pmos diode with its well on vddr keeps the switch's drain 0.7 V or more above vss, so
* the switch's gate-drain voltage stays within 3.3 V while first is at vddr.
xmrc runswitch runmirror runmirror vddr sg13_hv_pmos w=1u l=0.5u
* The copy's drain follows first through a small capacitor, because the bias gate follows
* vddr for a moment as the header turns on while no current flows. A capacitor from vddr or
* from the bias gate lifted the drain above first, which lags vddr, so the switch passed
* that charge into the mirror and set running_d for about 3 us at the wake.
xcrc first runcopy cap_cmim w=3u l=3u
xmrd runmirror runmirror vss vss sg13_hv_nmos w=1u l=4u
xmro runsense runmirror vss vss sg13_hv_nmos w=1u l=4u
xmkb keepcopy bias vddr vddr sg13_hv_pmos w=0.5u l=64u
xmkc keepcopy keepmirror keepmirror vddr sg13_hv_pmos w=1u l=0.5u
* the keeper's copy may take its lift from vddr, since that charge holds running_d low
xckc vddr keepcopy cap_cmim w=8u l=8u
xmkd keepmirror keepmirror vss vss sg13_hv_nmos w=1u l=4u
xmkn keepgate keepmirror vss vss sg13_hv_nmos w=1u l=4u
xmkp keepgate keepgate vddd vddd sg13_lv_pmos w=1u l=2u
xmku runsense keepgate vddd vddd sg13_lv_pmos w=0.5u l=2u
* The sense node is set high while the header is off, because the mirrors carry nothing then.
* hv, because an lv device's leakage at fast and 85 C matches the mirror's current.
xmkr runsense hdrn vddd vddd sg13_hv_pmos w=1u l=0.5u
* An off pmos keeps it high while the bias has not started; its leakage is far below the
* mirror's current and far above that of the off nmos.
xmkl runsense vddd vddd vddd sg13_hv_pmos w=2u l=0.5u
* the capacitor lifts it with vddd at power-up, before the keeper mirror has a bias
xcrs vddd runsense cap_cmim w=3u l=3u
xmop running_d runsense vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xmon running_d runsense vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends pigvolt_shift
