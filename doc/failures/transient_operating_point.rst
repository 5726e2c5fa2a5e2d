Small-signal model after a transient operating point
====================================================

The noise, loop and supply-rejection benches took their operating point from ngspice's transient operating point (optran, a 1 ms transient with 1 us steps) and then ran .noise or .ac around it. At the typical corner the noise bench printed 1105 uVrms, and the loop gain at 1 Hz was 70.2, 80.0 and 74.7 dB for loads of 0, 2 and 5 pF. The node voltages of that point matched a settled power-up transient to a few nanovolts, yet an ac analysis from it gave a supply rejection of 19.8 dB at 1 Hz against 84.0 dB from an ordinary operating point at the same voltages, and 87.6 dB when the optran step was raised to 20 us. The small-signal result thus followed the last time step of the transient that found the point. ngspice leaves the matrix of that last step in place, and its companion terms (each capacitor acting as a conductance of C over the step) enter the small-signal model, which is why the loop gain at low frequency moved with the load capacitor.

The benches now power the reference up from rest with a real supply ramp (tran with uic), set a nodeset on every start-up node to its settled value through alterparam and reset, turn optran off, and take an ordinary operating point. The nodesets select the running state of the start-up, and the core and the amplifier, which have one solution once the start-up is set, are left to the solver. Each bench writes the settled values and the operating point at the start-up nodes, the ports and vref, and the post script prints their largest difference (rows noise_operating_point, loop_operating_point and psrr_operating_point, 10 mV). With optran off, an operating point that does not converge stops the run instead of falling back to a transient one.

The Newton iteration from these nodesets is sensitive to which nodes are set. Before the pre-charge and the ramp feed were added, the benches also set the ports and vref, and the loop bench the trim gates and the amplifier's nulling string. With both additions, every one of those sets failed in at least three of the fifteen runs (noise and psrr at three corners, loop at three corners and three loads), tried one set at a time on the same runs. The start-up nodes alone converged in all fifteen, once the gate of the ramp feed was left out of them, so that set is used and the ramp feed's gate is only compared. In the full signoff run on commit 4bc4a5d the first Newton solve fails in eight of the fifteen runs and ngspice's gmin stepping reaches the point, whose largest difference from the settled transient is 0.01 mV.

Runs with signoff sim at the three corners on the extracted core, before the start-up changes of Revision 3: the noise from 10 Hz to 10 kHz is 78.6, 82.8 and 69.7 uVrms at typical, slow and fast, and the loop gain at 1 Hz is 80.23, 85.16 and 74.91 dB, the same within 0.01 dB for loads of 0, 2 and 5 pF at each corner. The supply rejection from the transient tone (54.6, 50.6 and 59.0 dB) is unchanged, and an ac analysis from the new operating point gives 50.6 dB at 100 Hz at the slow corner. After the start-up changes, the full signoff run on commit 4bc4a5d gives 78.6, 82.9 and 69.7 uVrms, a loop gain at 1 Hz of 80.23, 85.16 and 74.90 dB, again the same within 0.01 dB for the three loads, and a rejection of 54.6, 50.6 and 59.0 dB.

One start-up node also rested on leakage. Once the output stage's hold let go, the source of the hold diode was tied to out1 by a long pmos whose gate sits on the low rail, which at the slow corner and -40 C is below threshold, so the node decayed from 1.53 V at 1 ms to 1.45 V at 30 ms toward a DC value of 1.40 V. The tie is replaced by a small nmos to the low rail, driven by the second inverter, which defines the node within microseconds and leaves the hold diode off with no gate drive.
