Design review
=============

This table holds the findings of the review of the plan, and cases found since. Each entry gives
the case that fails, its severity, the fix (or the reason for none) and the test or run that covers
it. The Status column says what exists now. Entries marked as not built are on the pending list and
are covered by later work.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. NMOS coupling switches do not conduct at the averager level.
     - The averager sits about 0.1 V below VDD, where an on NMOS switch measures gigaohms at every
       corner. Every coupling code then acts as code 0.
     - Blocks ``lock_time`` and ``dom_r2``, and the ``bank_switch_open`` fault can never be caught.
     - PMOS switches on the averager side and the switch resistance in the coupling model. The
       off inner nodes were first pulled to VDD and now float (finding 12).
     - A one-cell schematic transient with the bank at code 4 against code 0, and the
       ``lockrange`` bench.
     - The PMOS switches are in ``osc_cell``, first with weak PMOS pull-ups. A one-cell schematic
       transient at tt and code 10 (the ``fcode_cell`` testbench with ``cc_2`` high, outside CI)
       put 49.5 mV peak to peak on ``avg`` with 0.4 pF there, against 0.4 mV at code 0. The hand
       value is 24 fF / 424 fF times the 0.775 V swing of ``n_0``, or 44 mV. The coupling model
       counts the switches' on-resistance through an AC run of the bank. ``signoff run`` on
       commit 3c9d3a3 (extracted) found the ring following a drive on ``avg`` over 104.3, 90.8
       and 112.7 MHz of half width at tt, ss and ff (bench ``lockrange``, row
       ``lockrange_prediction`` met).
   * - 2\. ``vr`` charges to VDD while ``trig`` is low.
     - A stopped ring draws no current, so the operating point puts ``vr`` near 1.19 V. The first
       cycles run fast, the spread between codes is compressed and settling takes about 10 ns.
     - Degrades ``lock_model``, ``dom_model_rank`` and ``dom_r2``, and breaks the Kuramoto
       reference's use of settled frequencies.
     - A parking load on ``vr`` while ``trig`` is low, with ``vr`` within 1% in 2 ns after
       ``trig``. Every transient starts from the operating point with ``trig`` low.
     - ``fcode_cell`` and ``lock`` print the ``vr`` step at ``trig`` and its settling time.
     - Partly met, and the miss is listed. The parking load is built (see Deviations in osc_cell)
       and ``fcode_cell`` prints ``vr_step_pct`` and ``vr_settle_ns``. In schematic sizing runs at
       codes 0 and 20 (parking NMOS diode of 2 um by 0.35 um, ``iref`` of 14.4 uA), ``vr`` at
       ``trig`` was within 1.12% of its running level at tt, 1.35% at ss (1.08 V, 125 C) and 0.24%
       at ff, and back within 1% in at most 1.4 ns. The settling time holds, and the 1% step is
       missed by a few tenths of a percent at tt and ss. The ``lock`` bench is not built yet.
   * - 3\. The 20-degree phase window rejects locked rings.
     - A locked ring detuned by D holds arcsin(D/D_L), which is 37 to 57 degrees for the worst
       ring of an 8-sample mismatch run. A ring that never locks gives no figure, which voids the
       run.
     - Blocks ``lock_time_mismatch``, and the ``bank_switch_open`` fault crashes instead of
       failing.
     - A ring is locked when its phase changes by less than 20 degrees for the rest of the run and
       its period is within 1%. Without lock the bench prints the run length. The ``lock`` bench
       runs 30 ns.
     - Unit tests of the lock measurement on a detuned but locked pair, an unlocked pair and a
       garbled waveform.
     - Built. ``measure.lock_start`` is the criterion of the ``lock`` bench (``caslock.lock``) and
       of the phase model; tests/test_lock.py holds a period just inside and past 1%, a phase just
       inside and past 20 degrees, a ring that never locks (the run length is printed), a dead
       bank, the latest ring in either place, and missing, short, garbled and parked waveforms.
       The lock rows themselves are not met (section Found in the array, case 1).
   * - 4\. The planted faults are not caught as written.
     - Halving one unit of the 16-unit MSB leaves R2 at 0.9994. A patch of the schematic alone
       does not change the extracted netlist that the benches simulate.
     - Blocks CI.
     - The whole MSB of one ring at half width in layout and schematic, with a build step. The
       one-ring claim is a project test on the patched copy.
     - The ``idac_msb_half`` fault entry and the one-ring test.
     - Built on the schematic: the patch gives ring 12 a copy of ``osc_cell`` with its MSB
       group (16 units, one instance with ``m``) at half width, signoff plants it against
       ``freq_linearity``, and after the sign-off ``.ci/run`` calls
       tests/faults/check_idac_msb_half.py, which reads every ring's R2 from signoff's fault run
       at tt, ss and ff and requires ring 12 alone under 0.98. The layout half comes with the
       array's layout (doc/osc_array.rst).
   * - 5\. The detector hold nodes start about 0.3 V high.
     - With the sinks off before ``tdel`` both emitters sit at leakage Vbe. A sink of 30 uA into
       1 pF needs 10 ns to pull them down, and DOM was 15 to 45% formed at 10 ns.
     - Degrades ``dom_r2`` and ``sample_time``.
     - A standing sink of about a tenth of the full current before ``tdel``. The hold nodes are
       not reset to ground.
     - The ``dom`` bench prints DOM at ``tdel`` and at the sample.
     - Not built yet, on the pending list.
   * - 6\. The CI budget does not close.
     - The fault re-runs repeat the ``dom`` bench (54 transients) and re-extract the patched cells,
       which gives 64 to 67 minutes on 8 cores and about 210 on 2.
     - Blocks CI.
     - ``dom`` transients end 1 ns after the sample, ``osc_array`` and ``onn_core`` use
       capacitance-only extraction, and the budget is given in CPU minutes with the fault re-runs
       at full cost (about 47 minutes on 8 cores). The 2-core shortfall is recorded.
     - The time of each CI run, read at every review.
     - Not built yet. The ``dom`` bench and the faults that carry most of the budget are on the
       pending list.
   * - 7\. Mid coupling is too weak.
     - Mid coupling set at the median critical spread gives K/w0 of 0.03 to 0.05. Equal rings lock
       in 22 to 36 cycles (15 to 35 ns), and the phase model's DOM R2 at 12 ns is 0.0 to 0.1.
     - Blocks ``lock_time`` and ``dom_r2``.
     - Lock and sampling are budgeted in cycles at the slowest corner, mid coupling is at K/w0 of
       0.08 to 0.1 and the sample is at 20 cycles of f(10). The coupling is chosen by the phase
       model's DOM R2 over the cases.
     - caslock's lock-time prediction against the ``lock`` bench (``lock_model``), and the
       Kuramoto study over the cases.
     - The coupling sizing is built. ``caslock size --best`` of commit 2edccab sizes the unit to
       2.04 um for K/w0 of 0.105, 0.114 and 0.101 at mid coupling and a predicted lock of 10.7 ns
       at ss. The ``lockrange`` bench on commit 3c9d3a3 measured 6.7 to 16.4% less locking range,
       so the simulated K/w0 is 0.097, 0.098 and 0.094 (sizing case 10). The Kuramoto study
       chose coupling code 2 by R2 (doc/kuramoto.rst, run with the code of commit e6a2c65), and
       its R2 there misses row ``dom_r2`` (phase model case 1). The lock bench is not built yet
       and is on the pending list.
   * - 8\. The starting-phase rule allows patterns that never lock.
     - With the two 5-ring states 120 degrees apart, a 4-ring cluster sits on the antiphase axis
       and the noiseless phase model stalls at r = 0.69.
     - Blocks ``lock_model``.
     - The fixed pattern 5, 5, 4, 4, 4, 4 with the two 5-ring states adjacent.
     - A Kuramoto test that rejects any pattern with a cluster on the antiphase axis.
     - Built. ``test_a_cluster_on_the_antiphase_axis_is_refused`` and
       ``test_margin_just_past_the_distance`` in tests/test_kuramoto.py refuse a placement with a
       cluster closer than 25 degrees to the axis, on ideal and on the plan's loaded phases.
   * - 9\. The slope model assumes a fixed swing.
     - ``vr`` rises with the DAC current, so f goes as I^0.74 to I^0.81. The predicted slope was
       23 to 35% too steep, beyond the 20% of ``slope_prediction``.
     - Blocks ``slope_prediction``.
     - The ring model uses the characterised vr(I), and N0 becomes about 68.
     - Row ``slope_prediction``, and ``test_code_line_slope_against_exponent`` in
       tests/test_size.py.
     - Met. ``caslock size`` fits ln ``vr`` against ln I at each corner and sets ``N0`` from the
       exponent (58 on commit 6907052). ``signoff run`` on the extracted ``osc_cell`` of that
       commit gave slope errors of 1.4, 3.9 and 7.6% at tt, ss and ff against the 20% of
       ``slope_prediction``.
   * - 10\. 1.5 GHz on 60 uA breaks the ``vr`` ceiling.
     - Minimum-width inverters gave ``vr`` of 0.886 to 0.908 V at ss and -40 C, against the
       0.88 V ceiling.
     - Degrades the margin of ``freq_linearity`` at the cold slow crossing.
     - Inverters about three times wider on 130 to 150 uA, which keeps ``vr`` near 0.82 V and the
       energy under 100 pJ.
     - ``fcode_cell`` prints ``vr`` at code 20; the search of ``caslock size`` over seven rings,
       which predicts ``vr`` at the crossing; and the crossing run recorded in doc/osc_cell.rst.
     - Open, and listed. With the wiring and fixed loads of the drawn cell the plan's 1.3 GHz at
       ss cannot be had within 150 uA, and no ring of the search brings ``vr`` at code 20 at the
       crossing (ss, 1.08 V, -40 C) under the 0.88 V ceiling: the widest, 8 / 8 um, is predicted
       at 0.959 V. The committed 5 / 7.5 um ring is predicted at 0.978 V, and the crossing run
       on commit 6907052 gave 0.970 V (doc/osc_cell.rst, section Results). ``caslock size`` without ``--best`` stops on this
       target. The crossing run is not in CI (``unbuilt:run:corner_crossings``).
   * - 11\. RMS normalisation alone leaves DOM dependent on the fragment mean.
     - A flat patch and a textured one with the same dot product differ in code spread by 1.4
       times.
     - Degrades ``dom_r2``.
     - Every fragment and kernel is made zero-mean, then scaled to one RMS value.
     - A cases test that the code spread is affine in the dot product.
     - Built. tests/test_cases.py checks zero mean and unit RMS of every case, that the unrounded
       mean square code spread is exactly ``2 s^2 (1 - dot)``, and that the rounded codes' variance
       fits the dot product with R2 of at least 0.95 (0.990 at the scale of 2.5).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. The lock criterion passes uncoupled rings.
     - At ss or ff without mismatch, with equal codes and dead coupling, every ring agrees in period
       and holds its phase, and ``lock_time`` passes.
     - Blocks the ``bank_switch_open`` fault on ``lock_time``, and lets ``lock_time`` pass a dead
       bank.
     - The order parameter of the 26 ring phases must also be at least 0.9 from the lock time to
       the end of the run. When it never is, the bench prints the run length.
     - The ``lock`` bench and the ``bank_switch_open`` fault on ``lock_time``.
     - Not built yet. The rule is written into the pending row of the ``lock`` bench.
   * - 2\. No settling time is given from a code change to ``trig``, and no bench runs a second
       inference.
     - A ring that goes from code 0 to 16 between inferences puts charge on the filtered DAC gate.
       With a filter time constant of 13 ns or more, some 2.7 mV remain at ``trig`` 20 ns later.
     - Degrades ``dom_r2`` (about 3 codes of frequency error at the next inference).
     - Minimum times from a code change, and from ``trig`` falling, to the next ``trig``. A
       ``dom`` run with a second inference on changed codes at those minimums, whose DOM must
       match a fresh start.
     - That ``dom`` run.
     - Still open, and listed. The case holds for the cell. A schematic transient at tt (the
       ``fcode_cell`` testbench with ``code_4`` rising 20 ns before ``trig``, outside CI) ran
       3.6% faster than a fresh start at code 16 (1.386 against 1.337 GHz), which is about four
       codes, and still 1.1% faster with 100 ns between the two. The DAC gate was 4.0 mV low at
       ``trig`` after 20 ns and 1.2 mV after 100 ns, so the filter settles with a time constant
       near 70 ns, longer than the estimate because the gates of the 99 DAC units add to the
       filter capacitor. The fix at the cause (steering the unit currents instead of switching
       them, or a specified minimum time of some 0.3 us) goes with the bias-filter sizing, and
       the second-inference run with the ``dom`` bench. Both are on the pending list. The plan now
       gives ``t_su`` and ``t_rest`` of 20 ns, the DAC steers its units (finding 13), and the
       ``recode`` bench runs the second inference on one cell (finding 14).

