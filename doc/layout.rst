Layout
======

Two leaves are drawn, the core and the amplifier. Each is written by a short script with the klayout.db module and the kit's own PyCells, ``layout/pigvolt_core.py`` and ``layout/pigvolt_amp.py``, and holds exactly the devices of its schematic in ``spice/``. The start-up and trim leaves are still simulated from their schematics.

.. image:: pigvolt_layout.png

The picture shows the core on the left and the amplifier on the right at the same scale. It is drawn from the GDS by ``make layout-plot`` (``layout/plot.py``).

Core
----

The drawn core, pigvolt_core, uses the npn13G2, rhigh, pmosHV and nmosHV PyCells. The blocks are stacked from the bottom: two divider rows, the R1 and R2 row, the npn array, and the PMOS mirror with the NMOS cascodes beside it. A spine of vertical Metal1 lines, one for each net that leaves a block, runs along the left edge, and every block reaches it through horizontal Metal2 tracks.

Ports
~~~~~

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
~~~~~~~~~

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
~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~

The six pmosHV fingers (w=10u, l=12u) stand in one n-well at a pitch of 13.5 um in the order dummy, xmp1a, xmp2a, xmp2b, xmp1b, dummy, and each finger has its source on the side away from the centre of the row, so the drains of xmp2a and xmp2b face each other. Each gate is contacted along a poly strip above its channel. The dummies' gates, sources and drains are on vdd. An n+ tie runs under all six fingers inside the well, and every source on vdd reaches it directly on Metal1. The two nmosHV cascodes (w=4u, l=2u) stand to the right of the well, with a p+ substrate tie beside them.

Ties
~~~~

The npn13G2 cell carries its own p+ ring, which serves as the substrate tie inside the array, since every collector lies within a few micrometres of its ring. The cascodes' tie is within 7 um of both devices and connects the substrate to vss. The n+ tie under the mirror is within 11 um of every p+ area in the well. The rhigh strips have no active area, so LU.b does not apply to them.

Amplifier
---------

The drawn amplifier, pigvolt_amp, uses the pmosHV, rhigh and cmim PyCells. It is 84.95 um wide and 47.61 um high, 4,044 um2 (``pigvolt_amp.area_um2``), and the Miller capacitor takes half of that. The devices stand left of the capacitor in two rows, with a channel of Metal2 tracks below and above them, and a spine of eight Metal1 lines runs along the left edge as in the core.

.. code-block:: text

   upper channel   vref gate pgate casc vbase vdd            +-----------+
   pmos row        [xmpb 8/12  xmo 5/3] [xmpf 1/8]           |           |
   substrate tie   vss                                       |    xcm    |
   strip row       d z z z z z z z z z z d                   | 44.7 um   |
   lower channel   out1 nulling  -> TopMetal1 to top plate   +-----------+

Ports
~~~~~

Every port is labelled on Metal1 (8/25 text over an 8/2 pin) at the top end of its spine line, in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Reaches
   * - vdd
     - sources of the stage and the bias copy, and their n-well tie
   * - vss
     - follower drain, dummy strips and the substrate tie
   * - out1
     - first Rz strip
   * - gate
     - stage gate
   * - vref
     - stage drain and the capacitor's bottom plate
   * - vbase
     - follower gate
   * - pgate
     - bias copy gate
   * - casc
     - bias copy drain, follower source and the follower's n-well

Devices
~~~~~~~

The nulling resistor is a row of twelve rhigh strips with w=1u and l=26.25u at the core's pitch of 2.0 um, ten Rz strips between a dummy strip at each end, all standing the same way. The dummies have both ends on vss, joined over the strip and taken up to the substrate tie. Consecutive Rz strips meet alternately at the top and the bottom, out1 leaves the first strip at the bottom, and nulling leaves the last one at the bottom and runs along the lower channel to a TopMetal1 landing on the capacitor's top plate. The strips have the core's width and cell, so Rz follows the core's resistors over process and temperature, and the shelf of the loop gain, which is Rz over a core resistance, moves little between corners.

The Miller capacitor is one cap_cmim of 44.7 um by 44.7 um. Its bottom plate is on vref and meets the vref track of the upper channel through a stack of vias from Metal2 to Metal5 at its left edge, so the 10 to 15 fF from the bottom plate to the substrate loads the low-impedance output and not the stage's gate.

