# Review findings

The design review of the plan raised ten findings in its first round (R1 to R10) and nine in its second round, after the unit cell (R11 to R19). Each has a failing case and a change to the plan. The tables give each finding in short, the test or run that covers it, and whether that cover exists now or is planned for a step of the order of work. A finding counts as covered only when its test or run is in the repository. Until then the step that will bring it is named, with the step numbers of the revised order of work.

## First round

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | A DAC pulse that starts one sample after the flash sample makes the loop diverge at -3 dBFS, and a half-sample delay leaves the NTF unrealised without a direct path around the quantizer. The latency is fixed at half a sample (sel registered on the falling edge) and the loop is computed for it. | loop model tests and the SNDR bench, with stability checked at -3 dBFS at that latency | planned, steps 9 and 10 |
| R2 | A Python loop that copies the latency of the RTL cannot catch a wrong DWA edge, because both loops would change alike. | the DWA edge test, which patched copies registering on the other edge or one edge later must fail | planned, step 8 |
| R3 | The pooled variance of the eight unit currents with divisor 8 is biased low by 1/8, so a design at 0.53 % would pass the 0.25 %^2 row. The row uses divisor 7. | tests of the mismatch bench against eight written-out currents at sigma of exactly 0.5 % and just past it | planned, step 7 |
| R4 | Whether the opened-cascode fault can fail the compliance row depends on the shunt on the opened gate. A shunt of 1e10 ohm pulls the gate low, the cascode conducts fully, and the source alone then stays under the 1 % row. docs/sizing.md, section "Compliance", prints the compliance of the unit with its cascode gate on vss: 0.631 % (tt), 0.743 % (ss_hot) and 0.631 % (ff_cold). That case is a shorted gate, not an opened one (R17). An opened gate floats on the gate leakage of the PSP models, and with no shunt, or one of 1e13 ohm or more, pre-layout runs give 133 % to 199 %, so the fault is expected to be caught. | the fault `cascode_gate_open` in signoff/dac.toml, whose patch (tests/faults/cascode_gate_open.patch) leaves the cascode gate of unit 3 of `dac8` unconnected in the generator and the schematic, labels it cg3 in the top cell and adds its probe to the dc deck, which sets no shunt. It must fail the compliance row. tests/test_cascode_gate_open.py runs the patched bench on the schematic with `.options rshunt` at 1e13 ohm and 1e14 ohm and requires both runs to fail the row with figures within 5 % of each other. Tying the gate to vss is a shorted gate, a different fault, and the sizing study's figures above are of that case. | covered now (steps 1 and 5) |
| R5 | A wildcard row such as `dac:spec:*` hides the regression of an item that was met, because signoff then ends OPEN with exit 0. | `signoff/pending` names every failing item by its finest key, and the locked list is narrowed at each review | covered now for the rows of the unit and the array, and checked again at every review |
| R6 | A listed miss marked as an expected failure without a type counts a crash (FileNotFoundError from a missing tool) as the miss, and a renamed test leaves its row forever. | tests/test_misses.py, which runs the plugin `pisgrid.testing.misses` on listed, passing, crashing, skipped, unlisted and dangling cases and on a missing or garbled pending list | covered now |
| R7 | A check for one closed tap ring passes with the ntap ring deleted, because the ptap ring still encloses the array. | `pisgrid/checks/layout.py` judges each ring by its kind and net (ntap ring on vdd in the NWell without pSD, ptap ring on vss under pSD outside every NWell). tests/test_layout_check.py covers it with test_ptap_ring_is_no_ntap_ring, test_ring_under_psd_in_the_well_is_no_ntap_ring, test_open_ring_fails and test_ring_on_another_net_fails, and tests/test_layout_built.py with test_deleted_ring_fails_on_its_own on both built arrays. The faults ntap_ring_deleted and ptap_ring_deleted in signoff/dac.toml are each caught by the check's own reason, and dac8_ntap_ring_deleted and dac8_ptap_ring_deleted do the same on the array inside `dac8`. | covered now on dac_array and dac8 |
| R8 | With DWA on, one unit cut by 20 % stays above the 75 dB row of sndr_mc, so the width-cut fault cannot fail that row. | the width-cut fault on sndr_mc, planted and kept on `signoff/pending` under its own key with its figure, and an entry on sndr_stretch where signoff judges a stretch row under a fault | planned, steps 7 and 9 |
| R9 | The first order of work put the technology, templates, CI and the unit cell into one step, far more than one issue. | the order of work in the plan, now fourteen steps, each with one result and its own signoff check | covered now by the plan |
| R10 | A rough pre-layout step bench at ss_hot settled to 0.5 % only after about 155 ns against the 30 ns row, and its cause was not found. | docs/sizing.md, section "Step response at ss_hot". With ngspice's default trapezoidal integration the current of the source that holds the output rings from one time point to the next and never settles within 0.5 %, while every node of the unit is back within 3 uV 20 ns after the edge. With Gear integration the unit settles in 0.73 ns rising and 0.36 ns falling. Every bench that measures a source current must therefore use Gear integration. The row unit_cell_settling holds the extracted unit to 30 ns at every corner with such a bench (benches/unit_step.sp). | cause found, unit row covered now (step 1), DAC settling row planned for step 6 |

## Second round