Second round of the plan's review
---------------------------------

The plan's review was repeated on the timing between inferences, the parking load, the fixed loads
of the ring and the lock criterion (Design review of the architecture, section Second round). Its
findings 12 to 17 are held here. The figures of the cell come from ``signoff run
signoff/array.toml`` on the extracted ``osc_cell`` (benches ``levels_cell`` and ``recode``) and
are listed in the osc_cell document, section Steering DAC and floating bank.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 12\. The off bank units dilute the coupling.
     - With the inner nodes of the off units tied to VDD, ``n_0`` carries all seven units at every
       coupling code, so code 4 gives K/w0 near 0.055, and no ``C_unit`` meets K/w0 of 0.08,
       f(10) of 1.3 GHz at ss and the ``vr`` ceiling together.
     - Blocks ``lock_time``.
     - The pull-ups are removed, so an off unit floats on its switch's leakage and adds only its
       parasitic to ``n_0``. The loop gates are 2 um wide (were 3 um) and the ``ic`` drivers
       0.15 um (were 0.3 and 0.5 um). ``C_unit`` is a 2.3 um cap_cmim (about 8 fF).
     - ``levels_cell`` prints f(10) at coupling codes 0, 4 and 7 and the levels of the inner
       nodes. ``caslock size`` on the joint targets, the ``lockrange`` bench and the ``lock``
       bench follow.
     - The cell change is built and in CI. ``caslock size`` sizes ``C_unit`` (2.04 um, 6.57 fF)
       with the ring, characterising the chosen ring again with the new unit at every corner and
       crossing. K/w0 at code 4 is predicted at 0.105, 0.114 and 0.101, and ``lockrange`` holds the
       prediction within 6.7, 16.4 and 6.7% at tt, ss and ff (commit 3c9d3a3). ``lock`` is not built
       yet and is on the pending list (``array:spec:lock_time``).
   * - 13\. The parked DAC current makes an inference cost more than 300 pJ.
     - While ``trig`` is low the DAC feeds the parking load, so a cycle with 100 ns of ``t_su``
       costs about 520 pJ.
     - The energy of the part in use exceeds the specification's figure.
     - A current-steering DAC, so that ``t_su`` can drop to 20 ns, and the project's own row for
       the energy of a whole cycle at the shortest cycle (300 pJ at tt).
     - The ``recode`` bench, and the whole-cycle energy of the ``dom`` bench.
     - The steering DAC and ``recode`` are built and in CI. The energy row comes with the ``dom``
       bench and is written into the reason of ``array:spec:energy`` on the pending list.
   * - 14\. The ``t_su`` budget used too small a kick.
     - A code step moves the drains of the switched units and kicks the filtered DAC gate, which
       settles with the filter against the gates of all 99 units.
     - Degrades the second inference.
     - The steering DAC of finding 13. caslock's filter model counts the unit gates and predicts
       ``t_su`` from the kick of one unit.
     - The ``recode`` bench against caslock's ``t_su`` prediction, and the test that holds the
       predicted ``t_su`` against an ngspice transient of the ladder and the bias line with the
       same kick.
     - Met in CI. caslock takes C2 from an AC run of the DAC gate at its operating point (2.25,
       2.48 and 2.35 pF at tt, ss and ff) and the kick from a transient of the whole code step
       at each corner (12.3, 29.2 and 10.6 fC for 0 to 31). ``signoff run`` on commit 747e933 gave
       ``recode`` 0.012, 0.044 and 0.006 code (row at most 0.1), and the settling runs gave
       ``t_su`` of 17.5, 18.6 and 16.3 ns against 15.5, 17.1 and 14.4 ns predicted, 8 to 12%
       short.
   * - 15\. The averager is not reset within ``t_rest``.
     - Through 20 kOhm with 8 ns, about 12 mV of a 0.15 V step remain after 20 ns, against a DOM
       span near 40 mV.
     - Degrades ``dom_r2`` for a case that follows another.
     - A PMOS switch joins the averager to the detector's bias node while ``trig`` is low.
     - A second-inference pair in the ``dom`` bench.
     - The switch is in the schematic of ``osc_array`` (``MAVG``, 2 um); the ``lock`` bench prints
       the averager's level 20 ns after ``trig`` falls. The ``dom`` pair is not built yet, on the
       pending list (``array:spec:dom_r2``).
   * - 16\. The load on ``n_0`` skews the six starting phases.
     - With about 80 fF on ``n_0`` and 38 fF on the other nodes, the states sit near 0, 92, 136,
       180, 272 and 316 degrees, and four of six placements put a 4-ring cluster 22 degrees from
       the antiphase axis.
     - Degrades ``lock_time`` and ``lock_model``.
     - caslock and the phase model map each ``ic`` state to its measured phase, and the placement
       is chosen on the mapped phases.
     - The Kuramoto pattern test on mapped phases.
     - Built. ``phases_cell`` measures the six start phases at every coupling code and corner on
       the extracted cell, and the placement is chosen on them (doc/kuramoto.rst, section Starting
       phases). The states fall in three pairs, and the chosen turn keeps every cluster 46 to 62
       degrees from the axis. ``test_loaded_phases_put_four_placements_near_the_antiphase_axis``
       finds four of six turns at 22 degrees on the plan's phases.
   * - 17\. The order-parameter floor of 0.9 can reject a locked mismatch sample.
     - A worst ring at 60 degrees among 26 Gaussian detunings gives a locked r of 0.89 to 0.91.
     - Degrades ``lock_time_mismatch``.
     - For each mismatch sample the floor is the phase model's locked r for that sample less
       0.05, where that is lower than 0.9, and every lock run prints r at its end.
     - Unit tests of the lock measurement on a locked sample with r of 0.89 and on a dead bank
       with r of 0.07.
     - Built: the ``lock`` bench runs the phase model on each sample's own free frequencies and
       start phases and prints the floor (``r_floor``); tests/test_lock.py holds r of 0.89 against
       floors of 0.88 and 0.90 and the dead bank. The row is not met (section Found in the array,
       case 1).

