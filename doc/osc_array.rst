osc_array
=========

``osc_array`` is the array of the inference block without its detector: 26 ``osc_cell`` rings on
one averager, the bias generator with the shared bias line, and the averager's DC path and reset
switch. Its schematic is written by ``python3 -m caslock schematic`` from
``xschem/osc_array.sch.j2`` and the sizes of ``design/sizes.toml``, and netlisted by
``make netlist`` into ``netlist/osc_array.spice``. Its layout comes in Release 3, so signoff holds
the array's rows on the schematic until then (the items ``ROW/schematic``), and the rows
themselves stay in ``signoff/pending``. In those runs signoff supplies ``osc_cell`` as its
schematic too, so every array figure below is of the schematic cell, which runs about 20% faster
than the extracted cell (f(10) of 1.45 GHz against 1.19 GHz at tt with the bank off).

The cell
--------

* **Rings.** 26 instances ``x0`` to ``x25`` of ``osc_cell``, each placed as its own instance
  (never ``m=``), through the symbol ``xschem/osc_cell.sym``, which the same command writes from
  the cell's port list. The netlist carries no copy of ``osc_cell``; signoff and the tests take it
  from ``netlist/osc_cell.spice``.
* **Bias generator.** A diode of ``[bias] diode_units`` (8) DAC units, source and bulk on
  ``vdd``, gate and drain on ``iref``. The port ``iref`` is the shared bias line, which feeds the
  ``vbias`` port of every cell, where each cell's two-section filter takes it.
* **Averager.** The 26 ``avg`` ports are joined on ``avg``. An rppd ``RAVG`` joins ``avg`` to its
  bias node ``avg_bias``, and a PMOS ``MAVG`` (gate on ``trig``) shorts the two while ``trig`` is
  low, so the averager is back at its bias between inferences. ``avg_bias`` is a port until
  ``peak_det`` makes it; the benches drive it through a stand-in of 0.1 V below ``vdd`` behind
  1 kOhm, decoupled to ``vdd`` by 20 pF for the charge of the release step.

Ports
-----

The ports follow the order of onn_core's (architecture, section Ports of onn_core), for the parts
that the array has.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply and ground
   * - ``iref``
     - inout
     - reference current into the bias generator; the shared bias line
   * - ``code<k>_<b>``
     - input
     - DAC bit b of ring k (k = 0 to 25, b = 0 to 4, ``code<k>_4`` the MSB)
   * - ``ic<k>_<s>``
     - input
     - value forced on node ``n_<s>`` of ring k while ``trig`` is low
   * - ``cc_0`` to ``cc_2``
     - input
     - coupling code, shared by all rings
   * - ``trig``
     - input
     - high closes the ring loops and opens the averager's reset switch
   * - ``avg``
     - inout
     - the averager, the detector's input
   * - ``avg_bias``
     - inout
     - the averager's bias node, which ``peak_det`` is to make

Sizing: ``python3 -m caslock array``
------------------------------------

The command (caslock/array.py, with the rppd arithmetic in caslock/coupling.py) reads
``targets/osc_array.toml``, the phase model's settings (``targets/kuramoto.toml``) and curves
(``design/ring_curves.toml``). It writes the ``[averager]`` and ``[placement]`` block of
``design/sizes.toml`` and the ``[array]`` block of ``design/predictions.toml``; ``caslock size``
and the Kuramoto study keep both blocks when they rewrite their own parts.

* The averager's capacitance is 26 ``avg`` ports at the mid bank (caslock's AC run of the bank,
  from the curves) and 170 fF of wire and detector input: 1412, 1460 and 1355 fF at tt, ss and ff.
* The rppd is 1 um wide and as long as a time constant of 4 ns needs at tt with the rppd
  characterised there: 10.76 um, 2834, 3167 and 2539 Ohm at tt, ss and ff, so 4.00, 4.62 and
  3.44 ns. It shunts the mean field by 0.07% at the ring frequency.
