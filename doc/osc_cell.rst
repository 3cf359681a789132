osc_cell
========

``osc_cell`` is one ring of the array with everything that belongs to it: a three-stage
current-starved ring, its 5-bit PMOS current DAC, the RC filter on the DAC gate, the decoupling
capacitor and parking load on the ring's rail ``vr``, the initial-condition drivers, and the
coupling bank to the averager. Every device is an SG13G2 low-voltage MOSFET, a cap_cmim or an rppd.
The sizes are kept in ``design/sizes.toml``, which ``python3 -m caslock size`` writes from the
targets (doc/caslock.rst) and which both the schematic template and the Magic script read.

Operation
---------

While ``trig`` is low, a transmission gate opens the loop after every stage, and a tri-state
driver forces each stage input (``n_0`` to ``n_2``) to its ``ic`` bit. A PMOS switch then connects
the parking load, an NMOS diode, to ``vr``, so the DAC current flows through the diode and ``vr``
sits near the level that the running ring will draw. When ``trig`` rises, the gates close the
loop, the drivers and the parking load let go, and the ring starts from the forced phase.

The DAC current into the ring is ``(N0 + code) * I_unit`` with ``N0`` = 58 and ``code`` = 0 to 31.
The base group of ``N0`` units feeds ``vr`` directly. Each binary group of 1, 2, 4, 8 and 16 units
is steered by a pair of PMOS switches, to ``vr`` when its code bit is high and to the dump node
``dump`` when it is low. The ``vr`` switch takes the bit from the cell's own inverter and the dump
switch takes the bit itself. Every unit therefore conducts and stays in saturation at every code,
so a code change moves a unit's drain only between ``vr`` and ``dump`` instead of dropping it into
triode. ``dump`` is held by a diode-connected NMOS. Codes 0 to 20 carry the encoding.

The coupling bank joins ring node ``n_0`` to ``avg`` through cap_cmim groups of 1, 2 and 4 units.
Each group has a PMOS switch on the ``avg`` side, on when its ``cc`` bit is high. An off group's
inner node (``x_0`` to ``x_2``) has no other connection, so it floats at the ring frequency and
its DC level is set by the leakage of the off switch and its junction. An off group then adds
only its parasitic capacitance to ``n_0``, and the load of ``n_0`` changes with the coupling code.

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

