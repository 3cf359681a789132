caslock
=======

caslock sizes ``osc_cell`` from a target file. ``python3 -m caslock size targets/osc_cell.toml``
characterises the ring, the DAC unit and the diode loads with short ngspice runs at every corner
of ``signoff/array.limits.toml`` and at the cold slow crossing, sizes the ring inverters, ``N0``,
``iref``, the DAC unit area, the parking diode and the dump diode, and writes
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
   * - f(10) at tt
     - ``frequency.f10_ghz``
     - 1.5 GHz (aim)
   * - f(10) at the slowest corner
     - ``frequency.f10_floor_ghz``
     - at least 1.3 GHz
   * - least f(10) that ``--best`` keeps
     - ``frequency.f10_least_ghz``
     - 1.0 GHz (20 cycles within a ``t_sample`` of 20 ns)
   * - relative slope
     - ``frequency.slope_pct``
     - 1% of f(10) a code
   * - DAC current at code 10, tt
     - ``dac.i10_min_ua``, ``dac.i10_max_ua``
     - 130 to 150 uA
   * - ``vr`` at code 20 at ss, 1.08 V, -40 C
     - ``headroom.vr20_max``, ``headroom.vr20_aim``
     - at most 0.88 V (aim 0.80 V)
   * - 1-sigma frequency mismatch
     - ``mismatch.sigma_max_pct``
     - at most 0.7%
   * - parking error at codes 0 and 20
     - ``parking.error_max_pct``
     - at most 1% at every corner
   * - ``C_unit``
     - ``bank.c_unit_ff``
     - 8 fF (an input until the coupling is sized)

The search lists the ring inverters to try (``search.rings``, NMOS and PMOS width in two fingers
of 0.13 um) and the ring currents of the characterisation (``search.currents_ua``).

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

*DAC.* The unit's drain current is swept at the gate bias of the diode of 8 units on ``iref``.
The DAC and the ring then agree on a current, I = (N0 + code) I_unit(vr(I)), which is found by
bisection, so a unit that runs out of headroom at high ``vr`` bends the line as it does in the
cell. ``N0`` is the count whose fitted slope over codes 0 to 20 at tt lies nearest the target,
and ``iref`` gives the code-10 current that reaches the f(10) aim at tt, held within the current
window. The unit is then simulated again at the chosen ``iref``, and every prediction comes from
that run.

*Mismatch.* A fixed-seed mismatch run of 40 units on one bias gives the unit's current spread,
and 12 fixed-seed runs of the ring at tt and the code-10 current give the ring's frequency spread.
The DAC's share is the exponent of f against I times the unit's spread over the square root of
the units at code 10. Where the two together exceed the target, the unit grows in area at its own
W/L until the DAC's share fits.

*Parking and dump.* NMOS diodes of 0.5 to 4 um by 0.2 to 1 um are swept behind the parking switch
and alone. The parking diode is the one whose level at the current of codes 0 and 20 lies nearest
the running ``vr`` at every corner. The dump diode carries the steered units, 31 at code 0, and
of the widths that keep VDD less ``dump`` at ``dump.headroom_min_v`` plus ``dump.margin_v`` (0.22 V)
or more at every corner, it is the one whose level lies nearest ``vr`` over codes 0, 10 and 20.
The first rule, a diode at ``vr`` of code 0 at tt alone, gave a 0.75 um diode that left only
0.144 V at ss on the extracted cell, which failed row ``dump_headroom``.

Choice of the ring
------------------

Every candidate ring gets its own ``N0`` and ``iref``. Among those that meet the frequency floor at
the slowest corner and the ``vr`` ceiling at the crossing, the one nearest the f(10) aim at tt is
taken. Where none meets both, ``caslock size`` stops and names, for each target that binds, the
best value that the search reached and the ring that reached it. ``--best`` then writes the
closest sizing instead: of the rings that keep f(10) at the slowest corner at ``f10_least_ghz`` or
more, the one whose ``vr`` at the crossing exceeds the ceiling by the least, because the DAC's
saturation carries the specification's linearity row. Every missed target is written at the top
of both output files and printed.

Cache
-----

Each deck runs in its own folder under ``build/caslock``, named by a hash of the deck and of the
kit's model files, with one thread an ngspice process and as many processes as cores. A folder
whose result file exists is reused, so a second ``caslock size`` on the same targets reads every
run from the cache.

Run time
--------

A benchmark, not a timed test: ``time python3 -m caslock size targets/osc_cell.toml --best`` on
the sources of commit 6907052 with ``design/wiring.toml`` as committed, on a machine of 8 cores
with ``OMP_NUM_THREADS=1``. From an empty ``build/caslock`` it took 430 s of wall time and 57
minutes of processor time (352 s of it for the seven rings at four corners, 104 run folders in
all, 17 MB). The second run read every result from the cache and took 3 s, and wrote the same two
files.