* The reset switch is 2 um wide (a target, not sized).
* The release step is the averager's share of the rings' running mean of ``n_0`` at code 10 less
  their parked levels for the placement: -127.8, -82.0 and -174.1 mV at tt, ss and ff. Recovering
  through the rppd alone, it leaves -1.42, -1.67 and -0.93 mV 18 ns after ``trig``, the
  prediction that the lock bench holds its averager level against.
* The placement of the spread start is the phase model's choice on the measured phases at mid
  coupling at tt (the same at every corner and at coupling code 2): ring k takes state
  ``5 4 6 2 3 1`` in turn, which keeps every cluster at least 55 degrees from the antiphase axis.
  ``caslock schematic`` writes it into ``benches/array_ic.inc``, and the cell's ``iref`` into
  ``benches/array.inc``.

Benches
-------

Both decks start from the operating point with ``trig`` low, feed ``vdd`` through the package
model of the cell benches (1 nF on the board, 0.2 Ohm and 0.5 nH), drive ``iref`` with the cell's
reference current and ``avg_bias`` with the stand-in above. They set ``.options klu abstol=1e-10``:
the ideal sources that drive the 26 cells' gates carry currents of pA, and at the default abstol
of 1 pA the first time steps did not converge ("timestep too small" at 20 to 50 fs, in probes with
both solvers), and KLU solves the operating point in 21 s against 52 s.

A time point of the 26 cells cost about 0.13 s of one core whatever the step on the schematic
with every unit an instance, and about half that on the merged schematic (``fcode`` took 2.8 to
2.9 s of a core a simulated ns in the CI run of commit f127cea, against 3.9 to 6.4 before). The
step is held at its most by the rings' edges at any setting tried, so the decks set the largest
step that keeps the frequency: in a probe at tt of 6 ns, f(10) read 1.20416 GHz at a 2 ps step,
1.20410 at 5 ps, 1.20397 at 10 ps and 1.20355 at 20 ps (0.05% low). Both benches run at 20 ps,
which the step study of doc/ci.rst (section Time steps) kept against 4 ps.