Inner nets that testbenches probe are ``n_0`` (ring node with the bank), ``vr`` (ring rail),
``vf`` (the bias filter's middle node, between its two sections) and ``vg`` (filtered DAC gate).
They are labelled in the layout.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size (um)
   * - ring inverter
     - NMOS, PMOS (bulk ``vr``)
     - 6 / 0.13 and 6 / 0.13, in 2 fingers each
   * - loop gate
     - NMOS and PMOS transmission gate
     - 2 / 0.13 each
   * - tri-state driver
     - two NMOS, two PMOS in series
     - 0.15 / 0.13
   * - DAC unit
     - PMOS, 58 + 31 repeated devices, and 8 dummies tied to ``vdd``
     - 3 / 1
   * - DAC switches
     - two PMOS per binary group, to ``vr`` and to ``dump``
     - 0.4 per unit / 0.13
   * - dump load
     - NMOS diode
     - 1.05 / 0.5
   * - bias filter R1, from ``vbias`` to ``vf``
     - rppd
     - 1 by 1
   * - bias filter C1, from ``vf`` to VDD
     - PMOS gate capacitor, 15 repeated devices of 10 fingers, source, drain and bulk on ``vdd``
     - 4 / 1 a finger (600 um² of gate)
   * - bias filter R2, from ``vf`` to ``vg``
     - rppd
     - 1 by 3.4
   * - ``vr`` decoupling
     - cap_cmim to ground
     - 17 by 17
   * - coupling unit
     - cap_cmim, 7 repeated
     - 2.26 by 2.26
   * - bank switch
     - PMOS
     - 1 per unit / 0.13
   * - parking
     - PMOS switch (bulk ``vr``), NMOS diode
     - 8 / 0.13, 1.65 / 0.35

Hand calculation
----------------

The numbers below set the first sizes, up to commit c2e01dd. caslock's sizing (next section)
replaced them.

*DAC.* The bias diode of 8 units carries ``iref`` = 14.4 uA, so one unit carries 1.8 uA and code
10 draws 78 units, or 140 uA, inside the planned 130 to 150 uA. The unit is 3 um by 1 um, which
keeps its Vdsat near 0.15 V at 1.8 uA and its area at 3 um² for matching.

*Base count.* Because ``vr`` rises with the current, the ring frequency goes about as I^0.78. The
relative slope at code 10 is then 0.78 / (N0 + 10) per code, and 1% a code gives N0 = 68.

*Headroom.* At ss, 1.08 V, -40 C and code 20 the DAC needs 0.15 V across its source and 0.05 V
across its switch, which leaves a ceiling of 0.88 V for ``vr``. The ring inverters are 6 um wide
to keep ``vr`` low on 140 uA.

*Frequency.* The ring model is f = I / (k C vr). At tt and code 10 the first schematic, with the
bank tied to VDD, gave 1.27 GHz at about 0.80 V, so the charge moved per cycle was 140 uA /
1.27 GHz = 110 fC and the switched capacitance per cycle 138 fF. The seven coupling units put
7 x 6 fF = 42 fF on ``n_0`` at every coupling code, and each stage carried a 3 um transmission
gate, so the ring was slower than the plan's 1.5 GHz. Floating the off units and narrowing the
gates and drivers removes most of that load.

*Loop gates and drivers.* The loop gate sits in series with every stage, so its on-resistance
delays the next stage's input. In schematic runs at tt and code 10 with the tri-state drivers at
0.15 um, loop gates of 1, 1.5, 2 and 3 um gave f(10) of 1.33, 1.39, 1.38 and 1.30 GHz, with
``vr`` of 0.93, 0.87, 0.83 and 0.80 V. Below 2 um the gate's resistance costs more than its
capacitance saves, and ``vr`` climbs toward the ceiling, so the gates are 2 um. The tri-state
drivers only force a stopped ring while ``trig`` is low, which takes a few nanoseconds at the
minimum width of 0.15 um.

*Dump load.* The dump node carries the units of the groups that are off, from 31 units (56 uA) at
code 0 to none at code 31, while ``vr`` rises with the code. No single diode can follow ``vr``,
because its voltage falls as its current falls. The NMOS diode of 1 um by 0.5 um was chosen in
schematic runs so that ``dump`` sits just below ``vr`` at code 0 at every corner and never above
the DAC's headroom. A wider diode (4 um by 0.5 um) sat 0.26 to 0.50 V below ``vr``, a longer one
(1 um by 1 um) rose to 0.95 V at ss and code 0, above the headroom, and a PMOS and NMOS diode in
series sat near 1.1 V.

*Bias filter.* The first filter was one section, an rppd of 0.5 um by 25 um (50 squares at about
260 ohm, or 13 kohm with its heads) into a cap_cmim of 676 um² at 1.5 fF/um², about 1.0 pF, with
the gates of the DAC units on the same node. Its corner near 5 MHz gave more than 40 dB at f(10),
but it settled a code step over several tens of ns (section Steering DAC and floating bank), and caslock now
sizes a ladder of two sections instead (section Bias filter).

*Parking.* The NMOS diode was sized by simulation so that ``vr`` at ``trig`` lies within about 1%
of its running level at codes 0 and 20 at the three corners. A diode-connected inverter pair, as
the plan names it, parked ``vr`` 0.2 to 0.35 V high, because it carries only its crossover current.

Layout
------

The layout is drawn by ``layout/osc_cell.tcl`` in Magic from the kit's device generators, with
the sizes of ``design/sizes.toml`` (``make layout`` writes ``build/gds/osc_cell.gds``). With C1 in
two devices of 27 fingers of 18.5 by 0.6 um the cell is 67.2 um wide and 163.2 um tall
(10,971 um², from ``signoff run signoff/array.toml --only drc,lvs,pex`` on the sources of commit
6544122), against 10,280 um² with C1 in 15 devices of 4 by 1 um fingers (CI run of commit
f127cea).
With the two-section bias filter on its provisional sizes the cell was 67.2 um wide and 146.2 um tall
(9,829 um², from ``signoff run signoff/array.toml --only drc,lvs`` on commit e5fe9a1). With the
single section of commit d46c8e5 it was 73.8 um wide and 136.1 um tall (10,047 um²), its width set
by the 26 um filter capacitor beside the decoupling capacitor, and on the sizes of commit 694d452
(the 5 / 7.5 um ring) it was 10,103 um². Devices are placed in rows, bottoms aligned, and every
row has its own well, with a tap about every 12 um. From the bottom up:

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - logic NMOS
     - NMOS of the twelve input inverters, parking NMOS diode, dump NMOS diode
   * - logic PMOS
     - PMOS of the input inverters
   * - DAC, four rows
     - the 99 unit sources, 25 to a row, with the units of every group spread evenly
       through the four rows so that a gradient moves each group's current by the same
       fraction, and a dummy unit at each end of every row
   * - DAC switches and filter
     - the ``vr`` and dump switches of each binary group side by side, so that their shared
       ``dac_`` net stays short, then as many filter capacitors as the row has room for, and the
       two filter resistors
   * - filter capacitors
     - the other filter capacitors, in as many rows as they need
   * - parking switch
     - PMOS on its own well, tied to ``vr``
   * - bank switches
     - the three bank switches
   * - ring
     - the ring core, drawn as one block (``layout/ring.tcl``)
   * - capacitors
     - the seven coupling units and the ``vr`` decoupling capacitor

Gate stubs (and the top end of an rppd) leave a row upwards on Metal2 and all other terminals
leave downwards, into a routing channel between rows. Each net has a Metal3 track in every half
channel that it uses, and tracks whose spans do not overlap share a level. A net that uses
several half channels is joined by a vertical Metal4 riser, at 1 um pitch. Rows are drawn once
in a scratch cell to learn where every stub lands, then the channels are sized and the rows
drawn in place (``layout/rows.tcl``). Ports and the probed nets ``n_0``, ``vr``, ``vf`` and ``vg``
are labelled on Metal3 tracks.

The bias filter sits right above the DAC. Its capacitor C1 is ``c1_count`` PMOS devices of
``c1_ng`` fingers (``MCF`` with ``m`` = ``c1_count`` in the schematic), each with its gate on ``vf`` and its
source, drain and well on ``vdd``. Every source and drain strip is contacted and tied to ``vdd``,
so each finger's channel is fed from both sides. The capacitors first fill the DAC
switch row and then rows of their own directly above it, each row no wider than the widest other
row, so the filter adds height to the cell but no width. RF1 and RF2 end the
first of these rows that has room for them, which for every size in the ranges below is the switch
row. They lie past the row's last tap and off its well, so their bodies are on the substrate
(``vss``) as in the schematic, and a long resistor makes its row taller. Both resistors have their
``vf`` end on top, in the half channel of the capacitor gates, and their ``vbias`` and ``vg`` ends
below, in the channel over the top DAC row, whose gates bring ``vg`` into the other half of it.
``vf`` therefore runs only through the half channels above the filter rows and one Metal4 riser
across them.

The row taps stand beside a device and never inside it, while LU.a allows at most 20 um from any
P+ Activ to a tie. A gate capacitor whose diffusion is longer than 18 um is therefore drawn with
an n-tap strip under its diffusion, joined to its source and drain strips on Metal1. Without the
strip, capacitors of 20 fingers at L = 2 um (48.5 um long) failed LU.a. On the present sizes each
capacitor of 27 fingers is longer than 18 um and has a strip.

The LVS of ``signoff run`` compares C1 as one device of the whole gate area after it merges the
parallel capacitors (W = 999 um and L = 0.6 um on the present sizes, or 54 fingers of 18.5 um on
``vf`` in Magic's extraction). A test build outside CI on provisional sizes with one capacitor left
out of the layout failed it (W = 480 um in the layout against 520 um).

The dummy units are PMOS of the unit's size with source, drain, gate and well on ``vdd``. A
device whose gate net is its source net is drawn with its gate pad joined to its first source
strip on Metal2 and without a gate stub, so the dummies need no track above their row. The
dummies keep every counted unit away from a row end, but the n-taps inside a row still sit
between some pairs of units, so a unit beside a tap has a tap on one side and a unit on the
other. The kit's netgen setup does not drop a device whose terminals are all on one net (netgen
with that setup reported 3 devices against 2 for a pair of test netlists that differed by two
such PMOS), so the schematic carries the same eight dummies (``MDUMMY`` with ``m`` = 8). The
schematic writes every group of parallel units as one instance with ``m`` (``MUbase`` and
``MU0`` to ``MU4``, ``MCF``, ``MDUMMY``), because ngspice evaluates such an instance once a time
point, and the LVS of ``signoff run`` merges the layout's parallel devices before it compares, so
it reports 82 devices (171 + ``c1_count`` before the merge). That LVS drops every device whose
drain, gate and source share a net from both views before it compares them. It passed a layout
without the dummies against the schematic with them, and the layout with them against a
schematic without them, so it cannot tell whether the dummies are drawn. The netlist that Magic
extracts for LVS on the present sizes holds eight PMOS of 3 / 1 um with all four terminals on
``vdd``. CI therefore counts them after the sign-off run with ``python3 -m caslock dummies
build/signoff/array/netlists/osc_cell.spice``, which fails unless it finds exactly two for each of
the four DAC rows.

The ring core holds the three stage columns side by side. In each column the inverter PMOS (on
the ``vr`` well) and NMOS sit on top, and the loop gate and tri-state driver below them, drawn
upside down so that their drains face the inverter. One channel of Metal1 tracks between the two
rows joins them, and the loop closes with one return wire from stage 2 to ``n_0``. The core uses
only Metal1 and Metal2, so risers may pass over it. The horizontal positions of the lower row
follow the device footprints that the kit's generators draw at the present sizes, and each
inverter pair is centred over its stage's input strips, or moved to the nearest place within 2 um
where the channel wires keep their spacing. The build stops with a message when no such place
exists. The vertical dimensions (channel height and track levels) are fixed numbers. They do not
depend on the inverter widths, which set only the height of the upper row, while the horizontal
footprint of an inverter depends on its length and finger count alone. The gate pads of both
inverter devices are filled up to the Metal2 bar that joins them at the top of the row, because
a pad that ended less than 0.21 um under the bar left a notch (M2.b) in some of the builds below.
Earlier builds outside CI passed DRC and LVS with loop gates of 1 to 7 um and tri-state drivers
of 0.15 to 1 um.

Magic writes the rppd without EXTBlock, so ``layout/marks.py`` adds EXTBlock and pSD, grown by
0.18 um, over every resistor body and its heads after Magic has written the GDS.

The sizing's search covers ring inverters of two fingers each at L = 0.13 um from 3 / 3 um to
10 / 15 um (NMOS / PMOS), DAC units from 3 by 1 um to 6 by 2 um, and parking and dump diodes from
0.5 to 4 um wide and 0.2 to 1 um long. The layout was built at the extremes of that search outside
CI, on commit 694d452. For each build ``design/sizes.toml`` was given the sizes below, with every
other value left as committed, and ``python3 -m caslock schematic && make netlist layout && signoff
run signoff/array.toml --only drc,lvs`` was run.

.. list-table::
   :header-rows: 1

   * - build
     - ring NMOS / PMOS (um)
     - DAC unit (um)
     - parking diode (um)
     - dump diode (um)
     - DRC
     - LVS
     - area (um²)
   * - smallest
     - 3 / 3
     - 3 by 1
     - 0.5 / 0.2
     - 0.5 / 0.2
     - clean
     - 171 devices match
     - 9,937
   * - largest
     - 10 / 15
     - 6 by 2
     - 4 / 1
     - 4 / 1
     - clean
     - 171 devices match
     - 14,761
   * - narrow ring
     - 4 / 4
     - 3 by 1
     - 1.65 / 0.35
     - 1.05 / 0.5
     - clean
     - 171 devices match
     - 9,974
   * - wide ring
     - 8 / 12
     - 3 by 1
     - 1.65 / 0.35
     - 1.05 / 0.5
     - clean
     - 171 devices match
     - 10,269
   * - present sizes
     - 5 / 7.5
     - 3 by 1
     - 1.65 / 0.35
     - 1.05 / 0.5
     - clean
     - 171 devices match
     - 10,103

The same command, run on copies of the tree with the same scripts, built a wider set. These
builds gave clean DRC and 171 matching devices:

- 190 rings: every pair of whole-um widths from 3 to 10 um (NMOS) and 3 to 15 um (PMOS),
  half-um steps along wp = wn and wp = 1.5 wn, ten pairs drawn at random on the 0.01 um grid,
  PMOS widths from 4 to 6 um in 0.05 um steps beside an NMOS of 5 um, and NMOS widths from 9 to
  10 um in 0.05 um steps beside a PMOS of 10 um. Before the gate pads were filled, nine of these
  failed M2.b: the seven with NMOS fingers 0.5 um wider than the PMOS fingers, and two random
  pairs with PMOS fingers 0.11 and 0.17 um wider.
- 25 DAC units: 21 steps along the sizing's growth from 3 by 1 um to 6 by 2 um on the 0.01 um
  grid, and 3 by 2, 6 by 1, 4.37 by 1.46 and 5.19 by 1.73 um.
- 70 diode builds, which gave both the parking and the dump diode each pairing of 14 widths
  from 0.5 to 4 um (0.5, 0.55, 0.6, 0.65, 0.75, 0.9, 1, 1.25, 1.5, 2, 2.55, 3, 3.45 and 4 um)
  with the five lengths of the search (0.2, 0.35, 0.5, 0.75 and 1 um).
- Outside the search: rings of 1 / 1, 2 / 2, 12 / 18, 16 / 24 and 20 / 30 um, a ring of 3 + 3
  fingers (6 / 9 um), a PMOS of one finger (7.5 um beside an NMOS of 5 um in two), DAC units of
  2 by 0.5, 8 by 2.67 and 12 by 4 um, and both diodes at 0.15 / 0.13, 0.3 / 0.13 and 8 / 2 um.

Inverters of 4 + 4 fingers (8 / 12 um) still find no place in the ring channel. Within the search
every size that was tried draws clean, and no bound needs to be put into the targets. Not built: ring lengths other than 0.13 um, a dump
diode of more than one finger, the diode widths of the 0.05 um grid that are not listed above, and
any change of the logic, loop gate, switch or passive sizes. None of these builds went through
extraction or the benches, so the cell's figures at the extremes of the search are not known from
the layout.

The bias filter was built at the extremes of its sizes outside CI, with the scripts of commit
e5fe9a1. Each build ran ``python3 -m caslock schematic && make netlist layout && signoff run
signoff/array.toml --only drc,lvs`` on a copy of the tree whose ``[filter]`` section held the values
below, with the other filter values as committed (RF1 2 by 2.2 um, RF2 1 by 3.3 um, 13 capacitors
of 10 fingers of 4 / 1 um). All 67 builds gave clean DRC, and LVS matched 171 + ``c1_count``
devices and 16 ports in every one.

.. list-table::
   :header-rows: 1

   * - builds
     - filter values (um, and counts)
     - area (um²)
   * - 16 capacitor corners
     - ``c1_w`` 1 and 8, ``c1_l`` 0.3 and 2, ``c1_ng`` 1 and 20 and ``c1_count`` 1 and 30, in
       every combination
     - 8,471 to 31,379
   * - 7 resistor corners
     - RF1 and RF2 both 0.5 by 0.5, 0.5 by 30, 4 by 0.5 and 4 by 30, then RF1 4 by 30 with RF2
       0.5 by 0.5, the same pair the other way round, and RF1 0.5 by 30 with RF2 4 by 0.5
     - 9,829 to 11,613
   * - 2 whole corners
     - every filter value at the low end of its range, and every one at the high end
     - 8,428 and 33,174
   * - 19 capacitor counts
     - ``c1_count`` 1 to 12, 14 to 17, 20, 24 and 30
     - 8,481 to 11,625
   * - 3 finger counts
     - ``c1_ng`` 12 (16.7 um of diffusion, no tie strip), 13 (the first with a strip) and 20
     - 10,278, 10,506 and 11,496
   * - 20 random sizes
     - each value drawn uniformly from its range (Python's ``random`` with seed 1), lengths on
       the 0.01 um grid
     - 9,748 to 29,069

The ranges were rppd widths of 0.5 to 4 um and lengths of 0.5 to 30 um, and capacitor fingers of 1
to 8 um by 0.3 to 2 um, 1 to 20 fingers and 1 to 30 devices. The area grows with the capacitor
rows, and a resistor longer than the row's capacitors makes the switch row taller (4 by 30 um
resistors add 1,784 um² to the provisional cell). Before the tie strip, the five builds with 20
fingers at L = 2 um (four capacitor corners and the high whole corner) failed LU.a, and the 33
others of that run were clean. The high whole corner first stopped in Magic, because the ring
core's devices were drawn apart 400 um under the ring's row, which in that cell lay on the filter
rows. They are now drawn below y = 0, under every row. A resistor that needs a row of its own does
not occur in these ranges, and the packing that would give it one is covered only by the tests.
None of these builds went through extraction or the benches.

The ring's speed depends on the wiring of its six nodes. In a first version (commit 632db0b) the
ring devices sat in three ordinary rows, so every ring node crossed three rows on risers of 20 to
30 um. ``signoff extract`` put 104 fF of wiring capacitance on those nodes (the sum of the
wiring capacitors that touch them), and ``signoff run`` gave f(10) of 0.80 GHz at tt, against
1.28 GHz on the schematic. Drawn as one block, the six nodes carried 55 fF in the netlist that
``signoff run`` extracts, of which 23 fF was on ``n_0`` with the coupling bank, and f(10) was
1.08 GHz at tt. With the narrower loop gates and drivers of commit 6dc03ca the six nodes carry
53 fF (``n_0`` 22.9 fF, ``n_1`` and ``n_2`` 5.2 to 5.3 fF, ``o_0`` to ``o_2`` 6.5 to 6.9 fF, from
``signoff extract``). The inner nodes of the bank carry 4.4, 8.0 and 12.6 fF, which an off unit
puts in series with its own capacitance on ``n_0``.

Steering DAC and floating bank
------------------------------

The figures below come from ``signoff run signoff/array.toml`` on the extracted netlist of commit
723d9bb. Bench ``levels_cell`` runs the ``fcode_cell`` testbench for 10 ns at codes 0, 10, 20
and 31 with the bank off, and at code 10 with coupling codes 4 and 7. Levels are averages from
3 ns after ``trig`` to the end of the run.

The dump node against ``vr`` (``vr`` less ``dump``, in V):

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
   * - 0
     - 0.090
     - 0.063
     - 0.078
   * - 10
     - 0.196
     - 0.189
     - 0.167
   * - 20
     - 0.324
     - 0.340
     - 0.275
   * - 31
     - 0.890
     - 0.927
     - 0.777

At code 31 no unit is steered to the dump node, so it falls to near ground, where its level does
not matter until a group is steered there again. ``dump`` is highest at code 0 (0.71, 0.81 and
0.64 V), which leaves VDD less ``dump`` of 0.49, 0.27 and 0.68 V at tt, ss and ff. The project's
own row ``dump_headroom`` held this at 0.2 V or more until it was found to read the wrong node:
``dump`` sits below ``vr`` at every code, so the units' headroom is set by ``vr`` (section
Results).

