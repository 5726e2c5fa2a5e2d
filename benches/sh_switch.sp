pigvolt sample switch conductance against the supply
* The core's output is an ideal 1.2 V and the pin 1 mV below it, with the switch closed and the
* dummy at its off level, while the supply sweeps from 2.2 to 3.6 V.
vsupply vdd 0 {vdd}
vcore vcore 0 1.2
vpin vref 0 1.199
vsample smp_g 0 0
bdummy smp_gb 0 v=min(v(vdd), 2.5)
xsample vdd 0 vcore vref smp_g smp_gb pigvolt_sample
.control
dc vsupply 2.2 3.6 0.1
let conductance = i(vpin)/1e-3
let lowest = vecmin(conductance)*1e6
let highest = vecmax(conductance)*1e6
let ratio = highest/lowest
let resistance = 1/vecmin(conductance)/1e3
echo "switch_g_min_us = $&lowest"
echo "switch_g_max_us = $&highest"
echo "switch_g_ratio = $&ratio"
echo "switch_r_max_kohm = $&resistance"
.endc
.end
