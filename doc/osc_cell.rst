osc_cell
========

``osc_cell`` is one ring of the array with everything that belongs to it: a three-stage
current-starved ring, its 5-bit PMOS current DAC, the RC filter on the DAC gate, the decoupling
capacitor and parking load on the ring's rail ``vr``, the initial-condition drivers, and the
coupling bank to the averager. Every device is an SG13G2 low-voltage MOSFET, a cap_cmim or an rppd.
The sizes are kept in ``design/sizes.toml``, which both the schematic template and the Magic
script read.

Operation
---------

While ``trig`` is low, a transmission gate opens the loop after every stage, and a tri-state
driver forces each stage input (``n_0`` to ``n_2``) to its ``ic`` bit. A PMOS switch then connects
the parking load, an NMOS diode, to ``vr``, so the DAC current flows through the diode and ``vr``
sits near the level that the running ring will draw. When ``trig`` rises, the gates close the
loop, the drivers and the parking load let go, and the ring starts from the forced phase.

The DAC current is ``(N0 + code) * I_unit`` with ``N0`` = 68 and ``code`` = 0 to 31. Each bit
switches its own group of unit sources onto ``vr`` through a PMOS switch, and the base group is
always on. Codes 0 to 20 carry the encoding.

The coupling bank joins ring node ``n_0`` to ``avg`` through cap_cmim groups of 1, 2 and 4 units.
Each group has a PMOS switch on the ``avg`` side, on when its ``cc`` bit is high. An off group's
inner node is pulled to VDD by a long, narrow PMOS, so that no node is left joined only by
capacitors. Note that the bank capacitance stays on ``n_0`` at every coupling code.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply and ground (the substrate)
   * - ``vbias``
     - input
     - shared bias line, the gate voltage of a diode of 8 DAC units carrying ``iref``
   * - ``avg``
     - inout
     - averager node, biased about 0.1 V below VDD outside the cell
   * - ``trig``
     - input
     - high closes the loop and releases the parking load and the drivers
   * - ``code_0`` to ``code_4``
     - input
     - DAC code, ``code_4`` the MSB (16 units)
   * - ``ic_0`` to ``ic_2``
     - input
     - value forced on ``n_0`` to ``n_2`` while ``trig`` is low
   * - ``cc_0`` to ``cc_2``
     - input
     - coupling code, high connects a group of 1, 2 or 4 units to ``avg``

Inner nets that testbenches probe are ``n_0`` (ring node with the bank), ``vr`` (ring rail) and
``vg`` (filtered DAC gate). They are labelled in the layout.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size (um)
   * - ring inverter
     - NMOS, PMOS (bulk ``vr``)
     - 6 / 0.13 in 2 fingers each
   * - loop gate
     - NMOS and PMOS transmission gate
     - 3 / 0.13 each
   * - tri-state driver
     - two NMOS, two PMOS in series
     - 0.3 and 0.5 / 0.13
   * - DAC unit
     - PMOS, 68 + 31 repeated devices
     - 3 / 1
   * - DAC switch
     - PMOS per group
     - 0.4 per unit / 0.13
   * - bias filter
     - rppd, cap_cmim to VDD
     - 0.5 by 25, 26 by 26
   * - ``vr`` decoupling
     - cap_cmim to ground
     - 17 by 17
   * - coupling unit
     - cap_cmim, 7 repeated
     - 2 by 2
   * - bank switch, pull-up
     - PMOS
     - 1 per unit / 0.13, 0.15 / 1
   * - parking
     - PMOS switch (bulk ``vr``), NMOS diode
     - 8 / 0.13, 2 / 0.35

Hand calculation
----------------

The numbers below set the first sizes. caslock's own sizing replaces them.

*DAC.* The bias diode of 8 units carries ``iref`` = 14.4 uA, so one unit carries 1.8 uA and code
10 draws 78 units, or 140 uA, inside the planned 130 to 150 uA. The unit is 3 um by 1 um, which
keeps its Vdsat near 0.15 V at 1.8 uA and its area at 3 um² for matching.

*Base count.* Because ``vr`` rises with the current, the ring frequency goes about as I^0.78. The
relative slope at code 10 is then 0.78 / (N0 + 10) per code, and 1% a code gives N0 = 68.

*Headroom.* At ss, 1.08 V, -40 C and code 20 the DAC needs 0.15 V across its source and 0.05 V
across its switch, which leaves a ceiling of 0.88 V for ``vr``. The ring inverters are 6 um wide
to keep ``vr`` low on 140 uA.

*Frequency.* The ring model is f = I / (k C vr). At tt and code 10 the schematic run gives
1.27 GHz at about 0.80 V, so the charge moved per cycle is 140 uA / 1.27 GHz = 110 fC and the
switched capacitance per cycle 138 fF. The seven coupling units alone put 7 x 6 fF = 42 fF on
``n_0``, and each stage carries its transmission gate, so the ring is slower than the plan's
1.5 GHz.

*Bias filter.* The rppd of 0.5 um by 25 um is 50 squares at about 260 ohm, or 13 kohm with its
heads. The filter capacitor is 676 um² at 1.5 fF/um², about 1.0 pF, and the gates of the 99 DAC
units add about 1.4 pF to VDD. The corner is then about 5 MHz (time constant near 30 ns), which is
below the planned 12 MHz and gives more than 40 dB at f(10).

*Parking.* The NMOS diode was sized by simulation so that ``vr`` at ``trig`` lies within about 1%
of its running level at codes 0 and 20 at the three corners. A diode-connected inverter pair, as
the plan names it, parked ``vr`` 0.2 to 0.35 V high, because it carries only its crossover current.

