pigvolt sample-and-hold device stress over power-up and a hold
.include spice/pigvolt.spice

* sequence
* as in the hold bench, with one refresh period after a power-up over {ramp}
.param clock=30.517578125u
.param sleep_at='ramp+1m'
.param hold_clocks=1024 start_clocks=4 settle_clocks=8 sample_clocks=4
.param edge=20n header_fall=5u
.param open1=sleep_at
.param off1='open1+clock'
.param on1='off1+hold_clocks*clock'
.param close1='on1+(start_clocks+settle_clocks)*clock'
.param open2='close1+sample_clocks*clock'
.param stop='open2+2*clock'

vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* gate drives
* ideal levels, where a control of 1 opens the switch or turns the header off
* The header's gate falls to 0.1 V above vdd less 3.3 V. The switch's off level stops at 2.5 V,
* because the core's output dips to -0.37 V as the rail dies at 3.6 V, and because the switch's
* drain leakage grows with its gate-to-drain voltage.
vopen opened 0 pwl(0 0 {open1} 0 {open1+edge} 1 {close1} 1 {close1+edge} 0 {open2} 0 {open2+edge} 1)
voff headeroff 0 pwl(0 0 {off1} 0 {off1+edge} 1 {on1} 1 {on1+header_fall} 0 {open2+clock} 0
+ {open2+clock+edge} 1)
bheader hdr_g 0 v=max(0, v(vdd)-3.2) + (v(vdd)-max(0, v(vdd)-3.2))*v(headeroff)
bsample smp_g 0 v=min(v(vdd), 2.5)*v(opened)
bdummy smp_gb 0 v=min(v(vdd), 2.5)*(1-v(opened))

xheader vdd 0 vddr hdr_g pigvolt_header
xref vddr 0 vcore trim0 trim1 trim2 trim3 trim4 pigvolt
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
xwell vref 0 ddnwpsub w=6u l=8u
cload vref 0 2p

vstop stopnode 0 {stop}
vholdbegin holdbeginnode 0 {off1}
vholdend holdendnode 0 {on1}

* time points
* The step is coarse through the hold. Pulse trains force points at a twentieth of a short ramp
* (10 us at most) through the power-up and every 0.1 us for 200 us from the wake, because at
* slow and -40 C longer steps stop the run on a time step in the core while the header holds its
* rail near 0 V. Points every 1 us through the 10 ms ramp gave the same figures within 0.1 mV.
.param fine='min(10u, ramp/20)'
vfineramp fineramp 0 pulse(0 1 0 {fine} {fine} {fine} {3*fine} {ceil((ramp+200u)/(3*fine))})
vfinewake finewake 0 pulse(0 1 {on1} 0.1u 0.1u 0.1u 0.3u 667)
rfineramp fineramp 0 1meg
rfinewake finewake 0 1meg
.tran 1u {stop} 0 10u
.control
save v(vdd) v(hdr_g) v(vddr) v(xheader.middle) v(xheader.cascode) v(vcore) v(smp_g) v(vref) v(smp_gb) v(stopnode) v(holdbeginnode) v(holdendnode)
run
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(vdd) v(hdr_g) v(vddr) v(xheader.middle) v(xheader.cascode) v(vcore) v(smp_g) v(vref) v(smp_gb)
let stop = v(stopnode)[0]
let hold_begin = v(holdbeginnode)[0]
let hold_end = v(holdendnode)[0]
echo "stop = $&stop" > sh_stress_params.txt
echo "hold_begin = $&hold_begin" >> sh_stress_params.txt
echo "hold_end = $&hold_end" >> sh_stress_params.txt
.endc
.end
