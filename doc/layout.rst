Core layout
===========

The drawn core, pigvolt_core, is written by ``layout/pigvolt_core.py`` with the klayout.db module and the kit's own PyCells (npn13G2, rhigh, pmosHV and nmosHV). It holds exactly the devices of ``spice/pigvolt_core.spice``. The blocks are stacked from the bottom: two divider rows, the R1 and R2 row, the npn array, and the PMOS mirror with the NMOS cascodes beside it. A spine of vertical Metal1 lines, one for each net that leaves a block, runs along the left edge, and every block reaches it through horizontal Metal2 tracks.

.. image:: pigvolt_core_layout.png

The picture is drawn from the GDS by ``make layout-plot`` (``layout/plot.py``).

Ports
-----

Every port is labelled on Metal1 (8/25 text over an 8/2 pin) at the top end of its spine line, in the top cell. The spine also carries emitter2, c1 and c2, which are not ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Reaches
   * - vdd
     - mirror sources, dummy fingers and the n-well tie
   * - vss
     - dummy npn ring, dummy strips, the Rb and R2 ends and the substrate tie
   * - vref
     - top of Ra
   * - vbase
     - every Q1 and Q2 base, Ra and Rb
   * - casc
     - cascode gates
   * - out1, pgate
     - mirror drains and cascode drains
   * - emitter
     - Q1 emitters, R1 and R2
   * - t3, t2, t1, t0, r2top
     - the R2 trim taps

npn array
---------

The 64 npn13G2 units abut in an 8 by 8 array at a pitch of 7.11 um by 6.7 um, each turned a quarter so that its collector, emitter and base contacts face the gap below its row. The array is 56.9 um by 53.6 um. Q1 and Q2 both have their centroid on the array centre.

.. code-block:: text

   d d d d d d d d
   d 2 2 2 2 2 2 d
   d 2 2 2 2 2 2 d
   d 2 2 1 1 2 2 d
   d 2 2 1 1 2 2 d
   d 2 2 2 2 2 2 d
   d 2 2 2 2 2 2 d
   d d d d d d d d

Here 1 is a Q1 unit (c1, vbase, emitter), 2 a Q2 unit (c2, vbase, emitter2) and d a dummy. The dummies' three terminals are joined on Metal1 in each cell, and Metal1 lines along the outer rows and columns join the ring, which meets vss in the gap above the bottom row. Each gap between two rows carries one Metal2 track for each net of the row above it, at most five.

Strip rows
----------

Every strip is the kit's rhigh PyCell with w=1u and l=17.5u, standing upright at a pitch of 2.0 um. In the kit's deck a 1.8 um pitch fails Sal.b, and 1.6 um or less also fails pSD.b and EXTB.b. Each row is symmetric about its own centre and ends in a dummy strip at both sides, with both ends on vss.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Order, left to right
     - Strips
   * - Divider, first
     - ``d bbb a bbbbb a bbbbb a bbbbbb a bbbbb p bbbbb a bbbbbb a bbbbb a bbbbb a bbb d``
     - 59
   * - Divider, second
     - the same as the first
     - 59
   * - R1 and R2
     - ``d 2222 1 22222 1 22222 1 22222 1 22222 1 2222 d``
     - 35

Here b is an Rb strip, a an Ra strip in series, p one of the two Ra strips in parallel, 1 an R1 strip and 2 an R2 strip. The divider is split into two identical rows (48 Rb and 9 Ra strips each) to keep its width near that of the mirror, so Ra and Rb both have their centroid on the centre of the pair of rows. Because each row carries its own pair of dummies, the schematic holds six dummy strips (xrd1 to xrd6) instead of four.

Each chain is walked through its strips in order, and consecutive strips meet alternately at the top and the bottom. Rb runs from vbase left to right along the second row and back right to left along the first, and Ra does the same from vref, so every joint between the two rows lies in the channel between them. The two parallel Ra strips sit in the middle of each row and meet at ran16 in that channel. R2 runs left to right from the emitter with its trim taps in the schematic's order (four, two, one, two in parallel and four in parallel, then fifteen), and R1 runs left to right from emitter2 to the emitter.

