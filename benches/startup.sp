pigvolt start-up from a supply ramp
.include spice/pigvolt.spice
.param crossing='ramp*2.2/vdd'
* resistive load on vref, where the default of 1e15 ohm stands for no load
.param rload=1e15
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
rload vref 0 {rload}
vcrossing crossingnode 0 {crossing}
.tran 1u {ramp+600u}
.control
save v(vref) v(vdd) v(xdut.xstartup.second) v(crossingnode) @q.xdut.xcore.xq1a.qnpn13g2[ic] @n.xdut.xstartup.xmsv.nsg13_hv_pmos[ids] @n.xdut.xstartup.xmsc.nsg13_hv_pmos[ids]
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
echo "crossing = $&crossing" > settle_params.txt
.endc
.end
