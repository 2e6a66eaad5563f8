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