The inner nodes ``x_0`` to ``x_2`` of the off bank units, at code 10 and coupling code 0 (V):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - operating point with ``trig`` low and ``n_0`` forced high
     - 1.10
     - 1.10
     - 1.20 to 1.21
   * - running level after a fresh start
     - 0.45 to 0.50
     - 0.55 to 0.59
     - 0.44 to 0.49
   * - highest point during the run, less VDD
     - -0.43
     - -0.19
     - -0.56
   * - leakage level in continuous use (``python3 -m caslock.leakage --amplitude 0.3``)
     - 0.90
     - 0.83 to 0.84
     - 1.03 to 1.04
   * - its highest point, less VDD
     - +0.004
     - +0.05
     - +0.01 to +0.02

A bench run starts from the operating point, so the inner nodes follow ``n_0`` down when the ring
starts and swing about 0.27 V each way around a low level. Over many inferences the only DC path
is the off switch with its junction, and the level drifts to where the leakage that charges the
node from ``avg`` and the well balances the current that the switch and junction pass near the
top of the swing. ``caslock.leakage`` sweeps the off switch of each group at each corner with
``avg`` 0.1 V below VDD, and finds the level at which the mean current over a triangular swing of
plus and minus 0.3 V is zero. The swing's top then sits within 0.06 V of VDD, where the off
switch stays below threshold. In transients on the extracted netlist at code 10 with the inner
nodes started at that level (the ``levels_cell`` testbench with ``.ic`` on ``x_0`` to ``x_2``,
outside CI), f(10) was 0.14%, 0.12% and 0.17% lower than with the bench's own start at tt, ss
and ff, which is less than a fifth of a code.

f(10) at three coupling codes (GHz). The ``avg`` stand-in holds 0.4 pF, so an on unit loads
``n_0`` with its whole capacitance:

.. list-table::
   :header-rows: 1

   * - coupling code
     - tt
     - ss
     - ff
   * - 0 (bank off)
     - 1.138
     - 1.011
     - 1.265
   * - 4 (mid coupling, 4 units)
     - 0.999
     - 0.877
     - 1.119
   * - 7 (all 7 units)
     - 0.940
     - 0.823
     - 1.054