Third and fourth rounds of the plan's review
--------------------------------------------

The plan's review was repeated twice more, on the bias filter and the lock budget after the first
extraction, and on the DOM start, the DAC's headroom and the filter's capacitor (Design review of
the architecture, sections Third round and Fourth round). Their findings 18 to 27 are held here.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 18\. One filter section cannot give both 40 dB and a short ``t_su``.
     - A code step kicks the DAC gate by about 4 mV, 0.1 code is about 0.08 mV, and one section
       with 40 dB at 1.04 GHz needs about 60 ns to settle the kick.
     - Blocks the second-inference target (own row ``recode``).
     - Two RC sections with a slower time constant near 4 ns.
     - The ``isolation`` and ``recode`` benches with caslock's predictions.
     - Met in CI. The ladder is R1 of 327 ohm, C1 of 5.98 pF (a PMOS gate capacitor) and R2 of
       944 ohm at tt, with a slower time constant of 3.7 to 4.2 ns. ``signoff run`` on commit
       747e933 gave 46.6, 44.9 and 47.8 dB at f(10) at tt, ss and ff, 0.69 to 0.78 dB above
       caslock's prediction (row ``isolation_prediction``, at most 3 dB), and ``recode`` within
       0.1 code at every corner.
   * - 19\. The budget frequencies came from a cell past its own headroom ceiling.
     - At ss and code 20 the first sizing put ``vr`` at 0.944 V against the 0.88 V ceiling, and
       its slope at ss sagged to 0.74% of f(10) a code.
     - Degrades ``lock_time`` to failure at ss and bends the code line.
     - The ceiling gives way to a bound on the DAC's compression at ss and at the cold slow
       crossing, held by caslock's strict sizing (finding 24), and mid coupling is budgeted in
       cycles at the slowest corner.
     - ``fcode_cell`` (compression, R2 and ``vr`` at code 20 at every corner against caslock's
       predictions), own row ``compression``, and the crossing runs.
     - Met at the corners in CI: ``signoff run`` on commit ad39aea gave a compression of 0.891,
       0.614 and 0.905 at tt, ss and ff (row at least 0.6) and R2 of 0.99294 at ss. caslock's
       strict sizing holds 0.63 and 0.99 at every corner and at the cold slow crossing, and the
       ring keeps 1.04 GHz at ss. The crossing run is in the osc_cell document, section Results.
       The coupling sizing of commit 2edccab meets K/w0 of 0.1 at every corner and a predicted
       lock at mid coupling of 10.7 ns at ss (0.924 GHz with the mid bank on), with the compression
       at ss predicted at 0.632 on the ring characterised again with the 2.04 um unit.
   * - 20\. The shared bias line keeps a share of every kick.
     - A kick of charge Q on one cell leaves Q/(26 (C1 + C2)) on the line for its time constant of
       a few hundred ns, about 0.18 code for one cell stepping 0 to 31 alone.
     - Blocks the second-inference target as one cell's bench measures it.
     - The ``recode`` bench judges the stepped ring against a reference cell on the same line and
       prints the shared shift; the array's second inference is judged on DOM.
     - The ``recode`` bench with its reference cell, and the second-inference pair of ``dom``.
     - The ``recode`` part is met in CI. ``signoff run`` on commit 747e933 gave a shared shift of
       0.084, 0.222 and 0.086 code at tt, ss and ff, larger than the stepped ring's own error
       (0.012, 0.044 and 0.006 code), as this finding expects. The ``dom`` pair is not built yet
       and stays on the pending list (``array:spec:dom_r2``).
   * - 21\. The ladder was sized at the corner where isolation is easiest.
     - ff carries the lowest passives, and the ring runs slower with the bank on, so the
       attenuation fell to 36.5 to 38.9 dB there.
     - Fails the stretch row ``bias_isolation``.
     - Size at the smallest w^2 R1 C1 R2 C2 over the corners at the lowest frequency in use.
     - The ``isolation`` bench at every corner, at f(10) and with the DOM coupling code's bank on.
     - Met. caslock sizes the ladder at every corner at f(10) with the bank of coupling code 7
       on (0.955, 0.835 and 1.064 GHz predicted), where ss binds, because its ring is slowest
       and its rppd sheet only 10% above tt. ``signoff run`` on commit 747e933 gave 42.9, 41.2
       and 44.1 dB at those frequencies at tt, ss and ff. The DOM coupling code is not chosen
       yet, so code 7 stands in for it.
   * - 22\. The plan's unit count was inconsistent.
     - 99 units at 1.8 uA in one place and 89 at 2.24 uA in another moved the whole-cycle energy
       between 236 and 263 pJ.
     - Cosmetic.
     - The count comes from caslock's sizing (``N0`` + 31 in design/sizes.toml).
     - design/sizes.toml and the whole-cycle energy of the ``dom`` bench.
     - The count is caslock's. The energy row comes with the ``dom`` bench (``array:spec:energy``).
   * - 23\. An in-phase start makes DOM independent of the coupling.
     - The phase model gave an R2 of 0.94 at 8 cycles with no coupling, so an opened bank switch
       could not fail the DOM row.
     - Blocks the fault ``bank_switch_open`` on ``dom_r2``.
     - DOM keeps the spread start of the reference design.
     - The fault's DOM entry and the Kuramoto study's comparison of the two starts.
     - The comparison is built. At coupling code 2, a scale of 2 and 16 ns the in-phase start gave
       R2 of 0.873, 0.965 and 0.595 at tt, ss and ff with coupling and 0.001, 0.658 and 0.062
       without, and the spread start without coupling 0.004 to 0.036 (doc/kuramoto.rst). The fault
       is not planted yet (``unbuilt:fault:bank_switch_open_dom``).
   * - 24\. A wider DAC unit does not buy the headroom that finding 19 asked of it.
     - At 2.24 uA, ss and 125 C a 3 um by 1 um unit falls 1% below its saturated line at 0.26 V
       across it, and 36 um only moves that to 0.20 V while raising the filter's C2 twelvefold.
     - Blocks either the headroom budget or the second-inference target.
     - The unit is sized for matching, and caslock bounds the compression at ss and at the cold
       slow crossing with the knee taken at a stated current error (``[dac] knee_drop_pct``).
     - caslock's knee figures in design/predictions.toml, ``fcode_cell``'s compression and R2 at
       every corner, and the crossing runs.
     - Built. At 1% the base unit's knee is 0.23 V at every corner and crossing, and the steered
       unit's, with its switch, 0.24 to 0.27 V. The unit stays 3 um by 1 um for matching. The
       coupling sizing holds the compression bound on the ring with its sized bank (commit
       2edccab), and the cold slow crossing has not been run again on that bank.
   * - 25\. Coupling strong enough to lock every case leaves DOM a span of a few millivolts.
     - At K/w0 = 0.13 every case locks, and the span between cases is about 3 mV against detector
       ripple of tens of millivolts.
     - Degrades ``dom_r2``.
     - The DOM coupling code is chosen by R2 subject to a span that the detector resolves.
     - The Kuramoto study and the ``dom`` bench.
     - The study is built and shows the case: coupling code 7 reaches a least R2 of 0.956 over
       the corners with a span of 4.3 mV. The choice holds a span of at least 20 mV, which binds
       (phase model case 1). The ``dom`` bench is not built yet (``array:spec:dom_r2``).
   * - 26\. The order parameter is not what the detector reads.
     - A ring's ``n_0`` carries about 7% second and 9% third harmonic, and the model's R2 fell
       from 0.98 to 0.90 when the peak of the summed waveforms was taken.
     - Degrades ``dom_r2`` and misleads the choice of coupling and sample time.
     - The model builds the averager from the measured ring waveforms and passes it through a
       behavioural detector.
     - The Kuramoto study, held once against the ``dom`` bench.
     - The model is built with five measured harmonics of ``n_0`` at every code (17 to 23%
       second and 8 to 16% third harmonic at code 10, more than the plan's 7% and 9%) and a
       behavioural detector, held against an ngspice transient of npn13G2 followers in
       tests/test_detector_model.py. The ``dom`` bench is not built yet.
   * - 27\. The ladder of the plan's example gives 37.2 dB at ff.
     - R1 C1 R2 C2 of 2.75e-18 s^2 against the 3.8e-18 s^2 that ff with bcs passives needs.
     - Degrades the stretch rows ``bias_isolation`` and ``array_area``.
     - C1 of about 5.5 pF, as a PMOS gate capacitor counted in the cell's area.
     - The ``isolation`` bench at ff.
     - Met. C1 is 15 PMOS devices of 10 fingers of 4 um by 1 um (600 um² of gate, 6.35 pF at ff,
       within 6% over the corners), and ``isolation`` gave 47.8 dB at f(10) and 44.1 dB with the
       bank on at ff on commit 747e933. The cell grew from 10,047 to 10,278 um². The kit's
       quasi-static MOS model leaves out the channel resistance in series with C1, which the
       ``c1_channel`` bench put at 13 to 15 ohm for those fingers and 7.4 to 8.8 ohm for the
       fingers of 18.5 by 0.6 um that replaced them (section Found in the layout, case 2).

Fifth round of the plan's review
--------------------------------

The plan's review on the detector (Design review of the architecture, section Fifth round). Its
findings 28 to 31 are held here.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 28\. One output section lags too much at ss.
     - With the 0.1 pF load one section's time constant at ss is 3.5 ns, and an 18 ns sample reads
       the envelope of about 14.5 ns.
     - Degrades ``dom_r2`` and ``sample_time`` at ss.
     - Two equal RC sections sized at ss with wcs passives and the load counted.
     - The ``det`` bench at ss and the Kuramoto study's lag.
     - Not built yet (``unbuilt:cell:peak_det``).
   * - 29\. The averager does not sit at the replica's level during an inference.
     - The averager carries about 1.4 pF, so 20 kOhm recovers the release step with 28 ns, and
       the averager was 78 mV under its bias at an 18 ns sample.
     - The detector's offset and transfer, and the study's span, miss by about 80 mV.
     - caslock sizes the averager's rppd from its capacitance for about 4 ns, and the bias node
       is decoupled for the release step's charge.
     - The ``det`` bench driven as the array drives it, and the ``lock`` bench's averager level.
     - Built in ``osc_array``: ``caslock array`` sizes the rppd at 10.76 um (2.83 kOhm, 4.00 ns at
       tt, 3.44 to 4.62 ns over the corners) and predicts -1.42, -1.67 and -0.93 mV at 18 ns. The
       ``lock`` bench reads the level against that prediction; it misses by several mV where the
       rings lock late (case 3 below). The bias node is a bench stand-in until ``peak_det``.
   * - 30\. The hold nodes cannot recover within ``t_rest`` on the standing current.
     - Near its level a hold node settles with C Vt / I, 10 to 14 ns at 3 uA.
     - Fails the detector's recovery target and the second inference.
     - Full sink current while ``trig`` is low and from ``tdel`` on.
     - The ``det`` bench's second inference and the ``dom`` pair.
     - Not built yet (``unbuilt:cell:peak_det``).
   * - 31\. A ``det`` bench that drives a bare sine would sign the detector off while the array
       misses.
     - Such a stimulus has none of the source capacitance, the release step, the base current
       through the rppd, the reset switch or the output load.
     - Hides findings 28 to 30 until the ``dom`` bench.
     - ``det`` drives ``avg`` through the averager's capacitance with the release step, the rppd,
       the reset switch, ``trig``, ``tdel`` and the load.
     - The ``det`` bench.
     - Not built yet (``unbuilt:cell:peak_det``); the ``lock`` bench prints the averager's half
       swing for it.

Sixth round of the plan's review
--------------------------------

The plan's review on the coupling's lag, the in-phase start and the simulation cost (Design
review of the architecture, section Sixth round). Its findings 32 to 36 are held here.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 32\. The series resistor does not bring the lock inside 15 ns after extraction by itself.
     - The schematic locked in 14.6 cycles at tt with an ideal 3 kOhm in series, which is about
       15 ns on the extracted cell's frequencies and wiring, and the first array's samples locked
       6 to 32% later than its nominal run.
     - Blocks ``lock_time`` at the slowest corner and ``lock_time_mismatch``.
     - caslock sizes the series rppd and the mid coupling by the phase model with the lag,
       calibrated on the array's lock runs, for 13 ns at the slowest corner.
     - The ``lock`` bench at three corners and 8 samples, and a sweep of R on the array.
     - Not built yet; the three lock rows stay pending with their figures.
   * - 33\. A project-made extraction cannot carry a layout fault.
     - signoff accepts a given extraction only where it matches the schematic, so a bank-switch
       fault in the layout would error in the copy or simulate the clean netlist.
     - Blocks the bank-switch faults and every later release.
     - The project writes no extraction of its own, and the cell is to be drawn with fewer
       devices, at most 1.3 times the merged schematic's cost a time point.
     - The cost measurement of doc/ci.rst, section Cost of a time point, and the faults at
       Release 3.
     - Partly met. No extraction of the project's own exists. signoff's extraction of the
       layout of commit f127cea cost 4.05 times the merged schematic (probe on commit 216f8a7)
       and 2.77 in a later probe, and that of commit 6544122, with C1 in 54 fingers of 18.5 by
       0.6 um, 2.22 and 2.00 in two sets of rounds, and a branch that also drew the base as
       one wide device 1.73, the best of three attempts (doc/ci.rst, section Cost of a time
       point); the bound is not met. With the binary units and the dummies as unit devices the
       extraction holds at least 113 MOS against the schematic's 72, so the bound cannot be met
       by drawing alone. The locked pending list has no row for it, and a project's copy may add only
       'tool:' rows, so it is kept here and in doc/ci.rst.
   * - 34\. The in-phase release step weakens the coupling for most of the window.
     - The coherent step holds the averager about 0.4 V low, and the DOM code's switch then
       measures 4.2 and 12 kOhm at tt and ss.
     - Degrades ``dom_r2`` and misleads the study.
     - The averager's reset switch is held until ``tdel``; the phase model has no coupling before
       ``tdel`` and the switch's resistance after it.
     - The study with ``tdel`` in its grid and the ``dom`` bench at tt and ss.
     - Not built yet (``array:spec:dom_r2``).
   * - 35\. The CI budget does not hold at twice the schematic's cost.
     - About 150 of the budget's CPU minutes scale with the cost of a time point, and the
       one-ring check planned to read the fault run from inside the tests, which run before
       ``signoff run``.
     - Breaks the 60-minute budget on 8 cores and the hard limit on 2.
     - The extracted cell is held to 1.3 times the merged schematic, the ``lock`` deck drops its
       20 ns rest, and the one-ring check runs after ``signoff run`` in ``.ci/run``.
     - The CI document's measured cost of every bench (doc/ci.rst, section CPU cost of each
       bench), and tests/test_fault_msb.py for the check.
     - Partly met. The ``lock`` run ends at 32 ns, tests/faults/check_idac_msb_half.py reads each
       ring's R2 from signoff's fault run after the sign-off, and every bench runs at the step of
       the step study; CI took 21 minutes in the run of commit f127cea. The 1.3 bound on the
       extracted cell is not met (finding 33).
   * - 36\. A merged extraction would break the DAC dummy count.
     - ``caslock dummies`` counts one a device line of a ``vdd``-tied unit, so dummies merged
       into one line with ``m`` would read as 1 and fail CI.
     - CI fails.
     - No merged extraction (finding 33). The schematic's dummies carry ``m`` = 8, and the count
       stays on signoff's extraction.
     - The dummy count in ``.ci/run``.
     - Met: the schematic writes ``MDUMMY`` with ``m`` = 8, and the count on signoff's
       extraction is 8 in the CI run of the run-time table of doc/ci.rst.

