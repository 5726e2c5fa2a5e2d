pigvolt return from VREF held at the level of the second solution
.include spice/pigvolt.spice
* The high solution that the DC solver reports (VREF 2.2 to 2.6 V) is the end state of its
* transient operating-point search, not a DC solution of this netlist, so no nodeset reaches
* it reliably. The bench holds VREF at 2.4 V instead, or 0.1 V under a lower supply, solves
* the operating point around the hold, and releases it.
.param stop=600u release=1u level='min(2.4, vdd-0.1)'
vsupply source 0 dc {vdd}
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p

* vref hold
vlevel level 0 {level}
vhold holdcontrol 0 pwl(0 1 {release} 1 {release+10n} 0)
shold vref level holdcontrol 0 hold
.model hold sw vt=0.5 vh=0.1 ron=5 roff=1e15
* The held solution is taken from a 1 ms transient from rest with the supply at its level and
* vref held, because the start-up bias gives the DC solver other solutions.

* parameters for the post script
vrelease releasenode 0 {release}
vstop stopnode 0 {stop}

.tran 1u {stop} 0 1u
.control
save v(vref) i(vsupply) v(releasenode) v(stopnode)
optran 0 0 0 1u 1m 0
op
let vref_op = v(vref)
let idd_op = i(vsupply)
echo "vref_op = $&vref_op" > operating_point.txt
echo "idd_op = $&idd_op" >> operating_point.txt
run
set wr_singlescale
set wr_vecnames
wrdata second.txt v(vref)
let release_value = v(releasenode)[0]
let stop_value = v(stopnode)[0]
echo "release = $&release_value" > second_params.txt
echo "stop = $&stop_value" >> second_params.txt
.endc
.end
