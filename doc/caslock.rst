caslock
=======

caslock sizes ``osc_cell`` from a target file. ``python3 -m caslock size targets/osc_cell.toml``
characterises the ring, the DAC unit and the diode loads with short ngspice runs at every corner
of ``signoff/array.limits.toml`` and at the cold slow crossing, sizes the ring inverters, ``N0``,
``iref``, the DAC unit area, the parking diode, the dump diode and the bias filter, and writes
``design/sizes.toml`` and ``design/predictions.toml``. Both files begin with the command that
wrote them. ``python3 -m caslock schematic`` and ``make netlist`` then rebuild the schematic, the
netlist and the benches' bias generator (``benches/bias.inc``), and ``make layout`` redraws the
cell from the same sizes.

Targets
-------

.. list-table::
   :header-rows: 1

   * - target
     - key in ``targets/osc_cell.toml``
     - value
   * - compression of the code line at every corner and at the cold slow crossing
     - ``compression.min``, ``compression.margin``
     - at least 0.6, sized with 0.03 of margin
   * - R2 of the code line over codes 0 to 20, at the same places
     - ``compression.r2_min``
     - at least 0.99
   * - where the compression is held besides the corners
     - ``compression.crossings``
     - ``ss_cold``
   * - the crossings that are sized for
     - ``crossings``
     - ``ss_cold`` (ss, 1.08 V, -40 C) and ``ff_hot`` (ff, 1.08 V, 125 C)
   * - knee of a DAC unit
     - ``dac.knee_drop_pct``
     - where the current falls 1% below its saturated line
   * - relative slope at tt
     - ``frequency.slope_pct``
     - 1% of f(10) a code
   * - least f(10) at the slowest corner that ``--best`` keeps
     - ``frequency.f10_least_ghz``
     - 1.0 GHz
   * - band of f(10) at the slowest corner within which rings count as equal (the least gate width
       is taken)
     - ``frequency.f10_equal_pct``
     - 0.5%
   * - DAC current at code 10, tt
     - ``dac.i10_min_ua``, ``dac.i10_max_ua``, ``dac.i10_step_ua``
     - 130 to 150 uA, tried in steps of 2.5 uA from the top
   * - 1-sigma frequency mismatch
     - ``mismatch.sigma_max_pct``
     - at most 0.7%
   * - parking error at codes 0 and 20
     - ``parking.error_max_pct``
     - at most 1% at every corner and crossing
   * - VDD less the dump node
     - ``dump.headroom_min_v``, ``dump.margin_v``
     - at least 0.2 V, sized with 0.02 V of margin
   * - K/w0 at mid coupling (code 4), every corner
     - ``coupling.k_min``
     - at least 0.1
   * - predicted lock at mid coupling, 1.13 / (K/w0) cycles at the slowest corner's frequency with
       the mid bank on
     - ``coupling.lock_max_ns``
     - at most 13 ns
   * - side of the ``C_unit`` cap_cmim
     - ``coupling.sides``, ``coupling.side_step``
     - 1.14 to 4 um, refined to 0.02 um
   * - the averager's capacitance besides the cells' ``avg`` ports, and its bias resistor
     - ``coupling.avg_external_ff``, ``coupling.avg_bias_kohm``
     - 170 fF (an estimate until ``osc_array`` is drawn) and 20 kohm
   * - bias filter attenuation from ``vbias`` to ``vg`` at every corner, at f(10) with the bank
       of ``filter.coupling_code`` on
     - ``filter.attenuation_min_db``, ``filter.margin_db``, ``filter.coupling_code``
     - at least 40 dB, sized with 0.5 dB of margin, with the bank of code 7 on (until the DOM
       coupling code is chosen)
   * - gate area of the filter capacitor C1
     - ``filter.c1_area_max_um2``
     - at most 600 um², in devices of 27 fingers of 18.5 um by 0.6 um (``c1_w``, ``c1_l``,
       ``c1_ng``), whose channel and gate resistance cost at most 0.32 dB at f(10) (the osc_cell
       document, section Bias filter)
   * - rppd of the two sections
     - ``filter.rppd_widths``, ``filter.rppd_length_min``, ``filter.rppd_length_max``,
       ``filter.rppd_length_step``
     - 0.5, 1, 2 or 4 um wide, 0.5 to 20 um long in steps of 0.1 um
   * - ``t_su``, the time after a code step 0 to 31 or 31 to 0 after which the stepped cell's
       own gate error stays within 0.1 code
     - ``filter.t_su_max_ns``
     - at most 20 ns at every corner

