pigvolt supply rejection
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
* The reference has a second, dead operating point, so the solver is steered to the
* running one and the post script refuses a point away from 1.2 V.
.nodeset v(vref)=1.2 v(xdut.vbase)=1.02 v(xdut.out1)={vdd-0.77} v(xdut.pgate)={vdd-0.77} v(xdut.casc)=1.95
+ v(xdut.xstartup.sense)={vdd} v(xdut.xstartup.second)={vdd} v(xdut.xstartup.first)=0.6 v(xdut.low)=0.6 v(xdut.xstartup.held)={vdd}
.control
op
let vref_op = v(vref)
echo "vref_op = $&vref_op" > operating_point.txt
ac dec 20 1 1e6
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vref) v(vdd)
.endc
.end
