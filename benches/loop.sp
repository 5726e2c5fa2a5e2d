pigvolt amplifier loop gain
* The leaves are wired here as in the top, except that out1 is broken by the probe
* between the core, which drives it, and the amplifier.
.include spice/pigvolt_core.spice
.include spice/pigvolt_amp.spice
.include spice/pigvolt_startup.spice
.include spice/pigvolt_trim.spice
vsupply vdd 0 dc {vdd}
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
* The start-up bias and the armed start-up give the DC solver other solutions, so the
* operating point is taken from a 1 ms transient from rest with the supply at its level,
* and the post script refuses a point away from 1.2 V. The current tolerance is tightened,
* because a few start-up nodes rest on picoampere leakage once the switches are open, and
* at the default tolerance their operating point is too loose for the small-signal model.
.option abstol=1e-15
.control
optran 0 0 0 1u 1m 0
op
let vref_op = v(vref)
echo "vref_op = $&vref_op" > operating_point.txt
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
