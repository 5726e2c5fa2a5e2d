pigvolt_sh start-up from a supply ramp
.include spice/pigvolt_sh.spice
.include spice/pigvolt_seq_cosim.spice
.param crossing='ramp*2.2/vdd'
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* continuous mode by default
* The logic supply stays at 0 V with rst_n low, so the shifters alone hold the header on and
* the switch closed.
vlogic vddd 0 0
vclk clk 0 0
vrst_n rst_n 0 0
vsleep sleep 0 0
vhold0 hold0 0 0
vhold1 hold1 0 0

xsh vdd vddd 0 vref trim0 trim1 trim2 trim3 trim4 clk rst_n sleep hold0 hold1 ready pigvolt_sh
cload vref 0 2p
vcrossing crossingnode 0 {crossing}
* The step is held to a tenth of a short ramp and to 1 us, because at -40 C longer steps stopped
* the run on a time step in the core while the header still held the rail near 0 V. A fiftieth
* gave the same settle times within 0.03 us in about three times the run time.
.tran 1u {ramp+400u} 0 {min(1u, ramp/10)}
.control
save v(vref) v(xsh.vddr) v(xsh.vcore) v(xsh.xstartup.second) v(crossingnode) @q.xsh.xcore.xq1a.qnpn13g2[ic] @n.xsh.xstartup.xmsv.nsg13_hv_pmos[ids] @n.xsh.xstartup.xmsc.nsg13_hv_pmos[ids]
run
let i_core = 8*@q.xsh.xcore.xq1a.qnpn13g2[ic]
let i_inject = abs(@n.xsh.xstartup.xmsv.nsg13_hv_pmos[ids]) + abs(@n.xsh.xstartup.xmsc.nsg13_hv_pmos[ids])
let switch_vref = v(xsh.xstartup.second)
let switch_casc = v(xsh.xstartup.second)
let supply = v(xsh.vddr)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vref) i_core i_inject switch_vref switch_casc supply
let crossing = v(crossingnode)[0]
echo "crossing = $&crossing" > settle_params.txt
.endc
.end