Layout
------

The layout is drawn by ``layout/osc_cell.tcl`` in Magic from the kit's device generators, with
the sizes of ``design/sizes.toml`` (``make layout`` writes ``build/gds/osc_cell.gds``). The cell
is 72 um wide and 135 um tall (9,692 um², from ``signoff run signoff/array.toml``). Devices are
placed in rows, bottoms aligned, and every row has its own well, with a tap about every 12 um.
From the bottom up:

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - logic NMOS
     - NMOS of the twelve input inverters, parking NMOS diode
   * - logic PMOS
     - PMOS of the input inverters
   * - DAC, four rows
     - the 99 unit sources, 25 to a row, with the units of every group spread evenly
       through the four rows so that a gradient moves each group's current by the same fraction
   * - DAC switches
     - the six group switches
   * - parking switch
     - PMOS on its own well, tied to ``vr``
   * - bank switches
     - bank switches and pull-ups
   * - ring
     - the ring core, drawn as one block (``layout/ring.tcl``)
   * - capacitors
     - the seven coupling units, the ``vr`` decoupling capacitor, the filter capacitor and the
       filter rppd

Gate stubs (and the top end of the rppd) leave a row upwards on Metal2 and all other terminals
leave downwards, into a routing channel between rows. Each net has a Metal3 track in every half
channel that it uses, and tracks whose spans do not overlap share a level. A net that uses
several half channels is joined by a vertical Metal4 riser, at 1 um pitch. Rows are drawn once
in a scratch cell to learn where every stub lands, then the channels are sized and the rows
drawn in place (``layout/rows.tcl``). Ports and the probed nets ``n_0``, ``vr`` and ``vg`` are
labelled on Metal3 tracks.

The ring core holds the three stage columns side by side. In each column the inverter PMOS (on
the ``vr`` well) and NMOS sit on top, and the loop gate and tri-state driver below them, drawn
upside down so that their drains face the inverter. One channel of Metal1 tracks between the two
rows joins them, and the loop closes with one return wire from stage 2 to ``n_0``. The core uses
only Metal1 and Metal2, so risers may pass over it. Unlike the rows, the core's column pitch, row
heights and device positions are numbers drawn for the present sizes. With the loop gate NMOS
widened from 3 to 4 um (a trial outside CI) the core broke NW.d, NW.e, M2.c1 and M2.d and lost
its well ties in LVS, so a change of the ring, loop-gate or tri-state sizes must redraw it.

Magic writes the rppd without EXTBlock, so ``layout/marks.py`` adds EXTBlock and pSD, grown by
0.18 um, over every resistor body and its heads after Magic has written the GDS.

The ring's speed depends on the wiring of its six nodes. In a first version (commit 632db0b) the
ring devices sat in three ordinary rows, so every ring node crossed three rows on risers of 20 to
30 um. ``signoff extract`` put 104 fF of wiring capacitance on those nodes (the sum of the
wiring capacitors that touch them), and ``signoff run`` gave f(10) of 0.80 GHz at tt, against
1.28 GHz on the schematic. Drawn as one block, the six nodes carry 55 fF in the netlist that ``signoff run``
extracts, of which 23 fF is on ``n_0`` with the coupling bank, and f(10) is 1.08 GHz at tt.

Results
-------

Schematic, ``signoff sim signoff/array.toml fcode_cell --schematic``, 21 codes at each corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz
     - 1.269
     - 1.174
     - 1.362
   * - slope, % of f(10) a code
     - 0.92
     - 0.82
     - 0.99
   * - R2 over codes 0 to 20
     - 0.99978
     - 0.99939
     - 0.99976
   * - ``vr`` at code 20, V
     - 0.828
     - 0.889
     - 0.750
   * - largest ``vr`` step at ``trig``, %
     - 1.12 (code 0)
     - 1.35 (code 20)
     - 0.24 (code 20)
   * - ``vr`` back within 1%, ns
     - 0
     - 1.36
     - 1.13

Extracted layout, ``signoff run signoff/array.toml`` (``fcode_cell`` at each corner, ``fspread``
over 40 mismatch samples at tt):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz
     - 1.083
     - 0.988
     - 1.179
   * - slope, % of f(10) a code
     - 0.93
     - 0.84
     - 1.00
   * - R2 over codes 0 to 20 (row ``freq_linearity_cell``, at least 0.98)
     - 0.99971
     - 0.99918
     - 0.99989
   * - ``vr`` at code 20, V
     - 0.826
     - 0.889
     - 0.749
   * - largest ``vr`` step at ``trig``, %
     - 0.92 (code 0)
     - 1.38 (code 20)
     - 0.36 (code 20)
   * - ``vr`` back within 1%, ns
     - 0
     - 1.41
     - 0
   * - sigma/mean of f(10) (row ``freq_spread``, at most 1.5%)
     - 0.63%
     -
     -

Open points
-----------

f(10) is below the plan's 1.5 GHz at tt and 1.3 GHz at the slowest corner, on the schematic and
more so after extraction (1.08 and 0.99 GHz), and ``vr`` at the ss, -40 C crossing reaches 0.92 V
at code 20 (a schematic sizing run), above the 0.88 V ceiling. The ``vr`` step at ``trig`` misses
1% at ss. Each is on the pending list, and caslock's ring sizing, which counts the wiring of the
last extraction, is the place to resolve them. The layout has no dummy devices at the ends of the
DAC rows yet, and the Metal2 that the device procedures draw along every source and drain strip
adds capacitance that the ring core strips off.
