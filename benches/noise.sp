pigvolt output noise
.include spice/pigvolt.spice
vsupply source 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsupply source vdd 10
rtrim0 vdd trim0 10k
rtrim1 vdd trim1 10k
rtrim2 vdd trim2 10k
rtrim3 vdd trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p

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
.nodeset v(xdut.xstartup.sense)={ns_sense} v(xdut.bias)={ns_bias}
+ v(xdut.xstartup.degenerate)={ns_degenerate} v(xdut.xstartup.held)={ns_held}
+ v(xdut.xstartup.heldfeed)={ns_heldfeed} v(xdut.xstartup.heldgate)={ns_heldgate}
+ v(xdut.xstartup.heldsource)={ns_heldsource} v(xdut.xstartup.kick)={ns_kick}
+ v(xdut.first)={ns_first} v(xdut.xstartup.second)={ns_second}
+ v(xdut.xstartup.starve)={ns_starve} v(xdut.xstartup.jv)={ns_jv} v(xdut.xstartup.jc)={ns_jc}
+ v(xdut.xstartup.holdfeed)={ns_holdfeed} v(xdut.xstartup.holdgate)={ns_holdgate}
+ v(xdut.xstartup.holdsource)={ns_holdsource}
+ v(xdut.xstartup.stackfeed)={ns_stackfeed} v(xdut.xstartup.stack)={ns_stack}
+ v(xdut.xstartup.tail)={ns_tail} v(xdut.xstartup.pairsource)={ns_pairsource}
+ v(xdut.xstartup.pull)={ns_pull} v(xdut.xstartup.pulldrain)={ns_pulldrain}

.control
set inner = ( sense degenerate held heldfeed heldgate heldsource kick second starve jv jc holdfeed holdgate holdsource stackfeed stack tail pairsource pull pulldrain )
set joined = ( bias first )
set free = ( ramp )
set ports = ( pgate casc low mirror out1 vbase )
tran 1u 1m uic
optran 1 1 1 0 1u 0
let last = length(time) - 1
foreach node $inner
  let settled = v(xdut.xstartup.$node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
foreach node $joined
  let settled = v(xdut.$node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
foreach node $free
  let settled = v(xdut.xstartup.$node)[last]
  echo "$node = $&settled" >> settled.txt
end
foreach node $ports
  let settled = v(xdut.$node)[last]
  echo "$node = $&settled" >> settled.txt
end
let settled = v(vref)[last]
echo "vref = $&settled" >> settled.txt
reset
option itl1=1000

op
foreach node $inner
  let point = v(xdut.xstartup.$node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $joined
  let point = v(xdut.$node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $free
  let point = v(xdut.xstartup.$node)
  echo "$node = $&point" >> operating_point.txt
end
foreach node $ports
  let point = v(xdut.$node)
  echo "$node = $&point" >> operating_point.txt
end
let point = v(vref)
echo "vref = $&point" >> operating_point.txt

noise v(vref) vsupply dec 20 1 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
