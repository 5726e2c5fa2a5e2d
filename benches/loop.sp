pigvolt amplifier loop gain
* The leaves are wired here as in the top, except for two probes in series. One breaks out1
* between the core, which drives it, and the amplifier. The other breaks the stage's gate
* from out1, which every loop through the stage crosses, that of the Miller capacitor too.
.include spice/pigvolt_core.spice
.include spice/pigvolt_amp.spice
.include spice/pigvolt_startup.spice
.include spice/pigvolt_trim.spice
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rtrim0 vdd trim0 10k
rtrim1 vdd trim1 10k
rtrim2 vdd trim2 10k
rtrim3 vdd trim3 10k
rtrim4 0 trim4 10k
xcore vdd 0 vref vbase casc x pgate emitter t3 t2 t1 t0 r2top pigvolt_core
xtrim 0 low mirror emitter t3 t2 t1 t0 r2top trim0 trim1 trim2 trim3 trim4 pigvolt_trim
vprobe x out1 dc 0 ac 0
iprobe 0 x dc 0 ac 0
vgate out1 gate dc 0 ac 0
igate 0 out1 dc 0 ac 0
xamp vdd 0 out1 gate vref vbase pgate casc pigvolt_amp
xstartup vdd 0 pgate vref casc low mirror out1 first bias pigvolt_startup
cload vref 0 {cload}

* operating point steering
* The reference is powered up from rest by the supply's ramp and settled, and every start-up node
* is then nodeset to its settled value, which selects the running state. The core and the
* amplifier are left to the solver, since they have one solution once the start-up is set. The
* post script reports the largest difference from the settled transient at the start-up nodes,
* the ports and vref. The ramp feed's gate is compared but not nodeset, because with it held the
* first solve fails at the slow corner.
* The ramp sink's gate is neither, because it decays on its diode's subthreshold current and
* still sits near 0.2 V when the run ends, where the sink draws about 14 pA from vref at the typical corner.
* ngspice's transient operating point (optran) is turned off after the power-up, so an operating
* point that does not converge stops the run, because optran keeps the companion terms of its
* last time step in the small-signal model that follows. The operating point may take up to
* 1000 Newton iterations at each gmin step instead of 100, because with 100 the gmin stepping of
* the supply rejection bench failed at the slow corner with the drawn amplifier.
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

* The start-up nodes, the ports and vref are compared.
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
let settled = v(vref)[last]
echo "vref = $&settled" >> settled.txt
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
let point = v(vref)
echo "vref = $&point" >> operating_point.txt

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
