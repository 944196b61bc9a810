Design review
=============

The plan for the ring VCO went through five reviews before and during the work: a first review of
the plan and the locked specification, a second reading of the plan, a third review of the plan
as revised for the second, a review of the change to a control path in front of the load gates,
and a review of the ring model's second form. The tables below hold every finding of those reviews, how bad it would be if left alone,
what the plan now does about it, and what in the project covers it today. Where nothing is built
yet, the row says so and names the pending row that holds it.

A finding is high when the block would fail a binding row or sign-off, medium when it hits a
stretch row or a budget, and low otherwise. The figures in the failing-case column come from the
reviewers' own schematic probes unless the row says otherwise. They are the plan's figures, not
our measurements. Our own runs stand in the last column with the run that made each figure.

First review
------------

Three reviewers read the first plan and the locked specification before any work was filed. Their
probes were small schematic ngspice runs of a naive ring (NMOS pair 2u/0.13u, PMOS triode loads
1u/0.13u, tail 4u/0.5u, 200 uA ideal reference), with no layout and no extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The ring as drawn latched. With the cell's pin names (MN1 gate inp, drain outn) the cell
       does not invert, so straight/crossed/straight/crossed/straight links close an even loop. In
       the reviewer's run at tt 1.2 V 27 °C the ring sat still (v(op1) 0.078 V, v(on1) 1.200 V),
       and the planned parity test would have passed it.
     - high
     - Links crossed/straight/crossed/straight/crossed. The parity test derives each cell's sign
       from its devices and each link's from the nets and requires a loop product of −1. Its short
       test feeds the two-crossing ring, which must fail (Regora: architecture, section 4).
     - checks/parity.py reads netlist/ring.spice, takes each cell's sign from the dcell's own
       devices (MN1 gate inp drives outn, so +1) and each link's from the nets, and requires one
       loop through all five cells with product −1. tests/test_parity.py runs it in ``make test``:
       the ring netlist passes (links −1, +1, −1, +1, −1), and the two-crossing latch, a ring with
       a link left open, an inverting cell and garbled netlists fail (cases in
       tests/cases/ring_parity). The lvs of ring in ``signoff run signoff/vco.toml`` holds the
       layout to that netlist, and the faults ring_open and outputs_shorted are caught by it.
   * - 2
     - The tables' capacitances missed the overlap and junction terms. In the reviewer's run PSP's
       cgg at tt 27 °C, W/L 1/0.13 um, VGS = VDS = 0.6 V was 0.363 fF against 1.603 fF from an AC
       run, so a CL from cgg and cdd alone comes out about 6× low and f 6× high.
     - high
     - The tables store whole terminal capacitances (gate = cgg + cgsol + cgdol, drain = cdd +
       cgdol + cjd, source likewise), and a test holds the gate capacitance to an AC run at that
       point within 10 % (Regora: architecture, section 6).
     - ``regora tables`` stores cgate, cdrain and csource as those sums (Device tables, section
       "What is stored"). tests/test_tables.py holds the gate at tt, 27 °C, 1/0.13 um,
       VGS = VDS = 0.6 V to an AC run within 10 % (table 1.603 fF, AC 1.603 fF), and the drain
       and source of the NMOS and the gate and drain of the PMOS likewise (within 1.5 % in the
       run of studies/tables/check.py named there).
   * - 3
     - The sizer judged the wrong conditions. With vctrl fixed against VSS the loads' VSG follows
       VDD, so in the reviewer's runs the ring at vctrl 0.7 V was 346 MHz at ff 1.2 V −40 °C and
       910 MHz at ff 1.32 V −40 °C, dead at ss 1.08 V −40 °C, and dead at ff 1.32 V at vctrl 0 V. A
       search at nominal VDD with a clamped swing would return a finite f at dead points.
     - high
     - vctrl_lo, vctrl_hi and the diode-load size are search variables. Every trial is judged at
       {vctrl_lo, vctrl_hi} × {ss 1.08 V, ff 1.32 V} × {−40, 125 °C} and at tt nominal, a loop gain
       below 1.24 with margin counts as dead, and report cases carry VDD and T (Regora:
       architecture, section 6).
     - The starting design point was chosen by a schematic ring study at tt 1.2 V 27 °C, ss 1.08 V
       −40 and 125 °C and ff 1.32 V −40 and 125 °C (Design point: the first sizes of the delay
       cell). The ring model (src/regora/model.py) reads every corner, VDD and T it is given
       and returns a dead point, with no f, when gm·R_load is below 1.236·(1 + margin);
       tests/test_model.py holds a point just below that dead and one just above it live.
       ``regora size`` (Sizer) judges every trial by the model at the eleven pairings of Regora:
       architecture, section 6, over nine steps from vctrl_lo to vctrl_hi, and a dead step
       misses its live condition. The design file lists f at every pairing under a name that
       carries the corner, VDD and T. tests/test_search.py puts each condition just inside and
       just outside its limit and takes the worst of two pairings in both orders. vctrl_lo and
       vctrl_hi are search variables, but the diode load is not offered yet
       (``regora:search:diode``).
   * - 4
     - The VSB grid stopped below the tail node. In the reviewer's balanced operating points
       V(tail) was above 0.3 V at 13 of 27 points at vctrl 0 V (up to 0.51 V at ff 1.32 V 125 °C),
       so a grid of {0, 0.3} V would either stop the search with exit 2 on an ordinary trial or
       extrapolate without a word.
     - high
     - VSB runs from 0 to 0.6 V in 0.1 V steps with no extrapolation. An off-grid trial is pruned
       and counted, exit 2 is kept for the user's own input, and a test just past the top of the
       grid must fail (Regora: architecture, section 6).
     - The tables run VSB from 0 to 1.0 V in 0.1 V steps, and a lookup never extrapolates:
       tests/test_tables.py fails VSB 1.01 V, VGS 1.33 V and T 126 °C (and one step past either
       end of every axis) with an error naming the axis and the value, and passes the ends
       themselves. The first grid stopped at 0.6 V as planned, but the ring model put the tail
       node of candidate G (then designs/vco.yaml) at 0.644 V at ff 1.32 V −40 °C and vctrl
       0.12 V (ngspice's operating point of netlist/ring.spice gives 0.6435 V), so the reach went
       to 1.0 V, and tests/test_model.py holds the model's tail node to that operating point
       within 5 mV. The L axis reaches 2.0 um, the length of candidate G's diode loads, and the
       finger width runs from 0.15 to 4 um; one step past either end of both fails the same way
       (Device tables). The sizer prunes a trial that leaves the grid or whose control path has
       no operating point, and the design file counts the pruned trials (1 of 400 for
       designs/vco.yaml). The pruning has no short test of its own. In tests/test_search.py,
       test_default_design_is_the_sizers holds designs/vco.yaml, count included, equal byte for
       byte to what ``regora size specs/vco.yaml`` writes, and test_same_seed_same_file finds
       the same file twice from one seed and another file from another seed. Exit 2 is kept for
       the user's input: a missing or garbled spec, an unknown key, f_lo at f_hi, a budget at or
       below zero, a VDD of 3.3 V, the kit nokit and ``--trials 0`` each stop with one line and
       write nothing (test_bad_spec_writes_nothing, test_zero_trials). A spec that no trial
       meets exits 2 as well and names what the nearest trial reached
       (test_unmeetable_spec_names_what_it_reached).
   * - 5
     - Fixed windows judged the time, not the circuit. In the reviewer's runs ss 1.08 V −40 °C ran
       at 134 MHz at vctrl 0.5 V and 12.7 MHz at 0.6 V, and a 65 ns window called both dead. A
       secant capped at 6 runs stopped at 149 MHz for a 200 MHz target, so a duty would have been
       printed at the wrong frequency.
     - high
     - Each point runs 100 ns plus 12 periods of half the model's f, and a point is dead with fewer
       than 10 full-swing cycles. The duty search brackets on ln f inside the range, lists its
       probes in may_fail, prints f_200 and f_500 for the rows duty_f200 and duty_f500 (within ±2
       %), and prints no duty when it has not converged (Regora: architecture, section 5).
     - Not built yet. Windows per point, the duty search and the rows duty_f200 and duty_f500 wait
       for the benches of Release 2 (``vco:spec:duty_f200``, ``vco:spec:duty_f500``).
   * - 6
     - The tail_quarter fault expected the wrong effect. With triode loads a quarter tail barely
       moved f in the reviewer's run (956 against 1052 MHz at vctrl 0.5 V, tt 1.2 V 27 °C). The
       planned fast check re-measured a row that signoff judges, the patch named a design file that
       make did not read, and a whole fmax row would have run past signoff's 60-minute fault
       time-out.
     - high
     - A signoff [[fault]] whose build remakes the annotation, netlist and GDS from
       designs/vco.yaml and fails the cheapest row that a recorded trial at tt shows (expected
       fmax_mc). With the control path the row that catches it is shown by that trial before the
       fault is written (Regora: architecture, section 8).
     - Not built yet. The [[fault]] with its build, failing fmax_mc, waits for the ends bench
       (``regora:fault:tail_quarter``).
   * - 7
     - The kit's KLayout LVS script exits 0 on a mismatch. In the reviewer's run, run_lvs.py with W
       1 um against 2 um and swapped terminals logged "Netlists don't match" and returned 0,
       because it only checks that a report file exists.
     - high
     - The make target fails unless the exit code is 0 and the log says the netlists match. Short
       tests feed a mismatched netlist and a missing log, and both must fail (Regora: architecture,
       section 7).
     - ``make lvs-klayout CELL=NAME`` runs checks/klayout_lvs.py, which passes only when run_lvs.py
       exits 0 and its log holds "Congratulations! Netlists match." followed by the run time line.
       ``make test`` runs it on dcell and ring, both clean. tests/test_klayout_lvs.py feeds the
       deck dcell against a netlist with XMN1 one 5 nm step wider and against one without the
       pair's end dummies (both must fail), and a missing, empty, truncated or two-verdict log
       (all fail). The same run showed a second fault of the kit script: it reads X-prefixed kit
       devices as empty subcircuit calls, so the check hands it a copy with M lines. Odd finger
       counts still fail this deck (``regora:layout:odd_nf_dummies``).
   * - 8
     - One sign-off run overran CI on 2 cores. The reviewers' count of the benches came to 83 us of
       simulated time, 93 CPU min at 44 devices and about 250 CPU min at about 120 extracted
       devices (an estimate), so 125 min on 2 cores against the 120-minute limit.
     - medium
     - Max step 20 ps (checked once against 5 ps on the extracted netlist), windows sized per
       point, a duty search of at most 4 runs, budgets reset from one timed extracted tune point,
       and .ci/run within 60 min on 2 cores, measured (Regora: architecture, section 12).
     - One extracted tune point is timed (studies/ring_extracted, at f1e5470): the laid-out ring
       at tt 1.20 V 27 °C, vctrl 0.54 V costs 0.180 CPU s per simulated ns at 20 ps and 0.759 at
       5 ps, with f within 0.01 %, so 20 ps stands. The budgets recomputed from that rate (Simulation budget,
       section "Budgets recomputed") come to about 137 us of transient per sign-off run, 451 CPU min with the
       ring alone and about 226 min on 2 cores, so the plan's benches do not fit CI
       (``regora:budget:ci_time``). The CI time notes record .ci/run from a fresh clone, which
       runs no bench of the specification yet.
   * - 9
     - The 1.5 mA budget broke once the beta multiplier feeds the tails. The split left 0.05 mA,
       and by the reviewers' hand calculation a beta multiplier's current grows ×1.3 to ×1.5 from
       27 to 125 °C, which gives 1.91 to 2.11 mA at 125 °C against idd_fmax.
     - high
     - Ring ≤ 0.7 mA at 27 °C, bias with start-up ≤ 0.06 mA, d2s ≤ 0.35 mA at the fmax of ff 1.32 V
       −40 °C, and the sizer's current objective uses the biased tail current at each temperature.
       The second review's case 4 and the third review's finding 2 reset these budgets (Regora:
       architecture, section 12).
     - The sizer scores a trial that meets every condition by its worst supply current at fmax
       over the eleven pairings. Each tail current there is itail times the reference's measured
       ratio at that corner, VDD and T (the plain beta multiplier of studies/bias_tempco, 0.678
       to 1.689, Ring model, section "Reference spread"), and ctrl's own current and the d2s
       allowance of 0.35 mA are added. In tests/test_search.py,
       test_spread_scales_the_tail_share_at_fmax holds the tail share at fmax to a ratio of 1.5
       (the reference exactly, the ring within 6 %), and test_the_worst_of_two_pairings picks
       the greater current in both orders. designs/vco.yaml
       draws 1.140 mA at its worst pairing (res_bcs, ff 1.32 V 125 °C) against the spec's
       1.5 mA. The bias itself waits for Release 3 (``bias:*``).
   * - 10
     - Release 3 doubled the sign-off time without a budget. The biased VCO signed off against the
       same rows is a second 27-point, 40-sample run with the same faults, at least 300 CPU min.
     - medium
     - The biased VCO is a variant of signoff/vco.toml, and its faults are included from a $variant
       path so that they run once per CI run. The budget of 200 CPU min set here broke again (third
       review, found while fixing the plan).
     - Not built yet. The biased variant and the $variant fault include wait for Release 3
       (``vco_biased:*``).
   * - 11
     - trnoise does not repeat under a fixed seed. In the reviewer's runs two ngspice 45 runs of a
       trnoise source with .options seed=7 gave different samples, so a recorded PN figure would
       change from run to run.
     - medium
     - The first fix used trrandom sources of the density from .noise. The plan now runs one
       trnoise run in CI, with white and 1/f terms for every device, and reports the scatter of
       four runs in a study outside CI (Regora: architecture, section 5).
     - Not built yet. The pn bench and the scatter study wait for Release 2 (``regora:spec:pn``).

Second review
-------------

Four cases came from a second reading of the plan and the specification, read and not simulated
by the reviewers. We read each against the plan and, where a block exists to run, tested it by the
shortest schematic simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Sign-off held every design to 200 to 500 MHz and 1.5 mA, whatever its spec asked. A spec of
       100 to 800 MHz at 1.0 mA would pass with a block reaching only 150 to 600 MHz at 1.4 mA, and
       a correct 1 to 2 GHz design would fail fmin.
     - high
     - ``regora size specs/NAME.yaml`` writes signoff/NAME.toml and signoff/NAME.limits.toml from
       the spec (range ends, current budget, duty targets at the spec's ends), with GDS and netlist
       paths per design. The locked vco files stay as they are, and a test holds the limits written
       for specs/vco.yaml equal to them (Regora: architecture, section 6).
     - ``regora size`` writes both files from the spec (src/regora/signoff_files.py). Tests hold
       the limits written for specs/vco.yaml equal to the locked file row by row and the written
       signoff/vco.toml equal to the committed one, check the wide spec's limits (100, 800 and
       1.0), stop the sizer on a locked file that differs, and write nothing for a spec no trial
       meets (tests/test_signoff_files.py, tests/test_search.py). ``make SPEC=specs/NAME.yaml``
       runs the spec's own sign-off; the wide spec itself is not met by the sizer
       (``regora:search:wide``), and the benches that would read their targets from the design
       file are Release 2, the tune bench's wrapper aside (Netlists and sign-off per spec).
   * - 2
     - No bench showed the beta multiplier leaving its zero-current state when VDD ramps from 0 V.
       A start-up circuit too weak at ss 1.08 V −40 °C would pass every bench that starts from a DC
       point with VDD already up.
     - high
     - VDD is ramped from 0 V with every node discharged. The bias alone is ramped fast and slow at
       its corner points and must settle within 2 % of its DC current, and the biased VCO is ramped
       over 100 ns at all 27 points and must oscillate. The start-up circuit is kept (Regora:
       architecture, section 11).
     - The case did not hold for the circuit simulated. In
       ``python3 studies/bias_tempco/run.py main`` (case B) a plain beta multiplier (20.2 uA at tt
       1.2 V 27 °C, no start-up circuit), ramped from 0 V with every node at 0 V, reached 1 uA at
       0.249 us on a 100 ns ramp and at 60.07 us (VDD 0.649 V) on a 100 us ramp at ss 1.08 V −40
       °C, and started at all 9 corner and temperature points at 1.08 V. The loop opened at dn has
       a gain of 79 to 119 at v(dn) = 5 mV in the PSP models. Leakage outside the models, the
       mirror tree and a supply that stops part way up were not simulated. The VDD-ramp bench is
       not built yet (``regora:review:vdd_ramp``).
   * - 3
     - The pn bench left out the mirror's noise, common to all five tails, and flicker noise, so pn
       could pass falsely. By the reviewer's estimate a 100 uA mirror reference with 1 mS gives
       about −99 dBc/Hz by thermal noise and −88 dBc/Hz with a 10 MHz flicker corner, while
       per-cell white sources would print a passing figure.
     - medium
     - Thermal and 1/f sources for every device, the mirror included, one source for a shared
       device, and PN read from the phase spectrum of a run long enough to resolve 1 MHz (Regora:
       architecture, section 5).
     - Held, by reading, because the plan's pn bench sized its sources from one cell's .noise and a
       balanced cell's differential .noise cancels tail noise. The ring has no mirror yet to
       simulate. Not built yet (``regora:review:pn_sources``).
   * - 4
     - A plain beta multiplier cannot hold ±20 % over temperature, and its spread breaks the 1.5 mA
       budget of idd_fmax.
     - high
     - A temperature-compensated reference, which sums the multiplier's rising current with a CTAT
       current. The sizer applies the reference's measured spread at each PVT point and holds the
       current at fmax within the budget (Regora: architecture, sections 6, 11 and 12).
     - Held. In ``python3 studies/bias_tempco/run.py main`` (case A) a plain beta multiplier sized
       for 20.2 uA at tt 1.2 V 27 °C spreads 1.78× from −40 to 125 °C at tt 1.2 V and 2.49× over
       the 27 points (13.69 uA at ss 1.08 V −40 °C to 34.14 uA at ff 1.32 V 125 °C), against the
       1.5× that ±20 % allows. A second sizing in moderate to weak inversion gives 1.57× and 2.24×.
       With the measured spread the budget is 0.7 × 1.689 + 0.069 + 0.35 = 1.60 mA against 1.5 mA.
       The sizer now applies that spread at every pairing (first review, row 9), so the ring is
       sized to fit 1.5 mA under the plain reference's spread. The compensated reference is
       still open (``regora:review:bias_tempco``).

Third review
------------

One reviewer read the plan as revised for the second review, together with the project's first
measurements, and ran about 20 small schematic ngspice runs. The review gives each finding a
severity, and the rule above gives the same one in every row. The last row was found while the
plan was being fixed and carries no severity of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Candidate G cannot meet monotonic, fmin and fmax together. In the reviewer's runs f at ss
       1.08 V −40 °C sat between 30.33 and 30.57 MHz from vctrl 0.68 to 0.87 V, so monotonic needs
       vctrl_hi ≤ 0.77 V. There f at ff 1.32 V 125 °C is 280 MHz, and loading the nodes to bring it
       under 200 MHz takes fmax at ss 1.08 V 125 °C down to about 405 MHz.
     - high
     - The search holds every step at least 3 % apart at every pairing, and where the symmetric
       load cannot meet the three rows the load changes. The plan moved to the control path (see
       the last review below), and the three-row case stays a case of the report.
     - The design point study shows the same flat top for candidate G
       (``.venv/bin/python studies/design_point/run.py design``, schematic, 2 fF a node, five of
       the 27 points). There f is flat at 30 MHz from vctrl 0.77 V to 0.96 V at ss 1.08 V −40 °C,
       and the study's strict-fall test fails. The sizer holds f at least 3 % up from every step
       to the next at every pairing (test_steps_three_percent_apart in tests/test_search.py, a
       step at 3.01 % and 2.99 %). Judged by the sizer against specs/vco.yaml with its loads on
       vctrl (falling sense), candidate G misses fmax (the fast end) at ss 1.08 V 125 °C and the
       strict change at ss 1.08 V −40 °C, where its f stays within 3 % over the last four steps
       (test_candidate_g_fails_fmax_and_the_strict_change). The tune bench is not built yet
       (``vco:spec:monotonic``).
   * - 2
     - The planned CTAT current rose with temperature. In the reviewer's run the multiplier's VGS1
       was 0.525, 0.575 and 0.694 V at −40, 27 and 125 °C (tt 1.2 V), so VGS1 over an rppd resistor
       still rises 1.28×. rppd's own corners add 1.22× to 1.49×, and they were planned only outside
       CI.
     - high
     - The CTAT voltage comes from a junction (pnpMPA) or a MOS diode deep in weak inversion, and
       its falling sign is shown at three temperatures and three corners before sizing. The bias's
       locked corners pair MOS and resistor corners, and the bias budget is 0.12 mA (Regora:
       architecture, sections 11 and 12).
     - Not built yet. The compensated reference waits for Release 3 (``bias:*``,
       ``regora:review:bias_tempco``).
   * - 3
     - The VDD-ramp bench would cost tens of CPU hours. By the reviewer's timing a 100 us ramp at
       20 ps costs 40 to 108 CPU min a run and 18 to 49 CPU h for 27 points, past signoff's
       30-minute run limit.
     - high
     - The bias alone is ramped slowly, the biased VCO over 100 ns at the 27 points, and the 100 us
       ramp of the whole VCO runs at two points outside CI (ss 1.08 V −40 °C and ff 1.32 V 125 °C)
       and is recorded (Regora: architecture, section 11).
     - Not built yet (``regora:review:vdd_ramp``).
   * - 4
     - The pn bench overran its budget. In the reviewer's runs ten trnoise sources at a 20 ps noise
       step raised the CPU time of a 300 ns ring run 4.0×, and four 5 us runs cost 42 to 115 CPU
       min against a budget of 10.
     - medium
     - One trnoise run in CI (≤ 25 CPU min), the four-run scatter in a study outside CI, and the
       reading chain tested on synthetic phase data with a known L(1 MHz) (Regora: architecture,
       section 5).
     - Not built yet (``regora:spec:pn``).
   * - 5
     - Sizing the sources from .noise can lose all flicker. ngspice 45 writes two vectors of one
       flicker name, the first all zero, and spicelib 1.6.4 refuses the file. A reader that keeps
       the first match gets no flicker (8.6 dB low at 1 MHz for a 4u/0.13u device at 34 uA in the
       reviewer's run), and noise_match as planned moved only 0.2 to 0.4 dB.
     - medium
     - The reader works by column and sums the columns of one name, and its test feeds such a file.
       noise_match is taken in two bands on the differential output and on one single-ended node
       (Regora: architecture, section 5).
     - Not built yet (``regora:review:pn_sources``, ``regora:spec:noise_match``).
   * - 6
     - Found while fixing the plan. Release 3's budget of 200 CPU min broke the 60 minutes that CI
       may take on 2 cores.
     - medium
     - All of CI stays within 110 CPU min. The biased variant runs only what the bias changes, or
       the ideal-reference variant leaves CI once the biased one passes (Regora: architecture,
       section 12).
     - Not built yet (``vco_biased:*``).

Architecture change: the control path
-------------------------------------

Two schematic probes found no fixed control range that met the rows at the five deciding points
with the load gates tied straight to vctrl. The plan moved to a control path, in which an OTA
servoes a V-to-I through rppd and mirrors drive a replica PMOS diode whose gate sets the load
gates (Regora: architecture, section 4). One reviewer who had no part in the change read the
requirements and the changed plan and ran 19 schematic runs of the probe's passing candidate. The
reviewer did not run extraction, the d2s, the other 22 points, mismatch, the tail_quarter fault,
the OTA's AC loop, area or CI time. The review gives each finding a severity, and the rule above
gives the same one in every row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - Start-up from enable took longer than 100 ns at the slow end. With the control current off
       while en is low, only vctrl_lo/R (about 0.6 uA) brought the mirror diodes up, and in the
       reviewer's run the first edge came 111.5 ns after en at ss 1.08 V −40 °C (75 ns at tt),
       against 26.9 ns with the control path left biased.
     - high
     - The control path stays biased while en is low and only the tails are gated. The startup
       bench runs both ends at all 27 points, ss 1.08 V −40 °C included (Regora: architecture,
       section 4, Bias and enable).
     - ctrl keeps its bias, OTA, mirrors and replica on while en is low; en gates only the tail
       bias (vbt, vbt5) and the kick (Control path, section "Enable"). The enable run of
       studies/control_path (job nor) found vg with en low within 2 mV of vg with en high at
       the five deciding points and both ends of the range, and the ring taps at full swing 27
       to 57 ns after en. The startup row itself is judged at out, after the d2s, and
       is not built yet (``vco:spec:startup``).
   * - 2
     - The locked monotonic row was worded for a falling f. It read "1 when f falls strictly from
       each control point to the next", but the control path's f rises at every step (112.9 to
       934.9 MHz at tt in the reviewer's run), so a bench true to that wording would print 0 at
       every point.
     - high
     - The lock's description now reads "1 when f moves strictly one way, in the sense the
       datasheet states, from each control point to the next". The limit (min 1), its 27 points and
       the strictness are unchanged, and the search holds every step at least 3 % apart. A falling
       sense lost the slow end in the probe (348 MHz at ff 1.32 V 125 °C).
     - The new wording was copied into the lock copy at commit f9a5478, and the lock check of
       ``signoff run signoff/vco.toml`` passes on it (``make test`` at df57085, lock 3 of 3). In the
       control-path study (tune, job nor) f rises at every one of the nine steps at all 27 points
       in schematic, by at least 9.4 %. The sizer holds every step at least 3 % apart at every
       pairing (test_steps_three_percent_apart in tests/test_search.py). The tune bench that
       prints monotonic is not built yet (``vco:spec:monotonic``).
   * - 3
     - Pushing fails where 400 MHz meets the change of mode. At tt the change from the
       current-starved to the small-swing mode sat near 400 MHz in the reviewer's runs. At vctrl
       0.2975 V a VDD of 1.176, 1.2 and 1.224 V gave 395.43, 399.77 and 404.17 MHz, which is 0.55
       %/% against the 0.3 %/% of the stretch row (0.02 %/% at 272 MHz in the current-starved
       mode).
     - medium
     - The search holds the change of mode at least 10 % above 400 MHz at tt, and the push bench
       shows it (Regora: architecture, section 6).
     - The tail current of the control-path design (70 uA, tests/cases/designs/control_path.yaml)
       puts the change of mode above 400 MHz at tt. In the control-path study (fine, job nor)
       the last full-swing step is 640.2 MHz at vctrl 0.37 V, 60 % above 400 MHz; 400 MHz falls
       at 0.3111 V, where VDD ±2 % moves f by 0.030 %/% in schematic at the ring taps. The sizer
       wants the change of mode at tt at 440 MHz or above. On 41 points of the range it takes f
       just before the loads first carry the whole tail current or the RC form first gives the
       higher f (test_change_of_mode_at_tt in tests/test_search.py, either side of 440 MHz and
       both kinds of change). designs/vco.yaml has it at 452.2 MHz in the model. The push bench
       over the extracted block is not built yet (``regora:spec:pushing``).
   * - 4
     - The control current is not vctrl/R near the top of the range. The OTA's output sits below
       the input pair's source, so in the reviewer's run vr was 0.370 V for vctrl 0.45 V at ss 1.08
       V −40 °C and the replica current was flat above 0.6 V. A model that assumes vctrl/R reads
       the current 22 % high at a pairing that decides the fast end.
     - low
     - vr is held within 2 % of vctrl over the range at every pairing by the search, and the model
       takes vr from the OTA's operating point (Regora: architecture, section 4, OTA headroom).
     - The OTA has two stages, so the servo's gate reaches VDD less one saturation voltage
       (Control path, section "Sizes and why"). The DC sweep of studies/control_path holds vr
       within 0.29 % of vctrl from 0.10 to 0.50 V at all 27 points and at the eight resistor
       pairings. The model's front end takes vr from the OTA's operating point, within 0.11 mV
       of DC runs of ctrl (tests/test_frontend.py). The sizer holds vr within 2 % of vctrl at
       every step and pairing, and test_each_condition_either_side in tests/test_search.py puts
       a step at 1.99 % and 2.01 % off.

Review of the first landing
---------------------------

After the delay cell landed, a draw of cut layout constants (seeds 7702 and 7703) and a search
of the layout code at commit 1e0da27 found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The lock copy still worded monotonic for a falling f, while the lock had moved to "moves
       strictly one way, in the sense the datasheet states".
     - high
     - The lock is copied in again; the limit is unchanged.
     - ``signoff run signoff/vco.toml``, lock 3 of 3 (``make test`` at df57085).
   * - 2
     - Layout rule constants that no drawn shape tested. Of 40 constants in tech.py, 17 were read
       by no generator, and V1_S survived the review's draw because no cell places two Via1 cuts
       at the rule's spacing. A wrong value in any of them would change nothing and nothing would
       catch it.
     - high
     - Every constant is drawn at exactly its value in a built cell or removed (eight rules that
       the generators clear with margin). Devices in a row, the guard rings and the Metal2 wires
       now sit at their rules, and shared drain bars take Via1 rows at the V1.b pitch.
     - ``checks/geometry.py`` in ``make test`` on the kit-minimum case and designs/vco.yaml, each
       constant moved one grid step up and down must fail: 38 of 39 drawn exactly (a39f0bb).
       ``studies/rule_draw/draw.py 26122515`` on dcell and ring at d46d2a3: 13 of 14 cuts
       caught; ``--all``: 35 of 36. V1_S is not drawn by any signed-off cell
       (``regora:layout:V1_S``). The longest dummy gate left tech.py for the design point (next
       section, row 2).
   * - 3
     - The review table lived in docs/design-review.md, with no severity, where the
       specification keeps it in doc/design_review.rst.
     - low
     - The documents moved to doc/, and this table took its place with a severity on every row.
     - This document.

Review as a new user
--------------------

Two faults were found by trying the project as a new user would, after the ring joined sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - ``studies/rule_draw/draw.py SEED`` stopped at its own baseline once the ring joined
       signoff/vco.toml. It drew only dcell, signoff reported ERROR for the missing ring GDS, and
       the study raised "signoff printed no verdict for drc", so it measured nothing.
     - medium
     - The draw reads the cell list from signoff/vco.toml and draws every cell for both design
       points. Each check's verdict is read whatever the cell count, and an ERROR stops the draw
       with signoff's reason.
     - ``tests/test_study_rule_draw.py`` on the ERROR output and the two-cell PASS and FAIL
       outputs. The seed 26122515 draw at d46d2a3 caught 13 of 14 cuts (V1_S survived), the
       same as the reviewers' patched copy.
   * - 2
     - ``src/regora/annotate.py`` imported DUMMY_L_MAX from the layout's rule file, with the
       project root put on sys.path to do it. The tool's core depended on the layout generators,
       and designs/vco.yaml was not the single source of every size.
     - low
     - The cap is the design point's ``dummies.l_max``, checked by the loader at the kit's
       minimum length, the generator's longest and the grid. Annotate and the layout read it
       from the loaded design. Signoff's lvs passes a wrong dummy size, so the row stays as a
       tool row and the kit's KLayout deck stands in.
     - ``tests/test_design.py`` (limits, grid, bad fields), ``tests/test_geometry.py`` (a layout
       drawn at 0.4 um fails against designs/vco.yaml), ``tests/test_klayout_lvs.py`` (XMD1 one
       step longer or wider fails), ``regora:layout:DUMMY_L_MAX``.

Control-path study
------------------

The study that built the control path (Control path, section "Study") found three faults of its
own in the first sizing, before anything was committed. They are listed here with the same
columns; the figures are the study's runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The ring has a stable common-mode oscillation. The current-starved cell inverts the common
       mode with a gain well above one, so five cells make a common-mode ring beside the
       differential one. Releasing every tail and the kick at once started it at ff 1.32 V −40 °C
       and 125 °C at vctrl 0.15 V: all ten nodes swing together and the taps carry nothing.
     - high
     - A two-phase enable: cells 1 to 4 first with ring outp held low, cell 5 and the kick after
       a delay set by MD2's unit current charging MDC, so the ring starts from a differential
       state. Cell 5's tail is a ring port of
       its own (vbn5).
     - The release run of studies/control_path (job nor): at once, 2 of 45 points dead; two-phase,
       45 of 45 live. Every tune, pairing, skewed-corner and mismatch run of the study starts
       through the same enable. The orbit itself is still there, and no run disturbs a running
       ring to show it cannot be reached (``regora:ctrl:cm_orbit``).
   * - 2
     - A control range from 0.1 V, inside the rail at 1.08 V, does not fit a plain vctrl/R. The
       loads must go from a few uA at the slow end to more than the tail current at the fast end,
       a ratio above ten, so vctrl_hi would have to be above 1 V, while the PMOS-input OTA holds vr
       to vctrl only up to about 0.5 V at ss 1.08 V −40 °C.
     - medium
     - A fixed offset current (one bias unit, 1.09 uA nominal) is taken off at the mirror diode, so
       the loads carry 12·(vctrl/R − I_off) and 0.10 to 0.50 V covers the range. The offset is
       taken after the servo, so the OTA's loop gain stays up at the slow end. The slow end then
       moves more with the resistor corner and with mismatch.
     - The tune, pairs and mc runs of studies/control_path (job nor) and the DC sweep of vr
       (Control path, sections "Results" and "Sizes and why").
   * - 3
     - With the kick holding outp low through the whole time en was low, cell 5's pair pulled
       outn down as well, and both of cell 5's loads drew through the kick: 190 to 240 uA from
       VDD with en low at vctrl 0.5 V, against 58 to 67 uA for the control path alone.
     - low
     - The kick is driven by kg = en and not e5, so it is on only between en rising and cell 5's
       release. With en low every ring node sits at VDD.
     - The enable run of studies/control_path (job nor): every ring node at VDD with en low, and
       31.5 to 67.4 uA from VDD. The 190 to 240 uA of the first enable come from one-off runs
       of the study's bench at commit a39ea12 that were not kept.

Extracted ring through ctrl
---------------------------

One fault came from running the extracted ring through ctrl at both ends of the range.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - ff 1.32 V −40 °C, res_wcs, vctrl_lo: loads at 1.6 % of the tail, taps moving together.
     - high
     - The sizer trims MO until loads carry 5 % at vctrl_lo.
     - ``control.py ends_ctrl``; tests/test_search.py.

Model over the oscillation
--------------------------

The first model missed the schematic ring by −58 % to +54 % in f and a prediction cost about
90 ms. One reviewer read the plan, the model's document and code and timed its lookups, and the
plan's model section was rewritten for the five findings below. The last column holds our runs of
the model that answers them (Ring model).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The current-starved form with a rail-to-rail Vosc reads the control-path probe's slow end
       at tt 1.2 V 27 °C as 20 MHz against 112.9 MHz simulated, and a form without threshold or
       supply cannot follow the probe's spread over 27 points.
     - high
     - The current-starved form integrates the node's rise on its loads up to the switching
       level, where the next pair carries TRIGGER times the load current, and its fall on the
       tail current across the steering step, with the tables' current and capacitance at each
       voltage. Two stage delays equal one such edge, which is the review's half VGS.
     - tests/test_model.py holds the load current and the switching level to DC runs and the
       swing levels to a transient. Calibration point c01 at tt and vg 0.75 V: 52.9 MHz against
       49.4 MHz simulated. Beside the control-path study the slow end (vctrl 0.10 V) is 6.9 % to
       18.5 % high (``studies/model_truth/control.py study``). The check set's aim is missed
       (``regora:model:accuracy``).
   * - 2
     - Two mode boundaries: half the tail current in sections 4 and the control-path bullet,
       where the loads set the swing in the model bullet. The probe's steep step lies where the
       loads carry 0.8 to 0.9 of the tail current, so the half rule puts the change of mode three
       steps early.
     - medium
     - One boundary: a prediction's regime is "triode load" where the loads carry the whole
       tail current within the steering step, and there the current-starved form has no fall.
       The form with the shorter delay gives f, so f is continuous where the form changes.
     - test_boundary_picks_the_two_forms in tests/test_model.py: a step either side picks each
       form, f within 1 % across. The sizer's change-of-mode condition takes the same boundary,
       or the RC form first giving the higher f if that comes first (test_change_of_mode_at_tt in
       tests/test_search.py).
   * - 3
     - Slicing alone misses the speed budget fifteen times: an interpolator call on a sliced
       grid costs 97 us and 99 predictions need about 1.5 s against 0.1 s.
     - medium
     - The base and width ratio are cut at L, finger width and T once a corner and temperature
       (``Table.slice``), evaluated by the project's own trilinear interpolation, and every point
       of a corner and temperature is solved together on voltage grids without a root finder.
       Base and ratio stay two arrays in one slice, because a product of interpolations on two
       grids is not one interpolation, and folding them would break the equality with the full
       lookup.
     - ``studies/model_truth/speed.py`` at 201da93: a fresh control-path design at 11 pairings and
       9 steps on one core, medians of 0.057 to 0.089 s on five cores. tests/test_tables_slice.py
       holds sliced and full lookups equal to 1e-9; tests/test_model.py bounds a design point at
       150 slice calls (105).
   * - 4
     - The report's budget leaves out its twenty searches: 20 CPU min of search before 7 CPU min
       of simulation, against 10 CPU min.
     - medium
     - The report's sized designs are committed outputs of ``regora size``; CI re-sizes two.
     - Not built: the report is a later issue (``regora:report``).
   * - 5
     - The check set drives vg directly, so the front end would first be checked in the report
       (the probe measured vr 0.370 V for vctrl 0.45 V at ss 1.08 V −40 °C).
     - medium
     - The front end is checked on its own against DC runs of ctrl, and the model with its front
       end is put beside the control-path study and three check-set rings driven through ctrl.
     - tests/test_frontend.py against ``studies/front_end/run.py``: vr within 0.11 mV, replica
       current within 0.41 %, vg within 0.58 mV at the deciding points and both resistor
       pairings. ``studies/model_truth/control.py`` (Ring model, section "Through the control
       path").
