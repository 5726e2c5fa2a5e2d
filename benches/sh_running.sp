pigvolt_sh running_d falling during a sample
.include spice/pigvolt_seq_cosim.spice

* The leaves are wired as in spice/pigvolt_sh.spice, except that the sequencer sees running_d
* through a source that stands in for a fall of the start-up's comparator, since in the top only
* the core's current moves it. The fall lasts two clocks from 15 us after the switch closes for
* the first sample after sleep, at hold code 0 and the typical corner, as the sh_modes runs give
* that closing (10.775 ms). The post script checks that the fall came while the switch was closed
* and that the sequencer opened it.
.param clock=30.517578125u
.param supply_ramp=1m release=1.2m sleep_at=2.5m
.param fall_at=10.79m fall_end='fall_at+2*clock' stop='fall_at+1.5m'

vsupply source 0 pwl(0 0 {supply_ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {supply_ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* logic
* The clock's edges take 3 us, as in the hold bench.
vlogic vddd 0 pwl(0 0 {supply_ramp} {vddd})
vclk clk 0 pulse(0 {vddd} 0 3u 3u {clock/2-3u} {clock})
vrst_n rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd})
vsleep sleep 0 pwl(0 0 {sleep_at} 0 {sleep_at+10n} {vddd})
vhold0 hold0 0 0
vhold1 hold1 0 0
vfall fall 0 pwl(0 0 {fall_at} 0 {fall_at+10n} 1 {fall_end} 1 {fall_end+10n} 0)

xcore vddr 0 vcore vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vddr 0 out1 out1 vcore vbase pgate casc pigvolt_amp
xstartup vddr 0 pgate vcore casc low mirror out1 first bias pigvolt_startup
xheader vdd 0 vddr hdr_g pigvolt_header
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
xwell vref 0 ddnwpsub w=6u l=8u
xshift vdd vddd 0 vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d pigvolt_shift
brunning running_seen 0 v=v(running_d)*(1-v(fall))
xseq vddd 0 clk rst_n sleep hold0 hold1 running_seen hdr_off smp_open ready pigvolt_seq
cload vref 0 2p
.option gmin=1e-15

vsleepnode sleepnode 0 {sleep_at}
vfallnode fallnode 0 {fall_at}
vfallendnode fallendnode 0 {fall_end}
.tran 1u {stop} 0 10u
.control
save v(vref) v(smp_open) v(hdr_off) v(running_seen) v(vddd) v(sleepnode) v(fallnode) v(fallendnode)
run
set wr_singlescale
set wr_vecnames
wrdata running.txt v(vref) v(smp_open) v(hdr_off) v(running_seen)
let sleep_at = v(sleepnode)[0]
let fall_at = v(fallnode)[0]
let fall_end = v(fallendnode)[0]
let vddd_level = vecmax(v(vddd))
echo "sleep_at = $&sleep_at" > running_params.txt
echo "fall_at = $&fall_at" >> running_params.txt
echo "fall_end = $&fall_end" >> running_params.txt
echo "vddd = $&vddd_level" >> running_params.txt
.endc
.end
