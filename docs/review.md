# Review findings

The design review of the plan raised ten findings (R1 to R10), each with a failing case and a change to the plan. The table gives each finding in short, the test or run that covers it, and whether that cover exists now or is planned for a later step of the order of work. A finding counts as covered only when its test or run is in the repository. Until then the step that will bring it is named.

| ID | Finding | Covered by | State |
|---|---|---|---|
| R1 | A DAC pulse that starts one sample after the flash sample makes the loop diverge at -3 dBFS, and a half-sample delay leaves the NTF unrealised without a direct path around the quantizer. The latency is fixed at half a sample (sel registered on the falling edge) and the loop is computed for it. | loop model tests and the SNDR bench, with stability checked at -3 dBFS at that latency | planned, steps 6 to 8 |
| R2 | A Python loop that copies the latency of the RTL cannot catch a wrong DWA edge, because both loops would change alike. | the DWA edge test, which patched copies registering on the other edge or one edge later must fail | planned, step 6 |
| R3 | The pooled variance of the eight unit currents with divisor 8 is biased low by 1/8, so a design at 0.53 % would pass the 0.25 %^2 row. The row uses divisor 7. | tests of the mismatch bench against eight hand-written currents at sigma of exactly 0.5 % and just past it | planned, step 5 |
| R4 | Whether the opened-cascode fault can fail the compliance row depends on the shunt on the opened gate. A weak shunt pulls the gate low, the cascode conducts fully, and the source alone then stays under the 1 % row. | docs/sizing.md, section "Compliance", prints the compliance of the unit with its cascode gate on vss at every corner: 0.631 % (tt), 0.743 % (ss_hot) and 0.631 % (ff_cold), all under the 1 % row. The fault is therefore expected to miss when its gate is pulled low, and it will stand as a listed miss with its figure. The fault entry, the printed voltage of the opened net and the test that the figure holds when the shunt is raised tenfold come with the step bench. | sizing study covered now (step 1), fault entry planned for step 4 |
| R5 | A wildcard row such as `dac:spec:*` hides the regression of an item that was met, because signoff then ends OPEN with exit 0. | `signoff/pending` names every failing item by its finest key, and the locked list is narrowed at each review | covered now for the rows of this step, and checked again at every review |
| R6 | A listed miss marked as an expected failure without a type counts a crash (FileNotFoundError from a missing tool) as the miss, and a renamed test leaves its row forever. | tests/test_misses.py, which runs the plugin `pisgrid.testing.misses` on listed, passing, crashing, skipped, unlisted and dangling cases and on a missing or garbled pending list | covered now |
| R7 | A check for one closed tap ring passes with the ntap ring deleted, because the ptap ring still encloses the array. | the layout check, which checks each ring by kind and net (ntap on vdd, ptap on vss), with one fault entry for each ring | planned, step 5 |
| R8 | With DWA on, one unit cut by 20 % stays above the 75 dB row of sndr_mc, so the width-cut fault cannot fail that row. | the width-cut fault on sndr_mc, planted and listed as a miss with its figure, and an entry on sndr_stretch where signoff judges a stretch row under a fault | planned, step 7 |
| R9 | The first order of work put the technology, templates, CI and the unit cell into one step, far more than one issue. | the order of work in the plan, now twelve steps, each with one result and its own signoff check | covered now by the plan |
| R10 | A rough pre-layout step bench at ss_hot settled to 0.5 % only after about 155 ns against the 30 ns row, and its cause was not found. | docs/sizing.md, section "Step response at ss_hot". With ngspice's default trapezoidal integration the current of the source that holds the output rings from one time point to the next and never settles within 0.5 %, while every node of the unit is back within 3 uV 20 ns after the edge. With Gear integration the unit settles in 0.73 ns rising and 0.36 ns falling (0.81 ns and 0.43 ns at a 10 ps step). Every step bench that measures a source current must therefore use Gear integration. The project's row unit_cell_settling holds the extracted unit to 30 ns at every corner with such a bench (benches/unit_step.sp), and the settling row of the DAC follows with the step bench of the extracted array. | cause found, unit row covered now (step 1), DAC settling row planned for step 4 |

Note that R4 and R10 rest on the sizing study, which is written in this step alongside the unit cell. A finding whose cover is planned stays open until its step lands, and the listed misses that R4 and R8 may leave block a release.

The cases of the second review of the plan are kept in `doc/design_review.rst`.
