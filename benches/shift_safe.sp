pigvolt_shift safe state at power-up with vddd at 0 V
* vdd rises from 0 V over {ramp} with vddd held at 0 V and both logic inputs at {inputs} V, so
* the shifter alone decides the state. The figures are taken from the instant vdd passes 2.2 V
* to 100 us after the ramp.
.param ramp=1u inputs=0
.param crossing='ramp*2.2/vdd'
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vheader headersource 0 pwl(0 0 {ramp} {vdd})
vlogic vddd 0 0
vhdr hdr_off 0 {inputs}
vsmp smp_open 0 {inputs}

* stand-in header with the reference's rail load, running path idle
xheader vddr hdr_g headersource headersource sg13_hv_pmos w=10u l=0.5u
crail vddr 0 15p
rrail vddr 0 1meg
vpin pin 0 1.2
vcore core 0 1.2
xswitch pin smp_g core pin sg13_hv_pmos w=4u l=0.5u
xdummy pin smp_gb pin pin sg13_hv_pmos w=2u l=0.5u
xdut vdd vddd 0 vddr hdr_off smp_open hdr_g smp_g smp_gb vddr vddr running_d pigvolt_shift

vcrossing crossingnode 0 {crossing}
vstop stopnode 0 {ramp+100u}
.tran {min(1u, ramp/100)} {ramp+100u} 0 {min(1u, ramp/20)}
.control
save v(vdd) v(hdr_g) v(smp_g) v(smp_gb) v(vddr) v(running_d) v(crossingnode) v(stopnode)
+ v(xdut.vhold) v(xdut.absent)
run
let crossing = v(crossingnode)[0]
let stop = v(stopnode)[0]
let drive = v(vdd) - v(hdr_g)
meas tran header_drive_min_v min drive from=$&crossing to=$&stop
meas tran switch_gate_max_v max v(smp_g) from=$&crossing to=$&stop
meas tran dummy_gate_min_v min v(smp_gb) from=$&crossing to=$&stop
meas tran rail_min_v min v(vddr) from=$&crossing to=$&stop
meas tran running_max_v max v(running_d) from=$&crossing to=$&stop
meas tran hold_rail_v find v(xdut.vhold) at=$&stop
meas tran absent_v find v(xdut.absent) at=$&stop
echo "header_drive_min_v = $&header_drive_min_v"
echo "switch_gate_max_v = $&switch_gate_max_v"
echo "dummy_gate_min_v = $&dummy_gate_min_v"
.endc
.end