* ``fcode``: coupling off, codes 0 to 20 on every ring together, one transient a code, ``trig`` at
  1 ns, frequency from 3 ns after ``trig`` to 8 ns (fcode_cell's window ends at 10 ns). Every ring
  starts from fcode_cell's ic state, so the rings switch together and share the supply's ripple; a
  spread start read f(10) 0.3% lower over the first 5 ns in the same probe. It prints the R2 of
  every ring, the worst (``r2``, row freq_linearity) and its ring, and the mean f(10), slope and
  spread over the rings.
* ``lock``: codes 10, mid coupling (code 4), the spread placement. The lock run holds ``trig``
  high from 1 to 31 ns and ends at 32 ns. The free run repeats the start with 1 nF on ``avg``, so
  that the banks load ``n_0`` as in the lock run but couple nothing, to 8 ns. ``python3 -m
  caslock.lock`` takes every ring's own frequency and starting phase from the free run, runs the
  phase model with them and caslock's K/w0 at mid coupling (at the rings' mean frequency), and
  judges the lock run by the criterion of the architecture (section Benches), which the model's
  lock time uses too (``measure.lock_start``): from an edge of the averager on, every ring's period
  within 1% of the averager's, its phase to the averager steady within 20 degrees, and the order
  parameter of the 26 phases at least the floor, for the rest of the 30 ns. The floor is 0.9, or
  the model's locked r of the sample less 0.05 where that is lower. The averager's edges are its
  rising crossings of its running mean over one ring period, with a hysteresis of a fifth of its
  late half swing. A ring that never locks prints the run length. It prints ``t_lock_ns``,
  ``r_end``, the model's lock time and ``model_ratio``, the averager's half swing over the last
  5 ns (the detector bench's largest stimulus), its level 18 ns after ``trig`` against its bias
  and against caslock's prediction, and the latest settling of any ring's ``vr`` within 1%. The
  averager's return within ``t_rest`` is left to the second inference of the ``dom`` bench, so the
  run no longer rests for 20 ns after ``trig`` falls. The last figure of that return, from the
  51 ns run of commit 80153fd, is the column after t_rest of the table below.

Figures
-------

The figures below are from ``.ci/run`` on a clean clone of commit 80153fd (2026-12-24), all on
the schematics. The model's lock times and ratios are those that ``caslock.lock`` of the next
commit reads from the same waveforms; it takes K at the rings' own mean frequency, where commit
80153fd took it at the extracted cell's f(10) (2.69 at tt then).

``.ci/run`` on a clean clone of commit f127cea (2026-12-24) ran the same benches on the merged
``osc_cell`` schematic, with ``lock`` ending at 32 ns. It read the same worst R2 of ``fcode`` at
every corner to five digits, and the same figures of the three nominal ``lock`` runs within
0.01 ns and 0.01 mV. Its eight samples differ, because a merged group draws its mismatch once
for all its units; they are the second samples row of the ``lock`` table. Each corner of
``fcode`` took 474 to 482 s and each ``lock`` run 100 to 127 s in that run (doc/ci.rst, section
CPU cost of each bench).

``fcode`` (row freq_linearity, at least 0.98; met on the schematic at every corner):

.. list-table::
   :header-rows: 1

   * - corner
     - worst R2 of 26 rings
     - f(0), f(10), f(20), GHz
     - slope, % of f(10) a code
     - spread of f(10) over the rings
     - minutes, one thread (wall)
   * - tt
     - 0.99948
     - 1.301, 1.450, 1.587
     - 0.984
     - below 1e-8 %
     - 19
   * - ss
     - 0.99288
     - 1.177, 1.283, 1.361
     - 0.714
     - below 1e-8 %
     - 18
   * - ff
     - 0.99971
     - 1.417, 1.595, 1.762
     - 1.083
     - below 1e-8 %
     - 17

The rings agree to 1e-8 because they are one schematic, start in one state and share one supply.
The worst ring's index is then only the first of equals.

``lock`` (rows lock_time, at most 15 ns at tt, ss and ff; lock_time_mismatch, 8 samples at tt;
lock_model, 0.5 to 2 at tt). Each run took about 5 minutes of one core with eight runs at once
in the run of commit 80153fd.

.. list-table::
   :header-rows: 1

   * - run
     - t_lock, ns
     - model, ns
     - ratio
     - r at start, end
     - free f, GHz (spread)
     - locked f, GHz
     - averager half swing, mV
     - level at 18 ns, mV (caslock)
     - after t_rest, mV
     - vr settled, ns
   * - tt
     - 20.35
     - 6.76
     - 3.01
     - 0.176, 0.999
     - 1.248 (0.21%)
     - 1.388
     - 265
     - -5.80 (-1.42)
     - 0.11
     - 13.5
   * - ss
     - 12.20
     - 6.88
     - 1.78
     - 0.172, 1.000
     - 1.083 (0.19%)
     - 1.222
     - 288
     - +6.78 (-1.67)
     - 0.20
     - 7.8
   * - ff
     - 20.42
     - 6.01
     - 3.40
     - 0.199, 0.998
     - 1.391 (0.20%)
     - 1.528
     - 245
     - +6.93 (-0.93)
     - 0.08
     - 2.0
   * - tt, 8 samples (unit schematic, commit 80153fd)
     - 21.64 to 26.78
     - 6.73 to 7.59
     - 2.97 to 3.98
     - 0.151 to 0.194, 0.988 to 0.996
     - 1.244 to 1.253 (0.54 to 0.68%)
     - 1.384 to 1.394
     - 261 to 262
     - -6.40 to -3.14 (-1.42)
     - 0.10 to 0.12
     - 15.8 to 22.3
   * - tt, 8 samples (merged schematic, commit f127cea)
     - 22.41 to 26.95, and 30 (not locked) in sample 5
     - 6.74 to 7.58
     - 3.06 to 4.45
     - 0.169 to 0.213, 0.989 to 0.995
     - 1.245 to 1.252 (0.49 to 0.71%)
     - 1.385 to 1.392
     - 259 to 263
     - -5.67 to +2.35 (-1.42)
     - not run
     - 16.2 to 25.9

Row lock_time is met at ss only. lock_time_mismatch and lock_model are not met, and
freq_linearity is met. In the run of commit 80153fd every ring locked in every run
(``locked_rings`` 26), so the rows missed on time, not on lock. In the run of commit f127cea one
ring of sample 5 was still unlocked at 30 ns (``locked_rings`` 25, r 0.989 at the end), and the
sample prints the run length. The floor of the order parameter is 0.9 in every run, because the model's locked r is
0.998 or more. The spread of the free frequencies over the samples, 0.54 to 0.68% (0.49 to 0.71%
on the merged schematic), agrees with the 0.568% of ``fspread`` on the extracted cell.

Lock against the phase model
----------------------------

The array locks 3.0 and 3.4 times slower than the phase model at tt and ff, 1.8 times at ss,
and 3.0 to 4.0 times in the samples, against row lock_model's 2. At tt the order parameter reads
0.26, 0.41, 0.59, 0.60, 0.76, 0.96 and 0.99 at 2, 5, 10, 14, 16, 18 and 20 ns after ``trig``; at ss
it passes 0.93 at 10 ns, and at ff it stays between 0.42 and 0.66 up to 16 ns. In the same run
the locked rings run 11% faster than each ring alone with the averager held (1.388 against
1.248 GHz; 13% at ss, 10% at ff), while the model's locked frequency is the mean of the free ones.

Both point at a lag of the coupling: with ``dtheta/dt = w + K r sin(psi - theta + a)`` the locked
state runs ``K sin(a)`` faster and the rings pull together with ``K cos(a)`` only. K/w0 of 0.122
and a lag of 68 degrees give the pull of 11.3% at tt. In a probe outside the project's code, the
bench's model with that equation and those two values, on the free run of tt, locked in 18.1 ns at
1.389 GHz, against 20.35 ns and 1.388 GHz in the circuit; without the lag it locked in 6.0 ns.
The bank's current leads the voltage across it by 90 degrees, so most of what it injects moves the
rings' frequency rather than their phase. caslock's Adler sizing and the lockrange bench drive one cell
from a source and see K, not K cos(a), which is why that row holds while the array is slow. The
design review holds this as case 1 of section Found in the array.

The fault
---------

``idac_msb_half`` (``tests/faults/idac_msb_half.patch``, written by
``tests/faults/make_idac_msb_half.py`` from the two netlists) gives ring 12 a copy of
``osc_cell`` whose 16 MSB units are 1.5 um wide instead of 3 um. signoff plants it and
requires row freq_linearity to fail. After the sign-off, ``.ci/run`` calls
``tests/faults/check_idac_msb_half.py``, which reads each ring's R2 from the posts of signoff's
fault run (``build/signoff/array/faults/idac_msb_half/run/spec/fcode/CORNER/post.log``) and fails
unless ring 12 misses 0.98 and every other ring holds it at every corner. It fails too when that
run, its report or one ring's figure is missing (tests/test_fault_msb.py). The layout half of the
patch comes with the array's layout.

Not done
--------

* No layout: the rows are held on the schematic of both cells, and signoff/pending keeps each
  row and the cell with its reason.
* The averager's bias node is a stand-in; the 170 fF of wire and detector input is still an
  estimate.
* The reset switch is not sized by caslock, and its return within ``t_rest`` is printed, not
  held by a row.
* ``vr`` settling is printed from the lock run only.
