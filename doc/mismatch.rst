Mismatch record
===============

The record holds 300 fixed-seed mismatch samples of the trim bench at the typical corner, on the extracted core with the other leaves as schematic. Each sample is trimmed from its own VREF at code 15 and 27 C by the trim law, and its box temperature coefficient is measured after trim from -40 to 85 C in steps of 5 C. The specification holds twenty samples in CI (rows vref_trimmed_mismatch, vref_untrimmed_sigma and tc_box_mismatch), and this record is the longer run that the datasheet quotes.

``make mismatch300`` makes the record in three steps. The first is ``signoff sim signoff/pigvolt.toml trim --corner typical --samples 300 -j 4 --out build/sim/mismatch300``, the second ``python3 -m pigvolt.mismatch build/sim/mismatch300 300 doc/mismatch_results.rst`` and the third draws ``doc/pigvolt_mismatch.png``. The record below was made on commit 0176ffe. Its simulation step was started by hand with the command line of the first step before the target existed, and the other two steps were then run by hand with the command lines of the target.

Since that commit the start-up has gained a pre-charge comparator and a ramp feed, both idle once the switches open, and the record has not been run again. A start of ``make mismatch300`` on commit 55e247c completed 12 samples in 8.5 minutes on four cores, about three and a half hours for all 300, and was stopped. The twenty-sample rows of the full ``signoff run signoff/pigvolt.toml`` on commit 4bc4a5d give the same figures as before the change, VREF after trim from 1.1957 to 1.2029 V and a box coefficient after trim from 1.3 to 18.4 ppm/C.

.. include:: mismatch_results.rst

.. image:: pigvolt_mismatch.png

Every one of the 299 measured samples lies within the specification's 1.194 to 1.206 V after trim, and within 60 ppm/C. Two exceed the stretch row's 30 ppm/C, with 43.8 ppm/C the worst. The spread after trim (1.98 mV, one sigma) is close to the 1.9 mV of an error spread evenly over one 6.5 mV trim step, so the step sets it, and the 6 mV limit stands about three sigma from the mean.

Sample 168 gave no figures. Its trimmed-code sweep stopped at -30 C, 9.8 us into the supply ramp, with a time step too small in one Q2 unit, so the trim command exited with an error and signoff sim counted the sample as not measured. The same deck at -30 C with a maximum time step of 0.5 us instead of 1 us ran through and settled at 1.19767 V, between the 1.19772 V at -35 C and the 1.19761 V at -25 C of the same sweep, and its start-up waveform had the usual shape. The bench itself is unchanged, so the sample stands in the record as a run that stopped.
