pigvolt supply current
.include spice/pigvolt.spice
* The trim pins are fed from the supply source, so that the current of a high pin is part of idd.
vsupply source 0 pwl(0 0 10u {vdd})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
.control
save v(vref) i(vsupply) @rtrim0[i]
tran 0.5u 400u
meas tran idd avg i(vsupply) from=300u to=400u
meas tran pin avg @rtrim0[i] from=300u to=400u
let idd_ua = -idd*1e6
let trim_pin_na = pin*1e9
echo "idd_ua = $&idd_ua"
echo "trim_pin_na = $&trim_pin_na"
.endc
.end