At that commit bench ``recode`` held one cell alone on the bias line and ran the code steps of
0 to 31 and 31 to 0 and the four fresh starts that section Testbenches describes, without the
reference cell, the other cells' filters and the settle runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - fresh start at 31 / second inference after 0 to 31, GHz
     - 1.339 / 1.307
     - 1.130 / 1.108
     - 1.511 / 1.472
   * - local slope at 31, MHz a code
     - 9.03
     - 4.23
     - 11.16
   * - error after 0 to 31, codes
     - -3.58
     - -5.11
     - -3.49
   * - fresh start at 0 / second inference after 31 to 0, GHz
     - 1.033 / 1.060
     - 0.929 / 0.960
     - 1.138 / 1.167
   * - error after 31 to 0, codes
     - +2.54
     - +3.60
     - +2.32

The row ``recode`` asked for 0.1 code and was missed by a factor of 25 to 50. Steering removes the
step of units that fall into triode, but the drains of all 99 units still move when the code
changes. The 68 base units follow ``vr``, which rises by about 0.09 V from code 0 to code 31,
and the 31 steered units move by ``vr`` less ``dump``. Through the gate-drain capacitance this
moves the filtered gate ``vg``. In a schematic transient of the recode timeline at tt (outside
CI, with a first dump diode of 4 um by 0.5 um), ``vg`` rose by 4.2 mV after the step up and was
still 3.7 mV high at the second ``trig``, because the present filter settles with a time constant
of several tens of nanoseconds. A slower ring after a step up and a faster one after a step down
are the sign of that kick. At ss the local slope at code 31 is half the mean, because the units
leave saturation with ``vr`` at 0.95 V, which also inflates the error in codes there. The row was a
stretch row until the two-section filter of section Bias filter met it.

Bias filter
-----------

The DAC gate ``vg`` is fed from the shared bias line through two RC sections: R1 from ``vbias``
to ``vf``, the PMOS gate capacitor C1 from ``vf`` to VDD, and R2 from ``vf`` to ``vg``, whose own
capacitance C2 is the gates of the 89 DAC units. C1 is tied to the cell's own VDD, because the DAC
gate is referred to it. The first section is short and C1 large, because C2 is large and both
time constants must be short. C1 is two devices of 27 fingers of 18.5 by 0.6 um (600 um² in
all), for the channel resistance below. ``python3 -m caslock size targets/osc_cell.toml --best``
on the sources of commit 69cb75c with those fingers (commit 6544122) sized the ladder
(doc/caslock.rst, section Models), R1 at 2 by 2.1 um and R2 at 1 by 3.5 um, in two passes, the
second of which wrote back what it read, and predicted:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - R1 / R2, ohm
     - 306 / 969
     - 336 / 1073
     - 279 / 876
   * - C1 / C2, pF
     - 5.70 / 2.25
     - 5.38 / 2.48
     - 6.00 / 2.35
   * - f(10) / with the bank of code 7 on, GHz
     - 1.188 / 0.988
     - 1.037 / 0.862
     - 1.316 / 1.102
   * - attenuation at f(10) / with the bank on, dB
     - 45.1 / 42.0
     - 43.6 / 40.5
     - 46.1 / 43.1
   * - slower / faster time constant, ns
     - 3.54 / 1.07
     - 4.14 / 1.16
     - 3.36 / 1.02
   * - charge of the kick, 0 to 31 / 31 to 0, fC
     - 12.3 / -12.3
     - 29.2 / -29.3
     - 10.6 / -10.6
   * - 0.1 code at code 31 / at code 0, mV of gate
     - 0.092 / 0.138
     - 0.308 / 0.195
     - 0.077 / 0.117
   * - ``t_su`` after 0 to 31 / 31 to 0, ns
     - 15.2 / 13.2
     - 17.1 / 16.6
     - 14.0 / 12.2

The earlier C1 of 15 devices of 10 fingers of 4 by 1 um gave 45.4, 43.7 and 46.7 dB at f(10) in
the committed predictions before this sizing. At L = 0.6 um the gate capacitance is 9.51 fF/um²
at tt against 9.97 at L = 1 um (the overlap and the fringe take a larger share), so C1 is 4.8%
smaller in the same area, and R1 grew to hold the 40.5 dB at ss with the bank on.

Channel and gate resistance of C1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MOS model is quasi-static, so C1 simulates as a lossless capacitor, and no bench of the
sign-off sees the resistance in series with it. Each finger's channel is fed from the source and
drain strips at both ends, which puts R_ch / 12 in series (R_ch the channel's resistance from end
to end), and its gate poly is contacted at one end, which puts R_s W / (3 L) in series (R_s the
salicided poly sheet, 7.0, 7.98 and 6.02 ohm at the kit's typical, worst and best resistor
corners). With one gate contact of an assumed 15 ohm on each of N fingers:

    R_esr = R_ch / (12 N) + R_s W / (3 L N) + 15 ohm / N

C1 is the shunt element of the first section, whose gain to ``vf`` is Z / (R1 + Z), and R_esr
turns it into (Z + R_esr) / (R1 + Z + R_esr). The ``c1_channel`` bench (``benches/c1_channel.sp``,
post ``python3 -m caslock.filter_esr``) measures R_ch of one finger at the bias generator's level
with 1 mV across it, beside a parked cell whose ``vf`` sits at the same level, and prints R_esr
and the attenuation that it costs at f(10) and at f(10) with the bank on. No row reads it, so
``signoff run`` does not run it. ``signoff sim signoff/array.toml c1_channel --corner C`` at the
three corners on the sources of commit 6544122 gave, for the fingers of these sizes and, on a copy
with the sizes of commit 69cb75c, for the earlier fingers:

.. list-table::
   :header-rows: 1

   * - C1 fingers
     - corner
     - source-gate, V
     - R_ch of a finger, kohm (sheet)
     - R_esr, channel + gate, ohm
     - lost at f(10) / with the bank on, dB
   * - 54 of 18.5 by 0.6 um
     - tt
     - 0.468
     - 4.11 (127)
     - 6.35 + 1.61
     - 0.25 / 0.11
   * -
     - ss
     - 0.467
     - 4.56 (141)
     - 7.03 + 1.80
     - 0.17 / 0.06
   * -
     - ff
     - 0.439
     - 3.85 (119)
     - 5.94 + 1.42
     - 0.32 / 0.16
   * - 150 of 4 by 1 um
     - tt
     - 0.468
     - 23.3 (93)
     - 12.92 + 0.16
     - 0.91 / 0.55
   * -
     - ss
     - 0.467
     - 27.3 (109)
     - 15.19 + 0.17
     - 0.79 / 0.46
   * -
     - ff
     - 0.439
     - 20.4 (82)
     - 11.35 + 0.15
     - 1.00 / 0.64

The channel term depends on L² over the gate area and not on the finger's width, and the poly
term on W² over the area, so the shorter, wider fingers cut the channel term by half and keep the
whole loss within 0.32 dB at f(10) and 0.16 dB with the bank on at every corner, against 0.79 to
1.00 dB for the earlier fingers, although the model's sheet is higher at 0.6 um than at 1 um. As
a second simulation, the ``isolation`` bench was run with
``signoff sim --schematic`` on copies of the schematic with an ideal resistor of each corner's
R_esr between ``vf`` and C1, against the same schematic without it. The attenuation fell by 0.248,
0.162 and 0.329 dB at f(10) and by 0.091, 0.028 and 0.152 dB with the bank on at tt, ss and ff,
against the bench's 0.249, 0.175 and 0.319 and 0.110, 0.056 and 0.164 dB. The sizing's
attenuation above holds none of this loss: the 40.5 dB at ss with the bank on has up to 0.06 dB
less in the cell, and the row ``bias_isolation`` (at f(10)) up to 0.17 dB less at ss.

