# Switching edges of the unit

The switch driver of `dac_unit` makes the two switch gates from the one select line. An input inverter XI0 turns `sel` into `seli`. Two paths of equal delay then make the gates: two inverters (XI1, XI2) give `selb`, and a pass gate (XTP, XTN) followed by an inverter (XI3) gives `seld`. The pass gate stands in for an inverter, so both gates leave the driver after the same number of stages and through equal final inverters. The pull-up of the input inverter drives `seli`, which carries both paths and 3.4 fF of wire (as recorded at commit 1814c87), so a falling `sel` reaches the gates later than a rising one. That offsets the kit flip-flop that registers `sel`, whose output rises 10 ps to 29 ps later than it falls (select timing of `make edges`, as recorded at commit 5e01d74). The switch pair, the cascode and the source are those of the sizing study, and the gates still swing from vss to vdd, so the switch drop and the compliance are unchanged.

Under DWA about min(v, 8 - v) units turn on and as many turn off in each sample of code v. A pulse that is longer or shorter than its sample therefore adds an error that follows the rectified signal, and its second harmonic is

```
H2 = 20 log10(4 / (3 pi) * |s_p - s_n| / (2 Ts))  dBc
```

where s_p and s_n are the pair skews of outp and outn (`second_harmonic_dbc` in `pisgrid/loop/edges.py`). A skew of 25 ps on both outputs gives -89.7 dBc of the -3 dBFS tone, 14.7 dB under the 75 dB SNDR row. The project row `unit_cell_pair_skew` holds the pair skew of both outputs of the extracted `dac_unit` between -25 ps and +25 ps at every corner.

## The edge bench

`benches/unit_edges.sp` clocks the kit flip-flop sg13g2_dfrbp_1 at fs = 3.072 MHz with its inverted output fed back to its input, so `sel` rises on the clock edge at 20 ns and falls on the next one. The edges at the unit are therefore those of a DWA register, with the register's own rise and fall delays and slopes. Both outputs are held at 0.6 V by voltage sources, and the bench uses Gear integration with a largest time step of 5 ps. The post script `pisgrid/measure/edges.py` takes the rising clock edges as the ideal edges and integrates each output current over one sample after each edge:

| Figure | Meaning |
|---|---|
| q_on_short_fc | charge that the turn-on edge delivers short of an ideal step at the clock edge, over one sample, in fC |
| q_off_beyond_fc | charge that the turn-off edge delivers beyond an ideal step at the clock edge, over one sample, in fC |
| pair_skew_ps | (q_off_beyond - q_on_short) over the unit current, in ps, positive when the pulse is too long |

The on and off levels are the means over the last 10 ns of each sample. The script fails when an output has not settled to 0.5 % of the unit current by then, when an output does not switch, and when a column, a line or the file is missing or garbled. It decides from the levels which edge turned each output on, so either order of the edges is read correctly.

Each edge charge holds about 6 fC to 8 fC (5.83 fC to 7.70 fC on outp in the signed-off run at b8de803 below), far more than the delay of the edge alone (about 2.5 fC for 250 ps at 10 uA). Most of it is the gate charge of the switches, which couples into the outputs with spikes of several times the unit current. That charge is equal and opposite at the two edges of a pulse, so it drops out of the pair skew, which is a small difference of two large charges. The bench has only been run at a largest step of 5 ps, so how far the pair skew moves with the step is not known. At that step it took 80 s to 90 s a corner, as recorded at commit 5e01d74 for the first driver, and no later run time is recorded.

## What set the skew of the first driver

The first driver was two inverters in series, `selb` one stage after `sel` and `seld` two stages after it. Every edge of `seld` therefore came 43 ps to 107 ps after the edge of `selb`. When `sel` rose, `selb` fell first while `seld` was still low, both switches conducted for a moment, and ncas dipped by 32 mV to 51 mV. When `sel` fell, `selb` rose first while `seld` was still high, both switches were off for a moment, and ncas rose by 84 mV to 95 mV until `seld` fell and the charge left for outn. The two edges of a pulse were thus different events, and their difference changed sign over the corners. The register adds its own part, because its output rises 10 ps to 29 ps later than it falls. These delays and excursions come from the select timing table of `make edges` for the runs first_tt, first_ss_hot and first_ff_cold, as recorded at commit 5e01d74.

