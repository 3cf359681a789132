Continuous integration
======================

``.ci/run`` installs the Debian and Python packages that the project uses, runs the tests
(``make test``), writes every netlist and layout from source, fails when a committed netlist or
schematic differs from what its source gives, and runs ``signoff run signoff/array.toml`` whole.
After the sign-off it counts the DAC dummies on signoff's extraction (``python3 -m caslock
dummies``) and reads every ring's R2 from the fault run of ``idac_msb_half``
(``tests/faults/check_idac_msb_half.py``). It prints ``signoff/pending`` and fails when signoff or
either check fails. It passes with an empty HOME.

Run time
--------

.. list-table::
   :header-rows: 1

   * - run
     - content
     - minutes
   * - ``.ci/run`` on a clean clone, 8 cores, 2026-12-22
     - 101 tests, the osc_cell netlist, ``fcode_cell`` (21 codes) and ``fspread`` (40 samples) at
       three corners on the schematic; no layout yet
     - 5
   * - ``.ci/run`` on a clean clone of commit 6d903e5, 8 cores, 2026-12-22
     - 115 tests, the osc_cell netlist and layout, DRC, LVS and extraction, ``fcode_cell`` (21
       codes) and ``fspread`` (40 samples) at three corners on the extracted netlist
     - 5
   * - ``.ci/run`` on a clean clone of commit 0b212cf, 8 cores, 2026-12-22
     - 159 tests, the osc_cell netlist and layout with the steering DAC, DRC, LVS and extraction,
       ``fcode_cell``, ``recode`` (six transients) and ``levels_cell`` (six transients) at three
       corners and ``fspread`` (40 samples) on the extracted netlist
     - 7
   * - ``.ci/run`` on a clean clone of commit 9b4b52b, 8 cores, 2026-12-23, empty HOME
     - 246 tests, the osc_cell netlist and layout on caslock's sizes, DRC, LVS and extraction,
       ``fcode_cell``, ``recode`` and ``levels_cell`` at three corners and ``fspread`` (40
       samples) on the extracted netlist
     - 6

   * - ``.ci/run`` on a clean clone of commit ffa3538, 8 cores, 2026-12-23, empty HOME
     - 320 tests, the osc_cell netlist and layout on the sizes of the compression bound, DRC, LVS
       and extraction, ``fcode_cell`` and ``recode`` at three corners and ``fspread`` (40
       samples) on the extracted netlist; ``levels_cell`` is no longer run, because no row reads
       it
     - 9
   * - ``.ci/run`` on a clean clone of commit 1563de2, 8 cores, 2026-12-23, empty HOME
     - 332 tests, the same benches on the cell with the DAC dummies, and ``python3 -m caslock
       dummies`` on the extraction after the sign-off (8 found)
     - 9
   * - ``.ci/run`` on a clean clone of commit 73e4f2a, 8 cores, 2026-12-23, empty HOME
     - 478 tests, the cell with the two-section bias filter, ``fcode_cell``, ``recode`` (two cells
       on one bias line, ten transients) and ``isolation`` (two AC runs) at three corners and
       ``fspread`` (40 samples) on the extracted netlist
     - 18
   * - ``.ci/run`` on a clean clone of commit dbcc4be, 8 cores, 2026-12-23, empty HOME
     - 578 tests, the cell with the 2.04 um bank unit, the same benches and ``lockrange`` (14
       transients of 30 ns at each corner, one after another), with ngspice waiting passively
     - 17
   * - ``.ci/run`` on a clean clone of commit 8dd5554, 8 cores, 2026-12-23, empty HOME
     - 607 tests, the same benches with the two line runs of ``recode`` (two more transients of
       21 ns at each corner)
     - 22
   * - ``.ci/run`` on a clean clone of commit 723a417, 8 cores, 2026-12-23, empty HOME
     - 712 tests (one a listed miss), with the phase model's tests and one ngspice transient of
       two npn13G2 followers, and the same benches (``phases_cell``, ``curves_cell`` and
       ``levels_cell`` are not run, because no row uses them)
     - 26
   * - ``.ci/run`` on a clean clone of commit 80153fd, 8 cores, 2026-12-24, empty HOME
     - 754 tests (one a listed miss) with the one-ring fault check (21 ``signoff sim`` runs of
       ``fcode`` at tt on the patched copy), the ``osc_array`` schematic with ``fcode`` at three
       corners and ``lock`` at three corners and 8 samples, and the fault ``idac_msb_half``
       (``fcode`` again at three corners); spec took 1971 s and the fault 1097 s
     - 56
   * - ``.ci/run`` on a clean clone of commit f127cea, 8 cores, 2026-12-24, empty HOME
     - 800 tests (one a listed miss), the merged ``osc_cell`` schematic under the array, every
       bench at the step of the step study below, ``lock`` ending at 32 ns, and the one-ring check
       of ``idac_msb_half`` reading the fault run after the sign-off; the tests took 82 s, spec
       765 s and the fault 396 s
     - 21
   * - ``.ci/run`` on a clean clone of commit 676d112, 8 cores, 2026-12-24, empty HOME
     - 834 tests (one a listed miss), the cell with C1 in fingers of 18.5 by 0.6 um (223 MOS
       extracted against 319) and the same benches; the tests took 71 s, spec 515 s and the fault
       392 s
     - 16