The channel above and below each row holds Metal2 tracks, assigned from the left so that nets whose spans do not overlap share a track. A pin's Metal1 stub leaves a strip left of its centre at the bottom and right of it at the top, so the stubs of two facing rows never meet.

Mirror and cascodes
-------------------

The six pmosHV fingers (w=10u, l=12u) stand in one n-well at a pitch of 13.5 um in the order dummy, xmp1a, xmp2a, xmp2b, xmp1b, dummy, and each finger has its source on the side away from the centre of the row, so the drains of xmp2a and xmp2b face each other. Each gate is contacted along a poly strip above its channel. The dummies' gates, sources and drains are on vdd. An n+ tie runs under all six fingers inside the well, and every source on vdd reaches it directly on Metal1. The two nmosHV cascodes (w=4u, l=2u) stand to the right of the well, with a p+ substrate tie beside them.

Ties
----

The npn13G2 cell carries its own p+ ring, which serves as the substrate tie inside the array, since every collector lies within a few micrometres of its ring. The cascodes' tie is within 7 um of both devices and connects the substrate to vss. The n+ tie under the mirror is within 11 um of every p+ area in the well. The rhigh strips have no active area, so LU.b does not apply to them.

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make layout``
     - writes build/gds/pigvolt_core.gds
   * - ``make layout-rules``
     - runs ``layout/rules.py``, the project's own check of LU.b and of the space beside wide lines
   * - ``make klayout-lvs``
     - runs the kit's KLayout LVS (``run_lvs.py`` with sg13g2.lvs, deep mode) against the schematic
   * - ``make extracted``
     - writes the netlist that the benches simulate, described below
   * - ``make layout-plot``
     - redraws doc/pigvolt_core_layout.png
   * - ``signoff run signoff/pigvolt_core.toml -j 2``
     - DRC, LVS with Magic and netgen, capacitance extraction, the trimmed VREF at every corner, and the planted fault

The kit's LVS reader takes devices only as M, Q and R elements and compares the npn13G2 emitter size, so ``make klayout-lvs`` first turns the schematic's subcircuit calls into such elements with we=0.07u and le=0.9u. Because ``run_lvs.py`` exits with 0 on a mismatch, the target reads the verdict from its log.

``layout/rules.py`` checks LU.b and the space beside wide metal lines on the GDS and prints one line for each rule, with the worst figure that it measured and where it lies. A rule whose layer is empty, or which finds no shape that it applies to, says that it has nothing to measure. The script exits with 1 on a violation and lists up to ten of them under the rule. It exits with 2 when it cannot check the file at all, which covers a missing or unreadable GDS, more than one top cell, and a layout with no shapes on Activ or on any metal of the table below.

For LU.b, N+ active is active area outside pSD and the npn's nSD block, and a substrate tie is active area under pSD. Both count only outside n-well and p-well block. The script reports the largest straight-line distance from any point of N+ active to the nearest tie, and every point must lie within 20 um. It finds that distance by branch and bound over convex pieces of each N+ area, using exact point-to-edge distances, so the figure is correct to 0.5 nm and no approximation of the circle can claim more reach than the tie has. The kit's deck only flags N+ shapes that touch none of its grown ties, so this check is the stricter of the two.

For each row of the table, the parts of the metal wider than the row's width are kept by shrinking and regrowing it by half that width. Every edge that faces one of these parts over a run longer than the row's run is measured out to 10 um, and the smallest space found is printed. The check is unshielded, because with shielding the outline of a wide line hides it from a wide neighbour. The kit's own M1.e check in KLayout has this blind spot, since it passes two 0.5 um Metal1 lines placed 0.2 um apart.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Wider than (um)
     - Run above (um)
     - Space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M1.f
     - Metal1
     - 10
     - 10
     - 0.6
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

Extracted netlist
-----------------