The first table gives every attempt on the schematic at each corner, outp first and then outn. Its figures were made by `make edges` (benches/edges/run.py) at commit 1814c87 with ngspice-45, which runs the edge bench on each driver with the kit's schematic of the flip-flop, and each row names its run folders under build/edges/. The first two drivers are kept as benches/edges/first_driver.spice and benches/edges/matched_paths.spice.

| Attempt | Driver | tt (ps) | ss_hot (ps) | ff_cold (ps) | Runs |
|---|---|---|---|---|---|
| 1 | two inverters in series | +6.7, -6.5 | -17.0, +17.2 | +24.8, -24.5 | first_tt, first_ss_hot, first_ff_cold |
| 2 | a pass gate and an inverter for `selb`, two inverters for `seld` | -31.4, +31.6 | -44.4, +44.6 | -15.0, +15.3 | matched_tt, matched_ss_hot, matched_ff_cold |
| 3 | an input inverter with a 0.7 um pull-up before the two matched paths | -2.5, +2.6 | -4.6, +4.7 | -1.0, +1.3 | pullup_0.7_tt, pullup_0.7_ss_hot, pullup_0.7_ff_cold |
| | the same with a 0.5 um pull-up | +20.0, -19.9 | +32.6, -32.5 | +12.5, -12.2 | pullup_0.5_tt, pullup_0.5_ss_hot, pullup_0.5_ff_cold |
| 4 | the same with a 1.0 um pull-up, the final driver | -21.4, +21.6 | -35.1, +35.2 | -12.4, +12.7 | final_tt, final_ss_hot, final_ff_cold |

The row is judged on the extracted cell, where signoff also extracts the kit's layout of the flip-flop. The second table gives the pair skew of outp there, from `signoff sim signoff/dac.toml unit_edges --corner C` on the commits named (outn has the opposite sign in every run).

| Attempt | Layout | tt (ps) | ss_hot (ps) | ff_cold (ps) | Commit |
|---|---|---|---|---|---|
| 1 | the first layout, drawn with raw coordinates | -18.7 | -46.4 | +1.7 | d99ec7e, scratch runs made while the bench was written, whose folders are not kept |
| 3 | the layout on the grids with mirrored select paths | +24.9 | +38.8 | +15.7 | 9304a31 |
| 4 | the same layout with the 1.0 um pull-up | +1.0 | -0.6 | +1.6 | b8de803, `signoff run signoff/dac.toml -j 2`, the run in the user guide, section Results |

Attempt 1 spread from -17 ps to +25 ps on the schematic and from -46 ps to +2 ps extracted. Attempt 2 matched the two paths, so `selb` and `seld` cross within 12 ps of each other on both edges and ncas moves by 21 mV to 31 mV either way. What was left was the register's delay difference together with the pass gate's, a pulse 15 ps to 44 ps short. Attempt 3 moved the pass gate into the `seld` path behind a common input inverter and weakened that inverter's pull-up. Because the register's late rise and the inverter's late rise both come from a PMOS pull-up, the two track over the corners, and on the schematic the pull-up sets the skew at about 8 ps per 0.1 um at tt. A pull-up of 0.7 um put every corner of the schematic within 5 ps of zero, but the extracted cell gave +25 ps to +39 ps. Runs of the same extracted cell with the schematic of the flip-flop in front of it (scratch runs on copies of signoff's decks, recorded at commit a5ae481) put about +19 ps (tt), +31 ps (ss_hot) and +12 ps (ff_cold) of that on the register as extracted, and the rest on the wire of `selx` and `seli`. Because the layout of the driver is already mirrored and its coupling between `seli` and `selx` was cut from 1.56 fF to 0.35 fF (also recorded at a5ae481), attempt 4 tuned the pull-up against the extraction instead. At 1.0 um it equals the other pull-ups, and the late rise of `seli` now comes from the load of its wire and of both paths. The schematic alone then gives a pulse 12 ps to 35 ps short, so the schematic is no longer a reference for this row. The select timing of each schematic run (half-supply crossings of `sel`, `selb` and `seld` after the clock edge, and the excursion of ncas) is in the second table that `make edges` prints.

## Load on sel

The compensation holds for the register's load as the edge bench draws it, the unit's input alone. A heavier load slows the register's rising output more than its falling one. With 20 fF more on `sel` the schematic of the final driver gives -43.4 ps, -64.1 ps and -23.3 ps on outp (runs final_sel_20f_tt, final_sel_20f_ss_hot and final_sel_20f_ff_cold of the same study), 22 ps, 29 ps and 11 ps shorter than without the load. On the extracted cell that shift would take ss_hot out of the row. In `dac8` the select lines must therefore reach the slices with little wire, or through a buffer in the slice that restores the edges, and the step bench of `dac8` must measure every unit's edges from its own register.