| ID | Finding | Covered by | State |
|---|---|---|---|
| R11 | The unit's turn-off edge comes about 100 ps after its turn-on edge, and the charge of both edges gives a pair skew of 114 ps to 131 ps. Under DWA the error follows the rectified signal, so the second harmonic of the -3 dBFS tone is near -76 dBc while every row passes. | the edge bench benches/unit_edges.sp, in which the kit flip-flop sg13g2_dfrbp_1 registers sel at fs, with its post script pisgrid/measure/edges.py (tests/test_measure_edges.py, and tests/test_unit_edges.py, which compares the pair skew with the 50 % crossing delays at tt). The row unit_cell_pair_skew holds both outputs of the extracted `dac_unit` to 25 ps, and the run named in the README gives +1.0 ps (tt), -0.6 ps (ss_hot) and +1.6 ps (ff_cold) on outp after the driver was redesigned (docs/edges.md, with the attempts of `make edges`). The figures of the finding were not reproduced with this bench: the first driver gives -17 ps to +25 ps on the schematic and -46 ps to +2 ps extracted. `second_harmonic_dbc` in pisgrid/loop/edges.py gives -89.7 dBc for 25 ps, and tests/test_loop_edges.py compares it with a Python DWA model of the eight units fed with the measured edge charges, within 1 dB. | covered now for `dac_unit`, planned for the units of `dac8` in step 6 |
| R12 | signoff gives every run its own folder, so the SNDR bench cannot read the edge charges of a step run, and the frozen-pointer fault would be lost as an error. | the sndr command, which measures every unit's edge charges itself in one transient, with the step bench as its second simulation | planned, step 9 |
| R13 | Under a layout fault only nets labelled in the top cell survive, and ngspice reads a missing name as a new node at 0 V, so a probe of the opened cascode gate proves nothing. | the fault `cascode_gate_open`, whose patch labels the opened net cg3 on metal in the top cell of `dac8` and adds the probe and its output file to the dc deck. The post script `pisgrid/measure/dac_dc.py` reads the deck and the cells of every run and fails when a probed name is not a net of `dac8` in the simulated netlist. tests/test_measure_dac_dc.py covers it with test_bad_run_fails_without_figures (a deck that probes a missing net, at the top level and inside a slice) and test_probes_of_nets_that_exist_pass. The clean deck probes no inner net. | covered now (step 5) |
| R14 | With either ring deleted the damaged array cannot match its schematic, so a bench tied to its extraction ends in an error, which is no catch. | the faults dummy_column_deleted, ntap_ring_deleted and ptap_ring_deleted, which damage signoff's copy of `dac_array` with the scripts in tests/faults/ and run the layout check on it as their own command. report.json of the run named in the README gives each as caught with exit 1 and the check's reason (dummy gap, no closed ntap ring on vdd, no closed ptap ring on vss), not as an error. The same three faults run on the array inside `dac8` as dac8_dummy_column_deleted, dac8_ntap_ring_deleted and dac8_ptap_ring_deleted, and tests/test_layout_built.py checks that each damage script changes nothing outside the array's ptap ring (test_damage_stays_inside_the_array_ptap_ring). | covered now on dac_array and dac8 |
| R15 | A check that looks for a ring around the NWell fails a correct layout, because the ntap ring lies inside the NWell, and a bias replica in `dac8` would form a ninth group. | the layout check, which takes the ntap ring inside the NWell and counts only segments inside it. tests/test_layout_check.py covers it with test_wide_nwell_passes, test_replica_outside_the_ring_is_left_out, test_ninth_unit_group and test_third_unit_group, and the check passes on the built `dac_array` and `unit_array_4x4` (test_built_array_passes_with_every_figure_at_its_limit), and on `dac8` as well. In `dac8` each slice's ntap ring holds a cascode whose source is on a drain label, so a ring counts as the array's only when it holds every unit. The bench `dac8_layout` runs the check on `dac8` in signoff. | covered now on dac_array and dac8 |
| R16 | A missed fault listed under `miss:` names no pytest node, so the plugin stops every test run. | a missed fault stands on `signoff/pending` under its own key (dac:faults:NAME) with its figure, and `miss:` rows name pytest cases only | planned with the first fault expected to miss, step 7 |
| R17 | The sizing study tied the opened cascode gate to vss, which is a shorted gate. An opened gate floats on the PSP gate leakage and the fault is then caught (133 % to 199 % compliance). | R4 above is corrected. The fault `cascode_gate_open` leaves the gate unconnected, and the dc deck sets no shunt. tests/test_cascode_gate_open.py shows the figure with shunts of 1e13 ohm and 1e14 ohm. | covered now (step 5) |
| R18 | signoff does not run the kit's antenna rules, but the claim of zero DRC errors is made against the full deck. | `make antenna` (pisgrid/checks/antenna.py), which runs the kit's `run_drc.py --antenna_only` on every layout that `make build` writes, each in its own run folder, and fails on a violation or an unreadable report. `.ci/run` runs it after the build. Its report reader is tested in tests/test_antenna.py. | covered now |
| R19 | 80 uA flows in the shared vdd rail, and at gm/Id = 13 /V a drop of 1 mV is 1.3 % of unit current, which capacitance-only extraction hides. | `dac_array` is extracted with `parasitics = "rc"`, its vdd mesh and vbp lines are fed from both sides, and the array bench (benches/array_dc.sp) holds the rows array_unit_current and array_spread (0.2 %) at every corner. docs/array.md compares the extracted mean current at tt with the schematic and explains the difference by the measured source-rail drop. `dac8` is extracted with `parasitics = "rc"` as well, and the dc bench holds each of its sixteen unit currents to the unit_current row on that extraction at every corner. | covered now for `dac_array` (step 2) and `dac8` (step 5) |

The cases of the second review of the plan are kept in `doc/design_review.rst`.
