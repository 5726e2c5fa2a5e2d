pigvolt collector-emitter voltage of Q1 and Q2 in operation
.include spice/pigvolt.spice
.param stop=500u
vsupply source 0 pwl(0 0 10u {vdd})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
vstop stopnode 0 {stop}
.tran 1u {stop}
.control
save v(vref) v(xdut.xcore.c1) v(xdut.emitter) v(xdut.xcore.c2) v(xdut.xcore.emitter2) v(stopnode)
run
let vce_q1 = v(xdut.xcore.c1) - v(xdut.emitter)
let vce_q2 = v(xdut.xcore.c2) - v(xdut.xcore.emitter2)
set wr_singlescale
set wr_vecnames
wrdata headroom.txt v(vref) vce_q1 vce_q2
let stop_value = v(stopnode)[0]
echo "stop = $&stop_value" > headroom_params.txt
.endc
.end
