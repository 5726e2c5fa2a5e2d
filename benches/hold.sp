pigvolt sample-and-hold sleep cycles
.include spice/pigvolt.spice

* sequence
* Continuous mode until sleep_at, then two refresh periods of 1024 clocks of 32.768 kHz: the
* switch opens, the header turns off a clock later and on again after the hold, and the switch
* closes once the core has had four clocks to start and eight to settle, for four clocks.
.param clock=30.517578125u
.param supply_ramp=1m sleep_at=2.5m
.param hold_clocks=1024 start_clocks=4 settle_clocks=8 sample_clocks=4
.param edge=20n header_fall=5u
.param open1=sleep_at
.param off1='open1+clock'
.param on1='off1+hold_clocks*clock'
.param close1='on1+(start_clocks+settle_clocks)*clock'
.param open2='close1+sample_clocks*clock'
.param off2='open2+clock'
.param on2='off2+hold_clocks*clock'
.param close2='on2+(start_clocks+settle_clocks)*clock'
.param open3='close2+sample_clocks*clock'
.param stop='open3+clock'

vsupply source 0 pwl(0 0 {supply_ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {supply_ramp} {vdd})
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
vopen opened 0 pwl(0 0 {open1} 0 {open1+edge} 1 {close1} 1 {close1+edge} 0 {open2} 0 {open2+edge} 1
+ {close2} 1 {close2+edge} 0 {open3} 0 {open3+edge} 1)
voff headeroff 0 pwl(0 0 {off1} 0 {off1+edge} 1 {on1} 1 {on1+header_fall} 0 {off2} 0 {off2+edge} 1
+ {on2} 1 {on2+header_fall} 0)
bheader hdr_g 0 v=max(0, v(vdd)-3.2) + (v(vdd)-max(0, v(vdd)-3.2))*v(headeroff)
bsample smp_g 0 v=min(v(vdd), 2.5)*v(opened)
bdummy smp_gb 0 v=min(v(vdd), 2.5)*(1-v(opened))

xheader vdd 0 vddr hdr_g pigvolt_header
xref vddr 0 vcore trim0 trim1 trim2 trim3 trim4 pigvolt
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
xwell vref 0 ddnwpsub w=6u l=8u
cload vref 0 2p

vopen1 open1node 0 {open1}
vclose1 close1node 0 {close1}
vopen2 open2node 0 {open2}
vclose2 close2node 0 {close2}
vopen3 open3node 0 {open3}

* The solver's gmin sits across every junction of the kit's diodes, and 1e-12 S across the well
* diode alone drains 5 pA from the held pin, about 12 mV over a hold, some hundred times its own
* leakage at the typical corner. It is lowered to 1e-15 S, which leaves about 0.05 pA.
.option gmin=1e-15

* time points
* The step is coarse through each hold. Pulse trains force points every microsecond through the
* power-up and every 0.1 us for 200 us from each wake, because at slow and -40 C longer steps stop
* the run on a time step in the core while the header holds its rail near 0 V.
vfineramp fineramp 0 pulse(0 1 0 1u 1u 1u 3u {ceil((supply_ramp+200u)/3u)})
vfinewake1 finewake1 0 pulse(0 1 {on1} 0.1u 0.1u 0.1u 0.3u 667)
vfinewake2 finewake2 0 pulse(0 1 {on2} 0.1u 0.1u 0.1u 0.3u 667)
rfineramp fineramp 0 1meg
rfinewake1 finewake1 0 1meg
rfinewake2 finewake2 0 1meg
.tran 1u {stop} 0 10u
.control
save v(vref) v(vcore) v(vddr) v(xsample.hold) v(open1node) v(close1node) v(open2node) v(close2node) v(open3node)
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vref) v(vcore) v(vddr) v(xsample.hold)
let open1 = v(open1node)[0]
let close1 = v(close1node)[0]
let open2 = v(open2node)[0]
let close2 = v(close2node)[0]
let open3 = v(open3node)[0]
echo "open1 = $&open1" > hold_params.txt
echo "close1 = $&close1" >> hold_params.txt
echo "open2 = $&open2" >> hold_params.txt
echo "close2 = $&close2" >> hold_params.txt
echo "open3 = $&open3" >> hold_params.txt
.endc
.end
