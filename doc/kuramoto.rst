Phase model and DOM study
=========================

The phase model is the independent reference of the array for lock and for the order of DOM over
the cases. It integrates the phases of the 26 rings of ``osc_array`` coupled through the averager
as a mean field, builds the averager from the measured waveform of each ring, and passes it through
a behavioural peak detector. The study on it chooses the DOM coupling code, the code scale of the
pixel map and the sample time. The detector and the ``dom`` bench are not built yet, so every
figure here is the model's. The array's schematic now exists, and its ``lock`` bench locks about
three times slower than this model (doc/osc_array.rst, section Lock against the phase model): the
model leaves out a lag of the coupling, so its lock times and the study's choice rest on a
coupling that the circuit does not have.

Cases
-----

``python3 -m caslock cases --scale 2`` writes the 18 cases to ``tests/cases/cases.toml``. The
fragments are 5 x 5 gratings, step edges, blobs, dips and noise textures of the project's own
making (53 in all, seed 2026), and the kernels are Gabor kernels at four orientations, three
spatial frequencies and four phases (48). Every fragment and kernel is made zero-mean and scaled to
an RMS of 1, so the normalised dot product of a pair is ``sum(x w) / 25`` and the mean square pixel
difference is ``2 - 2 dot``. The 25 differences map to ``code = round(10 + s (x - w))``, clipped to
0 and 20, and the 26th ring takes code 10. For each of 18 dot products spread evenly from -0.8 to
+0.8 the nearest unused pair is taken, with a fragment used at most twice. The picks reach -0.801
to +0.801, each within 0.002 of its target. Twelve of them are edges, four smoothed noise, one a
blob and one a dip.

Any file of this format can be scored with ``python3 -m caslock kuramoto score --cases FILE``.

Model
-----

Each ring's phase obeys ``dtheta/dt = w + K r sin(psi - theta)``, where ``r exp(j psi)`` is the
mean of the 26 ring phasors. K is ``2 pi (K/w0) f(10)`` with K/w0 from caslock's coupling at the
coupling code in use (design/predictions.toml) and f(10) from the measured curve at that code. The
ring's frequency at its code is the measured code line. Coupling code 0 uses ``fcode_cell`` at
every code, and every other coupling code scales that line by its own ratio measured at codes 0,
10 and 20 (``curves_cell``), taken linearly between them. A frequency mismatch can be drawn for
every ring at the 1-sigma spread that ``fspread`` measured (0.568% at tt, used at every corner),
with eight fixed-seed draws.

The averager is the sum of the rings' ``n_0`` waveforms, each rebuilt from its measured mean and
first five harmonics at the ring's code and phase, times the share of one ring that reaches the
averager. That share is the bank's transfer capacitance over 26 avg ports and 170 fF of wire and
detector input, both from caslock's AC run of the bank at the code's f(10). The averager takes the
release step as the forced ``n_0`` levels give way to the running rings, and recovers through its
rppd with 4 ns. The detector is a signal and a replica follower, each an ideal exponential
(``I = 30 uA exp((vb - v)/Vt)`` about its level at the full current) into 1 pF, with 30 uA of sink
before ``trig``, 3 uA from ``trig`` to ``tdel`` at 2 ns, 30 uA after it, and two RC sections of
2.5 kOhm and 0.2 pF into 0.1 pF. These are the plan's values. ``peak_det`` is not sized yet, and
the study must be run again when it is. DOM is the difference of the two outputs.

The inputs are in ``targets/kuramoto.toml`` and ``design/ring_curves.toml``. The curves file is
written by ``python3 -m caslock kuramoto curves`` from the run folders of ``signoff sim
signoff/array.toml BENCH --corner C`` for ``phases_cell`` and ``curves_cell``
(the decks of commit 058687b) on the extracted cell, which is unchanged since commit aa2e683, from
``fcode_cell`` and ``values.csv`` of ``.ci/run`` on a clean clone of commit aa2e683, and from
design/predictions.toml. ``signoff run`` does not run ``phases_cell`` or ``curves_cell``, because no
row uses them, so they are run with ``signoff sim`` whenever the cell changes.

