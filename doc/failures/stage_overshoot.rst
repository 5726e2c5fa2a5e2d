Output stage overshoot at power-up
==================================

At power-up the core leaves out1 near 0 V and the 2 pF Miller capacitor then drags out1 up with vref, so the common-source stage stays fully on until vref is far above its level. In the first cut vref went to about 3 V, after which the core collapsed. A copy of pgate in series with the stage was tried first and caused the collapse described in its own note. Two PMOS diodes that clamped out1 within two thresholds of vdd then replaced it, but with a 1 us ramp to 3.6 V vref still reached 3.3 to 3.5 V for several microseconds at every corner.

The clamp was removed. While the start-up is armed, out1 is now tied to a diode copy of the stage, so the stage sources a few bias currents and a share of what the core pulls instead of following the supply, and it is ready to conduct when the hold lets go. The attempts that led to the present hold are recorded in the note on the output stage hold. The overshoot is held by the rows overshoot_startup, overshoot_rearm, overshoot_dead and overshoot_stress.