The stage (xmo, w=5u, l=3u) and the bias copy (xmpb, w=8u, l=12u) share an n-well on vdd with an n+ tie along its bottom edge. The follower (xmpf, w=1u, l=8u) stands in an n-well of its own, which is tied to its source on casc, so that its threshold carries no body effect and casc tracks vbase as the schematic assumes. Each gate is contacted along a poly strip above its channel. A p+ substrate tie on vss runs across the whole width between the pmos row and the strip row.

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make layout``
     - writes build/gds/pigvolt_core.gds and build/gds/pigvolt_amp.gds
   * - ``make layout-rules``
     - runs ``layout/rules.py``, the project's own check of LU.b and of the space beside wide lines
   * - ``make klayout-lvs``
     - runs the kit's KLayout LVS (``run_lvs.py`` with sg13g2.lvs, deep mode) on each cell against its schematic
   * - ``make extracted``
     - writes the netlists that the benches simulate, described below
   * - ``make layout-plot``
     - redraws doc/pigvolt_layout.png
   * - ``signoff run signoff/pigvolt_core.toml -j 2``
     - DRC, LVS with Magic and netgen, capacitance extraction, the trimmed VREF at every corner, and the planted fault
   * - ``signoff run signoff/pigvolt_amp.toml``
     - DRC, LVS and capacitance extraction of the amplifier, and the loop's phase margin with the extracted amplifier closed around the core

The kit's LVS reader takes devices only as M, Q, R and C elements and compares the npn13G2 emitter size, so ``make klayout-lvs`` first turns the schematic's subcircuit calls into such elements with we=0.07u and le=0.9u. Because ``run_lvs.py`` exits with 0 on a mismatch, the target reads the verdict from its log.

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

The benches of every configuration that lists a drawn cell simulate ``build/extracted/pigvolt_core.annotated.spice`` and ``build/extracted/pigvolt_amp.annotated.spice``, which the ``extracted`` keys name. ``make extracted`` writes them from signoff's own extraction (``signoff extract`` with the key emptied) with ``layout/extracted.py``, which changes no connection and no device size. The first two steps below apply to the core only, since the amplifier has no npn units.

- Every npn13G2 unit gets selft=0. The extraction drops the instance parameters, so without it every unit would simulate with the subcircuit's default selft=1, unlike the schematic.
- Every unit takes the name of a schematic unit on the same four nets. The extraction renumbers the units, so ``@q.xdut.xcore.xq1a.qnpn13g2[ic]`` in the startup, rearm and dead benches would find no device.
- The extraction gives the body of each rhigh strip as a net of its own, held only by capacitors and a 1e15 ohm resistor to ground. The core's 153 such nets make every time step about twenty times slower. The script eliminates them exactly, since no current flows into them, and folds their capacitance into capacitors between the nets that they couple. Of the 443.9 fF on the body nets of the core, 12.9 fF remains between the other nets, mostly to vss, and the wiring capacitance that signoff reports falls from 1043 fF to 612 fF. On the amplifier's 12 strips, 54.8 fF becomes 0.8 fF, and the wiring falls from 133.4 fF to 79.4 fF.

At the slow corner and -40 C, one 500 us transient of the trim bench took 53 s on Magic's netlist both with and without selft=0, 3.7 s once the bodies were folded, and 2.6 s on the schematic. The four values of VREF agreed within 0.1 mV.

Figures
-------

The core is 129.85 um wide and 146.36 um high, 19,005 um2 (``pigvolt_core.area_um2``), and the amplifier 84.95 um by 47.61 um, 4,044 um2 (``pigvolt_amp.area_um2``). These figures come from ``signoff run signoff/pigvolt_core.toml`` and ``signoff run signoff/pigvolt_amp.toml`` on commit eba91f0, which both passed. The core had zero DRC errors, 225 devices and 13 ports matched, 612.3 fF of wiring and the planted fault caught by LVS. The amplifier had zero DRC errors, 16 devices and 8 ports matched and 79.4 fF of wiring, and its phase_margin row with the extracted amplifier closed around the schematic core read 63.96 degrees at the fast corner with 5 pF, the worst of nine runs. ``make klayout-lvs`` matched both cells. ``make layout-rules`` found no violation. On the core it measured 57.0 um2 of N+ active with 65 substrate ties. The amplifier has no N+ active outside its wells, so LU.b has nothing to measure there. The rows not listed below have nothing to measure because neither cell has metal wider than their width, or only isolated pads.

.. list-table:: Worst figures of ``make layout-rules``
   :header-rows: 1

   * - Rule
     - Worst on the core
     - Worst on the amplifier
     - At, core (um)
   * - LU.b
     - 9.000 um to the nearest tie
     - nothing to measure
     - 95.330, 130.860
   * - M1.e
     - 2.580 um space
     - 1.300 um space, at 13.422, 30.610
     - 103.230, 132.810
   * - M2.e
     - 0.275 um space
     - nothing to measure
     - 44.877, 91.272

.. list-table:: Trim on the extracted core (``signoff run signoff/pigvolt_core.toml`` on commit eba91f0)
   :header-rows: 1

   * - Corner
     - Untrimmed VREF (V)
     - Code
     - Trimmed VREF (V)
     - Trim span (%)
     - Box TC (ppm/C)
   * - typical
     - 1.20089
     - 15
     - 1.20089
     - 8.04
     - 8.5
   * - slow
     - 1.20399
     - 16
     - 1.19728
     - 8.00
     - 1.5
   * - fast
     - 1.20235
     - 15
     - 1.20235
     - 8.03
     - 11.7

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
