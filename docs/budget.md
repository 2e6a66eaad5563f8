# Run budget

CI must end within 60 minutes on 2 cores. signoff runs every corner and sample of a row as its own run, a fault on a layout extracts its copy again, and the two sign-off configurations run one after the other in `.ci/run`. The table keeps the budget of the plan, one line for each kind of run, with the core time measured for each line that is built. A line whose measured time is over its ceiling is a problem of its bench, and it is listed below the table until the bench is mended.

Core times come from the bench's own `core_s` (ngspice's analysis time on its one thread), and check times from `report.json` of the sign-off run. The figures of this page come from `signoff run signoff/dac.toml -j 2` with signoff 1.6c at commit d89431d on 2026-12-22, on a machine of 8 cores that other runs shared, unless a line names another run.

| Runs | Count | Ceiling of one run | Planned core minutes | Measured |
|---|---|---|---|---|
| unit cell, array, layout check and primitive library (measured at 21c7f33) | | | 8 | 331 s for the whole CI run at 21c7f33 |
| drc, lvs and rc extraction of `dac8`, with `dac_slice` and `dac_bias` | 1 | 5 min | 5 | drc 25 s, lvs 20 s and pex 26 s for all five cells, wall time on 2 cores |
| dc, sixteen operating points and sixteen sweeps | 3 | 1 min | 3 | 151 s (tt), 93 s (ss_hot), 170 s (ff_cold): 6.9 core minutes, over the ceiling |
| cascode_gate_open: extraction of the patched copy and dc | 1 + 3 | 1 min | 4 | dc 217 s (tt), 161 s (ss_hot), 205 s (ff_cold): 9.7 core minutes and the extraction, over the ceiling |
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
| signoff in all | | | 96.6, 48 minutes on 2 cores | the spec check took 523 s and the faults 666 s of wall time on 2 cores |
| install, build, antenna deck and tests, serial | | | 7 | |

## Over the ceiling

The dc bench of `dac8` runs at 93 s to 170 s a corner against a ceiling of 60 s, and the opened-cascode fault at 161 s to 217 s. The extracted `dac8` has 9049 wire resistors, and on that netlist a point of the output sweep costs about 0.3 s and an operating point about 5.7 s with ngspice's default solver. KLU, which the plan counts on, finds the matrix singular at the first operating point and returns NaN, so the bench cannot use it. The nested sweep takes each configuration from the one before, but a change of the select lines flips the switch drivers, and about half of those changes fall back to dynamic gmin stepping.

These forms of the bench were run with ngspice-45 on one thread at tt, each on the deck and the extracted netlist that `signoff sim signoff/dac.toml dc --corner tt` left in its run folder for the layout of commit d89431d, with the analysis time that ngspice reported:

| Form | Points | Analysis time |
|---|---|---|
| nested dc sweep, 10 mV steps (the bench as committed) | 336 | 129 s |
| nested dc sweep, 50 mV steps | 80 | 99 s |
| nested dc sweep, 50 mV steps, itl2 = 300 | 80 | 269 s |
| one transient of flat steps, Gear | 1535 | 176 s |
| one dc sweep along a path with the selects ramped over three steps | 144 | 204 s |
| nested dc sweep with KLU | | NaN at the first operating point |

None of them meets the ceiling, and the bench keeps the form that measures every point of the sweep. CI still ends within its 60 minutes, but the plan's total does not hold until the bench is mended.