Found in the layout
-------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Case
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. Channel wiring on the ring nodes.
     - With the ring devices in three ordinary rows, every ring node crosses three rows on Metal4
       risers. ``signoff extract`` put 104 fF of wiring on the six ring nodes, and f(10) fell
       from 1.28 GHz on the schematic to 0.80 GHz at tt (``signoff run``, commit 632db0b). In the
       first drawn version, with longer channels, code 0 gave only three rising edges in the
       measurement window at two of the three corners, so ``fcode_cell`` gave no value there.
     - Blocks ``freq_linearity_cell`` at ss, and moves f(10) far from the plan's target.
     - The ring core is drawn as one block of stage columns with Metal1 tracks between its two
       rows. The six nodes now carry 55 fF, of which 23 fF is on ``n_0`` with the bank.
     - ``fcode_cell`` on the extracted netlist in every ``signoff run``, which prints
       ``f10_ghz``.
     - Partly met. caslock's ring model now carries the extracted wiring (design/wiring.toml).
       f(10) on the extracted layout of commit 6907052 is 1.19 GHz at tt and 1.04 GHz at ss,
       within 0.3% of caslock's prediction but still below the plan's 1.5 and 1.3 GHz (finding
       10).
   * - 2\. The filter capacitor's channel resistance is not in the model.
     - The quasi-static PSP model gives a gate capacitor no series resistance, while its channel,
       fed from both sides, has R_sq L / (12 W). In a probe outside CI at the filter's level
       (R_sq of 92, 108 and 81 kOhm at tt, ss and ff) that is 13, 15 and 11 Ohm for C1 of
       600 um2 at L = 1 um, and an AC run of the ladder with it in series lost 0.47 to 1.20 dB at
       tt, 0.61 to 1.45 dB at ss and 0.37 to 1.03 dB at ff between 1.0 and 1.4 GHz against the
       capacitor alone. The width of a finger adds only its poly resistance (0.16 Ohm in all for
       the drawn 4 um fingers).
     - Degrades ``bias_isolation`` and ``isolation_prediction`` by up to 1.5 dB: the benches read
       the model's attenuation, not the cell's.
     - C1 is drawn in two devices of 27 fingers of 18.5 by 0.6 um and the ladder re-sized by
       caslock for them. The ``c1_channel`` bench measures the channel resistance of a finger at
       the bias level, and its post prints the series resistance of the drawn C1 and the
       attenuation that it costs (doc/osc_cell.rst, section Bias filter).
     - ``signoff sim signoff/array.toml c1_channel`` at tt, ss and ff (not run by CI, since no
       row reads it), against the ``isolation`` bench on schematic copies with that resistance in
       series with C1 (within 0.03 dB of the bench's figure at each corner), and
       tests/test_filter_esr.py.
     - Met by the bench, outside CI: 0.25, 0.17 and 0.32 dB at f(10) and 0.11, 0.06 and 0.16 dB
       with the bank on at tt, ss and ff, against 0.79 to 1.00 dB at f(10) for the earlier
       fingers. The sizing's and the benches' attenuation still hold none of it.

Found in the sizing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Case
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. The characterisation ring did not match the drawn fingers.
     - With each ring device as one two-finger instance, the ring that ``caslock size``
       characterised was about 9% faster than the extracted cell, because Magic extracts one
       device a finger with its own source and drain strips.
     - Degrades ``f10_prediction`` and the ring sizing.
     - The characterisation deck draws one device a finger with the strips that Magic extracts
       (0.34 um at an outer edge, half of 0.38 um between fingers, 0.67 um under a narrow
       finger).
     - Row ``f10_prediction``, and ``test_fingers_follow_the_extraction`` in tests/test_size.py.
     - Met. The f(10) errors on commit 6907052 are 0.14, 0.27 and 0.93% at tt, ss and ff.
   * - 2\. The first dump rule left too little headroom at ss.
     - ``dump`` sized only to sit near ``vr`` at code 0 (a 0.75 um diode) left VDD less ``dump``
       at 0.144 V at ss, against the 0.2 V of ``dump_headroom``.
     - Blocks ``dump_headroom`` at ss.
     - The dump diode is sized for the headroom first, 0.2 V with 0.02 V of margin at every
       corner ([dump] in targets/osc_cell.toml), which gives 1.05 um.
     - ``test_dump_headroom_edge`` in tests/test_size.py. Row ``dump_headroom`` held it until it
       was found to read the wrong node (case 5).
     - The sizing rule stands. The wider diode leaves ``dump`` further below ``vr``, and the
       recode error at ss grew from 3.71 to 4.86 codes (row ``recode``, a stretch row, left to the
       sizing of the bias filter).
   * - 3\. The mismatch prediction leaves out part of what the bench draws.
     - caslock predicted 0.33% for the ring and its DAC units. The ``fspread`` bench draws its
       own 8-unit bias diode in every sample, which the array shares between its rings, and
       measured 0.72%.
     - Degrades the mismatch sizing: caslock would size the units against the wrong figure.
     - The bench's bias diode is counted as its own term (0.46%), which gives 0.57%.
     - Row ``freq_spread`` (met at 0.72% against 1.5%); predictions.toml prints both figures.
     - Open. The prediction is still 0.15 points low, and no test compares it with the bench.
       A spread taken from 40 samples carries about 11% of its value as its own 1-sigma error,
       and the ring's from 12 samples about 21%, so part of the gap may be sampling.
   * - 4\. The parking diode misses at the crossings.
     - ``vr`` steps 7.0% at ``trig`` at code 0 at ss, 1.08 V and -40 C, and 11.3% at ff, 1.08 V
       and 125 C, against 1.81% at worst at the three corners (crossing runs of ``fcode_cell`` on
       commit 6907052, doc/osc_cell.rst).
     - Degrades the first cycles after ``trig``, and a step of this size can hold the frequency
       off for tens of ns through the kick on the filtered DAC gate (section Deviations in
       osc_cell); that was not measured at the crossings.
     - caslock now sizes the parking diode at both crossings as well as at the corners. No NMOS
       diode of the grid holds 1% at all five (the best leaves 7.40%), so the diode that is best
       at the corners is kept and the crossing figures are written down as misses.
     - The two crossing runs, outside CI, and ``test_parking_missed_at_a_crossing_keeps_the_corners``
       in tests/test_size.py.
     - Open, and listed with ``unbuilt:run:corner_crossings``. caslock predicts 8.88% at the cold
       slow crossing and 11.75% at the fast hot one (design/predictions.toml), and the crossing
       runs on commit 9778b02 gave 7.39% and 11.21%. Two other loads were tried on caslock's
       characterisation of the present ring (a script outside the repository, on the cached
       runs): two NMOS diodes of different lengths in parallel reached at best 8.4% over the five
       points (2.8% at the corners), and an NMOS diode beside a PMOS diode to ground at best 7.5%
       (3.5% at the corners). The diode parks 8.9% low at the cold slow crossing and 11.6% high
       at the fast hot one, while it stays within 1.4% either way at the corners, and neither mix
       moved both crossings toward the running ring at once. A replica ring that runs
       while ``trig`` is low is the remaining route and is not built.
   * - 5\. Row ``dump_headroom`` read the wrong node.
     - The row read VDD less ``dump``, averaged from 4 to 10 ns, but ``dump`` sits below ``vr`` at
       every code and corner, so ``vr`` sets the units' headroom. At ss, VDD less ``vr`` was 0.198,
       0.162, 0.136 and 0.115 V at codes 0, 10, 20 and 31, while the row printed 0.227 V and
       passed, and the average hid the supply's dip to 1.034 V after ``trig``.
     - A passed row that did not guard what it named.
     - ``fcode_cell`` prints ``headroom_v``, the least over codes 0 to 20 of ``v(vdd_c)`` less the
       higher of ``vr`` and ``dump`` after ``trig``. The DAC's headroom is held by the own row
       ``compression`` (at least 0.6), which replaces ``dump_headroom``.
     - The headroom tests in tests/test_measure.py, and row ``compression``.
     - Fixed. ``headroom_v`` is 0.269, 0.093 and 0.462 V at tt, ss and ff on commit ad39aea, and
       row ``compression`` is met (0.614 at ss).
   * - 6\. ``vr_settle_ns`` counted from the first rising edge.
     - A step of 1.19% at ``trig`` at ss printed a settling time of 0 ns.
     - Hides a parking miss.
     - The stretch from ``trig`` to the first edge is judged by the parked level and its own mean.
     - The settling tests in tests/test_measure.py, one with a step above 1% that recovers
       within the first period.
     - Fixed. At ss the figure now mostly measures the ring's start to its first edge (about
       0.5 ns), so any parked step above 1% gives at least that much.
   * - 7\. The predicted dump levels took the off units' current at ``vr``.
     - The steered units carry less where ``dump`` sits lower than ``vr``, so the level came out
       20 to 25 mV low at ss at codes 10 and 20.
     - Degrades the dump diode's sizing.
     - The level is solved at the node's own voltage on the steered unit's curve.
     - ``test_dump_level_at_its_own_node`` in tests/test_size.py, against a hand solution.
     - Fixed.
   * - 8\. The prediction errors were a percent of the prediction.
     - The rows ``f10_prediction`` and ``slope_prediction`` read against the simulated value, so a
       slope predicted 24% high printed 19.4% and passed.
     - A row that passes past its limit.
     - The errors are divided by the simulated value, and the signed error is printed beside each.
     - Tests just past 20% in both directions in tests/test_measure.py.
     - Fixed.
   * - 9\. The predicted ``t_su`` is short of the simulated one.
     - caslock's ``t_su`` came out 15.5, 17.1 and 14.4 ns at tt, ss and ff, and the ``recode``
       settling runs on the extracted cell of commit 747e933 gave 17.5, 18.6 and 16.3 ns. The
       model leaves out the extracted wiring on ``vf`` and ``vg``, and its kick is taken with the
       gate held, so the feedback from the moving gate through the parked ``vr`` is missing. The
       wiring is not the cause: the settle run after 0 to 31 at tt on the schematic netlist
       (outside CI, on commit a1c34e9) gave 17.9 ns and a largest own error of 3.56 mV, against
       17.5 ns and 2.94 mV extracted. Against caslock's transient, the simulated error was about
       20% larger in its first nanoseconds and decayed with about 4.3 ns where the model's
       slower time constant is 3.7 ns. The cause within the cell has not been found.
     - A setup time 8 to 12% longer than planned. All three stay under the plan's 20 ns.
     - None yet. The error is printed by ``recode`` (``t_su_error_pct``) at every corner.
     - ``recode`` in every ``signoff run``, and the test that holds the model against an ngspice
       transient of the same ladder and line (tests/test_bias_filter.py).
     - Open, printed.
   * - 10\. The simulated locking range is narrower than caslock's, and K/w0 falls under 0.1.
     - caslock predicted a half width at mid coupling of 111.2, 105.6 and 120.2 MHz at tt, ss and
       ff (K/w0 of 0.105, 0.114 and 0.101), and ``lockrange`` on the extracted cell of commit
       3c9d3a3 found 104.3, 90.8 and 112.7 MHz, which is K/w0 of 0.097, 0.098 and 0.094 on the
       simulated free-running frequency. Part of the difference is the bench's criterion, since a
       ring that locks only after 20 ns counts as not following. Part is the model, which takes
       the drive as a sine current into ``n_0`` and the phase response as linear at an injected
       current of about 44 uA. The bench's bracket resolves the edges to 7.8% of the predicted
       half width, so the errors come out in steps of about 3.9%.
     - The plan's K/w0 of 0.1 at every corner is met only by the prediction. The predicted lock at
       ss (10.7 ns) still leaves 4.3 ns of the 15 ns row at the simulated K/w0.
     - None yet. Sizing with a margin on K/w0 (for example 0.11) would need ``C_unit`` near
       2.15 um. The ``lock`` bench will measure the lock time itself.
     - ``lockrange`` in every ``signoff run`` (row ``lockrange_prediction``, at most 35%).
     - Open, printed.
   * - 11\. The tolerance of ``t_su`` after the step up counts nominal unit currents.
     - caslock takes the gate error that makes 0.1 code from its kick characterisation, which
       counts a code as the ring current over ``N0`` plus the code. The row ``recode`` counts the
       ring's local step in frequency, which at ss and code 31 is compressed to 0.40 of that at
       code 0. The line runs of ``recode`` on commit f132b93 gave 0.816 codes a mV at code 31 at
       ss against caslock's 0.324, so the tolerance of 0.31 mV there stands for about 0.25 code as
       the row counts it. At tt and ff the two agree within 6%.
     - ``t_su`` after the step up at ss is judged at a looser error than the 0.1 code that the
       second-inference target names. The row ``recode`` itself measures the frequency and is not
       affected.
     - None yet. caslock can take the local slope at code 31 from its ring characterisation into
       the tolerance, which would lengthen the predicted and the measured ``t_su`` at ss.
     - ``recode`` prints ``codes_per_mv31`` beside ``codes_per_mv31_predicted`` at every corner.
     - Open, printed.
   * - 12\. ``caslock size`` does not reproduce the committed sizes.
     - ``python3 -m caslock size targets/osc_cell.toml --best`` run unchanged on a cold cache
       (commit 216f8a7, outside CI) chose a ring of 5 / 7.5 um against the committed 6 / 6 um,
       iref of 17.9 against 17.6 uA and a bank unit of 2.08 against 2.04 um. The ring candidates
       lay about 0.002 GHz apart at every corner.
     - Blocks any re-sizing of the cell, such as the filter geometry of layout case 2 or a base
       source of wide devices, without moving the ring, the bias and the bank at once.
     - The cause: the ring search runs on the sizes file's own bank side, parking diode and
       ``iref``, and the committed ring was chosen on the 2.26 um unit before commit 2edccab sized
       the unit to 2.04 um. On 2.04 um the 5 / 7.5 um ring holds the bounds at 150 uA and lies
       0.2% above 6 / 6 in f(10) at ss, below the ring model's own fit error of 0.2 to 1.2%.
       caslock now counts rings within ``frequency.f10_equal_pct`` (0.5%) of the fastest as equal
       and takes the least gate width, and repeats the whole sizing on its own output until a
       pass writes back what it read, at most three passes (doc/caslock.rst, sections Choice of
       the ring and Passes).
     - tests/test_size.py: the band just inside and just past 0.5% in both orders, equal widths,
       a ring inside the band that misses a bound, a bad or missing band, and passes that settle,
       move once, or never settle (with and without ``--best``). A cold run of
       ``python3 -m caslock size targets/osc_cell.toml --best`` on commit 243e9cf with the change,
       outside CI, wrote ``design/sizes.toml`` unchanged in one pass and the predictions within
       0.093%. A test that runs the whole cold sizing is not written: it takes about 10 minutes
       of 8 cores.
     - Met on the committed sizes, by the run above; the sizing is not run in CI.
   * - 13\. caslock counts the base source in units, and a wide base does not carry the units'
       current.
     - A base drawn as one device of 10 fingers of 17.4 by 1 um carried 14.1% and 11.9% less
       current than 58 units of 3 by 1 um at tt and ss (doc/ci.rst, section Cost of a time point),
       while caslock sizes N0 from one unit's curve. A try outside CI on commit 0e92548 swept one
       finger of the drawn base in the unit deck and counted it as 5.8 units. Its first pass moved
       N0 from 58 to 64, iref from 17.6 to 17.77 uA, the bank unit from 2.04 to 2.02 um, R1 to
       1 by 1 um and R2 to 1 by 3.0 um, and its second pass stopped: one of the coupling's impulse
       runs at a 1.14 um unit failed in ngspice with "timestep too small" at 7.43 ns (node
       ``vicb2#branch``).
     - Blocks the base source in wide devices, a third of the device count that the cost bound
       asks to remove (finding 33 of the sixth round).
     - None yet. The unit deck's base finger is a small change; the impulse runs must converge on
       the new operating point first, and the cell, its benches and its figures then move with N0.
     - None; the try did not land.
     - Open.

Found in the measurement
------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Case
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. ``recode`` scaled the shared shift as the same fraction of every ring.
     - The reference cell's shift was applied to the stepped ring as the same fractional change
       of frequency. At ss a millivolt of line moves the ring at code 31 by 0.278% and the
       reference cell at code 10 by 0.511% (a ratio of 0.544), and at code 0 the ratio is 1.240.
       The shared shift after 0 to 31 at ss was taken as -0.220 code where it is -0.120, and the
       error printed +0.040 where it is -0.060.
     - Degrades row ``recode``: its margin at ss was shown as 60% where it is 40%.
     - Two line runs (fresh starts at codes 0 and 31 with the bias line 1 mV lower) measure both
       rings' sensitivities. The reference cell's shift is taken to a line voltage through its
       own sensitivity, then to the stepped ring's codes through that ring's. A sensitivity under
       0.01% a mV, missing, zero or negative fails the bench.
     - The hand calculations of the conversion with ratios of 0.544 and 1.240 in both orders,
       and the failing sensitivities, in tests/test_measure.py; ``recode`` at every corner.
     - Fixed. ``signoff sim`` of ``recode`` on commit f132b93 gave 0.017, 0.060 and 0.010 code
       at tt, ss and ff (doc/osc_cell.rst, section Second inference through the line
       sensitivities).
   * - 2\. A parked ring passed ``fcode_cell`` and ``fspread``.
     - ``measure_code`` counted crossings at the middle of whatever ``n_0`` did, so a file whose
       ``n_0`` sat at 1.08 V with a 4 mV sine at 0.7 GHz returned 0.700 GHz.
     - A dead code or mismatch sample would print a frequency and could pass a row.
     - One swing check (0.2 V within the window) serves ``measure_code``, every inference of
       ``recode``, the ring runs of the characterisation, the coupling sizing's edges and the
       ``lockrange`` runs.
     - ``test_parked_ring_fails``, ``test_swing_limit_edge`` (just under and over 0.2 V),
       ``test_fcode_cell_parked_code`` and ``test_fspread_command_parked_ring`` in
       tests/test_measure.py.
     - Fixed. The coupling sizing's reader had its own copy of the check at the same 0.2 V, and
       ``lockrange`` another, and both now call the shared one.

Found in the phase model
------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Case
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. The model's R2 misses row ``dom_r2`` wherever the span is 20 mV or more.
     - At the chosen point (coupling code 2, a scale of 2, 16 ns) R2 is 0.761, 0.513 and 0.638 at
       tt, ss and ff without mismatch, and 0.277 to 0.418 in the worst of eight draws. With a floor
       of 10 mV the best least R2 is 0.760, and without one 0.956 at a span of 4.3 mV.
     - Predicts a failure of ``dom_r2`` (0.75) and of the stretch row (0.89).
     - None yet. The floor follows the ripple of the plan's detector (a tenth of the span), so a
       detector with less ripple at the same lag would allow a stronger coupling code. The study
       must be run again once ``peak_det`` is sized.
     - The Kuramoto study (doc/kuramoto.rst), and later the ``dom`` bench.
     - Open, and written in the pending row of ``dom_r2``.
   * - 2\. The start phases pair up, so caslock's lock prediction is long.
     - The six states start at phases about 20 to 30 degrees apart in pairs, because a falling
       edge is not starved. The pattern then starts at r of 0.16 to 0.22, and equal rings lock in
       6.9 to 8.0 ns in the model against caslock's 9.4 to 10.7 ns from 1.13/(K/w0) cycles.
     - Degrades caslock's lock-time prediction, which no row holds. Row ``lock_model`` compares
       the bench with the model, not with caslock.
     - None in caslock yet. The model takes the measured phases.
     - ``phases_cell`` at every corner, and the model's lock run.
     - Open.
   * - 3\. The behavioural detector reads high where DOM crosses zero.
     - Against an ngspice transient of two npn13G2 followers the model's DOM agrees within 2.6 to
       7.1% at 6, 14 and 17 ns after ``trig``, but reads 24.1 mV against 19.5 mV at 10 ns, where
       DOM slews through zero at about 17 mV/ns. The ideal exponential leaves out the HBT's series
       resistances, which hold about half of the 5% gap at 17 ns.
     - Degrades the model's DOM early in an inference, not at the sample.
     - None. The sample lies where the model agrees.
     - ``test_dom_against_ngspice`` in tests/test_detector_model.py, with the 10 ns point a listed
       miss (xfail).
     - Open, listed.

Found in the array
------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 20 14 16

   * - Case
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
     - Status
   * - 1\. The rings pull each other's frequency more than they lock, so the array locks about
       three times slower than the phase model.
     - On the schematics (CI run of commit 80153fd) equal rings at mid coupling lock in 20.35,
       12.20 and 20.42 ns at tt, ss and ff and 21.6 to 26.8 ns in the 8 samples, against 6.0 to
       7.6 ns in the phase model with the same free frequencies, start phases and K/w0. The locked
       rings run 10 to 13% faster than the free ones. A lag of about 68 degrees in the coupling
       (K/w0 of 0.122) reproduces both the pull and the lock time at tt in a probe of the model
       (doc/osc_array.rst, section Lock against the phase model).
     - Blocks ``lock_time``, ``lock_time_mismatch`` and ``lock_model``, and the DOM study, whose
       model has the same gap.
     - None yet. The phase model needs the lag (from the phase of the bank's current against the
       ring's phase response, which caslock's coupling characterisation already holds as a
       complex harmonic), and mid coupling must be sized for K cos(lag), not K. A bank whose
       current is in phase with the ring's sensitivity, or a resistive part in the coupling, would
       lower the lag. The study and the detector must then be run again.
     - The ``lock`` bench against the model (``model_ratio``, printed at every corner and
       sample).
     - Open, in the pending rows of the three lock rows with their figures.
   * - 2\. The array's first time steps did not converge.
     - With the default abstol of 1 pA, the transient of the 26 cells stopped with "timestep too
       small" 20 to 50 fs after the start, on the branch of an ideal source that drives the
       cells' gates, in probes with both of ngspice's solvers and with the schematic and the
       extracted cell.
     - Blocks every array bench.
     - ``.options abstol=1e-10`` (0.1 nA) and KLU in the array decks; no current of the benches
       lies near 0.1 nA.
     - Every run of ``fcode`` and ``lock``.
     - Mended.
   * - 3\. The averager's level at 18 ns misses caslock's prediction where the rings lock late.
     - caslock predicts -1.42, -1.67 and -0.93 mV 18 ns after ``trig`` from the release step
       alone; the lock bench reads -5.80, +6.78 and +6.93 mV at tt, ss and ff and -6.40 to
       -3.14 mV in the samples, on the schematics.
     - Degrades the detector's offset budget and the study's span.
     - None yet: the prediction holds the release step only, and the rings' mean of ``n_0``
       moves again as they lock and speed up. The prediction should take the locked state's
       mean once the model holds the pull (case 1).
     - The ``lock`` bench's ``avg_level_error_mv``.
     - Open, printed.
   * - 4\. A time point of the array costs 0.13 s whatever the step.
     - The 26 schematic cells carry about 4,900 PSP devices, and the step is held at its most by
       the rings' edges; a ``lock`` run takes about 5 minutes of a core, and ``fcode`` 21 runs of
       about a minute at each corner.
     - Degrades the CI budget (doc/ci.rst).
     - The benches run at a 20 ps step, which read f(10) 0.05% low against 2 ps, and ``fcode``
       starts every ring in one state so that the rings switch together. The ``osc_cell``
       schematic writes each group of parallel units as one instance with ``m``, which about
       halves a time point.
     - The CI time in doc/ci.rst, sections Run time and CPU cost of each bench.
     - Met for the schematic: in the CI run of commit f127cea a ``lock`` run took 100 to 127 s and
       a corner of ``fcode`` 474 to 482 s, and CI took 21 minutes. Open for Release 3, whose
       extracted cells cost 4.05 times the merged schematic (finding 33 of the sixth round).
   * - 5\. The ``fcode`` bench's in-phase start reads a slightly higher frequency than the spread
       start.
     - In a probe at tt, f(10) from 1 to 6 ns after ``trig`` read 1.2042 GHz on every ring from
       the common state and 1.1977 to 1.2001 GHz from the spread start; the supply's ripple and
       the start differ.
     - Degrades the figure only where the line's shape changes with the start, which no run has
       shown.
     - None: R2 takes the line's shape, and the lock and DOM benches use the spread start.
     - ``fcode`` and ``lock`` (``f_free_mean_ghz``).
     - Open, listed.

Deviations in osc_cell
----------------------

The parking load is a diode-connected NMOS, not the diode-connected inverter pair that the
architecture names (section Oscillator cell). In the sizing runs an inverter-pair replica parked
``vr`` 0.2 to 0.35 V above its running level, because it carries only crowbar current while the
running ring draws switching current. A single NMOS diode follows the ring's current-voltage curve
over codes and corners within about 1.4%.

In the schematic sizing runs f(10) is about 1.27 GHz at tt and 1.17 GHz at ss. The architecture
asks for about 1.5 GHz at tt and at least 1.3 GHz at the slowest corner (section Oscillator cell),
and the sample time rests on that figure (section Operation). The 42 fF of the coupling bank (seven
2 um cap_cmim units) stays on ring node ``n_0`` at every coupling code, and the transmission gates
load every stage. ``caslock size`` now sizes the ring with these loads and the extracted wiring,
and finds no ring within the 150 uA window that meets 1.3 GHz at ss (doc/caslock.rst, section
Sizing of osc_cell). The committed sizes reach 1.19 GHz at tt and 1.04 GHz at ss on the extracted
layout of commit 6907052.

The sizing runs also show that the accuracy of the parking load matters for frequency, not only for
the first cycles. A ``vr`` step at ``trig`` couples into the filtered DAC gate ``vg``, and because
the filter time constant is tens of nanoseconds the frequency stays off for the whole run. A run
without the parking load started 10% fast (1.50 GHz against 1.13 GHz) and was still 7% fast after
40 ns.