The kit also has an RF mode of the same model (``rfmode=1``), with a non-quasi-static channel of
five points and the gate, junction and well networks of its RF cells. Switched on for C1 in the
schematic's ``isolation`` bench, it gave 1.41, 0.99 and 1.83 dB less attenuation than the
quasi-static C1 at f(10) with C1 as two devices of 27 fingers, and 0.44, 0.54 and 0.34 dB more
with the same fingers written as 54 devices of one finger, at tt, ss and ff. Its answer moves by
more than a decibel with how the same drawn fingers are written, because its gate network carries
a fixed resistance for each device (the RF cells' contacts), so it does not stand for this layout
and is not used.

ss binds the attenuation, because its ring runs slowest and its rppd sheet is highest only by
10%, and the area bound of C1 (600 um²) binds the time constant. At ss the kick is more than twice
that of tt, because the units at code 31 leave saturation there, and for the same reason 0.1 code
at code 31 is three times as many millivolts. Every ``t_su`` lies within the plan's 20 ns. The
single section that the ladder replaced (13 kohm into 1.0 pF with the same C2) had a time
constant of about 43 ns and ran the second inference 3.00, 4.78 and 2.91 codes off a fresh start
at tt, ss and ff on the extracted cell of commit eef1742 (section Results keeps
its figures).

Coupling bank
-------------

The bank's unit is a square cap_cmim of 2.04 um a side (6.57 fF), chosen by ``caslock size`` as
the smallest side that gives K/w0 of at least 0.1 at mid coupling (code 4) at every corner and a
predicted lock within 13 ns at the slowest corner (doc/caslock.rst, section Models). The switches
keep 1, 2 and 4 um of width for the groups of 1, 2 and 4 units. The figures below are the
predictions of ``caslock size targets/osc_cell.toml --best`` of commit 2edccab, with the ring at
its code-10 current and the averager of 26 locked rings as its source.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - frequency at code 10, mid bank on (GHz)
     - 1.063
     - 0.924
     - 1.186
   * - K/w0 at mid coupling
     - 0.105
     - 0.114
     - 0.101
   * - Adler half width at mid coupling (MHz)
     - 111.2
     - 105.6
     - 120.2
   * - predicted lock, 1.13 / (K/w0) cycles (ns)
     - 10.2
     - 10.7
     - 9.4
   * - averager source, amplitude (V)
     - 0.212
     - 0.216
     - 0.207
   * - averager source, series R and C
     - 12 ohm, 1.38 pF
     - 19 ohm, 1.45 pF
     - 8 ohm, 1.32 pF
   * - first harmonic of the phase response of ``n_0`` (rad/fC)
     - 0.0312
     - 0.0314
     - 0.0332
   * - bank transfer and ``avg`` port at code 4 (fF)
     - 32.4, 47.8
     - 34.1, 49.7
     - 30.3, 45.6

K/w0 at each coupling code:

.. list-table::
   :header-rows: 1

   * - code
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.025
     - 0.052
     - 0.075
     - 0.105
     - 0.129
     - 0.152
     - 0.170
   * - ss
     - 0.028
     - 0.059
     - 0.084
     - 0.114
     - 0.137
     - 0.159
     - 0.175
   * - ff
     - 0.024
     - 0.051
     - 0.073
     - 0.101
     - 0.123
     - 0.144
     - 0.161

ff binds K/w0 (0.1013 at 2.04 um, 0.0997 at 2.02 um), and ss binds the lock time, which has
2.3 ns to spare. The smaller unit (was 2.26 um) raises f(10) at ss with the bank of code 7 on
from 0.835 to 0.862 GHz, and the other rows of the sizing stay met (the compression at ss is
0.632 and the attenuation with the bank on 40.5 dB). Each ``avg`` port carries about 15 fF
besides its bank (the switches' junctions, the off groups and the wiring), so 26 ports take more
of the averager than its wire does, and the source that one cell sees is about 0.6 of the rings'
fundamental. The phase model that takes K/w0 in the Kuramoto study uses it as a pure sine coupling
without a phase lag.

Testbenches
-----------

Every testbench feeds the cell through a package model (1 nF on the board, then 0.2 ohm and
0.5 nH to the cell's supply ``vdd_c``) and takes its bias line from ``benches/bias.inc``, which
``python3 -m caslock schematic`` writes. The bias line is ``iref`` into a diode of 8 DAC units,
100 ohm of wire to ``vbias``, and the bias filters of the array's other cells, lumped as one
ideal ladder (``filter_standin``) of ``count`` cells in parallel with the nominal elements that
caslock predicts at tt:

.. list-table::
   :header-rows: 1

   * - element
     - from, to
     - value
   * - R1
     - line, ``vf``
     - ``r1_ohm`` / count
   * - C1
     - ``vf``, local ``vdd``
     - count x ``c1_pf``
   * - R2
     - ``vf``, ``vg``
     - ``r2_ohm`` / count
   * - C2 (the DAC unit gates)
     - ``vg``, local ``vdd``
     - count x ``c2_pf``

``caslock schematic`` stops with an error when the predictions lack a [corner.tt] table or any
of these four values. Ideal elements are used only in such stand-ins, never in the cell.

A frequency is counted between the rising crossings of ``n_0`` at the middle of its swing within
the bench's window. A ring whose ``n_0`` swings less than 0.2 V there, or crosses fewer than 4
times, fails ``fcode_cell``, ``fspread``, ``recode`` and ``lockrange`` alike, so a parked ring
with a few millivolts of package ringing cannot pass for a frequency.

recode
~~~~~~

Bench ``recode`` places two cells on one bias line with the stand-in of the other 24 cells. The
cell under test (``Xdut``) takes the code steps, and the reference cell (``Xref``) is held at
code 10. Both have the same ``ic`` pattern and coupling code 0, and both take the same ``trig``.
Every run starts from the operating point with ``trig`` low and writes the ring node ``n_0`` of
both cells, ``vr`` of the cell under test and the gate ``vg`` of both.

.. list-table::
   :header-rows: 1

   * - run
     - ``trig``
     - code of ``Xdut``
     - length
   * - ``up``, ``down``
     - high from 1 ns, low from 21 ns, high again from 41 ns
     - 0 to 31 (31 to 0), stepped as ``trig`` falls
     - 61 ns
   * - ``fresh_0``, ``fresh_1``, ``fresh_30``, ``fresh_31``
     - high from 1 ns
     - 0, 1, 30 or 31
     - 21 ns
   * - ``line_0``, ``line_31``
     - high from 1 ns
     - 0 or 31, with the bias line 1 mV lower
     - 21 ns
   * - ``settle_up``, ``settle_down``
     - low throughout
     - 0 to 31 (31 to 0), stepped at 5 ns
     - 100 ns

Each inference is counted from 3 ns after its rising ``trig`` to 20 ns after it. The fresh
starts give the frequency of a fresh start and the local slope (code 31 less code 30, and code 1
less code 0), and those at codes 0 and 31 give the reference cell's fresh frequency beside the
cell under test at the same code.

A kick on one cell's gate leaves part of its charge on the bias line, which all 26 cells share,
and that part moves every ring. It is common to the array and not the stepped cell's own error,
so the shift of the reference cell is taken off the error. A millivolt of line does not move every
ring by the same fraction, because the DAC's units run compressed at the high codes at ss. The
line runs therefore measure each ring's sensitivity to the line. A source between the line's wire
and ``vbias`` lowers the whole line by 1 mV, and a ring's sensitivity is its frequency in that run
over its fresh start, less 1, per millivolt that the source gives (read from ``v(vwire)`` less
``v(vbias)``). The reference cell's shift in the second inference is taken to a line voltage
through the reference cell's own sensitivity, and from there to the stepped ring's codes through
the stepped ring's sensitivity at its new code::

  line = (f_ref,second / f_ref,fresh - 1) / s_ref
  shared = line * s_dut * f_fresh / (local slope)

Here ``s_ref`` and ``s_dut`` come from the line run at the code where the recode run ends (31 for
``up``, 0 for ``down``). A sensitivity under 0.01% a mV, including zero and a negative one, fails
the bench, since the frequency's resolution would then decide the shared shift.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``sensitivity0_pct_mv``, ``sensitivity31_pct_mv``
     - the stepped ring's sensitivity to the line at code 0 and at code 31, % a mV
   * - ``sensitivity_ref0_pct_mv``, ``sensitivity_ref31_pct_mv``
     - the reference cell's (code 10) in the same runs
   * - ``sensitivity_ratio0``, ``sensitivity_ratio31``
     - the stepped ring's over the reference cell's
   * - ``codes_per_mv0``, ``codes_per_mv31``
     - the stepped ring's sensitivity in its own codes, ``s_dut * f_fresh`` over the local slope,
       beside caslock's ``codes_per_mv_code0`` and ``codes_per_mv_code31`` from its kick
       characterisation (printed as ``codes_per_mv0_predicted``, ``codes_per_mv31_predicted``)
   * - ``line_offset0_mv``, ``line_offset31_mv``
     - what the source lowers the line by, mV

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``raw_up_codes``, ``raw_down_codes``
     - second inference less the fresh start at the same code, over the local slope
   * - ``line_up_mv``, ``line_down_mv``
     - the line voltage that the reference cell's shift stands for, positive for a lower line
   * - ``shared_up_codes``, ``shared_down_codes``
     - that line voltage in the stepped ring's codes
   * - ``error_up_codes``, ``error_down_codes``
     - raw less shared
   * - ``error_codes``
     - the larger magnitude of the two errors (row ``recode``, at most 0.1 code)
   * - ``shared_shift_codes``
     - the larger magnitude of the two shared parts
   * - ``kick_up_mv``, ``kick_down_mv``
     - largest magnitude of the own gate error after the step
   * - ``t_su_up_ns``, ``t_su_down_ns``, ``t_su_ns``
     - settling time of each settle run, and the larger of the two
   * - ``t_su_up_error_pct``, ``t_su_down_error_pct``, ``t_su_error_pct``
     - the prediction less the simulation, in % of the simulation

The up and down runs carry the kick of the code step together with the parking kick at the fall
of ``trig``. The reference cell is parked and released with the same ``trig`` and carries a
parking kick of its own at code 10. The settle runs keep ``trig`` low, so the rings stay parked
and the gate carries the code step's kick alone.

The settling time is judged on the own gate error of the stepped cell::

  e(t) = (vg(Xdut) - vg(Xref))(t) - (vg(Xdut) - vg(Xref))(t0)

Here t0 is the last sample before the step. The reference cell's gate carries what the bias line
moves, so the difference holds the stepped cell's own part. ``t_su`` is the last time that the
magnitude of e exceeds the tolerance, counted from the step and interpolated between samples,
and 0 when e never leaves the tolerance. The tolerance is the gate error that makes 0.1 code at
the new code, ``tolerance_up_mv`` at code 31 and ``tolerance_down_mv`` at code 0. A settle run in
which e still lies outside the tolerance at its end fails the bench, and so does a ``t_su`` of 0,
because the error of its prediction in % is then undefined. The tolerances and the predicted
``t_su_up_ns``, ``t_su_down_ns`` and ``t_su_ns`` come from the table of design/predictions.toml
that matches the run's process, supply and temperature, and a missing one fails the bench.

The recode runs take steps of at most 10 ps, and the settle runs, in which the rings stay parked,
of at most 100 ps. On the extracted cell of commit 747e933 at tt, a settle run of 200 ns with
steps of at most 20 ps took 81 s and one of 100 ns with steps of at most 100 ps took 15 s, and
``t_su`` after 0 to 31 moved from 17.544 ns to 17.521 ns. On that cell a 10 ps step moved the
second inference by 0.017 code of the stepped ring against 4 ps, so the recode runs kept 4 ps.
With the reference cell's shift taken through each ring's line sensitivity, the step study of
doc/ci.rst (section Time steps) moved ``error_codes`` by at most 0.0021 code at 10 ps against
4 ps at tt and ss, so the runs now take 10 ps.

isolation
~~~~~~~~~

Bench ``isolation`` runs two AC analyses of the cell with ``trig`` low, at code 10 and coupling
code 0, on the bias line above with the stand-in of the other 25 cells. In the first, a source in
series with the bias line, between the wire and ``vbias``, drives the line. In the second, the
supply source on the board carries the ripple. Both sweep 1 MHz to 10 GHz at 100 points a
decade. A figure is interpolated linearly in dB over the logarithm of the frequency, which stays
within 0.002 dB of an ideal two-section ladder at that density. A frequency outside the sweep,
or a sweep of fewer than 50 points a decade around it, fails the bench. The attenuation is taken between the cell's own port and its gate, so it does
not depend on where the line is driven or on what else loads it.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``attenuation_db``
     - 20 log10 \|v(vbias) / v(xdut.vg)\| at the predicted f(10), ``f10_ghz`` (row
       ``bias_isolation``, at least 40 dB, stretch)
   * - ``error_db``, ``error_signed_db``
     - magnitude of the attenuation less caslock's ``isolation_db`` (row
       ``isolation_prediction``, at most 3 dB), and the prediction less the simulation
   * - ``attenuation_bank_db``, ``error_bank_db``, ``error_bank_signed_db``
     - the same at ``f10_bank_ghz`` (f(10) with the bank of coupling code 7 on), against
       ``isolation_bank_db``
   * - ``vdd_rejection_db``
     - 20 log10 \|v(vdd_c) / (v(xdut.vg) - v(vdd_c))\| at ``f10_ghz``, from a ripple on the
       cell's supply to the DAC's gate-source voltage (printed, no row)

The frequencies and predictions come from the table of design/predictions.toml that matches the
run's process, supply and temperature.

lockrange
~~~~~~~~~

Bench ``lockrange`` is a command (``python3 -m caslock.lockrange``) that runs the deck body of
``benches/lockrange.sp`` once for each drive frequency, each as its own ngspice process with one
thread in its own folder. The cell runs at code 10 with mid coupling (``cc_2`` high), with the
package model and bias line of the other benches, and ``trig`` rises at 1 ns. ``avg`` is driven by a
source that stands for the locked averager of the array: a sine about VDD less 0.1 V behind a series
resistor and capacitor, with a 20 kohm resistor from ``avg`` to the same DC level. The amplitude and
the series elements are caslock's prediction at the corner (``drive_amp_v``, ``drive_r_ohm``,
``drive_c_ff``), and the bench prints them.

Each run lasts 30 ns. The ring follows the drive when, over 20 to 30 ns, its mean period (rising
crossings of ``n_0`` at the middle of its swing) lies within 0.1% of the drive's period, and the
phase of its edges against the drive spreads by less than 20 degrees. A run whose ring swings less
than 0.2 V, or shows fewer than 4 edges, fails the bench. The first run drives at the predicted
free-running frequency ``lock_f0_ghz`` and must lock. Each edge of the range is then bracketed
from 2.5 predicted half widths out (widened twice at most) and halved five times, and its edge is
the middle of the last bracket, about 14 runs in all with one free-running run. A ring that
locks only after more than 20 ns is counted as not following, so the edges lie slightly inside
those of a longer run.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``lockrange_mhz``
     - half the width between the two edges
   * - ``lockrange_low_mhz``, ``lockrange_high_mhz``, ``center_shift_mhz``
     - the edges and the range's centre less ``lock_f0_ghz``
   * - ``f0_sim_ghz``
     - the ring's frequency with the drive's amplitude at 0
   * - ``error_pct``, ``signed_error_pct``
     - the predicted half width less the simulated one, in % of the simulated (row
       ``lockrange_prediction``, at most 35%), and its sign

Results
-------

``signoff run signoff/array.toml`` on the sources of commit 6544122 (outside CI), with C1 in
fingers of 18.5 by 0.6 um, passed DRC, LVS (82 devices) and pex, and read against the CI run of
commit f127cea with C1 in fingers of 4 by 1 um (worst corner of each row):

.. list-table::
   :header-rows: 1

   * - row (limit)
     - commit f127cea
     - commit 6544122
   * - ``freq_linearity_cell``, R2 (at least 0.98)
     - 0.99319
     - 0.99315
   * - ``compression`` (at least 0.6)
     - 0.6158
     - 0.6148
   * - ``f10_prediction``, % (at most 20)
     - 1.63
     - 1.82
   * - ``slope_prediction``, % (at most 20)
     - 7.44
     - 7.40
   * - ``freq_spread``, sigma/mean of f(10) (at most 0.015)
     - 0.00567
     - 0.00571
   * - ``bias_isolation``, dB (at least 40)
     - 44.42
     - 44.38
   * - ``isolation_prediction``, dB (at most 3)
     - 0.77
     - 0.74
   * - ``recode``, codes (at most 0.1)
     - 0.059
     - 0.063
   * - ``lockrange_prediction``, % (at most 35)
     - 16.4
     - 16.4

With the bank on, ``isolation`` read 42.66, 41.20 and 43.73 dB at tt, ss and ff, against caslock's
42.01, 40.53 and 43.14, and the channel and gate resistance of C1 take up to 0.16 dB of that
(section Bias filter). ``recode``'s ``t_su`` after the step up read 17.27, 18.54 and 15.90 ns. The
extraction holds 223 MOS devices against 319, and a time point of ``fcode_cell`` costs about 0.78
of what it did (doc/ci.rst, section Cost of a time point).

The sizes of the ring and the DAC come from ``python3 -m caslock size targets/osc_cell.toml
--best`` on commit ad39aea (doc/caslock.rst, section Sizing of osc_cell), and those of the bias
filter from the same command on commit 40493a6. Extracted layout with the two-section filter,
``signoff run signoff/array.toml`` on commit 5071b43 (``fcode_cell``, ``recode`` and
``isolation`` at each corner, ``fspread`` over 40 mismatch samples at tt), against caslock's
predictions. DRC, LVS (184 devices and 16 ports) and pex pass, and the cell is 10,278 um². The
run of 22 minutes before it, on commit 747e933 with settle runs of 200 ns, gave the same figures
within 0.02 ns of ``t_su``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz, simulated / predicted
     - 1.192 / 1.184
     - 1.043 / 1.034
     - 1.327 / 1.312
   * - error of f(10), over the simulated value (row ``f10_prediction``, at most 20%)
     - 0.64%
     - 0.85%
     - 1.14%
   * - slope, % of f(10) a code, simulated / predicted
     - 1.016 / 0.994
     - 0.738 / 0.749
     - 1.111 / 1.027
   * - error of the slope (row ``slope_prediction``, at most 20%)
     - 2.2%
     - 1.5%
     - 7.6%
   * - R2 over codes 0 to 20, simulated / predicted (row ``freq_linearity_cell``, at least 0.98)
     - 0.99962 / 0.99969
     - 0.99305 / 0.99410
     - 0.99971 / 0.99958
   * - compression, simulated / predicted (own row ``compression``, at least 0.6)
     - 0.891 / 0.901
     - 0.614 / 0.632
     - 0.908 / 0.886
   * - ``vr`` at code 20, V, simulated / predicted
     - 0.884 / 0.884
     - 0.943 / 0.942
     - 0.788 / 0.787
   * - least VDD (at ``vdd_c``) less the higher of ``vr`` and ``dump`` after ``trig``, V
     - 0.265 (code 20)
     - 0.089 (code 20)
     - 0.457 (code 20)
   * - largest ``vr`` step at ``trig``, %
     - 0.76 (code 0)
     - 0.92 (code 13)
     - 1.56 (code 2)
   * - ``vr`` back within 1% after ``trig``, ns
     - 0
     - 0.56
     - 1.23
   * - attenuation from ``vbias`` to ``vg`` at f(10), dB, simulated / predicted (row
       ``bias_isolation``, at least 40 dB, stretch)
     - 46.59 / 45.82
     - 44.88 / 44.10
     - 47.76 / 47.07
   * - error of the attenuation (row ``isolation_prediction``, at most 3 dB)
     - 0.76
     - 0.78
     - 0.69
   * - attenuation with the bank of code 7 on, dB, simulated / predicted
     - 42.86 / 42.18
     - 41.23 / 40.51
     - 44.14 / 43.53
   * - attenuation from a ripple on ``vdd`` to the DAC's gate-source voltage at f(10), dB
     - 27.8
     - 22.0
     - 28.3
   * - second inference against a fresh start after 0 to 31 / 31 to 0, codes
     - -0.097 / +0.057
     - -0.178 / +0.100
     - -0.092 / +0.055
   * - shift of the reference cell in the stepped ring's codes, 0 to 31 / 31 to 0, as the same
       fraction of both rings (superseded, section Second inference through the line sensitivities)
     - -0.084 / +0.050
     - -0.222 / +0.067
     - -0.086 / +0.050
   * - recode error, the first less the second (row ``recode``, at most 0.1 code), with the
       same fraction (superseded)
     - 0.012
     - 0.044
     - 0.006
   * - largest own gate error after 0 to 31 / 31 to 0, mV
     - 2.94 / 3.51
     - 5.62 / 7.47
     - 2.65 / 3.13
   * - ``t_su`` after 0 to 31 / 31 to 0, ns, simulated / predicted
     - 17.5 / 15.5, 14.7 / 13.4
     - 18.6 / 17.1, 18.2 / 16.7
     - 16.3 / 14.4, 13.7 / 12.5
   * - error of ``t_su`` (the larger of the two)
     - -11.9%
     - -7.8%
     - -12.0%
   * - sigma/mean of f(10) (row ``freq_spread``, at most 1.5%)
     - 0.57%
     -
     -

The two-section filter brought the recode error from 3.00, 4.78 and 2.91 codes (the single
section, on the extracted cell of commit eef1742) to 0.012, 0.044 and 0.006 code, so the row
``recode`` is now met at every corner and is no longer a stretch row. Most of what remains of a
second inference against a fresh start is the bias line's shared shift, which the reference cell
carries as well. At ss the shared part after 0 to 31 (0.22 code) is larger than the stepped ring's
own error against a fresh start, so the own error there has the opposite sign. caslock predicts
the attenuation 0.7 to 0.8 dB low at every corner, and ``t_su`` 8 to 12% short (the design
review, sizing case 9). The ring and DAC figures moved by less than 0.01 GHz, 0.001 of R2 and
0.002 of compression from the single-section cell of commit eef1742, because the filter does not
enter the ring at DC.

Second inference through the line sensitivities
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above took the reference cell's shift to the stepped ring as the same fraction of both
rings' frequencies. At ss that is far from true, because at code 31 the units run compressed and
the ring moves about half as much for a millivolt of line as the reference cell at code 10. The
bench now measures both sensitivities (section recode). ``OMP_NUM_THREADS=1 signoff sim
signoff/array.toml recode --corner CORNER`` on the extracted cell of commit f132b93, the sizes of
commit 2edccab, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - sensitivity of the stepped ring to the line at code 0 / code 31, % a mV
     - 0.918 / 0.837
     - 0.633 / 0.278
     - 1.168 / 1.079
   * - sensitivity of the reference cell (code 10) in the same runs, % a mV
     - 0.891 / 0.891
     - 0.511 / 0.511
     - 1.141 / 1.141
   * - ratio, stepped ring over reference, at code 0 / code 31
     - 1.031 / 0.939
     - 1.240 / 0.544
     - 1.024 / 0.946
   * - second inference against a fresh start after 0 to 31 / 31 to 0, codes
     - -0.096 / +0.057
     - -0.179 / +0.098
     - -0.091 / +0.054
   * - line voltage that the reference cell's shift stands for, 0 to 31 / 31 to 0, mV
     - -0.069 / +0.069
     - -0.146 / +0.138
     - -0.060 / +0.059
   * - shift of the reference cell in the stepped ring's codes, through the sensitivities
     - -0.079 / +0.052
     - -0.120 / +0.084
     - -0.081 / +0.052
   * - the same with the same fraction of both rings, as before
     - -0.084 / +0.050
     - -0.220 / +0.068
     - -0.086 / +0.051
   * - recode error after 0 to 31 / 31 to 0, through the sensitivities
     - -0.017 / +0.005
     - -0.060 / +0.014
     - -0.010 / +0.002
   * - the same with the same fraction, as before
     - -0.012 / +0.007
     - +0.040 / +0.030
     - -0.005 / +0.004
   * - recode error (row ``recode``, at most 0.1 code)
     - 0.017
     - 0.060
     - 0.010
   * - the stepped ring's codes a mV of line, at code 0 / code 31, bench / caslock
     - 0.754 / 0.726, 1.144 / 1.081
     - 0.610 / 0.513, 0.816 / 0.324
     - 0.881 / 0.858, 1.346 / 1.305
   * - ``t_su`` after 0 to 31 / 31 to 0, ns, simulated / predicted
     - 17.3 / 15.2, 14.5 / 13.1
     - 18.4 / 16.9, 17.9 / 16.4
     - 16.0 / 14.1, 13.5 / 12.3

The rows marked as before are the same runs taken through the old conversion, which gives again
the figures that the sign-off run of commit a3d654d printed at ss (+0.0404 and +0.0299 code). The
row ``recode`` still holds at every corner, and at ss with 40% of its margin left instead of 60%.
At ss the shared shift after 0 to 31 was counted nearly twice, so the stepped ring's own error
there turns from slow to fast. The line runs add two transients of 21 ns at each corner.

The codes a millivolt of line is the bench's own cross-check against caslock's kick
characterisation, a DC run of the DAC alone. At tt and ff they agree within 3 to 6%. caslock counts
a code as the nominal unit current, the ring current over ``N0`` plus the code, while the bench
counts the ring's local step in frequency. At ss code 0 the bench's figure is 19% above caslock's.
Taken with the sensitivity, the step from code 0 to 1 there implies that the added unit carries
about 16% less than a base unit (about 3% at tt), which caslock's count leaves out. The cause was
not probed further. At code 31 at ss the local step (3.97 MHz, against 9.97 MHz at code 0) is
compressed, so the bench's figure is 2.5 times caslock's there. The tolerance of ``t_su`` after the
step up at ss is taken from caslock's figure (0.1 code is 0.31 mV there), while the row counts the
local step (0.1 code is 0.12 mV), so that tolerance is 2.5 times looser than the row's code (the
design review, sizing case 11).