The time is the whole script, read from its last line. In the second run the spec check took
305 s, most of it the 21 codes of ``fcode_cell``, which run one after another in one ngspice
process at each corner. In the third it took 449 s, with ``recode`` (206 ns of transients at each
corner) beside ``fcode_cell``. In the fourth it took 355 s, and in the fifth 520 s while layout builds of the search's extremes
shared the machine. In the sixth it took 1040 s, in the seventh 1009 s with ``lockrange`` beside the other benches,
and in the last 1226 s with the line runs of ``recode``. ``recode`` (two cells, steps of at most 4 ps) and
``fcode_cell`` each took 11 to 13 minutes at each corner while the other benches shared the
cores, and ``fspread`` followed them. CI does not run ``caslock size``,
whose cold run takes about 7 minutes (doc/caslock.rst, section Run time); the tests check the
sizing on hand-made models.

Cost of a time point
--------------------

A time point costs CPU time in device evaluation, about 11 us of one core a PSP device, and little
in the solver. The figures below are CPU seconds of ngspice's ``rusage`` for one transient of the
``fcode_cell`` deck at code 10 and tt, 3 ns at a 2 ps step (1514 time points), on one thread with
three such probes at once and nothing else running, on commit 216f8a7 outside CI.

.. list-table::
   :header-rows: 1

   * - netlist of ``osc_cell``
     - devices
     - CPU s
     - against the merged schematic
   * - schematic with every unit an instance (commit 14f3602)
     - 186
     - 2.63
     - 1.97
   * - schematic with each group of parallel units one instance with ``m``
     - 82
     - 1.33
     - 1
   * - signoff's extraction of the committed layout
     - 319 MOS, 627 wiring capacitors
     - 5.39
     - 4.05
   * - the same extraction without its wiring capacitors
     - 319 MOS
     - 4.94
     - 3.71
   * - the same extraction with its parallel devices merged by a probe script
     - 72 device lines
     - 1.55
     - 1.17

The array's benches run on the schematic of ``osc_cell``, so merging its parallel units makes a
time point of ``fcode`` and ``lock`` about two times cheaper. The cell's own benches run on
signoff's extraction, which is four times the merged schematic's cost against the architecture's
bound of 1.3 (section Simulation cost). The extraction carries 150 fingers of the filter
capacitor, 89 DAC units and 8 dummies as devices of their own. This bound is not met.

Commit 6544122 draws C1 in 54 fingers of 18.5 by 0.6 um in place of 150 of 4 by 1 um, and its
extraction holds 223 MOS and 622 wiring capacitors. The same probe, on a later machine, ran the
three netlists (signoff's extraction of commit 6544122, that of commit f127cea and the merged
schematic) at once in eight rounds, with nothing else running. ngspice's transient analysis time
read, over the rounds:

