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
the running ``vr`` at every corner. The dump diode sits at ``vr`` of code 0 at tt, where it
carries all 31 steered units, so it lies below ``vr`` at every higher code.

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
