Design review
=============

The table below holds every finding of the design review of the plan (R1 to
R32, in Design review of the plan, its first table and the sections Second
round, Third round and Fourth round) and the three cases of the project's own
second review (C1 to C3), whose prose follows the table. Each row gives the
failing case in short, its severity, the fix or the reason for none, and the
test or run that covers it. The figures of the failing cases are those of the
Design review of the plan, measured or estimated by its reviewers in each
round, and were not run again for this table. A figure in a cover names the
run or commit that made it.

A state of ``now`` means that the cover is in the repository, and the cover
column then names only what exists. A step number names the step of the order
of work (pisgrid architecture, section Order of work) that brings the cover, or
the part of it that is still missing. ``make test`` checks the table, and you
can run the check alone with
``.venv/bin/python -m pisgrid.checks.review_table``. It fails when a finding
is missing, when a row has no severity or no cover, and when a file, test, make
target or signoff name that an existing cover writes as a literal is not in
the repository.

A finding is high where, left as it was, it would let a row, a fault or a check
be judged wrongly, and medium otherwise. The grade was set by reading each
failing case against that rule. Note that this makes R20, R21 and R25 medium,
because each of them is about the cost of runs and judges no row wrongly, and
R22, R23 and R24 high, because each lets a row or a fault pass or fail on a
wrong figure. That is the reverse of the grades that were first asked for
these six rows, and the table follows the rule.

Of the fourth round, R26, R27 and R28 are medium, because each is about the
cost or the convergence of runs. R27 needs a reading. Its sweep fell back to
gmin stepping at every code step but still finished, and the 2.2 mV drop of the
first grid is seen by the dc rows, which stay on the resistive extraction, so
no row is judged on a wrong figure. R29 to R32 are high. R30 lets noise decide
the edge-loss row. R29 puts a listed miss under a key that no run reports, so
the run that judges the fault ends FAIL with the fault on no row. R31 and R32
turn rows that a design meets into errors, which counts as a wrong judgement,
as it did for R12 and R14.

