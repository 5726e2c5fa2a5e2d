pigvolt supply rejection
.include spice/pigvolt.spice
* The rejection is taken from a transient with a 100 Hz tone on the supply source, because
* a few start-up nodes rest on picoampere leakage once the switches are open, and the ac
* analysis around them differed from the transient by up to 25 dB.
.param tone_start=4m tone_frequency=100 tone_periods=2
* The time step is 5 us up to 1 kHz and 1/200 of the tone period above, so that the same
* bench can be run at higher tones with --at tone_frequency.
.param tone_step={min(5u, 5m/tone_frequency)}
* The supply ramps up from 0 V, so that the transient starts from rest rather than from an
* operating point, and the tone rides on it.
vsupply ramp 0 pwl(0 0 10u {vdd})
vtone source ramp sin(0 0.05 {tone_frequency} {tone_start})
rsupply source vdd 10
rtrim0 source trim0 10k
rtrim1 source trim1 10k
rtrim2 source trim2 10k
rtrim3 source trim3 10k
rtrim4 0 trim4 10k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt
cload vref 0 2p
vtonestart tonestartnode 0 {tone_start}
vtonefrequency tonefrequencynode 0 {tone_frequency}
vtoneperiods toneperiodsnode 0 {tone_periods}
.tran {tone_step} {tone_start+tone_periods/tone_frequency} 0 {tone_step}
.control
save v(vref) v(vdd) v(tonestartnode) v(tonefrequencynode) v(toneperiodsnode)
run
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vref) v(vdd)
let tonestart = v(tonestartnode)[0]
let tonefrequency = v(tonefrequencynode)[0]
let toneperiods = v(toneperiodsnode)[0]
echo "tone_start = $&tonestart" > psrr_params.txt
echo "tone_frequency = $&tonefrequency" >> psrr_params.txt
echo "tone_periods = $&toneperiods" >> psrr_params.txt
.endc
.end