The compression at ss is 0.614, 0.014 above the row, and caslock predicted it 2.9% high, within
the 0.03 of margin that the sizing holds. At ss the units run out of headroom at the high codes:
``vr`` at code 20 is 0.943 V, so VDD less ``vr`` is 0.137 V against a steered unit's knee of
0.257 V (caslock's ``saturation_margin_v`` is -0.119 V), and the least headroom after ``trig`` is
0.089 V, most of it lost in the supply's dip just after ``trig``. The row ``dump_headroom`` (VDD
less ``dump``, at least 0.2 V) read a node that sits below ``vr`` and printed 0.227 V at ss on
the earlier cell while the units had 0.115 to 0.198 V. It is replaced by the row ``compression``,
which bounds what the lost headroom does to the code line. ``vr`` back within 1% is now counted
from ``trig``: at ss the step at ``trig`` is 0.92%, but ``vr`` over the stretch from ``trig`` to
the first edge lies more than 1% off, so the figure is 0.56 ns where the earlier count gave 0.

The two crossings were run once outside CI on the extracted cell of commit 9778b02 (the sizes of
ad39aea), with ``OMP_NUM_THREADS=1 signoff sim signoff/array.toml fcode_cell --corner ss --at
temp=-40 --out build/crossing_cold`` for the cold slow crossing (ss, 1.08 V, -40 C) and
``--corner ff --at temp=125 --at vdd=1.08 --out build/crossing_hot`` for the fast hot one (ff,
1.08 V, 125 C). ``fcode_cell`` takes its predictions from the crossing tables of
design/predictions.toml, which it picks by process, supply and temperature.