.. list-table:: Findings and their cover
   :header-rows: 1
   :widths: 4 26 6 20 32 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
     - State
   * - R1
     - With sel registered on the sampling edge the DAC pulse starts one
       sample late and the loop diverges at -3 dBFS. A half-sample delay
       leaves the NTF unrealised without a direct path around the quantizer,
       so the SNDR rows would be judged on a loop that the registers do not
       give.
     - high
     - The latency is fixed at half a sample, with sel registered on the
       falling edge. The loop is computed for it with a direct path, and its
       stability is checked at -3 dBFS.
     - ``rtl/dwa.v`` registers sel and the pointer on the falling edge.
       ``test_code_step_reaches_sel_on_the_falling_edge`` in
       ``tests/test_dwa.py`` runs one code step on the RTL and on the
       synthesised netlist and requires sel to change on the falling edge
       after its sample. ``pisgrid/loop/ct.py`` synthesises the loop for a
       DAC pulse from half a sample to one and a half samples with a direct
       path around the quantizer, and
       ``tests/test_loop_ct.py::test_synthesised_loop_matches_the_loop_filter_over_64_samples``
       holds it to L(z) within 1e-9.
       ``tests/test_loop_ct.py::test_whole_sample_delay_without_the_direct_path_diverges``
       and ``tests/test_loop_ct.py::test_input_just_past_the_largest_stable_amplitude_overloads``
       cover the delay and the stability, and the ideal loop runs at 94.10 dB
       at -3 dBFS with a largest stable amplitude of -0.3 dBFS (``make loop``
       at commit 317efcb). The sndr command that runs the loop on the
       extracted dac8 comes with step 9.
     - now in part for steps 8 and 9, and step 9
   * - R2
     - A Python loop that copies the latency of the RTL changes with it, so a
       wrong DWA edge passes the comparison.
     - high
     - The latency is a fixed number of the plan. A test checks that a code
       step reaches sel on exactly the falling edge after its sample.
     - ``test_patched_edge_fails_the_edge_test`` applies
       ``tests/faults/dwa_rising_edge.patch`` and
       ``tests/faults/dwa_one_edge_late.patch`` to copies, and the edge test
       must fail on the RTL and on the netlist of each. The edge test takes
       its edge times from the testbench, not from the Python DWA.
     - now
   * - R3
     - The variance of the eight unit currents with divisor 8 is biased low
       by 1/8, so a design at a sigma of 0.53 % averages 0.246 %^2 and passes
       the 0.25 %^2 row.
     - high
     - Divisor 7, as the locked row states.
     - ``pisgrid/measure/mismatch.py`` takes divisor 7. Eight written-out
       currents at a sigma of exactly 0.5 % read 0.25 %^2 and 1.002 times
       that sigma reads over it
       (``tests/test_measure_mismatch.py::test_half_percent_with_divisor_seven_reads_exactly_the_limit``,
       ``tests/test_measure_mismatch.py::test_just_past_half_percent_reads_over_the_limit``),
       and divisor 8 gives 7/8 of the printed figure
       (``tests/test_measure_mismatch.py::test_divisor_eight_gives_a_different_figure_from_the_printed_one``).
     - now
   * - R4
     - Whether the opened-cascode fault fails the compliance row depends on
       the shunt. With 1e10 ohm the opened gate sits low, the cascode
       conducts, and the source alone stays under the 1 % row.
     - high
     - The opened gate floats on its own leakage, with no shunt in the dc
       deck, and a test requires the figure to move by less than 5 % when the
       shunt is raised tenfold. R17 corrects the first reading of this
       finding.
     - The fault ``cascode_gate_open`` with
       ``tests/faults/cascode_gate_open.patch``, caught by the compliance row
       at every corner, and
       ``tests/test_cascode_gate_open.py::test_compliance_holds_when_the_shunt_is_raised_tenfold``
       (192.8 % with 1e13 ohm and 199.5 % with 1e14 ohm on the patched
       schematic at tt, as recorded at commit 413125e). The figure moves by
       3.5 %, inside the 5 % that the test allows.
     - now
   * - R5
     - A wildcard row of the pending list hides the regression of a met item,
       because signoff then ends OPEN with exit 0 and CI passes.
     - high
     - The locked wildcards only grant permission. The project's list names
       each failing item by its finest key and is narrowed at every review.
     - ``signoff/pending``, whose rows are all finest keys, and the rule in
       the user guide, section The pending list.
     - now
   * - R6
     - A listed miss marked as an expected failure without a type counts a
       crash, such as a missing tool, as the miss, and a renamed test leaves
       its row forever.
     - high
     - Listed misses expect an AssertionError strictly, and a row that names
       no collected test fails the session.
     - ``pisgrid/testing/misses.py`` with ``tests/test_misses.py``, among
       them ``test_listed_crash_fails`` and
       ``test_dangling_row_fails_whole_run``.
     - now
   * - R7
     - A check for one closed tap ring passes with the ntap ring deleted,
       because the ptap ring still encloses the array.
     - high
     - Each ring is judged by its kind and net, the ntap ring on vdd inside the
       NWell and the ptap ring on vss outside every NWell, and each has its
       own fault.
     - ``pisgrid/checks/layout.py`` with ``test_ptap_ring_is_no_ntap_ring``,
       ``test_ring_under_psd_in_the_well_is_no_ntap_ring`` and
       ``test_deleted_ring_fails_on_its_own``, and the faults
       ``ntap_ring_deleted``, ``ptap_ring_deleted``,
       ``dac8_ntap_ring_deleted`` and ``dac8_ptap_ring_deleted``.
     - now
   * - R8
     - With DWA on, one unit cut by 20 % still gives about 84 dB, above the
       75 dB row of sndr_mc, so the width-cut fault cannot fail that row.
     - medium
     - None in the design, which is not made weaker to catch a fault. The
       entry is planted and stays on the pending list under its own key with
       its figure, and an entry on sndr_stretch is tried.
     - The width-cut patch of the mismatch fault, applied again on sndr_mc
       with the loop of the SNDR bench.
     - step 9
   * - R9
     - The first order of work put the technology, the templates, CI and the
       unit cell into one step, which was days of work at 46 s or more of DRC
       a cell.
     - medium
     - The order of work was split into steps of one issue each, with one
       result and its own signoff check.
     - The order of work of the plan, now fifteen steps (pisgrid architecture,
       section Order of work), each with its own sign-off check in
       ``signoff/dac.toml``, ``signoff/dac_c.toml`` or
       ``signoff/primitives.toml``, which ``.ci/run`` runs whole.
     - now
   * - R10
     - A rough pre-layout step bench at ss_hot settled to 0.5 % only after
       about 155 ns against the 30 ns row, and the cause was not known.
     - high
     - The cause is the trapezoidal rule, under which the current of the
       source that holds the output rings from one point to the next while
       every node settles. Every bench that measures a source current uses
       Gear integration.
     - The dac_unit sizing study, section Step response at ss_hot (0.85 ns
       rising and 0.53 ns falling with Gear, run step_ss_hot_gear of
       ``make sizing``), and
       ``benches/unit_step.sp`` with the row ``unit_cell_settling`` on the
       extracted unit.
     - now for the unit, step 6 for the settling row of dac8
   * - R11
     - The turn-off edge of the unit came about 100 ps after its turn-on
       edge, a pair skew of 114 ps to 131 ps. Under DWA the error follows the
       rectified signal, so the second harmonic of the -3 dBFS tone sits near
       -76 dBc while every row passes.
     - high
     - An edge bench with a kit flip-flop as the DWA register, a project row
       that holds the pair skew to 25 ps, and a redesign of the switch
       drivers.
     - ``benches/unit_edges.sp`` with ``pisgrid/measure/edges.py`` and the
       row ``unit_cell_pair_skew`` (+1.0, -0.6 and +1.6 ps on outp of the
       extracted unit at tt, ss_hot and ff_cold in the signoff run at commit
       b8de803, Switching edges of the unit, section Signed-off figures).
       ``pisgrid/loop/edges.py`` gives -89.7 dBc for 25 ps. The bench did not
       reproduce the figures of the finding, and the first driver gave -17 ps
       to +25 ps on its schematic (make edges at commit 1814c87).
     - now for the unit, step 6 for the units of dac8
   * - R12
     - signoff gives every run its own folder, so an SNDR bench that reads the
       step bench's charges has none to read, and the frozen-pointer fault
       ends as an error instead of a catch.
     - high
     - The sndr command measures every unit's edge charges itself in one
       transient, and the step bench is its second simulation.
     - The edge transient of the sndr command, and its loop, which reads the
       charges from the same run.
     - steps 6 and 9
   * - R13
     - Under a layout fault only nets labelled in the top cell survive, and
       ngspice reads a missing name as a new node at 0 V, so a probe of the
       opened cascode gate proves nothing.
     - high
     - The fault's patch labels the opened gate cg3 in the top cell of dac8,
       and the post script fails on a probed name that is not a net of the
       simulated netlist.
     - ``pisgrid/measure/dac_dc.py`` with
       ``test_bad_run_fails_without_figures`` and
       ``test_probe_file_prints_the_range_and_the_greatest_voltage``, and
       ``tests/faults/cascode_gate_open.patch``.
     - now
   * - R14
     - With a ring deleted the damaged array cannot match its schematic, so a
       bench tied to its extraction ends in an error, which is no catch.
     - high
     - The layout faults run the layout check on the damaged GDS as their own
       command, with the check's reason as the expected text.
     - The faults ``dummy_column_deleted``, ``ntap_ring_deleted``,
       ``ptap_ring_deleted``, ``dac8_dummy_column_deleted``,
       ``dac8_ntap_ring_deleted`` and ``dac8_ptap_ring_deleted`` with
       ``tests/faults/damage.py``, and
       ``test_damage_stays_inside_the_array_ptap_ring``.
     - now
   * - R15
     - A check that looks for a ring around the NWell fails a correct layout,
       because the ntap ring lies inside the NWell, and a bias replica in dac8
       would form a ninth group.
     - high
     - Only devices inside the ntap ring are array positions, and exactly
       eight groups of equal segments are required. In dac8 a ring counts as
       the array's only when it holds every unit.
     - ``test_wide_nwell_passes``,
       ``test_replica_outside_the_ring_is_left_out``,
       ``test_ninth_unit_group``,
       ``test_built_array_passes_with_every_figure_at_its_limit``, and the
       bench ``dac8_layout`` with its rows.
     - now
   * - R16
     - A missed fault listed as a miss row names no pytest case, so the
       plugin stops every test run.
     - high
     - A missed fault stands on the pending list under the key of the
       configuration that runs it, with its figure, and miss rows name pytest
       cases only. R29 keys the width cut on sndr_mc under dac_c.
     - The first fault expected to miss, the width cut on sndr_mc, under its
       own key.
     - step 9
   * - R17
     - The sizing study tied the opened cascode gate to vss, which is a
       shorted gate, and expected the fault to miss. An opened gate floats on
       the PSP gate leakage, and compliance is then 133 % to 199 %.
     - high
     - The fault leaves the gate unconnected and the dc deck sets no shunt. R4
       is corrected.
     - The fault ``cascode_gate_open``, caught at 192.4 %, 136.9 % and
       184.8 % compliance at tt, ss_hot and ff_cold in the signoff run at
       commit 933e521, with ``tests/test_cascode_gate_open.py``. The dac_unit
       sizing study, section Compliance, names its vss case a shorted gate.
     - now
   * - R18
     - signoff does not run the kit's antenna rules, but zero DRC errors are
       claimed against the kit's full deck.
     - high
     - The kit's antenna deck runs on every built layout in CI, which fails on
       any violation.
     - ``make antenna`` with ``pisgrid/checks/antenna.py`` and
       ``tests/test_antenna.py``.
     - now
   * - R19
     - 80 uA flows in the shared vdd rail, and 1 mV of drop is 1.3 % of the
       unit current, which extraction without wire resistance hides.
     - high
     - dac_array and dac8 are extracted with wire resistance, and the array's
       vdd mesh and vbp lines are fed from both sides.
     - ``benches/array_dc.sp`` with the rows ``array_unit_current`` and
       ``array_spread`` and the study of Source array, and
       ``benches/dc.sp`` with the row ``unit_current`` on the rc extraction
       of dac8.
     - now
   * - R20
     - The step bench cannot keep its ceiling at the 5 ps step that edge
       charges need. Sixteen one-sample windows on dac8 take about 89 minutes
       a corner, and 40 ns windows 11 minutes against 6.
     - medium
     - Settling and glitch are measured at a largest step of 50 ps in 40 ns
       windows. The edge charges and dac8_pair_skew come from one 5 ps
       transient of the sndr command, and one unit at tt with a one-sample
       window is run once outside CI as its second simulation. R31 sets the
       edges of that transient 40 ns apart.
     - ``benches/step.sp`` measures settling and glitch with a largest step
       of 500 ps and 20 ps marks over the first 1.5 ns after every edge.
       ``benches/sndr/edges.sp``, run by ``benches/sndr/run.py``, gives the
       edge charges and dac8_pair_skew with marks of 20 ps over 2 ns and
       200 ps elsewhere, within 0.2 ps of a 5 ps run at one edge pair.
       ``make edge-sample`` runs unit 0 over whole samples at 5 ps
       (``benches/step_sample.sp``) and compares it with the edge transient.
     - now
   * - R21
     - The budget left out runs that signoff makes, among them the
       re-extraction of each layout fault, the shunt test and a width cut on
       sndr_stretch, which bring it to 59 to 72 minutes on 2 cores.
     - medium
     - The budget is a schedule on 2 cores with every run type and its count,
       and runs are made cheaper, never fewer.
     - Run budget, with the measured core seconds of every run built so far
       and its lines over their ceiling, and ``.ci/run``, which prints the
       time of each stage.
     - now for steps 1 to 5, and each of steps 6 to 15 adds its runs
   * - R22
     - The rule that lets Monte Carlo runs leave out the edges is checked once,
       by hand. A pair skew of about 5.6 ps costs 0.5 dB, 4 fF more select wire
       in dac8 gives it, and the sndr_mc row would pass on a loop without it.
     - high
     - The sndr command runs the loop at each corner with and without the edge
       charges and holds the difference to 0.5 dB as the row sndr_edge_loss.
     - The row sndr_edge_loss of the sndr command.
     - step 9
   * - R23
     - A clean dc deck that probed the opened cascode gate would fail on the
       missing name at every corner, so unit_current and compliance could
       never pass and the fault would have no passing item to turn into a
       failure. Dropping the name check brings back R13.
     - high
     - The fault's patch adds the probe to the dc deck together with the
       label, so the clean deck never names the net.
     - ``tests/faults/cascode_gate_open.patch`` labels the opened gate cg3 in
       the top cell of dac8, joins slice 3 of the schematic to cg3 in place
       of vbc, and adds to ``benches/dc.sp`` a wrdata line that writes
       v(xdut.cg3) to dc_probes.txt. The clean ``benches/dc.sp`` probes no
       inner net. ``pisgrid/measure/dac_dc.py`` checks every probed name
       against the run's netlist (``test_bad_run_fails_without_figures``,
       ``test_patched_deck_probes_the_opened_gate``).
     - now
   * - R24
     - With edges 10 ns apart an edge can be cut short unseen. A dac8 with a
       3.8 ns time constant passes the 30 ns settling row, but 2.7 fC of its
       rising edge falls into the next window, and the pair skew is wrong by
       about 258 ps without an error.
     - high
     - The sndr command integrates each edge until the output is within 0.1 %
       of its new level, and exits non-zero, naming the edge, when the next
       edge comes first. The one-sample comparison checks the window once.
     - ``benches/sndr/run.py`` fails, naming the unit, output and edge,
       when an output is not within 0.1 % of its step before the next edge,
       as test_output_still_moving_at_the_next_edge_fails_named in
       ``tests/test_sndr_edges.py`` shows, and ``make edge-sample`` compares
       the 40 ns windows with whole samples.
     - now
   * - R25
     - The extracted RC network sets the cost of every run on dac8, and the
       ceilings do not hold with the default solver (26.5 ms a point at 5 ps,
       about 2 s an operating point in a chain of op analyses).
     - medium
     - Benches on dac8 use KLU, compared once with the default solver, take
       their operating points as one dc sweep, and take their largest step
       only as small as a comparison with 5 ps at one edge needs.
     - ``benches/dc.sp`` takes its 336 points as one nested dc sweep. KLU
       failed at the first operating point of the first layout's extraction,
       and on the deck and netlist of the signoff run at commit 933e521 it
       took 352 s at ff_cold against 76 s with the default solver, so the deck
       keeps the default solver. In the CI run at commit 60ab801 the bench ran
       46.7 s, 41.5 s and 61.1 s at tt, ss_hot and ff_cold against the 60 s
       ceiling, as Run budget records in its sections The dc bench and Over
       the ceiling.
     - now in part for step 5, and steps 6, 7 and 9
   * - R26
     - On the resistive extraction signoff reduces the vdd network of dac8
       to 388 nodes joined by 7,571 resistors, so a Newton iteration costs
       about 45 ms against 1.4 ms with capacitance only, and KLU finds the
       matrix singular. A 5 ps transient took 82 ms a point, so the
       sixteen-edge transient of the sndr command would take about 45 minutes
       a corner, and a mismatch sample of sixteen operating points took 151 s
       against its 8 s ceiling.
     - medium
     - dac8 is signed off on two extractions. The dc rows stay on the
       resistive one, and settling, glitch, dac8_pair_skew, mismatch, inl and
       the sndr rows move to a capacitance-only configuration with its own
       locked limits, the rows unchanged. The effect of wire resistance is
       measured on both extractions at one point for each kind of figure, and
       one unit's edge pair runs on the resistive extraction in CI as
       settling_rc and pair_skew_rc.
     - The capacitance-only configuration ``signoff/dac_c.toml`` lists dac8
       with parasitics = "c" and includes the locked capacitance-only limits.
       ``signoff/dac.toml`` keeps the rows ``unit_current`` and
       ``compliance`` on the resistive extraction, and Feedback DAC, section
       Two extractions, compares the sixteen unit currents of the dc bench on
       both extractions (signoff sim at commit f7ad657). The switching rows
       move with steps 6 and 9, and the mismatch row with step 7. The step
       bench and the edge transient of the sndr command run on the
       capacitance-only extraction, and ``benches/step_rc.sp`` runs unit 0's
       edge pair on the resistive one as settling_rc and pair_skew_rc. The
       mismatch bench ``benches/mismatch.sp`` runs its 40 samples on the
       capacitance-only extraction in 0.47 s to 0.75 s of analysis each
       (CI run of commit 317efcb), and the fault
       ``unit_width_cut_mismatch`` extracts its patched copy with
       capacitance only and fails the mismatch row at 46.27 %^2 in the same
       run. The sndr rows come with step 9.
     - now in part, step 9
   * - R27
     - With about 36 ohm from the vdd port to the array sources, a
       thermometer sweep of nine codes fell back to gmin stepping at all 8 of
       8 code steps (66 s), also with the selects ramped in 0.012 V steps and
       with the switch drivers on a separate ideal supply. With every vdd wire
       resistor scaled by 0.1 no step fell back. The same grid drops the array
       sources 2.2 mV below the port at tt.
     - medium
     - The vdd grid is strengthened to at most 3.6 ohm from the port to every
       source of the array and the bias mirror, shown by the resistance study
       with a hand count. The dc bench must then change its selects without a
       fallback and keep its 60 s ceiling.
     - The row ``vdd_grid`` of the bench ``grid`` in ``signoff/dac.toml``
       holds grid.vdd_source_ohm to 3.6 ohm, measured by
       ``benches/bus_resistance.py`` (``make bus-resistance``), with
       ``tests/test_bus_resistance.py::test_vdd_grid_just_past_limit``,
       ``tests/test_bus_resistance.py::test_vdd_two_parallel_paths`` and
       ``tests/test_bus_resistance.py::test_vdd_hand_count_of_the_nearest_source``.
       The grid of plates, straps and bands gives 2.97 ohm (signoff run at
       commit 933e521). Run budget, section The dc bench, records the gmin
       fallbacks and Newton iterations of the dc bench. In the CI run at
       commit 60ab801 it still falls back at 0 to 7 select changes a corner
       and runs over its 60 s ceiling at ff_cold (61.1 s), and under the
       opened-cascode fault at tt and ss_hot (81.8 s and 71.2 s).
     - now in part: the grid now, the fallbacks open
   * - R28
     - Each step of the sixteen-configuration sweep turns one unit off and
       another on, so every step is a large change, and the sweep costs
       1.06 s on the capacitance-only netlist against 0.41 s for the nine
       thermometer codes.
     - medium
     - The mismatch sample steps through the thermometer codes 0 to 8, one
       more unit into outp at each step. The rise of the outp current and the
       fall of the outn current at step k give unit k on each output, and the
       unit sums give the INL directly. The sixteen-configuration form is the
       second simulation on one sample.
     - ``benches/mismatch.sp`` sweeps the nine thermometer codes on the
       capacitance-only extraction as the bench of the row ``mismatch``.
       ``make mismatch-forms`` runs ``benches/mismatch16.sp`` under the
       header, seed and cells of sample 1 and compares the sixteen currents,
       which agreed within 0.00103 % of a unit at commit 317efcb (0.553 s
       against 1.064 s of analysis), and
       ``tests/test_measure_mismatch.py::test_the_written_forms_of_one_sample_agree_within_a_hundredth_of_a_percent``
       holds the result files of that run to 0.01 %.
     - now
   * - R29
     - The width cut on sndr_mc was listed as dac:faults:unit_width_cut_sndr,
       but the capacitance-only configuration runs it and its report names
       dac_c:faults:unit_width_cut_sndr. signoff matches keys exactly, so the
       dac_c run ends SIGNOFF FAIL with the failing fault on no row, the dac
       row stands for nothing, and the lock refuses it.
     - high
     - Every row and fault of the capacitance-only configuration is keyed
       dac_c, on the pending list and in the examples of the plan.
     - ``signoff/pending`` keys the open rows of the capacitance-only
       configuration as dac_c:spec:sndr and dac_c:spec:sndr_mc. The fault
       ``unit_width_cut_mismatch`` of ``signoff/dac_c.toml`` is caught there,
       and the faults on sndr_mc come with step 9.
     - now in part, step 9
   * - R30
     - Any change of the DAC values flips a later quantizer decision, and two
       closed-loop runs then carry different noise. In a loop model errors of
       1e-9 to 1e-6 LSB moved the SNDR by -0.40 dB to +0.21 dB over 20 runs
       (0.15 dB rms), so a true edge loss of 0.3 dB reads 0.1 dB to 0.7 dB
       against the 0.5 dB row.
     - high
     - The loss is computed from the run without edges, with the measured
       charges applied to its own select sequence, as 10 log10(1 + P_err /
       P_noise) in band. The closed-loop difference with 100 ps of skew
       injected is its second simulation.
     - The row sndr_edge_loss of the sndr command, and its comparison with the
       closed-loop difference at 100 ps of injected skew.
     - step 9
   * - R31
     - The settling row allows a single-pole time constant of 5.7 ns (0.5 % at
       30 ns), while 0.1 % within 10 ns needs 1.4 ns or less. The example of
       R24 (0.5 % at 20 ns) reaches 0.1 % only at 26 ns, so the sndr command
       errors and sndr, dac8_pair_skew and sndr_edge_loss become errors on a
       design that meets every row.
     - high
     - The edges are 40 ns apart, the 0.1 % time of a design at the limit
       (640 ns for sixteen edges), and the largest step comes from the
       one-edge comparison with 5 ps. At 5 ps throughout the transient would
       take about 6 minutes a corner.
     - ``benches/sndr/edges.sp`` puts the sixteen edges 40 ns apart, and
       test_edge_at_the_settling_limit_passes in ``tests/test_sndr_edges.py``
       holds a single-pole edge at the settling limit, which comes within
       0.1 % before the next edge.
     - now
   * - R32
     - The mismatch row takes the mean over its samples, and signoff stops
       such a row when a figure is printed more than once in a sample with
       different values. A bench that printed the variance of outp, of outn
       and the larger of the two under one name would end the row and its
       width-cut fault in an error.
     - high
     - The larger variance is printed under mismatch.unit_variance_pct2, and
       the variance of each output under a name of its own.
     - ``pisgrid/measure/mismatch.py`` prints
       mismatch.outp_variance_pct2, mismatch.outn_variance_pct2 and the
       larger once as mismatch.unit_variance_pct2 for the row ``mismatch``,
       and
       ``tests/test_measure_mismatch.py::test_the_worse_output_is_printed_once_as_the_unit_variance``
       feeds a sample with the worse output first and last.
     - now
   * - C1
     - A skew between a unit's on and off edges adds a charge at every DWA
       transition that follows the rectified signal, so 1 ns gives -58 dBc at
       the second harmonic of the -3 dBFS tone. A loop fed with dc currents
       and ideal pulses cannot see it.
     - high
     - The pair skew is measured with the DWA registers' own edges and held
       to 25 ps, and the SNDR loop, which is not written yet, must add each
       unit's edge charges.
     - ``benches/unit_edges.sp`` with the row ``unit_cell_pair_skew`` on the
       unit.
     - now for the unit, steps 6 and 9 for dac8
   * - C2
     - The units only source current, 40 uA into each output at mid-scale.
       Without a sink it lifts the virtual grounds to about 0.9 V, above the
       0.7 V of the compliance row, while the DAC's benches hold the outputs
       at 0.6 V and pass.
     - high
     - A 40 uA sink at each virtual ground in the first integrator, an NMOS
       mirror of the DAC's reference.
     - The first integrator of phase 2 with its sink, open on
       ``signoff/pending`` as unbuilt:phase2:integrator. Feedback DAC,
       section Ports of dac8, names the sink.
     - step 15
   * - C3
     - A unit whose outn switch never turns on still gives 10 uA into outp, so
       benches that measure only outp pass it.
     - high
     - Every bench measures each unit into outn with sel at 0 as well as into
       outp with sel at 1, under the same figure names.
     - ``benches/unit_dc.sp`` with the rows ``unit_cell_current`` and
       ``unit_cell_compliance``, the fault ``outn_gate_on_selb``, and
       ``benches/dc.sp`` with the rows ``unit_current`` and ``compliance``
       for every unit of dac8 at both outputs. ``benches/mismatch.sp`` takes
       every unit into outn as well as into outp, and
       ``pisgrid/measure/mismatch.py`` fails when an output current moves
       the wrong way at a code step.
     - now for the unit, dac8's dc bench and the mismatch bench, step 9 for
       SNDR

