pigvolt sample-and-hold loop gain
* The reference's leaves are wired on the header's rail as in the top, with the same two probes
* as the reference's loop bench, and the load sits at the pin behind the sample switch.
.include spice/pigvolt_core.spice
.include spice/pigvolt_amp.spice
.include spice/pigvolt_startup.spice
.include spice/pigvolt_trim.spice
.param closed=1
.param frozen='closed > 0.5 && cload > 1.5e-12 && cload < 2.5e-12'
vfrozen frozennode 0 {frozen}
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rtrim0 vdd trim0 10k
rtrim1 vdd trim1 10k
rtrim2 vdd trim2 10k
rtrim3 vdd trim3 10k
rtrim4 0 trim4 10k

* header on, switch closed or open
bheader hdr_g 0 v=max(0, v(vdd)-3.2)
bsample smp_g 0 v=(1-closed)*min(v(vdd), 2.5)
bdummy smp_gb 0 v=closed*min(v(vdd), 2.5)
xheader vdd 0 vddr hdr_g pigvolt_header

xcore vddr 0 vcore vbase casc x pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
vprobe x out1 dc 0 ac 0
iprobe 0 x dc 0 ac 0
vgate out1 gate dc 0 ac 0
igate 0 out1 dc 0 ac 0
xamp vddr 0 out1 gate vcore vbase pgate casc pigvolt_amp
xstartup vddr 0 pgate vcore casc low mirror out1 first bias pigvolt_startup
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
xwell vref 0 ddnwpsub w=6u l=8u
cload vref 0 {cload}
* A 1 Gohm tie defines the pin at DC while the switch is open, where it otherwise rests on
* junctions that carry femtoamperes at -40 C. The slow corner's operating point failed without it,
* and with 1 Tohm, in both states of the switch.
rtie vref vcore 1e9

* operating point steering
* As in the reference's loop bench, every start-up node is nodeset to its value at the end of a
* settled power-up, and the post script compares the point with that transient. The core's own
* output stands for vref there, because the pin floats on leakage at DC while the switch is open.
.param ns_sense=0 ns_bias=0 ns_degenerate=0 ns_held=0 ns_heldfeed=0 ns_heldgate=0 ns_heldsource=0
+ ns_kick=0 ns_first=0 ns_second=0 ns_starve=0 ns_jv=0 ns_jc=0 ns_holdfeed=0 ns_holdgate=0
+ ns_holdsource=0 ns_stackfeed=0 ns_stack=0 ns_tail=0 ns_pairsource=0 ns_pull=0 ns_pulldrain=0
.nodeset v(xstartup.sense)={ns_sense} v(bias)={ns_bias}
+ v(xstartup.degenerate)={ns_degenerate} v(xstartup.held)={ns_held}
+ v(xstartup.heldfeed)={ns_heldfeed} v(xstartup.heldgate)={ns_heldgate}
+ v(xstartup.heldsource)={ns_heldsource} v(xstartup.kick)={ns_kick} v(first)={ns_first}
+ v(xstartup.second)={ns_second} v(xstartup.starve)={ns_starve} v(xstartup.jv)={ns_jv}
+ v(xstartup.jc)={ns_jc} v(xstartup.holdfeed)={ns_holdfeed} v(xstartup.holdgate)={ns_holdgate}
+ v(xstartup.holdsource)={ns_holdsource}
+ v(xstartup.stackfeed)={ns_stackfeed} v(xstartup.stack)={ns_stack} v(xstartup.tail)={ns_tail}
+ v(xstartup.pairsource)={ns_pairsource} v(xstartup.pull)={ns_pull} v(xstartup.pulldrain)={ns_pulldrain}
* The header's rail and middle node are nodeset and compared too, and the pin and the hold
* capacitor are nodeset to the core's settled output, since the solver fails on the reference
* behind the header without them. The pin is not compared, because with the switch open it
* rests where the power-up left it.
.param ns_vddr=0 ns_middle=0 ns_pin=0 ns_hold=0
.nodeset v(vddr)={ns_vddr} v(xheader.middle)={ns_middle} v(vref)={ns_pin}
+ v(xsample.hold)={ns_hold}

.control
set inner = ( sense degenerate held heldfeed heldgate heldsource kick second starve jv jc holdfeed holdgate holdsource stackfeed stack tail pairsource pull pulldrain )
set joined = ( bias first )
set free = ( ramp )
set ports = ( pgate casc low mirror out1 vbase )
tran 1u 1m uic
optran 1 1 1 0 1u 0
let last = length(time) - 1
foreach node $inner
  let settled = v(xstartup.$node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
foreach node $joined
  let settled = v($node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
foreach node $free
  let settled = v(xstartup.$node)[last]
  echo "$node = $&settled" >> settled.txt
end
foreach node $ports
  let settled = v($node)[last]
  echo "$node = $&settled" >> settled.txt
end
let settled = v(vcore)[last]
echo "vref = $&settled" >> settled.txt
let settled = v(vddr)[last]
echo "vddr = $&settled" >> settled.txt
alterparam ns_vddr = $&settled
let settled = v(xheader.middle)[last]
echo "middle = $&settled" >> settled.txt
alterparam ns_middle = $&settled
let settled = v(vcore)[last]
alterparam ns_pin = $&settled
alterparam ns_hold = $&settled
reset
option itl1=1000

op
foreach node $inner
  let point = v(xstartup.$node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $joined
  let point = v($node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $free
  let point = v(xstartup.$node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $ports
  let point = v($node)
  echo "$node = $&point" >> operating_point.txt
end
let point = v(vcore)
echo "vref = $&point" >> operating_point.txt
let point = v(vddr)
echo "vddr = $&point" >> operating_point.txt
let point = v(xheader.middle)
echo "middle = $&point" >> operating_point.txt

* frozen noise
* An estimate: the switch opens at an instant, so the hold capacitor keeps the whole noise of its
* node, which the sample filter has already limited. The supply gets an ac value for the analysis,
* which without one stopped with "Too many iterations without convergence". Only the run of its
* row, the switch closed with 2 pF, takes it.
if v(frozennode) > 0.5
  alter vsupply acmag=1
  noise v(xsample.hold) vsupply dec 10 1 100meg
  let frozen_noise_uv = onoise_total*1e6
  print frozen_noise_uv
  alter vsupply acmag=0
end

set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac dec 20 1 100meg
wrdata loop_voltage.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.txt v(x) i(vprobe)
alter iprobe acmag=0
alter vgate acmag=1
ac dec 20 1 100meg
wrdata stage_voltage.txt v(out1) i(vgate)
alter vgate acmag=0
alter igate acmag=1
ac dec 20 1 100meg
wrdata stage_current.txt v(out1) i(vgate)
.endc
.end
