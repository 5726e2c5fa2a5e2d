pigvolt load step on vref
.include spice/pigvolt.spice
* A 20 nA sink on vref is switched on once the reference has settled and switched off after
* the hold. The post script fails a run in which either edge has not settled by the end of
* its own window.
.param step_on=300u step_hold=250u step_edge=10n step_current=20n
vsupply source 0 pwl(0 0 10u {vdd})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 {cload}
iload vref 0 pulse(0 {step_current} {step_on} {step_edge} {step_edge} {step_hold-step_edge} 1)
vstepon steponnode 0 {step_on}
vstepoff stepoffnode 0 {step_on+step_hold}
* the 0.1 us step holds the first excursion within 1% of one at 0.02 us
.tran 0.1u {step_on+2*step_hold} 0 0.1u
.control
save v(vref) v(steponnode) v(stepoffnode)
run
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vref)
let stepon = v(steponnode)[0]
let stepoff = v(stepoffnode)[0]
echo "step_on = $&stepon" > load_step_params.txt
echo "step_off = $&stepoff" >> load_step_params.txt
.endc
.end
