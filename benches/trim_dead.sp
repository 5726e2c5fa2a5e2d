pigvolt_trim with its rail dead
* vdd rises over 1 us and feeds the trim pins through 10 kohm at {code} while vddr, the low
* rail, the bias gate and R2 stay at 0 V, as through a hold. The figures are the largest
* gate-to-source and gate-to-drain voltages of the leaf's devices over 1 ms, and the pins'
* current over the last 100 us.
.param code=31
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)'
vsupply vdd 0 pwl(0 0 1u {vdd})
vtrim0 trimdrive0 0 pwl(0 0 1u {bit0*vdd})
vtrim1 trimdrive1 0 pwl(0 0 1u {bit1*vdd})
vtrim2 trimdrive2 0 pwl(0 0 1u {bit2*vdd})
vtrim3 trimdrive3 0 pwl(0 0 1u {bit3*vdd})
vtrim4 trimdrive4 0 pwl(0 0 1u {bit4*vdd})
rtrim0 trimdrive0 trim0 10k
rtrim1 trimdrive1 trim1 10k
rtrim2 trimdrive2 trim2 10k
rtrim3 trimdrive3 trim3 10k
rtrim4 trimdrive4 trim4 10k
xtrim 0 0 0 0 0 0 0 0 0 trim0 trim1 trim2 trim3 trim4 0 pigvolt_trim
.tran 1u 1m
.control
save all
run
let pins = abs(i(vtrim0)) + abs(i(vtrim1)) + abs(i(vtrim2)) + abs(i(vtrim3)) + abs(i(vtrim4))
meas tran pin_current avg pins from=0.9m to=1m
let pin_na = pin_current * 1e9
echo "pin_na = $&pin_na"

* switch gates against R2 at 0 V, and the leakers' gate against the low rail at 0 V
let switch = vecmax(v(xtrim.trimgate0))
foreach bit 1 2 3 4
  let switch = (switch + vecmax(v(xtrim.trimgate$bit)) + abs(switch - vecmax(v(xtrim.trimgate$bit)))) / 2
end
let feed = v(xtrim.feedgate)
let gate_max = (switch + vecmax(feed) + abs(switch - vecmax(feed))) / 2
let gate_max = (gate_max + vecmax(v(xtrim.pinhigh)) + abs(gate_max - vecmax(v(xtrim.pinhigh)))) / 2

* limiters, feeds and pin diodes
foreach bit 0 1 2 3 4
  let gate_max = (gate_max + vecmax(abs(v(trim$bit) - v(xtrim.limit$bit))) + abs(gate_max - vecmax(abs(v(trim$bit) - v(xtrim.limit$bit))))) / 2
  let gate_max = (gate_max + vecmax(abs(v(xtrim.limit$bit) - feed)) + abs(gate_max - vecmax(abs(v(xtrim.limit$bit) - feed)))) / 2
  let gate_max = (gate_max + vecmax(abs(feed - v(xtrim.trimgate$bit))) + abs(gate_max - vecmax(abs(feed - v(xtrim.trimgate$bit))))) / 2
  let gate_max = (gate_max + vecmax(abs(v(trim$bit) - v(xtrim.pinhigh))) + abs(gate_max - vecmax(abs(v(trim$bit) - v(xtrim.pinhigh))))) / 2
end
echo "switch_gate_max_v = $&switch"
echo "gate_stress_max_v = $&gate_max"
.endc
.end