Switching-edge errors under DWA
-------------------------------

With data-weighted averaging, ``min(v, 8 - v)`` units turn on and as many turn
off in each sample of code ``v``. When the on and off edges of a unit differ
by a skew ``t``, every transition adds ``t/Ts`` of one unit's charge, so the
error follows ``4 - |x|`` for a signal ``x`` in units about mid-scale. That is a
rectified signal, whose second harmonic is ``4/(3 pi) = 0.424`` of its peak.
For the -3 dBFS tone (2.83 units peak) and ``Ts = 325.5 ns`` a skew of 1 ns gives
``0.424 / 325.5``, that is -58 dBc, and 0.14 ns gives -75 dBc. A bench that feeds
the loop with dc unit currents and ideal pulses cannot see it, while every row
of the specification passes.

The unit's edge bench measures both edges of the extracted ``dac_unit`` with
``sel`` registered by a kit flip-flop, and the row ``unit_cell_pair_skew``
holds the pair skew to 25 ps. The step bench of ``dac8`` must report both
edges of every unit, and the SNDR bench must add each extracted unit's turn-on
and turn-off charge for every transition in the loop, with ``sel`` driven by
the DWA registers' own edges. Both are open items on ``signoff/pending``.

Common-mode current of the outputs
----------------------------------

