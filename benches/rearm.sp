pigvolt re-arm after a supply dip
.include spice/pigvolt.spice
.param dip_start=400u dip_end=501u
.param crossing='dip_end+ramp*(2.2-0.3)/(vdd-0.3)'
.param first_crossing='1u*2.2/vdd'
vsupply source 0 pwl(0 0 1u {vdd} {dip_start} {vdd} {dip_start+1u} 0.3 {dip_end} 0.3 {dip_end+ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 1u {vdd} {dip_start} {vdd} {dip_start+1u} 0.3 {dip_end} 0.3 {dip_end+ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
vcrossing crossingnode 0 {crossing}
vfirstcrossing firstcrossingnode 0 {first_crossing}
vdipstart dipstartnode 0 {dip_start}
vdipend dipendnode 0 {dip_end}
.tran 1u {dip_end+ramp+600u}
.control
save v(vref) v(vdd) v(xdut.xstartup.second) v(crossingnode) v(firstcrossingnode) v(dipstartnode) v(dipendnode) @q.xdut.xcore.xq1a.qnpn13g2[ic] @n.xdut.xstartup.xmsv.nsg13_hv_pmos[ids] @n.xdut.xstartup.xmsc.nsg13_hv_pmos[ids]
run
let i_core = 8*@q.xdut.xcore.xq1a.qnpn13g2[ic]
let i_inject = abs(@n.xdut.xstartup.xmsv.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstartup.xmsc.nsg13_hv_pmos[ids])
let switch_vref = v(xdut.xstartup.second)
let switch_casc = v(xdut.xstartup.second)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vref) i_core i_inject switch_vref switch_casc supply
let crossing = v(crossingnode)[0]
let firstcrossing = v(firstcrossingnode)[0]
let dipstart = v(dipstartnode)[0]
let dipend = v(dipendnode)[0]
echo "crossing = $&crossing" > settle_params.txt
echo "first_crossing = $&firstcrossing" >> settle_params.txt
echo "dip_start = $&dipstart" >> settle_params.txt
echo "dip_end = $&dipend" >> settle_params.txt
.endc
.end
