# Run budget

CI must end within 60 minutes on 2 cores. signoff runs every corner and sample of a row as its own run, a fault on a layout extracts its copy again, and `.ci/run` runs the three sign-off configurations one after the other, each with two jobs: `signoff/primitives.toml`, `signoff/dac.toml` (`dac8` with wire resistance) and `signoff/dac_c.toml` (`dac8` with capacitance only). The table keeps the budget of the plan, one line for each kind of run, with the core time measured for each line that is built. A line whose measured time is over its ceiling is a problem of its bench, and it is listed below the table until the bench is mended.

Core times come from each bench's own `core_s` (ngspice's analysis time on its one thread, or the CPU time of a command), and check times from `report.json`. Unless a line names another run, the figures come from `.ci/run` at commit 60ab801 on 2026-12-23 in a fresh clone with an empty home, with signoff 1.6c on the machine of 8 cores, where signoff runs with two jobs.

| Runs | Extraction | Count | Ceiling of one run | Planned core minutes | Measured |
|---|---|---|---|---|---|
| unit cell, array, layout check and primitive library | | | | 8 | unit and array spec runs inside the 245 s of spec below, primitive library 8 s |
| drc, lvs and extraction of `dac8` and its cells, once a configuration | rc and c | 2 | 5 min | 3 | `dac.toml`: drc 11 s, lvs 2 s, pex 11 s of wall time for its five cells; `dac_c.toml`: drc 10 s, lvs 5 s, pex 5 s for its four |
| grid, the vdd study on the extraction | rc | 1 | | | 0.8 core s |
| dc, sixteen operating points and sixteen sweeps | rc | 3 | 1 min | 3 | 46.7 s (tt), 41.5 s (ss_hot), 61.1 s (ff_cold): 2.5 core minutes, over the ceiling at ff_cold |
| cascode_gate_open: extraction of the patched copy and dc | rc | 1 + 3 | 1 min | 4 | dc 81.8 s (tt), 71.2 s (ss_hot), 57.9 s (ff_cold): 3.5 core minutes and the extraction, over the ceiling at tt and ss_hot |
| settling_rc and pair_skew_rc, unit 0's edge pair at tt | rc | 1 | 5 min | 5 | 132.2 s in `signoff run signoff/dac.toml -j 2` at cc98d46, 123.7 s in `signoff sim` (section Edges of dac8) |
| layout check on `dac8` and its three faults | | 4 | | 0.1 | under 1 s of check a run |
| step, thirty-two edges and the glitch, marks of 20 ps and 500 ps elsewhere | c | 3 | 1.5 min | 4.5 | 69.1 s (tt), 68.9 s (ss_hot), 72.9 s (ff_cold): 3.5 core minutes |
| sndr at the corners | c | 3 | 3.5 min | 10.5 | edge transient 85.3 s (tt), 86.0 s (ss_hot), 86.4 s (ff_cold): 4.3 core minutes; the operating points and loops are not built |
| mismatch | c | 40 | 4 s | 2.7 | 0.469 s to 0.754 s a sample, 20.4 core s for the 40 (0.34 core minutes), in the CI run of 317efcb (`signoff run signoff/dac_c.toml -j 2`) |
| unit_width_cut_mismatch: extraction and mismatch | c | 1 + 40 | 4 s | 3 | same run: `make gds` of the copy 14.7 s, extraction of `dac8` 1.5 s, samples 0.521 s to 1.303 s, 33.8 core s for the 40; the fault check took 54 s of wall time |
| sndr_mc | c | 40 | 12 s | 8 | the command exits at once in a sample until the loop is built; sndr_stretch runs the same 40 samples |
| unit_width_cut_sndr: extraction and sndr_mc | c | 1 + 40 | 12 s | 8.5 | not built |
| dwa_pointer_frozen: RTL rebuild and sndr_mc | c | 40 | 12 s | 8 | not built |
| the width cut on sndr_stretch | c | 1 + 40 | 12 s | 8.5 | not built |
| primitive library when complete | | | | 10 | not built |
| the DWA block of step 13 | | | | 6 | not built |
| signoff in all | | | | 94, 47 minutes on 2 cores | 502 s of wall time at 60ab801: `primitives.toml` 8 s, `dac.toml` 483 s (spec 245 s, faults 238 s), `dac_c.toml` 11 s. 750 s at 4cce531: `primitives.toml` 7 s, `dac.toml` 543 s (spec 316 s, faults 226 s), `dac_c.toml` 200 s (spec 199 s). 1068 s at 317efcb: `primitives.toml` 10 s, `dac.toml` 709 s (spec 396 s, faults 311 s), `dac_c.toml` 349 s (spec 294 s, faults 54 s) |
| install, build, antenna deck and tests, serial | | | | 7 | 180 s (packages and tools 2 s, setup 17 s, build 11 s, antenna 27 s, layout check 12 s, tests 112 s) |
| CI in all | | | | about 54 minutes on 2 cores | 683 s (11.4 minutes) at 60ab801; 952 s (15.9 minutes) at 4cce531, with tests 136 s; 1328 s (22.1 minutes) at 317efcb, with packages 3 s, setup 21 s, build 12 s, antenna 35 s, layout check 13 s and tests 175 s |

