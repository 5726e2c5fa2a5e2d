pigvolt restart from a dead core with out1 at vdd
* The leaves are wired as in the top so that the bench can reach out1.
.include spice/pigvolt_core.spice
.include spice/pigvolt_amp.spice
.include spice/pigvolt_startup.spice
.include spice/pigvolt_trim.spice
.param release_first=300u dip_start=800u dip_end=901u release_second=1200u stop=1700u
.param first_crossing='1u*2.2/vdd'

* supply with a dip to 0.3 V
vsupply source 0 pwl(0 0 1u {vdd} {dip_start} {vdd} {dip_start+1u} 0.3 {dip_end} 0.3 {dip_end+1u} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 1u {vdd} {dip_start} {vdd} {dip_start+1u} 0.3 {dip_end} 0.3 {dip_end+1u} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

xcore vdd 0 vref vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vdd 0 out1 out1 vref vbase pgate casc pigvolt_amp
xstartup vdd 0 pgate vref casc low mirror out1 first bias pigvolt_startup
cload vref 0 2p

* out1 and vref holds
* With out1 held alone, the start-up fires every 60 to 120 us at typical and vref is dead
* for only a sixth of the time, at instants that move with temperature. The bench therefore
* grounds vref as well, so that at each release the core is dead, the start-up is armed and
* out1 is at vdd. Both holds start again once the dip has taken the supply down, because
* closing the out1 hold on a running core stalls the solver at -40 C, and the vref hold waits
* for the end of the dip, after the dip has collapsed the core.
vholdout holdout 0 pwl(0 1 {release_first} 1 {release_first+10n} 0 {dip_start+2u} 0 {dip_start+2u+10n} 1
+ {release_second} 1 {release_second+10n} 0)
vholdref holdref 0 pwl(0 1 {release_first} 1 {release_first+10n} 0 {dip_end} 0 {dip_end+10n} 1
+ {release_second} 1 {release_second+10n} 0)
sholdout out1 vdd holdout 0 hold
sholdref vref 0 holdref 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e12

* parameters for the post script
vfirstcrossing firstcrossingnode 0 {first_crossing}
vreleasefirst releasefirstnode 0 {release_first}
vdipstart dipstartnode 0 {dip_start}
vdipend dipendnode 0 {dip_end}
vreleasesecond releasesecondnode 0 {release_second}

* The step limit keeps the quiet stretches sampled finely enough for the 1% settle time.
.tran 1u {stop} 0 1u
.control
save v(vref) v(vdd) v(out1) v(pgate) v(casc) v(xstartup.second) v(xstartup.sense) v(bias)
+ v(firstcrossingnode) v(releasefirstnode) v(dipstartnode) v(dipendnode) v(releasesecondnode)
+ @q.xcore.xq1a.qnpn13g2[ic] @n.xstartup.xmsv.nsg13_hv_pmos[ids] @n.xstartup.xmsc.nsg13_hv_pmos[ids]
run
let i_core = 8*@q.xcore.xq1a.qnpn13g2[ic]
let i_inject = abs(@n.xstartup.xmsv.nsg13_hv_pmos[ids]) + abs(@n.xstartup.xmsc.nsg13_hv_pmos[ids])
let switch_vref = v(xstartup.second)
let switch_casc = v(xstartup.second)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vref) i_core i_inject switch_vref switch_casc supply
wrdata nodes.txt v(vref) v(out1) v(pgate) v(casc) v(xstartup.second) v(xstartup.sense) v(bias)
let firstcrossing = v(firstcrossingnode)[0]
let releasefirst = v(releasefirstnode)[0]
let dipstart = v(dipstartnode)[0]
let dipend = v(dipendnode)[0]
let releasesecond = v(releasesecondnode)[0]
echo "first_crossing = $&firstcrossing" > settle_params.txt
echo "release_first = $&releasefirst" >> settle_params.txt
echo "dip_start = $&dipstart" >> settle_params.txt
echo "dip_end = $&dipend" >> settle_params.txt
echo "release_second = $&releasesecond" >> settle_params.txt
.endc
.end
