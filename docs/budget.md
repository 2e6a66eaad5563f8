# Run budget

CI must end within 60 minutes on 2 cores. signoff runs every corner and sample of a row as its own run, a fault on a layout extracts its copy again, and the two sign-off configurations run one after the other in `.ci/run`. The table keeps the budget of the plan, one line for each kind of run, with the core time measured for each line that is built. A line whose measured time is over its ceiling is a problem of its bench, and it is listed below the table until the bench is mended.

Core times come from each bench's own `core_s` (ngspice's analysis time on its one thread), and check times from `report.json`. The figures come from `.ci/run` at commit 886814e on 2026-12-22 in a fresh clone with an empty home, with signoff 1.6c and nothing else running on the machine of 8 cores, unless a line names another run.

| Runs | Count | Ceiling of one run | Planned core minutes | Measured |
|---|---|---|---|---|
| unit cell, array, layout check and primitive library (measured at 21c7f33) | | | 8 | 331 s for the whole CI run at 21c7f33 |
| drc, lvs and rc extraction of `dac8`, with `dac_slice` and `dac_bias` | 1 | 5 min | 5 | drc 15 s, lvs 12 s and pex 16 s of wall time for all five cells |
| dc, sixteen operating points and sixteen sweeps | 3 | 1 min | 3 | 83 s (tt), 40 s (ss_hot), 108 s (ff_cold): 3.9 core minutes, over the ceiling at tt and ff_cold |
| cascode_gate_open: extraction of the patched copy and dc | 1 + 3 | 1 min | 4 | dc 99 s (tt), 77 s (ss_hot), 111 s (ff_cold): 4.8 core minutes and the extraction, over the ceiling at every corner |
| layout check on `dac8` and its three faults | 4 | | | under 1 s of check a run |
| step, sixteen edges and the glitch at 50 ps | 3 | 1.5 min | 4.5 | not built |
| sndr at the corners | 3 | 3.5 min | 10.5 | not built |
| mismatch | 40 | 8 s | 5.3 | not built |
| unit_width_cut_mismatch: extraction and mismatch | 1 + 40 | 8 s | 6.3 | not built |
| sndr_mc | 40 | 12 s | 8 | not built |
| unit_width_cut_sndr: extraction and sndr_mc | 1 + 40 | 12 s | 9 | not built |
| dwa_pointer_frozen: RTL rebuild and sndr_mc | 40 | 12 s | 8 | not built |
| the width cut on sndr_stretch | 1 + 40 | 12 s | 9 | not built |
| primitive library when complete | | | 10 | not built |
| the DWA block of step 13 | | | 6 | not built |
| signoff in all | | | 96.6, 48 minutes on 2 cores | 711 s for `signoff/dac.toml` (spec 387 s, faults 323 s) and the rest for `signoff/primitives.toml` |
| install, build, antenna deck and tests, serial | | | 7 | 245 s (setup 25 s, build 14 s, antenna 34 s, layout check 15 s, tests 157 s) |
| CI in all | | | about 55 minutes on 2 cores | 974 s |

The DWA logic of step 8 runs inside `make test`. `make dwa-bench` (synthesis, 10,135 samples on the RTL and on the netlist, and the edge test) took 1.9 core s at commit 7132e45, and the whole of `tests/test_dwa.py`, which also runs the three patched copies, about 7 s.

The sign-off run at commit a1d1cc1, which made the figures of the README, ran the deck without `.options noopiter` while other runs shared the machine, and gave 154 s (tt), 56 s (ss_hot) and 171 s (ff_cold) for dc and 122 s, 101 s and 152 s for the fault.

## Over the ceiling

The dc bench of `dac8` runs at 40 s to 108 s a corner against a ceiling of 60 s, and the opened-cascode fault at 77 s to 111 s. The extracted `dac8` has 9045 wire resistors from 0.0016 ohm to 9e14 ohm. On that netlist a point of an output sweep costs two Newton iterations, but when a change of the select lines flips the switch drivers, the first Newton attempt often fails and ngspice solves the operating point again with gmin stepping, about 150 iterations of 45 ms to 95 ms each. That happened 7 or 8 times in a run at tt and accounts for most of its time. With the wire resistors and capacitors taken out of the same netlist, only the first operating point needed gmin stepping. KLU, which the plan counts on, finds the matrix of the extracted block singular at the first operating point and returns NaN, so the bench cannot use it. KLU converged only on copies of the netlist whose resistor values were changed, which a bench cannot do to signoff's extraction.

