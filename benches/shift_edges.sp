pigvolt_shift levels and edges
* The supplies rise over 1 us, both inputs start low, smp_open rises at 10 us and hdr_off at 20 us, hdr_off falls at 120 us and
* smp_open at 140 us. The header and the sample switch are stand-ins of about their size, fed
* from sources of their own, so vdd and vddd carry the shifter's current alone.
vsupply vdd 0 pwl(0 0 1u {vdd})
vlogic vddd 0 pwl(0 0 1u {vddd})
vheader headersource 0 pwl(0 0 1u {vdd})
vhdr hdr_off 0 pwl(0 0 20u 0 20.01u {vddd} 120u {vddd} 120.01u 0)
vsmp smp_open 0 pwl(0 0 10u 0 10.01u {vddd} 140u {vddd} 140.01u 0)

* stand-in header with the reference's rail load
xheader vddr hdr_g headersource headersource sg13_hv_pmos w=10u l=0.5u
crail vddr 0 15p
rrail vddr 0 1meg

* stand-in switch and half-size dummy, wells on the pin
vpin pin 0 1.2
vcore core 0 1.2
xswitch pin smp_g core pin sg13_hv_pmos w=4u l=0.5u
xdummy pin smp_gb pin pin sg13_hv_pmos w=2u l=0.5u

* running path held dead
vrail railsource 0 0
vfirst first 0 0
vbias bias 0 0
xdut vdd vddd 0 railsource hdr_off smp_open hdr_g smp_g smp_gb first bias running_d pigvolt_shift
vsupplyvalue supplyvalue 0 {vdd}
vlogicvalue logicvalue 0 {vddd}

.tran 2n 160u
.control
save v(hdr_g) v(smp_g) v(smp_gb) v(vddr) v(hdr_off) v(smp_open) i(vsupply) i(vlogic)
+ v(supplyvalue) v(logicvalue) v(xdut.absent) v(running_d) v(xdut.runsense)
+ @n.xdut.xmhs.nsg13_hv_nmos[ids]
run
let supply = v(supplyvalue)[0]
let half = v(logicvalue)[0] / 2
let header_off_level = supply - 0.1
let rail_low = 0.1 * supply
let rail_high = 0.9 * supply

* levels
meas tran hdr_low_v find v(hdr_g) at=9.9u
meas tran absent_v find v(xdut.absent) at=9.9u
meas tran absent_hold_v find v(xdut.absent) at=119.9u
meas tran runsense_v find v(xdut.runsense) at=9.9u
meas tran hdr_high_v find v(hdr_g) at=119.9u
meas tran hdr_low_again_v find v(hdr_g) at=159.9u
meas tran smp_closed_v find v(smp_g) at=9.9u
meas tran smp_open_v find v(smp_g) at=139.9u
meas tran smp_closed_again_v find v(smp_g) at=159.9u
meas tran smpb_closed_v find v(smp_gb) at=9.9u
meas tran smpb_open_v find v(smp_gb) at=139.9u
let hdr_low_margin_v = hdr_low_v - (supply - 3.3)
echo "hdr_low_margin_v = $&hdr_low_margin_v"

* edges
meas tran hdr_rise_ns trig v(hdr_off) val=$&half rise=1 targ v(hdr_g) val=$&header_off_level rise=1
let header_mid_level = (supply + hdr_low_v) / 2
meas tran hdr_fall_us trig v(hdr_off) val=$&half fall=1 targ v(hdr_g) val=$&header_mid_level fall=1 td=119u
meas tran rail_rise_us trig v(vddr) val=$&rail_low rise=1 targ v(vddr) val=$&rail_high rise=1
meas tran rail_fall_us trig v(hdr_off) val=$&half rise=1 targ v(vddr) val=$&rail_low fall=1
meas tran smp_open_ns trig v(smp_open) val=$&half rise=1 targ v(smp_g) val=1.3 rise=1
meas tran smp_close_ns trig v(smp_open) val=$&half fall=1 targ v(smp_g) val=0.1 fall=1
meas tran smpb_open_ns trig v(smp_open) val=$&half rise=1 targ v(smp_gb) val=0.1 fall=1
meas tran smpb_close_ns trig v(smp_open) val=$&half fall=1 targ v(smp_gb) val=1.3 rise=1 td=139u
let hdr_rise_ns = hdr_rise_ns * 1e9
let hdr_fall_us = hdr_fall_us * 1e6
let rail_rise_us = rail_rise_us * 1e6
let smp_open_ns = smp_open_ns * 1e9
let smp_close_ns = smp_close_ns * 1e9
let smpb_open_ns = smpb_open_ns * 1e9
let smpb_close_ns = smpb_close_ns * 1e9
echo "hdr_rise_ns = $&hdr_rise_ns"
echo "hdr_fall_us = $&hdr_fall_us"
echo "rail_rise_us = $&rail_rise_us"
echo "smp_open_ns = $&smp_open_ns"
echo "smp_close_ns = $&smp_close_ns"
echo "smpb_open_ns = $&smpb_open_ns"
echo "smpb_close_ns = $&smpb_close_ns"

* weak pull-down of the header gate, its largest current as the header turns on
meas tran sink_peak max @n.xdut.xmhs.nsg13_hv_nmos[ids] from=120u to=125u
let sink_na = sink_peak * 1e9
echo "sink_na = $&sink_na"

* steady-state currents, continuous mode and hold
meas tran idd_closed avg i(vsupply) from=5u to=9.9u
meas tran iddd_closed avg i(vlogic) from=5u to=9.9u
meas tran idd_hold avg i(vsupply) from=100u to=119.9u
meas tran iddd_hold avg i(vlogic) from=100u to=119.9u
let idd_closed_na = -idd_closed * 1e9
let iddd_closed_na = -iddd_closed * 1e9
let idd_hold_na = -idd_hold * 1e9
let iddd_hold_na = -iddd_hold * 1e9
echo "idd_closed_na = $&idd_closed_na"
echo "iddd_closed_na = $&iddd_closed_na"
echo "idd_hold_na = $&idd_hold_na"
echo "iddd_hold_na = $&iddd_hold_na"
.endc
.end
