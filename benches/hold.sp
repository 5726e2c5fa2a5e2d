pigvolt_sh sleep cycles with its sequencer
.include spice/pigvolt_sh.spice
.include spice/pigvolt_seq_cosim.spice

* sequence
* Continuous mode until sleep rises at sleep_at, then two refresh periods at hold code 1, 1024
* clocks of 32.768 kHz each. A period runs about 1045 clocks, and at most 1075 when a wake
* reaches the sequencer's timeout, so the run covers two of them and the third opening.
.param clock=30.517578125u
.param supply_ramp=1m release=1.2m sleep_at=2.5m
.param stop='sleep_at+2200*clock'

vsupply source 0 pwl(0 0 {supply_ramp} {vdd})
rsupply source vdd 10
vtrimhigh trimhigh 0 pwl(0 0 {supply_ramp} {vdd})
rtrim0 trimhigh trim0 10k
rtrim1 trimhigh trim1 10k
rtrim2 trimhigh trim2 10k
rtrim3 trimhigh trim3 10k
rtrim4 0 trim4 10k

* logic
* The clock's edges take 3 us. It reaches only the sequencer's input bridge, which switches at
* half of vddd, and edges of 10 ns would double the time points of the run.
vlogic vddd 0 pwl(0 0 {supply_ramp} {vddd})
vclk clk 0 pulse(0 {vddd} 0 3u 3u {clock/2-3u} {clock})
vrst_n rst_n 0 pwl(0 0 {release} 0 {release+10n} {vddd})
vsleep sleep 0 pwl(0 0 {sleep_at} 0 {sleep_at+10n} {vddd})
vhold0 hold0 0 {vddd}
vhold1 hold1 0 0

xsh vdd vddd 0 vref trim0 trim1 trim2 trim3 trim4 clk rst_n sleep hold0 hold1 ready pigvolt_sh
cload vref 0 2p

* The solver's gmin sits across every junction of the kit's diodes, and 1e-12 S across the well
* diode alone drains 5 pA from the held pin, about 12 mV over a hold, some hundred times its own
* leakage at the typical corner. It is lowered to 1e-15 S, which leaves about 0.05 pA.
.option gmin=1e-15

.tran 1u {stop} 0 10u
.control
save v(vref) v(xsh.vcore) v(xsh.vddr) v(xsh.xsample.hold) v(xsh.hdr_off) v(xsh.smp_open) v(xsh.running_d) v(ready) v(vddd) i(vsupply) i(vtrimhigh) i(vlogic)
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(vref) v(xsh.vcore) v(xsh.vddr) v(xsh.xsample.hold) v(xsh.hdr_off) v(xsh.running_d) i(vsupply) i(vtrimhigh) i(vlogic)
let half = 0.5*vecmax(v(vddd))
meas tran open1 when v(xsh.smp_open)=$&half rise=1
meas tran close1 when v(xsh.smp_open)=$&half fall=1
meas tran open2 when v(xsh.smp_open)=$&half rise=2
meas tran close2 when v(xsh.smp_open)=$&half fall=2
meas tran open3 when v(xsh.smp_open)=$&half rise=3
echo "open1 = $&open1" > hold_params.txt
echo "close1 = $&close1" >> hold_params.txt
echo "open2 = $&open2" >> hold_params.txt
echo "close2 = $&close2" >> hold_params.txt
echo "open3 = $&open3" >> hold_params.txt
.endc
.end