The same day ``make layout`` and ``signoff extract signoff/array.toml osc_cell`` were run again on
that commit, and ``python3 -m caslock wiring`` on the result differed from the committed
``design/wiring.toml`` in three pairs: 0.06 fF on ``pk`` to ``vss``, 0.0006 fF on ``trig`` to
``vss`` and 0.0001 fF on ``icb_2`` to ``pk``. Only the last touches a ring net. The committed file
was kept, so that the cache above stays valid.

Sizing of osc_cell
------------------

On the targets above no ring of the search meets the frequency floor and the ``vr`` ceiling
together, so ``caslock size targets/osc_cell.toml`` stops, and the committed sizes come from
``caslock size targets/osc_cell.toml --best``. Every ring reaches the 150 uA end of the current
window before it reaches the 1.5 GHz aim. The search gave, with the wiring of the extraction of
commit 6907052:

.. list-table::
   :header-rows: 1

   * - ring (um)
     - ``N0``
     - f(10) tt, GHz
     - f(10) ss, GHz
     - slope at ss, %
     - ``vr`` at code 20, ss -40 C, V
   * - 4 / 4
     - 57
     - 1.319
     - 1.089
     - 0.51
     - 1.008
   * - 4 / 6
     - 58
     - 1.259
     - 1.079
     - 0.64
     - 0.993
   * - 5 / 5
     - 57
     - 1.258
     - 1.078
     - 0.65
     - 0.993
   * - 5 / 7.5
     - 58
     - 1.185
     - 1.037
     - 0.77
     - 0.978
   * - 6 / 6
     - 58
     - 1.198
     - 1.045
     - 0.75
     - 0.981
   * - 6 / 9
     - 58
     - 1.118
     - 0.987
     - 0.85
     - 0.964
   * - 8 / 8
     - 57
     - 1.092
     - 0.964
     - 0.89
     - 0.959

The fastest ring reaches 1.09 GHz at ss against the 1.3 GHz floor, and the widest leaves ``vr``
at 0.96 V at the cold crossing against the 0.88 V ceiling. The wiring of the cell (23 fF on
``n_0`` alone) and the fixed loads hold the ring's switched charge near 120 to 150 fF a volt, so
1.3 GHz at ss would need more current than the window allows, which would raise ``vr`` further.
The narrow rings also push the DAC out of saturation at ss, where VDD is 1.08 V, and the slope at
ss falls to half the target. ``--best`` takes the 5 / 7.5 um ring, the one with the least ``vr``
among those above 1.0 GHz at ss after the 6 / 9 and 8 / 8 rings drop below it. The parking diode
misses its 1% at ff (1.56% predicted), because one NMOS diode cannot follow the ring's ``vr`` over
codes and corners.

The mismatch prediction counts the DAC units (0.16%) and the ring (0.29%, from 12 samples), 0.33%
together. The ``fspread`` bench also draws its own bias diode of 8 units in every sample, which the
array shares between its rings, and that adds 0.46% (0.57% in all).

Predictions against the extracted cell
--------------------------------------

``signoff run signoff/array.toml`` on commit 6907052, ``fcode_cell`` and ``levels_cell`` at each
corner and ``fspread`` over 40 samples at tt, against ``design/predictions.toml``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt predicted / simulated
     - ss predicted / simulated
     - ff predicted / simulated
   * - f(10), GHz
     - 1.185 / 1.187
     - 1.037 / 1.040
     - 1.317 / 1.329
   * - error of f(10) (row ``f10_prediction``, at most 20%)
     - 0.14%
     - 0.27%
     - 0.93%
   * - slope, % of f(10) a code
     - 1.002 / 1.016
     - 0.767 / 0.737
     - 1.021 / 1.099
   * - error of the slope (row ``slope_prediction``, at most 20%)
     - 1.4%
     - 3.9%
     - 7.6%
   * - R2 over codes 0 to 20
     - 0.9997 / 0.9996
     - 0.9945 / 0.9927
     - 0.9996 / 0.9997
   * - ``vr`` at code 20, V
     - 0.886 / 0.886
     - 0.944 / 0.944
     - 0.790 / 0.791
   * - ``dump`` at code 0, V
     - 0.743 / 0.748
     - 0.845 / 0.853
     - 0.666 / 0.671
   * - parking error at ``trig``, % (largest over the codes)
     - 1.15 / 0.56
     - 1.43 / 1.19
     - 1.56 / 1.81
   * - sigma/mean of f(10), with the bench's bias diode
     - 0.57% / 0.72%
     -
     -

The parking figure is predicted at codes 0 and 20 from the diode's DC curve and the ring's
running ``vr``, and the bench takes the worst step over all 21 codes, so the two differ in what
they count as well as in value.