.. list-table::
   :header-rows: 1

   * - netlist of ``osc_cell``
     - devices
     - transient s, least to most (median)
     - against the merged schematic, median of the rounds
   * - merged schematic
     - 82 (72 MOS)
     - 1.14 to 3.22 (1.28)
     - 1
   * - signoff's extraction, C1 in 4 by 1 um fingers (commit f127cea)
     - 319 MOS
     - 3.15 to 6.36 (3.68)
     - 2.77 (1.97 to 3.51)
   * - signoff's extraction, C1 in 18.5 by 0.6 um fingers (commit 6544122)
     - 223 MOS
     - 2.57 to 5.36 (2.94)
     - 2.22 (1.66 to 2.66)

The new C1 takes 22% off a time point of the extracted cell (the median of the rounds' ratios,
0.78). The bound of 1.3 is still not met: with the DAC's 31 binary units and 8 dummies kept as
unit devices, as the code's ratios and the matching need, and the ring, the logic, the switches
and the loads at the 72 MOS that Magic extracts for them, the extraction holds at least 113 MOS
against the schematic's 72, 1.57 times by count before its wiring. A base source of wide
devices, the next step below, would leave about 175 MOS. The spread of the rounds, a factor of
1.6 on the schematic alone, is that of the machine; the first probe's 4.05 for the extraction of
4 by 1 um fingers came from another machine.

The third attempt is the branch below, whose layout draws the base source as one device of 10
fingers of 17.4 by 1 um beside the C1 of commit 6544122 (175 MOS). Its layout was built again and
extracted with ``signoff extract`` on the same machine, and probed against its own merged
schematic in eight more rounds of four runs at once, beside commit 6544122 and its schematic. The
branch read 1.73 (1.56 to 2.05 over the rounds) and commit 6544122 2.00 (1.78 to 2.30). The three
attempts reached 2.22 and 2.00 (the landed C1, in two sets of rounds) and 1.73 (the branch, which
did not land), against the bound of 1.3, which the count above puts out of reach while the
binary units and the dummies stay unit devices; the best figure reached is 1.73.

Before commit 6544122 one redraw was tried outside CI on a branch that did not land. It drew the
filter capacitor in two devices of 27 fingers of 18.5 by 0.6 um and the base source as one device of 10 fingers of
17.4 by 1 um, which passed DRC, LVS (82 devices) and extraction with 175 MOS and 8 dummies. Its
cost against the merged schematic read 1.50 to 2.20 in four paired probe runs on a loaded machine
and 3.25 in a fifth taken during a load spike, so the bound was missed there too, and with the binary units and the dummies kept as unit devices the
bound cannot be met. It did not land for three reasons. The wide base carried 14.1% and 11.9%
less current than 58 units of 3 by 1 um at the same gate voltage at tt and ss, so caslock would
have to model the base as drawn. ``caslock size targets/osc_cell.toml --best`` run unchanged
did not reproduce the committed ``design/sizes.toml`` then (ring 5 / 7.5 um against 6 / 6 um, iref
17.9 against 17.6 uA, a bank unit of 2.08 against 2.04 um), so no re-sizing for the new geometry
could land without moving the ring. Since caslock counts rings within 0.5% as equal and repeats
its passes until they settle, the cold run writes the committed sizes back (design review, section
Found in the sizing, case 12). And at L = 1 um the filter capacitor's channel resistance,
which the quasi-static PSP model leaves out, already costs 0.5 to 1.5 dB of the ladder's
attenuation between 1.0 and 1.4 GHz (design review, section Found in the layout, case 2).

Time steps
----------

Each bench was run at the step it had and at larger ones, at tt and ss, with ``signoff sim`` on
copies of commit 216f8a7 (the cell's benches on signoff's extraction, ``fcode`` and ``lock`` on
the merged schematics, ``lock`` with ``--samples 0``, ``fcode`` at 4 ps as 21 single-code runs).
A step is kept where every figure moves by less than a tenth of its distance to its limit. The
figures below are the reference step's, the chosen step's and the change.

