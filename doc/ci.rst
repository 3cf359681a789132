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