.. list-table:: Measured inputs at code 10 (design/ring_curves.toml)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - f(10), coupling code 0 / 2 / 4, GHz
     - 1.202 / 1.134 / 1.079
     - 1.052 / 0.985 / 0.933
     - 1.338 / 1.267 / 1.209
   * - K/w0 at coupling code 2 / 4
     - 0.052 / 0.105
     - 0.059 / 0.114
     - 0.051 / 0.101
   * - second and third harmonic of ``n_0`` at coupling code 2, % of the fundamental
     - 19.9, 11.9
     - 21.0, 9.7
     - 11.9, 14.2
   * - share of one ring on the averager at coupling code 2 / 4
     - 0.0191 / 0.0230
     - 0.0194 / 0.0233
     - 0.0186 / 0.0224

Starting phases
---------------

``phases_cell`` starts the ring from each of the six ``ic`` states at code 10 and every coupling
code, and reads the phase of the running ring at ``trig`` from its rising edges of ``n_0`` between
3 and 8 ns. The states are numbered ``ic_0 + 2 ic_1 + 4 ic_2``, and they run in the order 3, 1, 5,
4, 6, 2. The states fall in three pairs about 20 to 30 degrees apart, not 60 degrees apart. A
state whose next transition is a falling edge (3, 5 and 6) starts almost where the state after it
starts, because the falling edge is pulled by an NMOS that the DAC does not starve, while a rising
edge waits on the DAC current through ``vr``.

.. list-table:: Start phase of each state at coupling code 2, degrees
   :header-rows: 1

   * - state
     - 3
     - 1
     - 5
     - 4
     - 6
     - 2
   * - tt
     - 67
     - 99
     - 177
     - 211
     - 282
     - 317
   * - ss
     - 69
     - 91
     - 174
     - 200
     - 279
     - 306
   * - ff
     - 99
     - 124
     - 208
     - 236
     - 310
     - 345

The pattern of 5, 5, 4, 4, 4 and 4 rings is turned round the states in this order, and the turn is
kept whose nearest cluster lies furthest from the antiphase axis of the starting mean field. A turn
closer than 25 degrees is refused. At every corner and coupling code the two 5-ring states are 5
and 4, and the nearest cluster lies 46 to 62 degrees from the axis. Ring k takes the states in phase order from state 5. Because the states pair up, the
pattern starts at an order parameter of 0.16 to 0.22, not at the 0.067 of ideal phases, and equal
rings lock sooner than caslock's 1.13/(K/w0) cycles predicts.

Lock of equal codes
-------------------

Every ring at code 10 at mid coupling, from the spread start, for 30 ns, with the ``lock`` bench's
criterion: a ring is locked from the averager cycle after which its period stays within 1% of the
averager's, its phase to the averager changes by less than 20 degrees and r stays at 0.9 or above.
From ``python3 -m caslock kuramoto study`` with the code of commit e6a2c65 and the curves above:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lock time, nominal / latest of 8 draws, ns
     - 6.92 / 7.85
     - 8.02 / 8.03
     - 6.94 / 6.95
   * - caslock's prediction (1.13/(K/w0) cycles), ns
     - 10.16
     - 10.70
     - 9.40
   * - r at the end of the run, least of 8 draws
     - 0.998
     - 0.998
     - 0.998

The order parameter of the nominal run rises from 0.211 at ``trig`` to 0.953 at 5 ns and 0.999 at
8 ns at ss.

The ``lock`` bench on the schematic of ``osc_array`` (CI run of commit 80153fd) locked in 20.35,
12.20 and 20.42 ns at tt, ss and ff, and its locked rings ran 10 to 13% faster than the free
ones, which this model, with no lag in its coupling, cannot do (doc/osc_array.rst).

Study
-----

The study runs the 18 cases at every coupling code from 1 to 7, scales of 1.5, 2, 2.5, 3, 3.5, 4
and 5 codes a unit of pixel difference and sample times of 8 to 18 ns, at each corner, without
mismatch and with each of the eight draws. A point is allowed when DOM rises with the dot product
and its span, DOM of the best case less that of the worst, is at least 20 mV at every corner
without mismatch. Of the allowed points the one is taken whose least R2 over the corners, nominal
and mean over the draws, is greatest.

The floor of 20 mV is ten times the ripple that the model leaves at the outputs. In the cases of
coupling code 7, which all lock, DOM moved by 1.3 to 3.4 mV peak to peak (median 1.3 mV at ss and
2.6 mV at ff) over the last nanosecond before a 16 ns sample, about the 2.1 mV that the plan's
probe left behind one filter section. The plan
sizes the detector for ripple of at most a tenth of the span, so a smaller span would ask for a
slower filter than the one the model runs with.