The compression is the local slope of the code line at code 20 over its local slope at code 0,
each a straight fit over five codes (16 to 20 and 0 to 4). It is the same figure that the
``fcode_cell`` bench prints (``caslock.measure.compression``). On a line that bends evenly, a
compression of 0.6 goes with an R2 of 0.993, and an R2 of 0.99 allows about 0.54. The frequency of
the ring at the slowest corner is not a target any more: among the sizings that hold the bounds,
caslock takes the one with the highest f(10) at the slowest corner, because DOM needs the ring's
cycles within ``t_sample`` more than it needs a straight code line.

The search lists the ring inverters to try (``search.rings``, NMOS and PMOS width in two fingers
of 0.13 um) and the ring currents of the characterisation (``search.currents_ua``). The Magic
scripts drew every ring of the search, the DAC unit up to 6 by 2 um and the diodes over their
whole grid clean in DRC and LVS (the osc_cell document, section Layout), so the search carries no
bound from the layout.

Models
------

*Ring.* Each candidate ring is simulated at three currents at each corner, fed by an ideal current
into ``vr``, with every fixed load of the cell: the loop gates, the ``ic`` drivers, the bank at
coupling code 0 with its inner nodes floating, the parking load and the ``vr`` decoupling
capacitor. The wiring is every capacitor of the last extraction that touches a ring net
(``design/wiring.toml``, written by ``python3 -m caslock wiring`` from the netlist of ``signoff
extract``), kept between the nets it joins. Each finger is its own device with the source and
drain strips that Magic extracts and ``pre_layout=0``, as in the extracted netlist. A deck with
the fingers merged into one device of ``ng=2``, or with the kit's pre-layout junctions, gave a
frequency 9% off the extracted cell at tt and 140 uA, where the split deck came within 0.6%.

The model is f = I / (k C vr(I)). The product k C, the charge that the ring moves a cycle for
each volt of ``vr``, is one constant at each corner (the mean over the three points), and ln vr
is a quadratic in ln I through the three points. The fit leaves at most ``ring_fit_pct`` of
``design/predictions.toml`` between the model and the characterised points.

*DAC.* Two units are swept at the gate bias of the diode of 8 units on ``iref``: a base unit with
its drain on the swept node, and a steered unit that reaches the node through its share of a
binary group's switch (0.4 um by 0.13 um a unit, held on). The DAC and the ring then agree on a
current, I = N0 I_base(vr) + code I_steered(vr), with vr = vr(I), which is found by bisection, so a
unit that runs out of headroom at high ``vr`` bends the line as it does in the cell. The knee of
each unit is the voltage below VDD at which its current falls ``dac.knee_drop_pct`` below the
line fitted through its saturated part (0.3 to 0.6 V below VDD), interpolated between the sweep's
10 mV steps. The steered unit's knee holds the switch's drop. At 1% the base unit's knee is 0.23 V
at every corner and crossing, and the steered unit's is 0.24 V at tt, 0.26 V at ss and 0.27 V at
the cold slow crossing (design/predictions.toml, ``unit_knee_v`` and ``steered_knee_v``).
``saturation_margin_v`` is VDD less ``vr`` at code 20 less the steered knee, and is negative where
the top codes run compressed. For each code-10 current of the window, from the top down, ``N0``
is the count whose fitted slope over codes 0 to 20 at tt lies nearest the target, and ``iref``
gives that current. The highest current whose line holds the compression and R2 bounds is kept.
The unit is then simulated again at the chosen ``iref``, every prediction comes from that run,
and a bound that the re-run line misses is reported as a miss.

