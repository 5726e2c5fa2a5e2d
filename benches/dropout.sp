pigvolt lowest supply holding VREF on a falling supply
.include spice/pigvolt.spice
* The sweep starts from 3.3 V whatever the corner supply, because the band is taken around
* VREF at 3.3 V. The supply falls at 0.1 mV/us, because a faster fall leaves VREF a few
* millivolts low (2.3 mV at 0.5 mV/us, slow corner) and moves the exit by several millivolts.
.param supply_high=3.3 supply_low=1.0 settle=400u fall=23m stop='settle+fall'
vsupply source 0 pwl(0 0 10u {supply_high} {settle} {supply_high} {stop} {supply_low})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
vsettle settlenode 0 {settle}
vstop stopnode 0 {stop}
.tran 1u {stop} 0 2u
.control
save v(vref) v(vdd) v(settlenode) v(stopnode)
run
set wr_singlescale
set wr_vecnames
wrdata dropout.txt v(vref) v(vdd)
let settle_value = v(settlenode)[0]
let stop_value = v(stopnode)[0]
echo "settle = $&settle_value" > dropout_params.txt
echo "stop = $&stop_value" >> dropout_params.txt
.endc
.end