.. list-table::
   :header-rows: 1

   * - bench, steps
     - figure (limit)
     - tt
     - ss
     - a tenth of the distance, tt / ss
   * - ``fcode_cell``, 2 ps against 10 ps
     - ``r2`` (at least 0.98)
     - 0.999615, 0.999612, -0.000003
     - 0.993187, 0.993189, +0.000002
     - 0.0020 / 0.0013
   * -
     - ``slope_error_pct`` (at most 20)
     - 2.170, 2.124, -0.047
     - 1.318, 1.395, +0.077
     - 1.78 / 1.87
   * -
     - ``f10_error_pct`` (at most 20)
     - 1.147, 1.132, -0.015
     - 1.389, 1.368, -0.021
     - 1.89 / 1.86
   * -
     - ``compression`` (at least 0.6)
     - 0.89096, 0.89065, -0.00031
     - 0.61590, 0.61582, -0.00008
     - 0.029 / 0.0016
   * -
     - ``f10_ghz``
     - 1.20180, 1.20161 (-0.016%)
     - 1.05202, 1.05180 (-0.021%)
     -
   * - ``fspread``, 2 ps against 10 ps, 40 samples at tt
     - sigma/mean of f(10) (at most 0.015)
     - 0.005678, 0.005673, -0.000005
     - not sampled there (the row is sampled at tt)
     - 0.00093
   * - ``recode``, at most 4 ps against at most 10 ps
     - ``error_codes`` (at most 0.1)
     - 0.01734, 0.01523, -0.0021
     - 0.05990, 0.05857, -0.0013
     - 0.0083 / 0.0040
   * - ``lockrange``, 4 ps against 10 ps
     - ``error_pct`` (at most 35)
     - 6.667, 6.667, 0 (104.27 MHz both)
     - 16.364, 16.364, 0 (90.771 MHz both)
     - 2.83 / 1.86
   * - ``fcode``, 4 ps against 20 ps
     - ``r2`` (at least 0.98)
     - 0.999486, 0.999484, -0.000002
     - 0.992907, 0.992876, -0.000031
     - 0.0019 / 0.0013
   * -
     - mean f(10), GHz, and slope, % a code
     - 1.45099, 1.45025 (-0.05%); 0.9869, 0.9835
     - 1.28481, 1.28345 (-0.11%); 0.7183, 0.7144
     -
   * - ``lock``, 4 ps against 20 ps
     - ``t_lock_ns`` (at most 15)
     - 20.327, 20.347, +0.020
     - 12.186, 12.201, +0.015
     - 0.53 / 0.28
   * -
     - ``model_ratio`` (0.5 to 2)
     - 3.0074, 3.0082, +0.0008
     - 1.7743, 1.7746, +0.0003
     - 0.10 / 0.02

The larger steps that were refused: ``fcode_cell`` at 20 ps moved the compression at ss by
-0.0023 (0.61357), past its 0.0016. ``recode`` at 20 ps moved the error at ss by -0.0091 code.
``lockrange`` at 20 ps lost one bisection at ss (86.645 MHz, an error of 21.9%). At 40 ps
``lock`` moved ``t_lock_ns`` by +0.07 and +0.06 ns, within its tenth, but the free rings'
frequencies, which the phase model takes, by -0.20% and -0.38%, and the averager's level 18 ns
after ``trig`` from -6.0 and +7.2 mV to -4.5 and +4.6 mV; ``fcode`` at 40 ps read f(10) 0.24% and
0.44% low and R2 at ss 0.99200, 0.0009 under 4 ps, for 15% less time. Both array benches keep
20 ps. ``isolation`` is an AC analysis and has no step.


CPU cost of each bench
----------------------

Each bench's cost is read from the CI run of commit f127cea (Run time, above), as the time from
the first file written into each run folder of ``build/signoff/array/spec`` to its last log, with
up to eight runs sharing the eight cores. That time stands for one core's CPU time: the decks do
not print ngspice's ``rusage``, and a run with fewer runs beside it goes faster (the fault's three
``fcode`` runs took 388 to 395 s where the spec's took 474 to 482 s). The earlier figures are the
CI run of commit 14f3602 as the plan gives them (Architecture, section CI budget), and for
``recode`` the run of commit 8dd5554 (Run time, above).

