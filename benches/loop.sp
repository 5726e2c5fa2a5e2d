pigvolt amplifier loop gain
* The leaves are wired here as in the top, except that out1 is broken by the probe
* between the core, which drives it, and the amplifier.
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
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
xamp vdd 0 y vref vbase pgate casc pigvolt_amp
xstartup vdd 0 pgate vref casc low mirror y pigvolt_startup
cload vref 0 {cload}

* operating point steering
* The reference is powered up from rest by the supply's ramp and settled, and every start-up node
* and port is then nodeset to its settled value, so the operating point is the running one. The
* post script reports the largest difference from the settled transient at these nodes.
* ngspice's transient operating point (optran) is turned off after the power-up, so an operating
* point that does not converge stops the run, because optran keeps the companion terms of its
* last time step in the small-signal model that follows.
.param ns_sense=0 ns_bias=0 ns_degenerate=0 ns_held=0 ns_heldfeed=0 ns_heldgate=0 ns_heldsource=0
+ ns_kick=0 ns_first=0 ns_second=0 ns_starve=0 ns_jv=0 ns_jc=0 ns_holdfeed=0 ns_holdgate=0 ns_holdsource=0
+ ns_pgate=0 ns_casc=0 ns_low=0 ns_mirror=0 ns_y=0 ns_vbase=0 ns_vref=0
+ ns_emitter=0 ns_t0=0 ns_t1=0 ns_t2=0 ns_t3=0 ns_r2top=0 ns_x=0
+ ns_trimgate0=0 ns_trimgate1=0 ns_trimgate2=0 ns_trimgate3=0 ns_trimgate4=0
+ ns_nulling=0 ns_rz1=0 ns_rz2=0 ns_rz3=0 ns_rz4=0 ns_rz5=0 ns_rz6=0 ns_rz7=0 ns_rz8=0 ns_rz9=0 ns_rz10=0 ns_rz11=0
+ ns_rz12=0 ns_rz13=0 ns_rz14=0 ns_rz15=0 ns_rz16=0 ns_rz17=0 ns_rz18=0 ns_rz19=0 ns_rz20=0 ns_rz21=0 ns_rz22=0 ns_rz23=0
.nodeset v(xstartup.sense)={ns_sense} v(xstartup.bias)={ns_bias} v(xstartup.degenerate)={ns_degenerate}
+ v(xstartup.held)={ns_held} v(xstartup.heldfeed)={ns_heldfeed} v(xstartup.heldgate)={ns_heldgate}
+ v(xstartup.heldsource)={ns_heldsource} v(xstartup.kick)={ns_kick} v(xstartup.first)={ns_first}
+ v(xstartup.second)={ns_second} v(xstartup.starve)={ns_starve} v(xstartup.jv)={ns_jv}
+ v(xstartup.jc)={ns_jc} v(xstartup.holdfeed)={ns_holdfeed} v(xstartup.holdgate)={ns_holdgate}
+ v(xstartup.holdsource)={ns_holdsource}
+ v(pgate)={ns_pgate} v(casc)={ns_casc} v(low)={ns_low} v(mirror)={ns_mirror}
+ v(y)={ns_y} v(vbase)={ns_vbase} v(vref)={ns_vref}
+ v(emitter)={ns_emitter} v(t0)={ns_t0} v(t1)={ns_t1} v(t2)={ns_t2} v(t3)={ns_t3}
+ v(r2top)={ns_r2top} v(x)={ns_x}
+ v(xtrim.trimgate0)={ns_trimgate0} v(xtrim.trimgate1)={ns_trimgate1} v(xtrim.trimgate2)={ns_trimgate2}
+ v(xtrim.trimgate3)={ns_trimgate3} v(xtrim.trimgate4)={ns_trimgate4}
+ v(xamp.nulling)={ns_nulling} v(xamp.rz1)={ns_rz1} v(xamp.rz2)={ns_rz2} v(xamp.rz3)={ns_rz3}
+ v(xamp.rz4)={ns_rz4} v(xamp.rz5)={ns_rz5} v(xamp.rz6)={ns_rz6} v(xamp.rz7)={ns_rz7}
+ v(xamp.rz8)={ns_rz8} v(xamp.rz9)={ns_rz9} v(xamp.rz10)={ns_rz10} v(xamp.rz11)={ns_rz11}
+ v(xamp.rz12)={ns_rz12} v(xamp.rz13)={ns_rz13} v(xamp.rz14)={ns_rz14} v(xamp.rz15)={ns_rz15}
+ v(xamp.rz16)={ns_rz16} v(xamp.rz17)={ns_rz17} v(xamp.rz18)={ns_rz18} v(xamp.rz19)={ns_rz19}
+ v(xamp.rz20)={ns_rz20} v(xamp.rz21)={ns_rz21} v(xamp.rz22)={ns_rz22} v(xamp.rz23)={ns_rz23}

* The start-up nodes and ports are compared, and the other nodes are only steered.
.control
set inner = ( sense bias degenerate held heldfeed heldgate heldsource kick first second starve jv jc holdfeed holdgate holdsource )
set ports = ( pgate casc low mirror y vbase )
set steered = ( emitter t0 t1 t2 t3 r2top x )
set trim = ( trimgate0 trimgate1 trimgate2 trimgate3 trimgate4 )
set amp = ( nulling rz1 rz2 rz3 rz4 rz5 rz6 rz7 rz8 rz9 rz10 rz11 rz12 rz13 rz14 rz15 rz16 rz17 rz18 rz19 rz20 rz21 rz22 rz23 )
tran 1u 1m uic
optran 1 1 1 0 1u 0
let last = length(time) - 1
foreach node $inner
  let settled = v(xstartup.$node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
foreach node $ports
  let settled = v($node)[last]
  echo "$node = $&settled" >> settled.txt
  alterparam ns_$node = $&settled
end
let settled = v(vref)[last]
echo "vref = $&settled" >> settled.txt
alterparam ns_vref = $&settled
foreach node $steered
  let settled = v($node)[last]
  alterparam ns_$node = $&settled
end
foreach node $trim
  let settled = v(xtrim.$node)[last]
  alterparam ns_$node = $&settled
end
foreach node $amp
  let settled = v(xamp.$node)[last]
  alterparam ns_$node = $&settled
end
reset

op
foreach node $inner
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
ac dec 20 1 100meg
wrdata loop_voltage.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg
wrdata loop_current.txt v(x) i(vprobe)
.endc
.end
