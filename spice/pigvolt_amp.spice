* pigvolt_amp

.subckt pigvolt_amp vdd vss out1 vref vbase pgate casc

* common-source stage
* same w/l as the mirror, so out1 sits at pgate when the stage carries the divider current
xmo vref out1 vdd vdd sg13_hv_pmos w=5u l=3u

* miller capacitor
* 2 pF puts unity gain near 60 kHz at the typical corner, below the output pole at 5 pF
xcm nulling vref cap_cmim w=36.5u l=36.5u
* nulling resistor
* Twenty-four strips of 1.5 units (900 kohm) put the zero of the Miller capacitor in the left
* half plane near the output pole at 5 pF. The value above 600 kohm also loosens the hold of
* the Miller capacitor on out1 while a fast supply ramp lifts vref.
xrz1 out1 rz1 vss rhigh w=1u l=26.25u
xrz2 rz1 rz2 vss rhigh w=1u l=26.25u
xrz3 rz2 rz3 vss rhigh w=1u l=26.25u
xrz4 rz3 rz4 vss rhigh w=1u l=26.25u
xrz5 rz4 rz5 vss rhigh w=1u l=26.25u
xrz6 rz5 rz6 vss rhigh w=1u l=26.25u
xrz7 rz6 rz7 vss rhigh w=1u l=26.25u
xrz8 rz7 rz8 vss rhigh w=1u l=26.25u
xrz9 rz8 rz9 vss rhigh w=1u l=26.25u
xrz10 rz9 rz10 vss rhigh w=1u l=26.25u
xrz11 rz10 rz11 vss rhigh w=1u l=26.25u
xrz12 rz11 rz12 vss rhigh w=1u l=26.25u
xrz13 rz12 rz13 vss rhigh w=1u l=26.25u
xrz14 rz13 rz14 vss rhigh w=1u l=26.25u
xrz15 rz14 rz15 vss rhigh w=1u l=26.25u
xrz16 rz15 rz16 vss rhigh w=1u l=26.25u
xrz17 rz16 rz17 vss rhigh w=1u l=26.25u
xrz18 rz17 rz18 vss rhigh w=1u l=26.25u
xrz19 rz18 rz19 vss rhigh w=1u l=26.25u
xrz20 rz19 rz20 vss rhigh w=1u l=26.25u
xrz21 rz20 rz21 vss rhigh w=1u l=26.25u
xrz22 rz21 rz22 vss rhigh w=1u l=26.25u
xrz23 rz22 rz23 vss rhigh w=1u l=26.25u
xrz24 rz23 nulling vss rhigh w=1u l=26.25u

* cascode bias
* A copy of pgate feeds a pmos follower whose gate senses vbase, so casc tracks the
* bases without drawing current from the divider tap.
xmpb casc pgate vdd vdd sg13_hv_pmos w=8u l=12u
* The follower sits in its own well. Its source-gate voltage, less the cascode's, puts
* the collectors 30 mV above the bases when cold and 110 mV above when hot, which keeps
* VCE of Q2 above 0.4 V at 85 C.
xmpf vss vbase casc casc sg13_hv_pmos w=1u l=8u

* estimated wire loads
* plain capacitors, because the kit's cparasitic needs cap_cpara, which no corner file sets
cwvref vref vss 10f

.ends pigvolt_amp
