Continuous integration
======================

``.ci/run`` installs the Debian and Python packages that the project uses, runs the tests
(``make test``), writes every netlist and layout from source, fails when a committed netlist or
schematic differs from what its source gives, and runs ``signoff run signoff/array.toml`` whole.
It prints ``signoff/pending`` and fails when signoff fails. It passes with an empty HOME.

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

CPU minutes of the array's benches
----------------------------------

Each figure is the wall time of one ngspice process of one thread, from its run folder's first
file to its post's log, in the CI run of commit 80153fd, with the other benches sharing the 8
cores; its CPU time is at most that, and is counted here as CPU minutes. The budget is the
architecture's (section CI budget).

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes each
     - CPU minutes in all
     - budget
   * - ``fcode`` (21 transients of 8 ns at a 20 ps step)
     - tt, ss, ff
     - 19, 18, 17
     - 54
     - 30 for ``fcode`` and ``lock`` together
   * - ``lock`` (51 ns and 8 ns at a 20 ps step)
     - tt, ss, ff and 8 samples at tt
     - 4.7 to 5.6
     - 55
     -
   * - fault ``idac_msb_half`` (``fcode`` again)
     - tt, ss, ff
     - about 18
     - 54
     - 90 for every fault re-run
   * - one-ring fault check in pytest (21 single-code runs of ``fcode`` at tt)
     - 21
     - about 1
     - about 21
     - part of 8 for pytest

``fcode`` and ``lock`` take 109 CPU minutes against the budget's 30, because a time point of the
26 schematic cells costs about 0.13 s whatever the step (design review, section Found in the
array, case 4). The fault's re-run comes after the spec check, so the whole run, at 56 minutes, is
within 60 on 8 cores with 4 minutes to spare; the ``dom`` bench and its faults are not in it yet,
and cannot fit beside these benches at this cost.