The benches of both configurations simulate ``build/extracted/pigvolt_core.annotated.spice``, which the ``extracted`` key names. ``make extracted`` writes it from signoff's own extraction (``signoff extract`` with the key emptied) with ``layout/extracted.py``, which changes no connection and no device size.

- Every npn13G2 unit gets selft=0. The extraction drops the instance parameters, so without it every unit would simulate with the subcircuit's default selft=1, unlike the schematic.
- Every unit takes the name of a schematic unit on the same four nets. The extraction renumbers the units, so ``@q.xdut.xcore.xq1a.qnpn13g2[ic]`` in the startup, rearm and dead benches would find no device.
- The extraction gives the body of each rhigh strip as a net of its own, held only by capacitors and a 1e15 ohm resistor to ground. These 153 nets make every time step about twenty times slower. The script eliminates them exactly, since no current flows into them, and folds their capacitance into capacitors between the nets that they couple. Of the 443.9 fF on the body nets, 12.9 fF remains between the other nets, mostly to vss, and the wiring capacitance that signoff reports falls from 1043 fF to 612 fF.

At the slow corner and -40 C, one 500 us transient of the trim bench took 53 s on Magic's netlist both with and without selft=0, 3.7 s once the bodies were folded, and 2.6 s on the schematic. The four values of VREF agreed within 0.1 mV.

Figures
-------

The core is 129.85 um wide and 146.36 um high, 19,005 um2 (``pigvolt_core.area_um2``). These figures come from ``signoff run signoff/pigvolt_core.toml -j 2``, which passed with zero DRC errors, 225 devices and 13 ports matched, 612.3 fF of wiring and the planted fault caught by LVS. ``make klayout-lvs`` matched. ``make layout-rules`` found no violation in 57.0 um2 of N+ active with 65 substrate ties, and the rows not listed below have nothing to measure because the core has no metal wider than their width.

.. list-table:: Worst figures of ``make layout-rules``
   :header-rows: 1

   * - Rule
     - Worst on the core
     - At (um)
   * - LU.b
     - 9.000 um to the nearest tie
     - 95.330, 130.860
   * - M1.e
     - 2.580 um space
     - 103.230, 132.810
   * - M2.e
     - 0.275 um space
     - 44.877, 91.272

.. list-table:: Trim on the extracted core (``signoff run signoff/pigvolt_core.toml -j 2``)
   :header-rows: 1

   * - Corner
     - Untrimmed VREF (V)
     - Code
     - Trimmed VREF (V)
     - Trim span (%)
     - Box TC (ppm/C)
   * - typical
     - 1.20088
     - 15
     - 1.20088
     - 8.04
     - 7.9
   * - slow
     - 1.20398
     - 16
     - 1.19727
     - 8.00
     - 1.6
   * - fast
     - 1.20233
     - 15
     - 1.20233
     - 8.03
     - 10.8

.. list-table:: Whole reference at typical, extracted core against schematic (``signoff sim signoff/pigvolt.toml BENCH --corner typical``, with ``--schematic`` for the second column)
   :header-rows: 1

   * - Figure
     - Extracted core
     - Schematic
   * - Supply current (uA)
     - 1.483
     - 1.483
   * - Start-up time, worst of -40 and 85 C and 1 us and 10 ms ramps (us)
     - 66.7
     - 46.4

The start-up is 20 us slower with the extracted core, at -40 C after a 1 us ramp. These two columns were run before the output stage hold was finished. Every bench of signoff/pigvolt.toml has since been run on the extracted core at the three corners, and the README gives those figures.

Planted fault
-------------

``tests/faults/trim_tap_one_strip_late.patch`` moves the trim tap t3 one strip away from the emitter in the R2 chain table, so the first trim segment has five strips and the next one. Every strip stays wired, and the strip count is unchanged. The fault is entered in signoff/pigvolt_core.toml with ``fails = "lvs"``, and signoff's LVS reports xr2t4a at L=87.5 um in the layout against 70 um in the schematic.