The DWA logic of step 8 runs inside `make test`. `make dwa-bench` (synthesis, 10,135 samples on the RTL and on the netlist, and the edge test) took 1.9 core s at commit 7132e45, and the whole of `tests/test_dwa.py`, which also runs the three patched copies, about 7 s.

## Cost of the two netlists

One operating point and one sweep of the sixteen configurations were timed on each extraction of the layout of commit 933e521 with ngspice-45 on one thread at tt. Each ran on the deck of the dc bench that `signoff sim signoff/dac.toml dc --corner tt` wrote, with the netlist of `signoff extract signoff/dac.toml dac8` or `signoff extract signoff/dac_c.toml dac8`, and with the control section replaced by `op`, or by a dc sweep of the index source from 0 to 15 with both outputs at 0.6 V. The first layout's netlist (commit c7be724) was timed in the same way.

| Netlist | Wire resistors | One operating point | Sixteen configurations |
|---|---|---|---|
| capacitance only | 0 | 0.079 s, 55 iterations (1.4 ms each) | 0.66 s, 536 iterations, 2 fallbacks |
| wire resistance | 11,189 | 4.33 s, 162 iterations (27 ms each) | 54.3 s, 1920 iterations, 6 fallbacks |
| wire resistance, first layout | 9,045 | 2.4 s, 59 iterations (41 ms each) | 135 s, 2734 iterations, 15 fallbacks |

A fallback is an operating point that ngspice solved again with gmin stepping, as its run log says (`Starting dynamic gmin stepping`). The counts include the first operating point, which always takes gmin stepping under `.options noopiter`. signoff reduces the vdd network of the resistive netlist to 9,738 resistors among 409 nodes, against 7,571 among 388 on the first layout, so an iteration costs about as much as before, and the stronger grid cut the fallbacks.

## The dc bench

The dc bench is one nested sweep of 336 points and prints ngspice's analysis time and its total of Newton iterations.

| Run | Corner | Analysis time | Newton iterations | Fallbacks at a select change |
|---|---|---|---|---|
| dc | tt | 46.7 s | 1485 | 1 |
| dc | ss_hot | 41.5 s | 1206 | 0 |
| dc | ff_cold | 61.1 s | 1947 | 7 |
| cascode_gate_open | tt | 81.8 s | 2883 | 5 |
| cascode_gate_open | ss_hot | 71.2 s | 2503 | 2 |
| cascode_gate_open | ff_cold | 57.9 s | 1986 | 6 |

With the first grid the bench fell back at 7 or 8 select changes at tt and took 83 s to 154 s there (CI run at 886814e and signoff run at a1d1cc1). With the grid now, tt and ss_hot keep the 60 s ceiling. At ff_cold 7 of the 15 select changes still fall back, and under the opened-cascode fault, whose gate floats on its leakage, 2 to 6 do. `signoff run signoff/dac.toml -j 4` at commit 933e521, with other runs on the machine, gave 49.6 s, 39.7 s and 72.9 s for dc and 79.3 s, 77.2 s and 76.5 s for the fault. The fault's cost is not steady from run to run of the same layout. `.ci/run` at commit 419b12f gave the same dc runs (42.7 s, 37.8 s and 61.7 s, with the same iterations), but the fault took 157.1 s and 4514 iterations at tt, 56.3 s and 1760 at ss_hot and 73.0 s and 2042 at ff_cold, with 5, 0 and 6 fallbacks at a select change.

## Over the ceiling

The dc bench at ff_cold and the opened-cascode fault at tt and ss_hot run over 60 s, and the fault at ff_cold came within 2.1 s of it. These forms were run at ff_cold with ngspice-45 on one thread, on the deck and netlist of the signoff run at 933e521. The first six ran side by side on the machine, so their times are longer than a run alone, and the iterations are the fairer comparison.