The eight units only source current, so the two outputs carry 80 uA in all,
40 uA each at mid-scale. The integrator's feedback capacitors carry no dc, so
without a sink the current leaves through the input resistors and lifts the
virtual grounds. With inputs at 0.6 V and 0.3 V peak on each side the resistors
are 7.5 kohm, and the virtual grounds sit near 0.9 V, above the 0.7 V that the
DAC's compliance row allows.

The sink belongs to the first integrator, which is phase 2 work. Its open item
on ``signoff/pending`` states the rule: a sink of four unit currents (40 uA) at
each virtual ground, an NMOS mirror biased from the same reference as the
DAC's bias mirror, so that it tracks the unit current over the corners.

A unit that never reaches outn
------------------------------

A unit whose outn switch never turns on still delivers 10 uA into outp with
``sel`` at 1, so a set of benches that measures only outp passes the unit
current, compliance, mismatch and SNDR rows. The converter would then carry
half its differential range and a common-mode current that moves with the code.

The unit bench measures the unit current with outp at 0.6 V and ``sel`` at 1,
and again with outn at 0.6 V and ``sel`` at 0, and the compliance sweep on each
output. Both are printed under the same figure names, so the rows
``unit_cell_current`` and ``unit_cell_compliance`` hold both outputs to the
same limits. The fault ``outn_gate_on_selb`` wires the gate of the outn switch
onto ``selb`` in both the schematic and the layout. LVS still passes on that
copy, and ``unit_cell_current`` catches it, because the current into outn with
``sel`` at 0 drops from 10 uA to below 1 nA. The dc bench of ``dac8`` measures
each of its eight units into outn with every other select at 1 and its own at
0, as well as into outp, and the rows ``unit_current`` and ``compliance`` hold
all sixteen. The mismatch bench takes every unit's current into outn from the
fall of the outn current at its code step, as well as into outp, and the row
takes the larger variance of the two outputs. The SNDR bench is not built yet,
and its open item carries the same rule.
