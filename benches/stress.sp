pigvolt device stress at power-up
.include spice/pigvolt.spice

.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)'

vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

* a set bit follows the supply ramp, a clear bit stays at ground
vtrim0 trimdrive0 0 pwl(0 0 {ramp} {bit0*vdd})
vtrim1 trimdrive1 0 pwl(0 0 {ramp} {bit1*vdd})
vtrim2 trimdrive2 0 pwl(0 0 {ramp} {bit2*vdd})
vtrim3 trimdrive3 0 pwl(0 0 {ramp} {bit3*vdd})
vtrim4 trimdrive4 0 pwl(0 0 {ramp} {bit4*vdd})
rtrim0 trimdrive0 trim0 10k
rtrim1 trimdrive1 trim1 10k
rtrim2 trimdrive2 trim2 10k
rtrim3 trimdrive3 trim3 10k
rtrim4 trimdrive4 trim4 10k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p

vramp rampvalue 0 {ramp}
vcode codevalue 0 {code}
vsupplyvalue supplyvalue 0 {vdd}

* The step is held to a twentieth of a short ramp, so that the fast edges just after it are resolved.
.tran 1u {ramp+600u} 0 {min(1u, ramp/20)}
.control
* every gate, source and drain net, and the collectors and emitters of Q1 and Q2
save v(xdut.pgate) v(vdd) v(xdut.out1) v(xdut.casc) v(xdut.xcore.c1) v(xdut.xcore.c2)
+ v(xdut.vbase) v(xdut.emitter) v(xdut.xcore.emitter2) v(xdut.xtrim.trimgate4) v(xdut.t3)
+ v(xdut.xtrim.trimgate3) v(xdut.t2) v(xdut.xtrim.trimgate2) v(xdut.t1) v(xdut.xtrim.trimgate1)
+ v(xdut.t0) v(xdut.xtrim.trimgate0) v(xdut.r2top) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(xdut.mirror) v(xdut.low) v(vref) v(xdut.xstartup.sense) v(xdut.bias)
+ v(xdut.xstartup.degenerate) v(xdut.xstartup.held) v(xdut.xstartup.heldfeed)
+ v(xdut.xstartup.heldgate) v(xdut.xstartup.heldsource) v(xdut.xstartup.kick)
+ v(xdut.xstartup.second) v(xdut.first) v(xdut.xstartup.starve) v(xdut.xstartup.jv)
+ v(xdut.xstartup.jc) v(xdut.xstartup.holdfeed) v(xdut.xstartup.holdgate)
+ v(xdut.xstartup.holdsource) v(xdut.xstartup.ramp) v(xdut.xstartup.sinkgate) v(xdut.xstartup.stackfeed) v(xdut.xstartup.stack) v(xdut.xstartup.tail)
+ v(xdut.xstartup.pairsource) v(xdut.xstartup.pull) v(xdut.xstartup.pulldrain) v(rampvalue) v(codevalue) v(supplyvalue)
run
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(xdut.pgate) v(vdd) v(xdut.out1) v(xdut.casc) v(xdut.xcore.c1)
+ v(xdut.xcore.c2) v(xdut.vbase) v(xdut.emitter) v(xdut.xcore.emitter2) v(xdut.xtrim.trimgate4)
+ v(xdut.t3) v(xdut.xtrim.trimgate3) v(xdut.t2) v(xdut.xtrim.trimgate2) v(xdut.t1)
+ v(xdut.xtrim.trimgate1) v(xdut.t0) v(xdut.xtrim.trimgate0) v(xdut.r2top) v(trim0) v(trim1)
+ v(trim2) v(trim3) v(trim4) v(xdut.mirror) v(xdut.low) v(vref) v(xdut.xstartup.sense)
+ v(xdut.bias) v(xdut.xstartup.degenerate) v(xdut.xstartup.held)
+ v(xdut.xstartup.heldfeed) v(xdut.xstartup.heldgate) v(xdut.xstartup.heldsource)
+ v(xdut.xstartup.kick) v(xdut.xstartup.second) v(xdut.first) v(xdut.xstartup.starve)
+ v(xdut.xstartup.jv) v(xdut.xstartup.jc) v(xdut.xstartup.holdfeed) v(xdut.xstartup.holdgate)
+ v(xdut.xstartup.holdsource) v(xdut.xstartup.ramp) v(xdut.xstartup.sinkgate) v(xdut.xstartup.stackfeed) v(xdut.xstartup.stack) v(xdut.xstartup.tail)
+ v(xdut.xstartup.pairsource) v(xdut.xstartup.pull) v(xdut.xstartup.pulldrain)
let ramp_value = v(rampvalue)[0]
let code_value = v(codevalue)[0]
let supply_value = v(supplyvalue)[0]
echo "ramp = $&ramp_value" > stress_params.txt
echo "code = $&code_value" >> stress_params.txt
echo "supply = $&supply_value" >> stress_params.txt
.endc
.end