.. list-table::
   :header-rows: 1

   * - figure, simulated / predicted
     - ss, 1.08 V, -40 C
     - ff, 1.08 V, 125 C
   * - f(10), GHz
     - 0.925 / 0.941
     - 1.419 / 1.384
   * - slope, % of f(10) a code
     - 0.860 / 0.841
     - 0.905 / 0.894
   * - R2 over codes 0 to 20
     - 0.99473 / 0.99471
     - 0.99883 / 0.99950
   * - compression
     - 0.645 / 0.640
     - 0.849 / 0.876
   * - ``vr`` at code 20, V
     - 0.970 / 0.977
     - 0.772 / 0.762
   * - least VDD less the higher of ``vr`` and ``dump`` after ``trig``, V
     - 0.104 (code 20)
     - 0.179 (code 20)
   * - largest ``vr`` step at ``trig``, % (caslock's parking error)
     - 7.39, code 0 (8.88)
     - 11.21, code 0 (11.75)
   * - ``vr`` back within 1% after ``trig``, ns
     - 2.04
     - 3.32

At the cold slow crossing the code line holds the sizing's bounds (compression 0.645, R2 0.99473).
The parking load misses its 1% at both crossings by seven and eleven times, as caslock predicted.
The passives at the opposite extreme to the transistors were not run: ``signoff sim`` refuses
``--at res=...`` on a bench that does not use ``{res}``, and the corner tables tie each process
to its own passives.

The earlier sizing of commit 6907052 (ring 5 / 7.5 um on 150 uA, ``iref`` 17.9 uA) gave f(10) of
1.187, 1.040 and 1.329 GHz, R2 of 0.99962, 0.99269 and 0.99965 and ``vr`` at code 20 of 0.886,
0.944 and 0.791 V at tt, ss and ff, a recode error of 3.01, 4.86 and 2.93 codes and a spread of
0.72% (``signoff run`` on that commit). Its compression at ss was 0.609 (``signoff sim
signoff/array.toml fcode_cell --corner ss`` with the measurement of commit 2fadac4, outside CI), which the present
sizing bound would not have held.

The sizes up to commit c2e01dd were set by hand:

Schematic, ``signoff sim signoff/array.toml fcode_cell --schematic`` on commit 723d9bb, 21 codes
at each corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz
     - 1.392
     - 1.249
     - 1.531
   * - slope, % of f(10) a code
     - 0.86
     - 0.70
     - 0.95
   * - R2 over codes 0 to 20
     - 0.99969
     - 0.99693
     - 0.99978
   * - ``vr`` at code 20, V
     - 0.866
     - 0.932
     - 0.773
   * - largest ``vr`` step at ``trig``, %
     - 1.07 (code 0)
     - 0.86 (code 15)
     - 1.25 (code 3)
   * - ``vr`` back within 1%, ns
     - 0
     - 1.30
     - 1.03

Extracted layout, ``signoff run signoff/array.toml`` on commit 723d9bb (``fcode_cell`` at each
corner, ``fspread`` over 40 mismatch samples at tt). The cell before the steering DAC and the
floating bank (commit 79a25ff) gave f(10) of 1.083, 0.988 and 1.179 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz
     - 1.138
     - 1.011
     - 1.265
   * - slope, % of f(10) a code
     - 0.90
     - 0.72
     - 0.98
   * - R2 over codes 0 to 20 (row ``freq_linearity_cell``, at least 0.98)
     - 0.99974
     - 0.99672
     - 0.99980
   * - ``vr`` at code 20, V
     - 0.864
     - 0.931
     - 0.771
   * - largest ``vr`` step at ``trig``, %
     - 0.75 (code 1)
     - 0.91 (code 17)
     - 1.49 (code 5)
   * - ``vr`` back within 1%, ns
     - 0
     - 0
     - 1.27
   * - sigma/mean of f(10) (row ``freq_spread``, at most 1.5%)
     - 0.64%
     -
     -

Locking range
-------------

``signoff run signoff/array.toml`` on the extracted cell of commit 3c9d3a3 (bench ``lockrange``,
14 runs at each corner):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - free-running frequency, simulated and predicted (GHz)
     - 1.072, 1.063
     - 0.927, 0.924
     - 1.198, 1.186
   * - edges less ``lock_f0_ghz`` (MHz)
     - -82.5, +126.0
     - -61.9, +119.7
     - -89.2, +136.2
   * - half width, simulated and predicted (MHz)
     - 104.3, 111.2
     - 90.8, 105.6
     - 112.7, 120.2
   * - error (row ``lockrange_prediction``, at most 35%)
     - 6.7%
     - 16.4%
     - 6.7%

The range's centre lies 22 to 29 MHz above the predicted free-running frequency, because a ring
that follows the drive sees its bank's load partly carried by the moving ``avg``. The simulated
K/w0 is 0.097, 0.098 and 0.094, under the plan's 0.1 (design review, sizing case 10).

Open points
-----------

On the sizes of commit ad39aea, from ``caslock size --best`` and the ``signoff run`` above:

- f(10) is 1.19 GHz at tt and 1.04 GHz at ss. The plan's floor of 1.3 GHz at ss is gone, and
  caslock takes the highest f(10) at ss that holds the compression bound. The lock and sampling
  budget in cycles at the slowest corner rests on this figure. The coupling sizing of commit
  2edccab predicts lock at mid coupling in 10.7 ns at ss, on 0.924 GHz with the mid bank on.
- The simulated locking range gives K/w0 of 0.097, 0.098 and 0.094 at mid coupling, under the
  plan's 0.1, which caslock meets only in its prediction (section Locking range). The
  averager's own capacitance of 170 fF is an estimate until ``osc_array`` is drawn, and the
  coupling sizing has not been run at the crossings.
- At ss the DAC's top codes run compressed (0.614 against the row's 0.6), because ``vr`` at code
  20 leaves the units 0.137 V against their 0.257 V knee.
- The parking diode misses 1% at tt and ff (predicted 1.34% and 1.25%, simulated steps of 0.74%
  and 1.53%) and misses by far at both crossings (see Results).
- The recode error is met (0.017, 0.060 and 0.010 code at tt, ss and ff on commit f132b93, with
  each ring's line sensitivity), but ``t_su`` is predicted 8 to 12% short, and its measured 17.3,
  18.4 and 16.0 ns leave little of the plan's 20 ns. At ss the tolerance of ``t_su`` after the
  step up counts nominal unit currents and is 2.5 times looser than the row's code (design
  review, sizing case 11). The filter is sized at the three corners only, and neither it nor ``recode`` has
  been run at the crossings.
- The filter is sized for f(10) with the bank of coupling code 7 on, which stands in for the DOM
  coupling code until the coupling is sized.
- The channel resistance in series with the PMOS gate capacitor C1 is not in the kit's model and
  is estimated by hand only (about 14 ohm, doc/caslock.rst, section Models).
- The n-taps inside each DAC row still sit between some pairs of units, so not every counted unit
  has a unit on both sides (section Layout).
