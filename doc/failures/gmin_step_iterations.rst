Operating point lost with the drawn amplifier
=============================================

Once the extracted amplifier replaced its schematic, the supply rejection bench stopped at the slow corner with no operating point. The first Newton solve from the start-up nodesets failed, and so did dynamic gmin stepping, true gmin stepping and source stepping, each of which ngspice allows 100 iterations a step. The typical and fast corners converged, and the noise and loop benches, which share the same steering, converged at every corner.

Two changes each converged on a copy of the failed run. One skipped the first Newton solve (option noopiter), and the other raised the iteration limit to 1000 (option itl1=1000). Both reached the same point through true gmin stepping, within 3e-11 V of the settled transient at every compared node. A shunt of 1e12 ohm on every node also converged, 0.36 mV from the transient at vref, but it changes the circuit.

The loop, noise and supply rejection benches now set itl1=1000 before their operating point. The limit only lets each gmin step iterate longer, so a point that converged before is the same. ``signoff sim signoff/pigvolt.toml psrr --corner slow`` then gave 47.6 dB and 3e-8 mV of operating point difference.
