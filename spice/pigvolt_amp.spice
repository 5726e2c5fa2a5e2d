* pigvolt_amp

.subckt pigvolt_amp vdd vss out1 gate vref vbase pgate casc

* common-source stage
* same w/l as the mirror, so out1 sits at pgate when the stage carries the divider current
xmo vref gate vdd vdd sg13_hv_pmos w=5u l=3u

* miller capacitor
* 3 pF puts unity gain near 50 kHz at the typical corner, well below the output pole at 5 pF
xcm nulling vref cap_cmim w=44.7u l=44.7u
* nulling resistor
* Ten strips of 1.5 units (375 kohm) hold the loop gain above the zero to about a quarter,
* which sets the gain margin, since that shelf is Gm1 (Rz - 1/gm_o) / k at every corner.
xrz1 out1 rz1 vss rhigh w=1u l=26.25u
xrz2 rz1 rz2 vss rhigh w=1u l=26.25u
xrz3 rz2 rz3 vss rhigh w=1u l=26.25u
xrz4 rz3 rz4 vss rhigh w=1u l=26.25u
xrz5 rz4 rz5 vss rhigh w=1u l=26.25u
xrz6 rz5 rz6 vss rhigh w=1u l=26.25u
xrz7 rz6 rz7 vss rhigh w=1u l=26.25u
xrz8 rz7 rz8 vss rhigh w=1u l=26.25u
xrz9 rz8 rz9 vss rhigh w=1u l=26.25u
xrz10 rz9 nulling vss rhigh w=1u l=26.25u

* dummy strips
* one at each end of the Rz row, both ends on vss
xrzd1 vss vss vss rhigh w=1u l=26.25u
xrzd2 vss vss vss rhigh w=1u l=26.25u

* cascode bias
* A copy of pgate feeds a pmos follower whose gate senses vbase, so casc tracks the
* bases without drawing current from the divider tap.
xmpb casc pgate vdd vdd sg13_hv_pmos w=8u l=12u
* The follower sits in its own well. Its source-gate voltage, less the cascode's, puts
* the collectors 30 mV above the bases when cold and 110 mV above when hot, which keeps
* VCE of Q2 above 0.4 V at 85 C.
xmpf vss vbase casc casc sg13_hv_pmos w=1u l=8u

.ends pigvolt_amp
