pigvolt output noise
.include spice/pigvolt.spice
vsupply source 0 dc {vdd} ac 1
rsupply source vdd 10
rtrim0 vdd trim0 10k
rtrim1 vdd trim1 10k
rtrim2 vdd trim2 10k
rtrim3 vdd trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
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
noise v(vref) vsupply dec 20 1 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