*Mismatch.* A fixed-seed mismatch run of 40 units on one bias gives the unit's current spread,
and 12 fixed-seed runs of the ring at tt and the code-10 current give the ring's frequency spread.
The DAC's share is the exponent of f against I times the unit's spread over the square root of
the units at code 10. Where the two together exceed the target, the unit grows in area at its own
W/L until the DAC's share fits.

*Parking and dump.* NMOS diodes of 0.5 to 4 um by 0.2 to 1 um are swept behind the parking switch
and alone, at every corner and crossing. The parking diode is the one whose level at the current
of codes 0 and 20 lies nearest the running ``vr`` at every corner and crossing. Where no diode
holds the target everywhere, the one that is best at the corners is taken, because only the
corners are signed off, and the figure that it leaves at each crossing is written down as a miss
with the best that any one diode reaches over all five. The dump diode carries the steered units,
31 at code 0. The dump node settles where the diode carries what those units give at the node's
own level, which is found from the steered unit's curve. An earlier rule took the units' current
at ``vr`` instead, which put ``dump`` 20 to 25 mV low at ss at codes 10 and 20. Of the widths that
keep VDD less ``dump`` at ``dump.headroom_min_v`` plus ``dump.margin_v`` (0.22 V) or more at every
corner, the dump diode is the one whose level lies nearest ``vr`` over codes 0, 10 and 20.
The first rule, a diode at ``vr`` of code 0 at tt alone, gave a 0.75 um diode that left only
0.144 V at ss on the extracted cell, which failed row ``dump_headroom``.

*Bias filter.* The filter is a ladder of two sections: rppd R1 from ``vbias`` to ``vf``, the
PMOS gate capacitor C1 from ``vf`` to VDD, and rppd R2 from ``vf`` to ``vg``, whose capacitance C2
is the gates of the DAC units. Above both corners the attenuation goes as 1/(w^2 R1 C1 R2 C2),
so two sections give 40 dB with a slower time constant of about 4 ns, where one section needs
15 ns or more. Each corner's elements come from one characterisation run each:

* every rppd width of the grid at 1 um and 10 um of length, across 50 mV, which gives the head
  and the sheet at the corner's resistor models and temperature (the kit's rppd is linear in its
  length),
* one C1 device (``c1_ng`` fingers of ``c1_w`` by ``c1_l``) with its gate on an ideal copy of the bias line's
  level and source, drain and bulk on VDD, in an AC sweep from 1 MHz to 10 GHz, and the output
  resistance and capacitance of the generator's diode of 8 units,