.. list-table::
   :header-rows: 1

   * - bench, netlist, step
     - runs at each corner, simulated ns a run
     - seconds a run, tt / ss / ff
     - seconds a simulated ns
     - before: step, seconds a simulated ns
   * - ``fcode_cell``, extracted cell, 10 ps
     - 1 process of 21 codes, 210 ns
     - 115 / 111 / 118
     - 0.53 to 0.56
     - 2 ps, about 4.3 (about 15 minutes a corner)
   * - ``fspread``, extracted cell, 10 ps
     - 40 samples at tt only, 10 ns
     - 5 to 12 a sample
     - 0.5 to 1.2
     - 2 ps, 3.5 to 10 (35 to 100 s a sample)
   * - ``recode``, two extracted cells and the stand-in, steps of at most 10 ps
     - 1 process, 448 ns (two recode runs of 61 ns, six fresh starts of 21 ns, two settle runs of
       100 ns with the rings parked)
     - 342 / 332 / 333
     - 0.74 to 0.76
     - at most 4 ps, 1.5 to 1.7 (11 to 13 minutes a corner)
   * - ``lockrange``, extracted cell, 10 ps
     - 1 process of 14 runs, 420 ns
     - 232 / 218 / 223
     - 0.52 to 0.55
     - 4 ps, not read
   * - ``isolation``, extracted cell, AC
     - 1 process, no transient
     - 2 / 2 / 2
     -
     -
   * - ``fcode``, 26 merged schematic cells, 20 ps
     - 1 process of 21 codes, 168 ns
     - 482 / 476 / 474
     - 2.8 to 2.9
     - 20 ps on the unit schematic, 3.9 to 6.4 (18, 18 and 11 minutes)
   * - ``lock``, 26 merged schematic cells, 20 ps
     - 1 run at each corner and 8 samples at tt, 40 ns (lock run to 32 ns, free run to 8 ns)
     - 105 / 100 / 104, samples 102 to 127
     - 2.5 to 3.2
     - 20 ps on the unit schematic with a run to 51 ns, about 5.6 (about 5.5 minutes a run)
   * - fault ``idac_msb_half``, ``fcode`` on the patched copy, 20 ps
     - 1 process of 21 codes, 168 ns
     - 390 / 388 / 395, three runs on the machine
     - 2.3 to 2.4
     - 20 ps on the unit schematic, about 18 minutes a corner (Run time, commit 80153fd)

The cell's benches got about five to eight times cheaper a simulated nanosecond from the step
alone, and the array's about two times from the merged cells (section Cost of a time point gave
1.97 times on one cell). The spec check's runs add up to 4,910 s of run time, 82
minutes of one core, of which ``fcode`` and ``lock`` hold 2,630 s; the fault adds 1,173 s. The
spec's wall time, 765 s, is set by the three ``fcode`` processes of about 8 minutes each, since a
corner's 21 codes run one after another.

In the CI run of commit 676d112, with C1 in 54 fingers of 18.5 by 0.6 um, the cell's benches
took 65 to 70 s a corner for ``fcode_cell`` (0.31 to 0.33 s a simulated ns), 155 to 172 s for
``recode`` (0.35 to 0.38), 124 to 131 s for ``lockrange`` (0.30 to 0.31) and 3 to 8 s a sample
for ``fspread``. The array's benches, whose cells did not change, took 408 to 415 s a corner of
``fcode`` and 92 to 106 s a run of ``lock``, 14% and 10% less than in the run of commit f127cea,
which is the spread from the machine and its load alone; the cell's benches took 40 to 55% less.

Of the benches still to come, a projection from these figures and not a run: the ``dom`` bench,
54 transients of about 11 ns and three second-inference pairs (about 42 ns and 11 ns each) on the
merged array at 20 ps, comes to about 750 ns at 2.8 s a ns, about 35 CPU minutes and about 5
minutes on 8 cores if its transients are separate runs. The fault ``bank_switch_open_lock`` re-runs
``lock`` at three corners (about 5 CPU minutes), ``bank_switch_open_dom`` re-runs ``dom`` (about 35
CPU minutes) and ``cmim_spacing`` is a DRC. With them CI would take about 33 minutes on 8 cores
and about 90 on 2, against the 60 and the hard limit of 120. Release 3 runs the array benches on
the extracted cells: at the extracted cell's 4.05 times the merged schematic a time point (section
Cost of a time point) one corner of ``fcode`` alone would take more than 30 minutes, so that budget
does not hold until the extracted cell's cost comes down (design review, findings 33 and 35).
