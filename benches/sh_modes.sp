pigvolt_sh events during sleep mode
.include spice/pigvolt_sh.spice
.include spice/pigvolt_seq_cosim.spice

* sequence
* Continuous mode until sleep rises at sleep_at, then holds of 256 clocks at hold code 0. The
* event comes at event_at, 1.4 ms into the first hold:
*   1 rst_n low for 10 us
*   2 vddd falls to 0 V and stays there
*   3 vdd dips to 0.3 V for 100 us
*   4 sleep falls
*   6 vdd falls to brownout from event_at until after the sequencer's timeout, so the wake at
*     the end of the hold finds a supply on which the core cannot start
.param clock=30.517578125u
.param supply_ramp=1m release=1.2m sleep_at=2.5m event_at=4m
.param brownout=0.9 low_until='event_at+250*clock'
.param stop='event==3 || event==6 ? event_at+260*clock : event_at+1.2m'

vsupply source 0 pwl(0 0 {supply_ramp} {vdd} {event_at} {vdd}
+ {event_at+1u} {event==3 ? 0.3 : event==6 ? brownout : vdd}
+ {event==3 ? event_at+101u : low_until} {event==3 ? 0.3 : event==6 ? brownout : vdd}
+ {event==3 ? event_at+111u : low_until+10u} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {supply_ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* logic
* The clock's edges take 3 us, as in the hold bench.
vlogic vddd 0 pwl(0 0 {supply_ramp} {vddd} {event_at} {vddd} {event_at+1u} {event==2 ? 0 : vddd})
vclk clk 0 pulse(0 {vddd} 0 3u 3u {clock/2-3u} {clock})
vrst_n rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd} {event_at} {vddd} {event_at+10n} {event==1 ? 0 : vddd}
+ {event_at+10u} {event==1 ? 0 : vddd} {event_at+10.01u} {vddd})
vsleep sleep 0 pwl(0 0 {sleep_at} 0 {sleep_at+10n} {vddd} {event_at} {vddd} {event_at+10n} {event==4 ? 0 : vddd})
vhold0 hold0 0 0
vhold1 hold1 0 0

xsh vdd vddd 0 vref trim0 trim1 trim2 trim3 trim4 clk rst_n sleep hold0 hold1 ready pigvolt_sh
cload vref 0 2p
.option gmin=1e-15

vsleepnode sleepnode 0 {sleep_at}
veventnode eventnode 0 {event_at}
vkindnode kindnode 0 {event}
vtimeoutnode timeoutnode 0 {32*clock}
.tran 1u {stop} 0 10u
.control
save v(vref) v(xsh.smp_open) v(xsh.hdr_off) v(ready) v(xsh.running_d) v(xsh.smp_g) v(xsh.vddr) v(xsh.vcore) v(vdd) v(vddd) v(sleepnode) v(eventnode) v(kindnode) v(timeoutnode)
run
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(vref) v(xsh.smp_open) v(xsh.hdr_off) v(ready) v(xsh.running_d) v(xsh.smp_g) v(xsh.vddr) v(xsh.vcore) v(vdd)
let sleep_at = v(sleepnode)[0]
let event_at = v(eventnode)[0]
let event = v(kindnode)[0]
let timeout = v(timeoutnode)[0]
let vddd_level = vecmax(v(vddd))
echo "sleep_at = $&sleep_at" > modes_params.txt
echo "event_at = $&event_at" >> modes_params.txt
echo "event = $&event" >> modes_params.txt
echo "timeout = $&timeout" >> modes_params.txt
echo "vddd = $&vddd_level" >> modes_params.txt
.endc
.end