## Signed-off figures

`signoff run signoff/dac.toml -j 2` at commit b8de803 judged the row `unit_cell_pair_skew` on the extracted `dac_unit` with the extracted flip-flop, and it passed at every corner. The same run passed unit_cell_current, unit_cell_compliance and unit_cell_settling, so the driver left the switch drop and the settling as they were.

| Corner | outp on short (fC) | outp off beyond (fC) | outp pair skew (ps) | outn pair skew (ps) | H2 (dBc) | compliance (%) | settling (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6.374 | 6.384 | +1.02 | -0.98 | -117.7 | 0.0293 | 0.740 |
| ss_hot | 7.698 | 7.692 | -0.65 | +0.68 | -121.2 | 0.0631 | 0.975 |
| ff_cold | 5.827 | 5.843 | +1.58 | -1.49 | -114.0 | 0.0279 | 0.466 |

The harmonic is `second_harmonic_dbc` of the two pair skews. Before the redesign the compliance was 0.0293 %, 0.0631 % and 0.0279 % and the settling 0.694 ns, 0.920 ns and 0.462 ns (the run of commit f28dc62).

## Second method

The pair skew is compared with the difference of the 50 % crossing delays of the two edges in tests/test_unit_edges.py, at tt on the schematic. With `sel` driven by a source that comes 150 ps after the first clock edge and 350 ps after the second, the built-in skew is +200 ps on outp and -200 ps on outn. The charges give +202.6 ps and -202.6 ps, and the crossings +199.4 ps and -204.6 ps. Under the flip-flop the charges give -21.4 ps and +21.6 ps where the crossings give -24.8 ps and +19.8 ps. The test holds the charges of the source-driven run within 4 ps of the built-in skew, the sum of the outp and outn charges of each run within 1 ps of zero, and each crossing skew within 5 ps of the charge skew of its output, all fixed tolerances far under the 25 ps row, so a bug that adds 20 ps to every skew fails it. The crossings are not held to sum to zero, because the feedthrough spikes move them by about 5 ps, and the row is judged by the charges. The figures come from `make test` at commit d7d6995 on 2026-12-23.

The relation of skew and second harmonic is compared with a Python DWA model of the eight units in tests/test_loop_edges.py, described in the user guide, section Switching edges and the second harmonic.

## Edges of dac8

`dac8` is measured with its select lines driven as the DWA registers will drive them. Each select comes from its own kit flip-flop sg13g2_dfrbp_1, the eight are clocked by one bench clock, the reference is an ideal 10 uA drawn out of iref, and both outputs are held at 0.6 V by voltage sources. Every bench uses Gear integration and one thread. signoff extracts the kit's layout of the flip-flop with the block.

| Bench | Configuration and corners | Edges | Figures |
|---|---|---|---|
| step (`benches/step.sp`, post script `pisgrid/measure/dac_step.py`) | `signoff/dac_c.toml`, every corner | every unit on alone and off alone, then the two mid-scale code changes | step.settle_ns (32), step.glitch_fc (2), step.core_s |
| step_rc (`benches/step_rc.sp`, the same post script with `--unit 0`) | `signoff/dac.toml`, tt, rows settling_rc and pair_skew_rc | unit 0 on and off | step_rc.settle_ns (4), step_rc.pair_skew_ps (2), step_rc.core_s |
| sndr (`benches/sndr/run.py`, code in `pisgrid/measure/sndr.py`) | `signoff/dac_c.toml`, every corner, row dac8_pair_skew | every unit on alone and off alone | sndr.pair_skew_ps (16), sndr.core_s, and the file edge_charges.csv |

The bench clock has a rising edge every 40 ns, and every edge has its own window up to the next one. The clock runs at 25 MHz rather than at fs, because a register's output edge depends on the clock edge and its load, not on the period, and sixteen windows of one sample would not fit the ceiling of the run. The register inputs change 10 ns after a rising clock edge, while the master latch holds. Unit k turns on at edge 2k and off at edge 2k + 1 (20 ns + 80k ns and 60 ns + 80k ns), so each unit switches alone. The step bench then turns units 0 to 3 on at 660 ns, and makes the change that DWA makes at mid-scale at 700 ns (units 0 to 3 off and 4 to 7 on) and back at 740 ns. The post scripts find the clock edges as the rising 50 % crossings of the clock and read from the select voltages which units each edge switched. They fail when a select moves more than 5 ns after its edge, when a unit does not turn on alone and off alone exactly once, when the step deck lacks either mid-scale change, and on a missing or garbled file or column.

### Settling and glitch

The settling time runs from the clock edge until the output current stays within 0.5 % of the step, where the levels are the means over the 10 ns before the edge and the last 10 ns of the window. The glitch is the integral of outp minus outn less its settled value over the 40 ns window of a mid-scale change. Both outputs carry four units before and after the change, so the glitch is what the eight edges leave behind.

| Corner | settle_ns, least to greatest | glitch_fc, 0 to 3 off and 4 to 7 on | glitch_fc, back | step.core_s |
|---|---|---|---|---|
| tt | 0.441 to 0.895 | +0.0576 | +0.0707 | 69.1 |
| ss_hot | 0.677 to 1.202 | -0.0822 | -0.0692 | 68.9 |
| ff_cold | 0.347 to 0.669 | +0.0759 | +0.0899 | 72.9 |

The figures come from `signoff run signoff/dac_c.toml -j 2` at commit cc98d46 on a machine that shared its cores with other runs. The slowest edge at every corner is a unit's turn-on into outp (unit 2 and unit 5 within 0.001 ns of each other), and every edge settles in under 1.3 ns against the 30 ns of the settling row.

### Edge charges and pair skew

For each edge and output the charge beyond the new level is integrated from the clock edge up to the next edge. The new level is the mean over the last 2 ns of the window, and the output must be within 0.1 % of its step about that level before the next edge comes, with the means of the last two 2 ns of the window within the same band. Otherwise the run fails with the unit, output and edge. A single-pole response that just meets the settling row (0.5 % at 30 ns) comes within 0.1 % at 39.4 ns, so it still passes with the edges 40 ns apart, while R24's example of edges 10 ns apart fails. The charge is integrated over the whole window rather than up to the 0.1 % time, because the loop sees all of it. On unit 0 at tt the charge up to the 0.1 % time gave +0.93 ps and -2.10 ps of pair skew where the whole window gave +0.33 ps and -0.13 ps (the 5 ps runs of the next section), so about 2 ps of the pair lies in the tail inside the band.

As for the unit, q_on_short is the charge that the turn-on edge delivers short of an ideal step and q_off_beyond the charge that the turn-off edge delivers beyond one, and the pair skew is (q_off_beyond - q_on_short) over the unit current. outp turns on with its unit and outn when the unit turns off. The sndr command writes the sixteen pairs to edge_charges.csv in its run folder, the file that the loop of step 9 will read in the same run:

| Column | Meaning |
|---|---|
| unit, output | 0 to 7, outp or outn |
| on_short_fc, off_beyond_fc | the two charges in fC |
| unit_ua | the unit current, the mean of the steps of its two edges, in uA |
| pair_skew_ps | (off_beyond_fc - on_short_fc) / unit_ua, in ps |

The reader `read_charges` fails on a missing unit or output, a repeated one, a garbled field and a pair skew that does not follow from its charges. In a Monte Carlo sample the command exits non-zero without a transient, because the loop will run there without edge charges and is not built yet.

The integration is checked in every run of the sndr command against ngspice's own `meas ... integ` of i(vp) over unit 0's two windows, and the run fails when the two differ by more than 0.01 fC. At tt they gave 393.643000 fC and 393.642836 fC for the turn-on window and 6.450010 fC and 6.450006 fC for the turn-off window, and -6.444452 fC and -6.444616 fC beyond the window's final level (the run at cc98d46). A factor of 2 or the two windows swapped would be off by 6 fC to 390 fC.

| Corner | sndr.pair_skew_ps, least to greatest | unit 0, outp and outn | sndr.core_s |
|---|---|---|---|
| tt | -0.61 to +0.70 | +0.51, -0.32 | 85.3 |
| ss_hot | -0.84 to +1.56 | -0.84, +1.56 | 86.0 |
| ff_cold | -0.94 to +0.93 | +0.76, -0.69 | 86.4 |

Every unit meets dac8_pair_skew (-25 ps to +25 ps) at every corner with more than 23 ps to spare (the same run at cc98d46), so the select path of `dac8` needed no change. The unit alone gave +1.02 ps, -0.65 ps and +1.58 ps on outp, so the select wiring of `dac8` moves the pair by about 1 ps at most. Each charge is 5.9 fC to 7.8 fC, as for the unit, and nearly all of it is gate feedthrough that the two edges of a pulse cancel.

### Time step

One transient of the eight flip-flops and `dac8` costs about 6 ms a time point at tt, nearly all of it in the devices, so the time step sets the cost. The comparisons below were made on copies of the deck that `signoff sim signoff/dac_c.toml step --corner tt` wrote at the state of commit cc98d46, stopped after unit 0's pair (140 ns) and changed only in the tran line and the mark source, while the benches were written. Their folders are not kept.

The solver was chosen by one run of the whole step deck at a largest step of 50 ps: ngspice's default solver took 95.4 s and 33,987 Newton iterations, and KLU 139.2 s and 54,399 iterations (the KLU run shared the machine with five others, so its iterations are the fairer figure). The benches use the default solver.

A uniform largest step does not serve the edge charges, because nearly all of their error arises in the first nanosecond after the edge, where the gate feedthrough spikes. At a uniform 100 ps, with the first stimulus, the charge of unit 0's turn-on on outp was 0.36 fC off the 5 ps run by 1 ns after the edge and did not move after that. The benches therefore add a source `VMARK` with a corner every 20 ps over the first 1.5 ns (step) or 2 ns (sndr) after every clock edge, on which the simulator must land, and take a larger step elsewhere.

| Form | Time points to 140 ns | settle_ns of unit 0 (outp on, outn on, outp off, outn off) | pair skew of unit 0, outp and outn (ps) |
|---|---|---|---|
| 5 ps throughout, the reference | 28,070 | 0.891, 0.775, 0.493, 0.868 | +0.33, -0.13 |
| 2 ps throughout | 70,069 | 0.892, 0.775, 0.442, 0.868 | +0.60, +0.23 |
| marks 20 ps over 2 ns, 200 ps elsewhere (sndr) | 2,145 | 0.893, 0.776, 0.492, 0.871 | +0.51, -0.32 |
| marks 20 ps over 1.5 ns, 500 ps elsewhere (step) | 1,434 | 0.893, 0.776, 0.492, 0.871 | +0.54, -0.43 |
| marks 20 ps over 4 ns, 500 ps elsewhere | 3,083 | 0.893, 0.776, 0.492, 0.871 | +0.50, -0.31 |
| marks 10 ps over 1 ns, 200 ps elsewhere | 2,155 | 0.892, 0.776, 0.442, 0.869 | +0.32, +0.26 |
| marks 25 ps over 2 ns, 250 ps elsewhere | 1,733 | 0.892, 0.776, 0.496, 0.871 | +1.32, -0.07 |
| 50 ps throughout, reltol 1e-4 | 2,968 | 0.843, 0.774, 0.538, 0.797 | -0.08, -0.58 |

With the first stimulus, whose inputs changed at the falling clock edge, uniform steps gave settling times within 0.13 ns of the 5 ps run at 50 ps, up to 0.41 ns longer at 100 ps and up to 1.07 ns longer at 500 ps. The 2 ps run differs from the 5 ps run by 0.27 ps and 0.37 ps, so the reference itself carries about 0.4 ps of numerical error. The sndr command takes the first form of marks, within 0.19 ps of the reference on both outputs. The step bench takes the second, whose settling times are within 0.003 ns of the reference and whose pair is within 0.3 ps. With the inputs changed at the falling clock edge, a run at a uniform 20 ps stopped at 80 ns with "timestep too small", where an input and the falling clock came together, so the inputs now change while the clock is high.

### Wire resistance

step_rc runs the same pair of unit 0 on both extractions at tt, with the marks of the sndr command. The capacitance-only run was made by `signoff sim signoff/dac_c.toml step_rc --corner tt` and the resistive one by `signoff sim signoff/dac.toml step_rc --corner tt`, both at the state of commit cc98d46.

| Figure of unit 0 at tt | capacitance only | wire resistance |
|---|---|---|
| settle_ns, outp on, outn on, outp off, outn off | 0.893, 0.776, 0.492, 0.870 | 0.915, 0.568, 0.539, 0.837 |
| outp: q_on_short, q_off_beyond (fC) | 6.4446, 6.4496 | 6.4080, 6.4468 |
| outn: q_on_short, q_off_beyond (fC) | 6.4469, 6.4435 | 6.5613, 6.5297 |
| pair skew, outp and outn (ps) | +0.50, -0.34 | +3.88, -3.16 |
| core_s | 9.1 | 123.7 |

Wire resistance moves the pair by 3.4 ps and 2.8 ps, more than the 2 ps at which the nets must be named.

### One-sample comparison

`make edge-sample` runs unit 0's pair with a window of one whole sample (the bench clock at fs, 325.5 ns) at a uniform 5 ps on the capacitance-only extraction at tt (`benches/step_sample.sp`), then the edge transient and the step bench at tt, and `benches/sndr/compare.py` compares them. The comparison fails when unit 0's pair skew over one sample and in the 40 ns windows differ by more than 2 ps on either output. It was run at the state of commit cc98d46.

| Output | One sample at 5 ps (on short, off beyond) | Edge transient (on short, off beyond) |
|---|---|---|
| outp | -0.012 ps (6.4493 fC, 6.4492 fC) | +0.508 ps (6.4446 fC, 6.4497 fC) |
| outn | +0.361 ps (6.4452 fC, 6.4488 fC) | -0.317 ps (6.4467 fC, 6.4435 fC) |

The two differ by 0.52 ps and 0.68 ps, within the 2 ps that the comparison allows and close to the 0.4 ps by which a 2 ps run differs from a 5 ps one, so the 40 ns spacing stands.

The glitch of the step bench is compared in the same run with the sum of the eight edge charges of the units that switch, taken from the edge transient: for each unit that turns on, -q_on_short of outp less q_off_beyond of outn, and for each unit that turns off, q_off_beyond of outp plus q_on_short of outn.

| Change at tt | glitch_fc of the step bench | sum of the edge charges |
|---|---|---|
| units 4 to 7 on and 0 to 3 off | +0.0576 fC | +0.0329 fC |
| units 0 to 3 on and 4 to 7 off | +0.0707 fC | +0.0558 fC |

The eight charges add up to about 51 fC on each output, of which all but 0.03 fC to 0.06 fC cancels, and the two figures agree to 0.025 fC. The rest comes from the four units that switch at once, which the charges of single units do not hold, or from the coarser marks of the step bench; this comparison does not tell the two apart.

The nets that make the difference were found by joining the pieces of one net or group at a time in a copy of the resistive netlist and deck of that `signoff sim` run, run with ngspice-45 and the same post script (diagnostic runs outside the repository, at the state of commit cc98d46). Joining every net gives +0.50 ps and -0.34 ps, the capacitance-only figures, so the joins remove only the wire resistance.

| Resistance kept only in | outp shift (ps) | outn shift (ps) |
|---|---|---|
| outp and outn | +5.36 | -5.21 |
| vdd | -1.15 | +1.59 |
| every other net | -0.80 | +0.77 |
| sum of the three | +3.41 | -2.85 |
| every net (the resistive run) | +3.38 | -2.82 |

The shift comes from the two output trees. Resistance on outn alone moves the outp skew by +9.4 ps and resistance on outp alone by -4.2 ps, +5.4 ps together, and the vdd grid and the other nets (mostly vss, vbc and the cascode node of slice 0) take about 2 ps of it back. Nearly all of the output part sits in the branch of slices 0 to 3, and joining only its two trunk resistors (30.2 ohm each, Rw39 on outp and Rw25 on outn in signoff's netlist) leaves -0.22 ps and +0.90 ps. The select line sel0, the five driver nets of slice 0, d0 and iref each move the skew by less than 0.1 ps.

| Net or group joined | outp (ps) | outn (ps) |
|---|---|---|
| nothing (the resistive run) | +3.88 | -3.16 |
| outp | +7.89 | -7.69 |
| outn | -5.51 | +6.45 |
| outp and outn | -1.37 | +1.99 |
| the trunk resistors of slices 0 to 3 on outp and outn | -0.22 | +0.90 |
| the output branches of slices 4 to 7 | +3.89 | -3.15 |
| vdd | +5.07 | -4.78 |
| vss | +4.17 | -3.45 |
| vbc | +4.21 | -3.22 |
| sel0 | +3.82 | -3.10 |
| the nets of slice 0 (seli, selx, selb, seld, sely, ncas and d0) | +4.24 | -3.55 |
| every net | +0.50 | -0.34 |

The edge charges therefore depend on the impedance that each output sees through its wire, which the capacitance-only extraction leaves out, and the select wiring does not bear on them. The second part of step 9 decides from this which extraction the loop's edge charges need. Note that in the converter the virtual grounds of the first integrator add their own impedance at the ports. Every figure here is far inside the 25 ps of the pair-skew rows.