* the whole cell with ``trig`` low and its DAC gate held at the bias level by an ideal copy of the
  line: an AC sweep of the gate at codes 0, 10 and 31 (C2), a DC step of 1 mV on the gate (the
  ring current that a millivolt moves, in units of the code's unit current), and a transient of
  the code step 0 to 31 and 31 to 0 that records the current the held gate takes as the switches,
  the dump node and the parked ``vr`` move. That current is the kick.
* the chosen ring with the bank of ``filter.coupling_code`` on and the averager held at VDD less
  0.1 V, at the three currents of the search, for f(10) with the bank on.

The attenuation is that of the ladder from its input to ``vg`` with each capacitor's admittance at
the frequency (the characterised C1 and C2 include their conductance). Every pair of rppd of the
grid and every count of C1 devices within the area bound is tried, and of the ladders that give
the attenuation with its margin at every corner at f(10) with the bank on, the one with the
shortest slower time constant at its slowest corner is taken; ladders within 0.5% of the shortest
count as equal, and the smallest of them in area wins. Where none gives the attenuation, ``caslock
size`` stops and names the best attenuation reached and the corner where it falls short.

``t_su`` is found on the bench's bias line: the diode with its output resistance and capacitance,
100 ohm of wire, the stepped cell, a reference cell and a stand-in for the other 24 cells, each
cell with the corner's R1, C1, R2 and C2. The kick's current is driven into the stepped cell's
gate, the network is stepped by the trapezoidal rule for 400 ns, and the stepped gate less the
reference gate is the own error. ``t_su`` is the time after the step from which that error stays
within 0.1 code at the code stepped to (``tolerance_up_mv`` and ``tolerance_down_mv``), and an
error still outside it at 400 ns fails the sizing. The PMOS gate capacitor holds its value over
the corners within 6% (8.98, 9.51 and 10.01 fF/um² at ss, tt and ff for 0.6 um fingers), against 10% for cap_cmim,
in a seventh of the area. The kit's MOS model is quasi-static, so the channel resistance in series
with C1 is not simulated and the attenuation above holds none of it. The ``c1_channel`` bench
measures it for the drawn fingers: about 8 ohm in all at tt, which costs 0.17 to 0.32 dB at f(10)
at the corners (the osc_cell document, section Bias filter).

*Coupling bank.* The bank is sized for lock at mid coupling (code 4, the group of four units).
The averager is taken as the mean field of 26 rings locked in phase. Seen from one cell's ``avg``
port, the other 25 banks and the averager's own capacitance form a source whose amplitude is the
fundamental of their ``n_0`` times 25 Y_t / (25 Y_a + jwC_ext), behind an impedance of 1 / (25 Y_a
+ jwC_ext). Y_t is the bank's transfer admittance from ``n_0`` to ``avg`` and Y_a the cell's own
``avg`` port with ``n_0`` held. C_ext (``coupling.avg_external_ff``, 170 fF) stands for the
averager's wire and the detector's input until ``osc_array`` is drawn, and the 20 kohm bias
resistor sits beside it. The short-circuit current that this source drives into ``n_0`` is the
injected current I. Each corner and coupling code takes three characterisation steps:

* an AC sweep of two copies of the bank at the coupling code with the extracted wiring of ``avg``
  and the inner nodes, one driven from ``n_0`` (Y_t) and one from ``avg`` (Y_a), which counts the
  switches' on-resistance, the off groups and the bottom plates,
* the ring at the corner's code-10 current with its ``avg`` port on that source impedance held at
  VDD less 0.1 V, for the frequency with the bank on and the fundamental of ``n_0``,
* 16 copies of that run with a charge of 0.5 fC put into ``n_0`` in 10 ps, spread over one cycle
  from 7 ns on. The lasting shift of the edges after 10 ns, over the charge, is the phase
  response g(x) of ``n_0`` in rad/C.

Adler's half width of the locking range for a sine current of amplitude I is |g_1| I / (4 pi) in Hz,
where g_1 is the first harmonic of g(x), and K/w0 is that half width over the frequency. Equal rings
from the spread start are taken to lock after 1.13 / (K/w0) cycles. The smallest side of the
cap_cmim unit (``coupling.sides``, then halved down to 0.02 um) is taken that gives K/w0 of at least
``coupling.k_min`` at every corner and a predicted lock within ``coupling.lock_max_ns`` at the
corner with the lowest frequency with the mid bank on. Where no side of the grid meets both,
``caslock size`` stops with the target that binds, and ``--best`` takes the side that misses them by
the least relative amount. The ring of the search is characterised with the side of the sizes file,
so the chosen ring is characterised again with the new side at every corner and crossing, and its
code line must still hold the compression and R2 bounds. The search itself is settled by passes
(section Passes).

The model takes the injected current as a pure sine at the ring frequency, so the harmonics of
the averager and the shift of the range's centre by the bank's changed load when locked are not
in it. The figure that ``lockrange`` measures is the half width, which the centre's shift does not
move.

Choice of the ring
------------------

Every candidate ring gets its own code-10 current, ``N0`` and ``iref``. Among those that hold the
compression and R2 bounds at every corner and at the crossings named in ``compression.crossings``,
the one with the highest f(10) at its slowest corner is taken. Rings whose f(10) there lies within
``frequency.f10_equal_pct`` (0.5%) of the highest count as equal, and of those the one with the
least gate width (wn plus wp) is taken, then the faster. The ring model's fit leaves 0.2 to 1.2%
between itself and its own characterised points (``ring_fit_pct``), and the prediction of f(10)
came within 0.4 to 1.4% of the extracted cell, so a smaller difference is no ground for a choice,
and a smaller ring loads the bank and the DAC less. Where none holds them, ``caslock
size`` stops and names, for each bound that binds, the best value that the search reached and the
ring that reached it. ``--best`` then writes the closest sizing instead: of the rings that keep
f(10) at the slowest corner at ``f10_least_ghz`` or more, the one that misses the bounds by the
least relative amount. A ring whose characterisation gives no frequency at some corner (the
widest ring of the search is too slow at 110 uA to show four edges in the 6 ns window) is left out
with its reason. The parking, dump and mismatch targets are checked after the choice. Every missed
target is written at the top of both output files and printed.

Passes
------

The ring search and the unit's characterisation run on the sizes file that ``caslock size`` is
given: the ring decks carry its bank side, parking diode and loads, and the units are biased at its
``iref``. A pass that writes sizes other than those it read is therefore followed by another pass
on its own output, and the sizing ends when a pass writes back what it read, the fixed point that
a second run would reproduce. Each pass that moves a value prints it (``pass 1 moved
bank.c_unit_side 2.26 -> 2.04``). After ``PASSES`` (3) passes without that, ``caslock size``
stops and names what the last pass moved, and ``--best`` writes the last pass with that miss at
the top of both files. ``design/predictions.toml`` records the passes (``[sizing] passes``).

Cache
-----

Each deck runs in its own folder under ``build/caslock``, named by a hash of the deck and of the
kit's model files, with one thread an ngspice process and as many processes as cores. A folder
whose result file exists is reused, so a second ``caslock size`` on the same targets reads every
run from the cache.

Run time
--------

A benchmark, not a timed test: ``time python3 -m caslock size targets/osc_cell.toml --best`` on
a machine of 8 cores with ``OMP_NUM_THREADS=1``. On the sources of commit 6907052 (seven rings at
four points) it took 430 s of wall time and 57 minutes of processor time from an empty
``build/caslock``, and 3 s from the cache. On the sources of commit 888a141 (ten rings at the
three corners and the cold slow crossing, 120 ring runs, and the units and diodes at five points)
with ``CASLOCK_WORKERS=6``, while a sign-off run and layout builds shared the machine, the cold
run took 12.5 minutes of wall time and 43 minutes of processor time. It then stopped at the
10 / 15 um ring, which gave no frequency at the cold slow crossing, and caslock was changed to
leave such a ring out. The next run read every ring from the cache and took 53 s.

The bias filter adds 24 decks: at each corner the rppd grid, the gate capacitor, three runs of the
held DAC gate (codes 10, 0 to 31 and 31 to 0) and the ring at three currents with the bank on. On
the sources of commit d2ae945, with everything else in the cache, a run with these decks cold took
103 s of wall time and 9 minutes of processor time, and a run from the cache 24 s.

The coupling bank adds 18 decks for each corner, coupling code and side tried (the bank's AC run,
the ring on the averager's source and 16 impulse runs), 810 decks in all for nine sides at
code 4 (five of the grid and four halvings) and the seven codes at the chosen side, and the chosen ring again at every
corner and crossing. On the sources of commit 2edccab, with the ring search in the cache, the run
took 571 s of wall time. ngspice keeps a second thread busy unless ``OMP_WAIT_POLICY=passive`` is
set, which ``caslock`` and CI set: eight copies of one ring deck on the 8 cores took 99 s without it
and 3.9 s with it, against 2.9 s for one copy alone.

The same day ``make layout`` and ``signoff extract signoff/array.toml osc_cell`` were run again on
that commit, and ``python3 -m caslock wiring`` on the result differed from the committed
``design/wiring.toml`` in three pairs: 0.06 fF on ``pk`` to ``vss``, 0.0006 fF on ``trig`` to
``vss`` and 0.0001 fF on ``icb_2`` to ``pk``. Only the last touches a ring net. The committed file
was kept, so that the cache above stays valid.

Sizing of osc_cell
------------------

``python3 -m caslock size targets/osc_cell.toml --best`` on the sources of commit ad39aea, with
``design/wiring.toml`` as committed (the extraction of the 5 / 7.5 um ring of commit 6907052),
gave the search below. Each ring is shown at the highest
code-10 current of the window that holds the bounds (at least 0.63 with the margin, and R2 of
0.99), or at the bottom of the window where none does. The 10 / 15 um ring was left out, because
at 110 uA at the cold slow crossing it ran too slowly to count in the characterisation window.

.. list-table::
   :header-rows: 1

   * - ring (um)
     - ``N0``
     - I10 at tt, uA
     - f(10) ss, GHz
     - compression ss
     - R2 ss
     - compression ss -40 C
     - R2 ss -40 C
   * - 4 / 4
     - 58
     - 130.0
     - 1.025
     - 0.575
     - 0.99106
     - 0.565
     - 0.99039

   * - 4 / 6
     - 59
     - 132.5
     - 1.012
     - 0.637
     - 0.99434
     - 0.664
     - 0.99542

   * - 5 / 5
     - 58
     - 132.5
     - 1.010
     - 0.636
     - 0.99432
     - 0.660
     - 0.99530

   * - 5 / 7.5
     - 58
     - 147.5
     - 1.026
     - 0.639
     - 0.99447
     - 0.663
     - 0.99540

   * - 6 / 6
     - 58
     - 147.5
     - 1.034
     - 0.631
     - 0.99406
     - 0.638
     - 0.99463

   * - 6 / 9
     - 58
     - 150.0
     - 0.986
     - 0.702
     - 0.99630
     - 0.730
     - 0.99723

   * - 8 / 8
     - 57
     - 150.0
     - 0.963
     - 0.727
     - 0.99713
     - 0.752
     - 0.99776

   * - 8 / 12
     - 57
     - 150.0
     - 0.889
     - 0.801
     - 0.99864
     - 0.808
     - 0.99877

   * - 10 / 10
     - 56
     - 150.0
     - 0.887
     - 0.806
     - 0.99873
     - 0.809
     - 0.99881

The 6 / 6 um ring on 147.5 uA is committed, because it holds both bounds with the highest f(10)
at ss (1.034 GHz). The 4 / 4 um ring is faster, but even at 130 uA its line compresses to 0.575
at ss and 0.565 at the cold slow crossing. The 5 / 7.5 um ring of the earlier sizing holds the
bounds only below 150 uA (0.629 at ss on 150 uA), and at 147.5 uA it is 0.8% slower at ss than
6 / 6. A wider ring buys headroom at the cost of frequency: 6 / 9 um reaches a compression of 0.70
for 4.6% less f(10) at ss, and 8 / 12 um 0.80 for 14%. The DAC unit stays at 3 um by 1 um, sized
for matching, because the ring side holds the bounds. A wider unit would barely move its knee (the
plan's finding on the DAC's headroom).

That search ran with the 2.26 um bank unit of the sizes file then, and commit 2edccab sized the
unit to 2.04 um after it. On the sources of commit 243e9cf, a cold run from an empty
``build/caslock`` on the committed sizes (2.04 um) read the 5 / 7.5 um ring on 150 uA as holding
the bounds (0.631 at ss, R2 0.99406) and 0.2% faster at ss than 6 / 6 (1.039 against 1.037 GHz),
and chose it, with ``iref`` 17.9 uA and a 2.08 um unit (646 s of wall time on 8 cores). The
committed sizes were not the fixed point of the rule then. With the equal band of 0.5% and the
passes (sections Choice of the ring and Passes), the same cold run on the same sizes keeps the
6 / 6 um ring, the lesser gate width of the two, and wrote ``design/sizes.toml`` back unchanged
in one pass (586 s). It wrote ``design/predictions.toml`` within 0.093% of the committed file,
all in the coupling figures at ss and ff and in the sixth digit at tt, whose lines came from the
search on the 2.26 um unit in the committed run. The largest change, 0.09% of ``lock_ns`` and
``lockrange_mhz`` at ss, is far inside what any row reads of them. Commit 6544122, which re-sized
the filter for C1's new fingers in two passes, wrote the predictions of that run.
``design/ring_curves.toml`` and the phase model's study keep the K/w0 of the earlier file, which
lie within 0.08% of the new one at every corner and coupling code; they are not run again for it.

The strict ``python3 -m caslock size targets/osc_cell.toml`` holds the compression and R2 bounds
and then stops at the parking target: "no parking diode holds vr within 1% at every corner and
crossing; the best over all of them leaves 7.40%". The committed sizes therefore come from
``--best``, whose parking diode (1.65 um by 0.35 um, unchanged) is the best at the three corners
and misses by 1.34% at tt, 0.92% at ss and 1.25% at ff, and by 8.88% at the cold slow crossing
and 11.75% at the fast hot one. Over the five points, one NMOS diode does not follow the running
ring's ``vr`` across temperature and supply together.

The mismatch prediction counts the DAC units (0.16%) and the ring (0.28%, from 12 samples), 0.32%
together. The ``fspread`` bench also draws its own bias diode of 8 units in every sample, which the
array shares between its rings, and that adds 0.46% (0.56% in all).

Predictions against the extracted cell
--------------------------------------

``signoff run signoff/array.toml`` on commit ad39aea, ``fcode_cell`` at each corner and
``fspread`` over 40 samples at tt, against design/predictions.toml (predicted / simulated):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), GHz
     - 1.184 / 1.190
     - 1.034 / 1.042
     - 1.312 / 1.327

   * - error of f(10) (row ``f10_prediction``, at most 20% of the simulated value)
     - 0.44%
     - 0.74%
     - 1.12%

   * - slope, % of f(10) a code
     - 0.994 / 1.014
     - 0.749 / 0.739
     - 1.027 / 1.110

   * - error of the slope (row ``slope_prediction``, at most 20%)
     - 2.0%
     - 1.4%
     - 7.5%

   * - R2 over codes 0 to 20
     - 0.99969 / 0.99959
     - 0.99410 / 0.99294
     - 0.99958 / 0.99968

   * - compression
     - 0.901 / 0.891
     - 0.632 / 0.614
     - 0.886 / 0.905

   * - ``vr`` at code 20, V
     - 0.884 / 0.884
     - 0.942 / 0.943
     - 0.787 / 0.789

   * - parking error at ``trig``, % (largest over the codes)
     - 1.34 / 0.76
     - 0.92 / 0.89
     - 1.25 / 1.51

   * - sigma/mean of f(10), with the bench's bias diode
     - 0.56% / 0.57%
     -
     -

The bias filter's predictions were held against ``signoff run`` on commit 5071b43 (the osc_cell
document, section Results): the attenuation at f(10) came out 0.69 to 0.78 dB above caslock's
figure at every corner (row ``isolation_prediction``, at most 3 dB), and the settling time of the
gate after a code step 8 to 12% above caslock's ``t_su``.

The compression is predicted 2.9% high at ss and 2.1% low at ff. At the two crossings (doc/osc_cell.rst,
section Results) it came within 0.8% at the cold slow crossing and 3.1% high at the fast hot one.
The parking figure is predicted at codes 0 and 20 from the diode's DC curve and the ring's
running ``vr``, and the bench takes the worst step over all 21 codes, so the two differ in what
they count as well as in value. The figures of the earlier sizing (commit 6907052) are in the
osc_cell document, section Results.
