Crossing corners
================

The sign-off corners move process, supply, temperature and the passive devices together: slow is ss, 2.2 V and -40 C with the wcs resistor, capacitor and HBT, and fast is ff, 3.6 V and 85 C with the bcs ones. A block can still fail where the specification's ranges cross in other ways, for example fast MOS and hot at the lowest supply, or MOS and passives at opposite corners. Each block's shortest testbench is therefore run once at four crossing corners before the corners count as closed. The run is not part of CI.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - rhigh, cap_cmim and npn13G2
   * - slow_cold
     - ss
     - 2.2
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 2.2
     - 85
     - bcs
   * - slow_mos_bcs
     - ss
     - 3.3
     - 27
     - bcs
   * - fast_mos_wcs
     - ff
     - 3.3
     - 27
     - wcs

The two mixed corners sit at 3.3 V and 27 C, the supply and temperature at which the specification holds the supply current, so that they show the shift of the passives against the transistors alone and do not stack a supply or temperature end on it. slow_cold and fast_hot_low already take the supply and temperature ends. The start-up bench and the trim search still reach -40 and 85 C at every corner, because they set their own temperatures.

Testbenches
-----------

The benches are those of ``signoff/pigvolt.toml``, run unchanged, on the schematic netlists in ``spice/``.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Runs at each corner
   * - pigvolt_startup
     - startup
     - 1 us supply ramp from 0 V, at -40 and 85 C
   * - pigvolt_startup
     - injector
     - one run at the corner's temperature
   * - pigvolt_amp
     - loop
     - 5 pF load
   * - pigvolt_amp
     - psrr
     - one run
   * - whole reference
     - idd
     - one run
   * - pigvolt_trim and pigvolt_core
     - trim (command bench)
     - one trim search, 27 C trim and -40 to 85 C sweep, no mismatch samples

The whole run takes about three minutes on two cores, so no bench was cut to a subset.

Rows
----

Every row carries the specification's limit. Most are rows that the specification holds at every corner, and the crossings hold them at every crossing corner too. Two rows are the crossings' own, because the specification holds them at one corner only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Specification holds it at
     - Held here at
   * - vref_trimmed
     - 1.194 to 1.206 V
     - every corner (locked limits)
     - every crossing corner
   * - trim_span
     - at least 6 %
     - every corner (locked limits)
     - every crossing corner
   * - tc_box
     - at most 60 ppm/C
     - every corner
     - every crossing corner
   * - tc_box_stretch
     - at most 30 ppm/C (stretch)
     - every corner
     - every crossing corner
   * - startup_time
     - at most 200 us
     - every corner, -40 and 85 C, 1 us and 10 ms ramps
     - every crossing corner, -40 and 85 C, 1 us ramp
   * - psrr_100hz
     - at least 45 dB
     - worst corner
     - every crossing corner
   * - phase_margin
     - at least 50 deg
     - every corner, 0 to 5 pF
     - every crossing corner, 5 pF
   * - supply_current
     - at most 4 uA
     - typical, 3.3 V, 27 C
     - every crossing corner (own row)
   * - injector_current
     - at most 10 nA
     - fast, 85 C
     - every crossing corner (own row)

Running
-------

``make crossings`` runs ``signoff run crossings/crossings.toml -j 2``, leaves the results in ``build/signoff/crossings``, and rewrites ``doc/crossings_results.rst`` from them with ``crossings/table.py``. It exits non-zero when signoff does not pass, after the table is written. ``make check`` runs only the configurations in ``signoff/``, so CI never starts it.

``signoff run`` accepts a configuration outside ``signoff/``, so no bench is run by hand with ``signoff sim``. The file must not be called ``pigvolt.toml``, because signoff ties a configuration to its locked limits file and to its pending rows by the file's name. Under that name the lock check failed on the missing ``signoff/pigvolt.limits.toml``, and the pending row of the model agreement was reported as having nothing under it. As ``crossings.toml`` the configuration includes nothing locked and copies the specification's limits as its own. Its [library], [spice] and bench entries equal those of ``signoff/pigvolt.toml`` and must be kept equal when that file changes.

Results
-------

The Status column is signoff's verdict on the row over every crossing corner. The injector current is reported in nA as the bench prints it, and values far below 1 fA are the solver's residue.

.. include:: crossings_results.rst