``python3 -m caslock kuramoto study`` with the code of commit e6a2c65 chose coupling code 2, a scale of 2 codes
and a sample at 16 ns (design/sizes.toml, table ``dom``, and design/kuramoto_study.toml). At ss
that is 15.8 cycles of f(10) with the bank on.

.. list-table:: R2 of DOM against the dot product at the chosen point
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - R2 without mismatch
     - 0.761
     - 0.513
     - 0.638
   * - R2, mean of 8 draws / worst draw
     - 0.541 / 0.418
     - 0.523 / 0.396
     - 0.503 / 0.277
   * - span without mismatch, mV
     - 64.1
     - 23.3
     - 66.6
   * - in-phase start, coupled: R2 / mean of draws
     - 0.873 / 0.875
     - 0.965 / 0.890
     - 0.595 / 0.624
   * - in-phase start, uncoupled: R2
     - 0.001
     - 0.658
     - 0.062
   * - spread start, uncoupled: R2
     - 0.004
     - 0.016
     - 0.036

The model's R2 at the chosen point is below the 0.89 of the stretch row at every corner, and below
the 0.75 of row ``dom_r2`` at ss and ff and in every mismatch draw. The span floor binds. Without it
the best point is coupling code 7 at a scale of 2.5 and 18 ns, with a least R2 of 0.956 but a span
of 4.3 mV, which is the case of the design review's finding 25. With a floor of 10 mV the best point
is coupling code 6 at a scale of 4 and 16 ns, with a least R2 of 0.760 and a span of 11.3 mV. Weak
coupling leaves a wide span, but DOM then depends on where each ring started as much as on its code.

.. figure:: kuramoto_r2_time.png

   R2 against the sample time at coupling code 2 and a scale of 2 (``python3 doc/kuramoto_plots.py``
   from design/kuramoto_study.toml). The solid lines are 0.75 and 0.89.

.. figure:: kuramoto_r2_coupling.png

   R2 and the span against the coupling code at a scale of 2 and a 16 ns sample (the same script).

The spread start with the bank off gives no DOM order at any corner (R2 of 0.004 to 0.036), so an
opened bank switch must fail row ``dom_r2`` with this start. The in-phase start reaches an R2 of
0.873 to 0.965 at tt and ss with coupling, but at ss it still reaches 0.658 without any coupling,
which is why DOM keeps the spread start (finding 23).

Checks of the model
-------------------

The model is held against second calculations in ``tests/test_kuramoto.py``, and the detector in
``tests/test_detector_model.py``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - two rings just inside (0.97 K) and just outside (1.03 K) Adler's locking range
     - locked at ``sin(phase) = 0.97`` and slipping
   * - lock time of equal rings from the spread start, against ``scipy.integrate.solve_ivp``
     - within 1%, and r within 0.002 at every nanosecond
   * - order parameter of the spread pattern on ideal phases, by hand
     - ``sqrt(3)/26 = 0.067``
   * - placements on the plan's loaded phases (0, 92, 136, 180, 272, 316 degrees)
     - four of six at 22 degrees from the antiphase axis, as finding 16 records
   * - half the time step (1 ps)
     - DOM and lock time within 1%
   * - behavioural detector against an ngspice transient of the same averager waveform into two
       npn13G2 followers, 1 pF and the sinks at tt
     - DOM within 2.6%, 7.1% and 5.0% at 6, 14 and 17 ns after ``trig``, with the model high by
       about the drop of the HBT's series resistances; at 10 ns, where DOM crosses zero, the
       model reads 24.1 mV against 19.5 mV, a listed miss

What the model leaves out
-------------------------

The coupling acts on the fundamental alone, and its phase lag is left out. The frequencies of
coupling codes 1 to 7 between codes 0, 10 and 20 follow the shape of the line at coupling code 0.
The mismatch is a frequency error of the ring alone, drawn at the spread measured at tt. The start
phases are measured at code 10. The detector has no base current, series resistance or capacitance
of its own, and its values stand in for a detector that is not sized yet. Rows ``lock_model`` and
``dom_model_rank`` stay pending until the ``lock`` and ``dom`` benches exist to compare with.