| Form | Newton iterations | Analysis time | Fallbacks |
|---|---|---|---|
| the bench as it is | 1947 | 75.6 s | 8 |
| without `.options noopiter` | 2755 | 101.4 s | 8 |
| `itl2 = 100` | 1947 | 73.7 s | 8 |
| `itl2 = 200` | 2747 | 103.7 s | 8 |
| `gminsteps = 2` | 7839 | 343.3 s | 0 |
| KLU | 48,295 | 352.0 s | 6 |
| one dc sweep of 358 points along a path that changes one select line a step, alone on the machine | 2183 | 85.6 s | 8 |

None of them meets the ceiling, so the bench keeps its nested sweep. The path that changes one select line at a time falls back as often as the bench, so the number of lines that flip at once is not the cause. The first operating point at ff_cold takes 45 iterations and 1.75 s, so a nodeset of the labelled nets could save at most that much, and it was not tried in the deck. `.options rshunt` is not used to help convergence, because the opened-cascode fault needs the opened gate to float on its own leakage. The ceiling of the dc bench at ff_cold and of the fault stays open here until a deck is found that changes the select lines without a fallback.

The mismatch bench runs on the capacitance-only extraction, so the 151 s that sixteen operating points took on the first layout's resistive netlist no longer bear on it.

## Loop of the SNDR bench

The behavioural loop of `pisgrid/loop` runs on Python floats. One run of 2^14 samples and its 1024 settling samples took 0.30 core s, and one of 2^16 samples 1.15 core s, in `make loop` at commit 317efcb, whose whole study took 50.3 core s. `tests/test_loop_ct.py` runs in about 5 s inside `make test`. The sndr command does not run the loop yet, so the sndr and sndr_mc lines above carry no loop time.

## Mismatch of dac8

A sample of the mismatch bench is one dc sweep of nine points, 383 Newton iterations in every clean sample, and takes 0.47 s to 0.75 s of analysis at tt in the CI run of 317efcb (35 of the 40 under 0.54 s), against 0.41 s and 282 iterations at review. The first operating point falls back to gmin stepping, and no code step does. Under the width-cut fault 37 of the 40 samples fall back once more at a code step, and a sample takes 0.52 s to 1.30 s. `make mismatch-forms` at 317efcb gave 0.553 s for the thermometer sweep of sample 1 and 1.064 s for the sixteen configurations on the same sample (Mismatch of dac8, section Two forms of the sweep). The fault's extraction time is read from the time stamps of its run folder in the CI run of 317efcb, from the extraction script to the extracted netlist.

## Edges of dac8

The edge figures above come from `signoff run signoff/dac_c.toml -j 2` at commit cc98d46, which shared the machine with another sign-off run and with diagnostic runs, so a run alone is faster. That run's spec check took 206 s of wall time. One time point of the eight flip-flops and the capacitance-only `dac8` costs about 6 ms at tt, and a point of the resistive netlist about 80 ms.

| Run | Time points | Newton iterations | Analysis time |
|---|---|---|---|
| step at a uniform 50 ps, default solver, first stimulus | 15,939 | 33,987 | 95.4 s |
| the same with KLU, beside five other runs | 15,982 | 54,399 | 139.2 s |
| step with the marks, tt | 8,545 | 20,644 | 69.1 s |
| sndr edge transient, tt | 11,086 | 25,105 | 85.3 s |
| step_rc, resistive, tt | 1,487 | 3,626 | 123.7 s |
| step_rc, capacitance only, tt | 1,487 | 3,536 | 9.1 s |
| step_sample, unit 0 over whole samples at 5 ps, capacitance only, tt (`make edge-sample`, outside CI, beside other runs) | 134,147 | 268,985 | 764.5 s |

`.ci/run` at commit 4cce531 in a fresh clone with an empty home, alone on the machine, gave step.core_s of 52.7 s (tt), 54.0 s (ss_hot) and 51.9 s (ff_cold), sndr.core_s of 63.1 s, 64.7 s and 63.1 s, and step_rc.core_s of 123.4 s, so every run keeps its ceiling.

A uniform step of 50 ps would put the step bench over its 90 s ceiling, and a uniform step does not give the edge charges to 0.5 ps, so both benches land on marks near the edges instead (Switching edges of the unit, section Time step).