These forms of the bench were run with ngspice-45 on one thread at tt, each on the deck and the extracted netlist that `signoff sim signoff/dac.toml dc --corner tt` left in its run folder for the layout of commit d89431d, whose extraction matches that of a1d1cc1 but for the iref label. The times vary with the load of the machine, so the Newton iterations, where ngspice printed them, are the fairer comparison.

| Form | Points | Newton iterations | Analysis time |
|---|---|---|---|
| nested dc sweep, 10 mV steps (the bench at a1d1cc1) | 336 | 2728 | 129 s to 192 s |
| the same with `.options noopiter` (the bench now) | 336 | 2145 | 97 s to 142 s |
| nested dc sweep, 50 mV steps | 80 | | 99 s |
| nested dc sweep, 50 mV steps, itl2 = 300 | 80 | | 269 s |
| `noopiter` with gminfactor or itl2 changed | 336 | 2879 to 3693 | 152 s to 250 s |
| one dc sweep along a path, the selects ramped or flipped one at a time | 144 or more | 2215 to 3342 | 192 s to 271 s |
| one transient of flat steps, Gear | 1535 | | 176 s |
| nested dc sweep with KLU | | | NaN at the first operating point |

None of them meets the ceiling, and the bench keeps the nested sweep with `noopiter`, which changed no current by more than 4e-9 of its value and no compliance by more than 2e-5 of its value against the deck without it. `.options rshunt` is not used to help convergence, because the opened-cascode fault needs the opened gate to float on its own leakage. The mend that remains is a deck that changes the select lines without a fallback to gmin stepping, and it stays open here until it is found.

### The sixteen operating points of one sample

The mismatch bench of step 7 is meant to take the sixteen operating points of the dc bench (each unit alone into outp, then each unit alone into outn, both outputs held at 0.6 V) as one dc sweep of an index source within 8 core s. On the extraction of `dac8` at commit 7132e45 (`signoff sim signoff/dac.toml dc --corner tt`, signoff 1.6c), that sweep took 151.0 s and 2734 Newton iterations with the default solver and `.options noopiter`, because all 15 changes of the select lines fell back to gmin stepping. One operating point took 59 iterations and 3.6 s, of which 2.7 s were spent factoring the matrix.

The cost of each iteration comes from the vdd net. signoff reduces Magic's network of it (2458 resistors among 1708 nodes) to the 388 nodes that devices and capacitors touch, and the reduced network holds 7571 of the block's 9045 resistors. Every LU factorization is therefore nearly that of a dense matrix of 388 rows. The following runs were made with ngspice-45 on one thread at tt, on that extraction or on the one of 2026-12-22, which differs from it only in the names of a few pieces of vdd, and on copies of the netlist that a bench cannot use, to find the cause. The copies of the netlist show where the cost lies and are no form of the bench.

| Run | Newton iterations | Analysis time | Fallbacks to gmin stepping |
|---|---|---|---|
| the sweep, default solver | 2734 | 151 s to 169 s | 15 of 15 changes |
| the same with itl2 = 400 | 7823 | 497 s | 15 |
| the same with reltol = 1e-2, vntol = 1e-4, abstol = 1e-9 or gmin = 1e-15 | | | at each of the first 4 or 5 changes, where the runs were stopped |
| KLU | | | singular matrix, gmin and source stepping fail |
| KLU with pivrel = 1 | 2771 | 108 s | 15 |
| copy with the vdd net joined into one node | 1134 | 8.6 s | 3 |
| copy without any wire resistor | 536 | 1.3 s | 2 |
| copy with Magic's own network, before signoff's reduction | 2383 | 40 s | 15 |

Transients that change the select lines with edges of 100 ps under Gear integration stopped with `timestep too small` at node iref, on the extraction and on Magic's own network, while the copy with vdd joined ran the sixteen configurations in 42 time points and 5.2 s. Neither a looser tolerance nor KLU removes the fallbacks, while with the vdd net joined into one node 12 of the 15 changes converge without them. The reduced vdd network puts about 36 ohm between the vdd port and the array sources, so the Newton steps of a flipped driver can move the supply of every unit. At 40 ms an iteration, 8 s allows about 200 iterations for sixteen points, which needs each change of the selects to converge in about nine. No form of the deck found so far does that on this extraction, so the mismatch bench is not built, and its row stays open on `signoff/pending`. A stronger vdd grid in `dac8`, whose array sources now sit 2.2 mV below the port at tt, is the next lever to try.

