pigvolt sample-and-hold start-up from a supply ramp
.include spice/pigvolt.spice
.param crossing='ramp*2.2/vdd'
vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* continuous mode
* The header's gate sits at 0.1 V above vdd less 3.3 V and the switch is closed from the start,
* with the dummy at the switch's off level (vdd, at most 2.5 V).
bheader hdr_g 0 v=max(0, v(vdd)-3.2)
vsample smp_g 0 0
bdummy smp_gb 0 v=min(v(vdd), 2.5)

xheader vdd 0 vddr hdr_g pigvolt_header
xref vddr 0 vcore trim0 trim1 trim2 trim3 trim4 pigvolt
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
cload vref 0 2p
xwell vref 0 ddnwpsub w=6u l=8u
vcrossing crossingnode 0 {crossing}
* The step is held to a fiftieth of a short ramp. At -40 C a longer one stops the run on a
* time step in the core while the header still holds the rail near 0 V.
.tran 1u {ramp+600u} 0 {min(1u, ramp/50)}
.control
save v(vref) v(vddr) v(vcore) v(xref.xstartup.second) v(crossingnode) @q.xref.xcore.xq1a.qnpn13g2[ic] @n.xref.xstartup.xmsv.nsg13_hv_pmos[ids] @n.xref.xstartup.xmsc.nsg13_hv_pmos[ids]
run
let i_core = 8*@q.xref.xcore.xq1a.qnpn13g2[ic]
let i_inject = abs(@n.xref.xstartup.xmsv.nsg13_hv_pmos[ids]) + abs(@n.xref.xstartup.xmsc.nsg13_hv_pmos[ids])
let switch_vref = v(xref.xstartup.second)
let switch_casc = v(xref.xstartup.second)
let supply = v(vddr)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vref) i_core i_inject switch_vref switch_casc supply
let crossing = v(crossingnode)[0]
echo "crossing = $&crossing" > settle_params.txt
.endc
.end
