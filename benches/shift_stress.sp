pigvolt_shift device stress over power-up and a whole hold
* vdd rises over {ramp} with vddd at 0 V, vddd rises 20 us after the ramp, then the switch
* opens, the header turns off for a hold of 150 us, turns on for a wake, and the switch closes
* and opens again. The reference leaves run on vddr behind a stand-in header, trim code 15.
.param ramp=1u
.param logicup='ramp+20u' open1='ramp+60u' off='ramp+90u' on='ramp+240u' close='ramp+540u'
.param open2='ramp+600u' stop='ramp+640u'
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vheader headersource 0 pwl(0 0 {ramp} {vdd})
vlogic vddd 0 pwl(0 0 {logicup} 0 {logicup+1u} {vddd})
vhdr hdr_off 0 pwl(0 0 {off} 0 {off+10n} {vddd} {on} {vddd} {on+10n} 0)
vsmp smp_open 0 pwl(0 0 {open1} 0 {open1+10n} {vddd} {close} {vddd} {close+10n} 0
+ {open2} 0 {open2+10n} {vddd})

* stand-in header; the bleed lets the rail die within the hold, as it does over 31 ms
xheader vddr hdr_g headersource headersource sg13_hv_pmos w=10u l=0.5u
rbleed vddr 0 2meg

* stand-in switch and dummy on the pin
xswitch pin smp_g vref pin sg13_hv_pmos w=4u l=0.5u
xdummy pin smp_gb pin pin sg13_hv_pmos w=2u l=0.5u
chold pin 0 10p

vtrimhigh trimhigh 0 pwl(0 0 {ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k
xcore vddr 0 vref vbase casc out1 pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
xamp vddr 0 out1 out1 vref vbase pgate casc pigvolt_amp
xstartup vddr 0 pgate vref casc low mirror out1 first bias pigvolt_startup
cload vref 0 2p

xdut vdd vddd 0 vddr hdr_off smp_open hdr_g smp_g smp_gb first bias running_d pigvolt_shift

vstop stopnode 0 {stop}
* The step is a twentieth of a short ramp and 5 us at most. A bound of 0.5 us gave the same
* figures within 0.4 mV on the 10 ms ramp in three times the run time.
.tran 0.1u {stop} 0 {min(5u, ramp/20)}
.control
* every gate, source and drain net of the shifter, and vddd
save v(xdut.hdrn) v(hdr_off) v(vddd) v(xdut.smpn) v(smp_open) v(xdut.hdrin) v(xdut.smpin) v(vdd)
+ v(xdut.vhold) v(xdut.absent) v(xdut.hdrq) v(xdut.hdrqb) v(xdut.hdrf) v(xdut.hdrfb) v(xdut.hdrk)
+ v(xdut.hdrkb) v(hdr_g) v(xdut.hdrgf) v(xdut.hdrsk) v(xdut.smps) v(xdut.smpsb) v(smp_g) v(smp_gb)
+ v(xdut.runswitch) v(first) v(vddr) v(xdut.runmirror) v(bias) v(xdut.runsense) v(xdut.keepmirror)
+ v(xdut.keepgate) v(running_d) v(xdut.hdrsw) v(xdut.runcopy) v(xdut.keepcopy) v(stopnode)
run
set wr_singlescale
set wr_vecnames
wrdata shift_stress.txt v(xdut.hdrn) v(hdr_off) v(vddd) v(xdut.smpn) v(smp_open) v(xdut.hdrin)
+ v(xdut.smpin) v(vdd) v(xdut.vhold) v(xdut.absent) v(xdut.hdrq) v(xdut.hdrqb) v(xdut.hdrf)
+ v(xdut.hdrfb) v(xdut.hdrk) v(xdut.hdrkb) v(hdr_g) v(xdut.hdrgf) v(xdut.hdrsk) v(xdut.smps)
+ v(xdut.smpsb) v(smp_g) v(smp_gb) v(xdut.runswitch) v(first) v(vddr) v(xdut.runmirror) v(bias)
+ v(xdut.runsense) v(xdut.keepmirror) v(xdut.keepgate) v(running_d) v(xdut.hdrsw) v(xdut.runcopy)
+ v(xdut.keepcopy)
let stop_value = v(stopnode)[0]
echo "stop = $&stop_value" > shift_stress_params.txt
.endc
.end
