pigvolt_shift running signal from the start-up on the switched rail
* The reference leaves run on vddr behind a stand-in header driven by the shifter. The header
* is off until 20 us, on until 420 us, off until 520 us and on again until 920 us, so each
* wake is a power-up of the reference from a dead rail. Trim code 15, vref loaded with 2 pF.
.param wake1=20u sleep1=420u wake2=520u stop=920u
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd})
vheader headersource 0 pwl(0 0 1u {vdd})
vhdr hdr_off 0 pwl(0 {vddd} {wake1} {vddd} {wake1+10n} 0 {sleep1} 0 {sleep1+10n} {vddd}
+ {wake2} {vddd} {wake2+10n} 0)
vsmp smp_open 0 0

* stand-in header
xheader vddr hdr_g headersource headersource sg13_hv_pmos w=10u l=0.5u
* The bleed lets the rail die within the 100 us hold, as it does over a hold of 31 ms.
rbleed vddr 0 2meg

* trim pins from the supply
vtrimhigh trimhigh 0 pwl(0 0 1u {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* reference leaves on the switched rail
xcore vddr 0 vref vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vddr 0 out1 out1 vref vbase pgate casc pigvolt_amp
xstartup vddr 0 pgate vref casc low mirror out1 first bias pigvolt_startup
cload vref 0 2p

xdut vdd vddd 0 vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d pigvolt_shift

vwake1 wake1node 0 {wake1}
vsleep1 sleep1node 0 {sleep1}
vwake2 wake2node 0 {wake2}
vstop stopnode 0 {stop}
vlogicvalue logicvalue 0 {vddd}

.tran 0.1u {stop} 0 0.5u
.control
save v(vddr) v(first) v(running_d) v(vref) v(hdr_off) v(logicvalue) v(wake1node) v(sleep1node)
+ v(wake2node) v(stopnode) i(vlogic) @n.xdut.xmrb.nsg13_hv_pmos[ids] @n.xdut.xmkb.nsg13_hv_pmos[ids]
run
let logic = v(logicvalue)[0]
let wake1 = v(wake1node)[0]
let sleep1 = v(sleep1node)[0]
let wake2 = v(wake2node)[0]
let stop = v(stopnode)[0]
let railhalf = v(vddr)[length(time) - 1] / 2

* dead rail before the first wake
meas tran dead_running_v max v(running_d) from=2u to=$&wake1
echo "dead_running_v = $&dead_running_v"

* armed: first above half the rail during a wake
let armed1 = (v(first) gt railhalf) and (time gt wake1) and (time lt sleep1)
let armed2 = (v(first) gt railhalf) and (time gt wake2) and (time lt stop)
let armed_running_v = vecmax(v(running_d) * (armed1 or armed2))
echo "armed_running_v = $&armed_running_v"
let armed1_end = vecmax(time * armed1)
let armed2_end = vecmax(time * armed2)

* running: high within a few microseconds of the switches opening, until the header turns off
meas tran rise1 when v(running_d)=$&logic/2 rise=1 td=$&wake1
meas tran rise2 when v(running_d)=$&logic/2 rise=1 td=$&wake2
let start1_us = (rise1 - wake1) * 1e6
let start2_us = (rise2 - wake2) * 1e6
let running_delay1_us = (rise1 - armed1_end) * 1e6
let running_delay2_us = (rise2 - armed2_end) * 1e6
echo "start1_us = $&start1_us"
echo "start2_us = $&start2_us"
echo "running_delay1_us = $&running_delay1_us"
echo "running_delay2_us = $&running_delay2_us"
let late1 = sleep1 - 10u
let late2 = stop - 10u
meas tran running1_low_v min v(running_d) from=$&late1 to=$&sleep1
meas tran running2_low_v min v(running_d) from=$&late2 to=$&stop
let running_high_v = min(running1_low_v, running2_low_v)
echo "running_high_v = $&running_high_v"

* header off: low at once, and low through the dead rail
meas tran fall1 when v(running_d)=$&logic/2 fall=1 td=$&sleep1
let running_off_ns = (fall1 - sleep1) * 1e9
echo "running_off_ns = $&running_off_ns"
let hold_start = sleep1 + 1u
meas tran hold_running_v max v(running_d) from=$&hold_start to=$&wake2
echo "hold_running_v = $&hold_running_v"
meas tran hold_rail_v min v(vddr) from=$&sleep1 to=$&wake2
echo "hold_rail_v = $&hold_rail_v"

* running path current while the reference runs
let path = abs(@n.xdut.xmrb.nsg13_hv_pmos[ids]) + abs(@n.xdut.xmkb.nsg13_hv_pmos[ids])
meas tran path_current avg path from=$&late1 to=$&sleep1
meas tran logic_current avg i(vlogic) from=$&late1 to=$&sleep1
let path_na = path_current * 1e9
let logic_na = -logic_current * 1e9
echo "path_na = $&path_na"
echo "logic_na = $&logic_na"
meas tran vref_v avg v(vref) from=$&late1 to=$&sleep1
.endc
.end
