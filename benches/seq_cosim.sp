pigvolt_seq in d_cosim, one sleep cycle at hold 0

.include $ROOT/spice/pigvolt_seq_cosim.spice

.param period=30.517578125u

vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} {period/2} 10n 10n {period/2-10n} {period})
vrst_n rst_n 0 pwl(0 0 100u 0 100.01u {vddd})
vsleep sleep 0 pwl(0 0 1m 0 1.00001m {vddd})
vhold0 hold0 0 0
vhold1 hold1 0 0

* running_d stand-in: about 70 us after the header turns on, and soon after it turns off
bheader header_on 0 v=v(vddd)-v(hdr_off)
rdelay header_on running_d 100k
cdelay running_d 0 1n

xseq vddd 0 clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready pigvolt_seq

.control
tran 200n 10.5m
let low = 0.1*v(vddd)[0]
let high = 0.9*v(vddd)[0]
let half = 0.5*v(vddd)[0]
meas tran ready_at when v(ready)=$&half rise=1
meas tran header_off_at when v(hdr_off)=$&half rise=1
meas tran header_on_at when v(hdr_off)=$&half fall=1
meas tran close_at when v(smp_open)=$&half fall=1
meas tran reopen_at when v(smp_open)=$&half rise=2
meas tran rise_time trig v(hdr_off) val=$&low rise=1 targ v(hdr_off) val=$&high rise=1
meas tran ready_high max v(ready) from=9.5m to=10.5m
let clock = 30.517578125e-6
let ready_us = ready_at*1e6
let hold_clocks = (header_on_at - header_off_at)/clock
let wake_clocks = (close_at - header_on_at)/clock
let sample_clocks = (reopen_at - close_at)/clock
let edge_ns = rise_time*1e9
let ready_v = ready_high
print ready_us hold_clocks wake_clocks sample_clocks edge_ns ready_v
.endc

.end
