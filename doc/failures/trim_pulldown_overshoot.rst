Trim pull-down gates on vref
============================

The long NMOS pull-downs of the trim level limiter first had their gates on vref. With the common-source stage drawing straight from vdd, vref overshoots to about 3.4 V for a few microseconds during a 1 us power-up at 3.6 V, and the stress bench measured 3.43 V from gate to source on these devices, above the 3.3 V limit.

Their gates were then moved to vbase, which is vref divided by k. The pull-downs have since moved to pigvolt_trim as half-strength copies of the start-up bias sourced on its low rail, which also holds the current of a high trim pin to the trim_pin_current row.
