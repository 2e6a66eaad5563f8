# Output buses

Each of the eight slices of `dac8` steers its unit current into `outp` or `outn` through its switch pair, and the two outputs gather the currents of all eight slices. Each output is a binary tree of three levels, drawn by `pisgrid/blocks/dac8.py`. The leaves are the switch drains, on the Metal3 track 10 tracks to the left (`outp`) or to the right (`outn`) of each slice's centre line. From each leaf a Via2 and a Metal3 riser go up to the first row of the tree, where a Metal4 line joins the leaves of two neighbouring slices. Every junction is placed midway between the two points it joins, and two Via3 cuts with a Metal3 step between them take it up to the next row, where Metal4 joins the junctions in pairs again. The junction of the third level is the root, where the port is labelled.

| Output | Leaf track from the slice centre | Rows of levels 1, 2 and 3 above the switch drains |
|---|---|---|
| outp | -10 | 2, 4, 6 |
| outn | +10 | 3, 5, 7 |

The rows of the two trees interleave, so the outputs never share a row. The slices are 32 tracks apart, every track is 420 nm, and every wire of the trees is 200 nm wide. Because each junction lies midway, every leaf reaches the root through the same wire: the riser, half of the span of each level (16, 32 and 64 tracks of Metal4), the Metal3 steps and the same count of vias. Every unit therefore sees the same bus resistance by construction, and the extraction below confirms it.

## Measured resistance

Every figure on this page was made by one run of `.venv/bin/python benches/bus_resistance.py` with signoff 1.6c at commit d89431d on 2026-12-22, with no uncommitted change to `pisgrid/` or `signoff/`. The script runs `signoff extract signoff/dac.toml dac8`, which writes a flat netlist with the wire resistance of the block (`parasitics = "rc"`). For each output it takes the resistor network of the net and finds each unit's leaf as the output terminal of that unit's switch (PMOS 4 um / 0.13 um a finger). It then solves the network for the resistance between each leaf and the port node, with the port grounded and a unit current into the leaf. Magic extracts each switch as two fingers that share one drain node, so both fingers of a unit have the same figure. `make bus-resistance` at commit f7ad657 on 2026-12-23, on the layout with the new vdd grid, gave the same figures to 0.001 ohm (86.522 to 86.524 ohm on outp and 86.707 to 86.708 ohm on outn), because the output trees did not change.

| Unit | outp (ohm) | outn (ohm) |
|---|---|---|
| 0 | 86.522 | 86.707 |
| 1 | 86.524 | 86.708 |
| 2 | 86.524 | 86.708 |
| 3 | 86.524 | 86.708 |
| 4 | 86.524 | 86.708 |
| 5 | 86.524 | 86.708 |
| 6 | 86.524 | 86.708 |
| 7 | 86.524 | 86.708 |
| mean | 86.523 | 86.708 |
| spread | 0.0013 % | 0.0012 % |

The spread is the largest minus the smallest resistance over the mean. The eight units of each output agree to within 2 mOhm.

## Hand calculation of the resistance from a switch to its port

The path from a leaf to the root is counted from the generator's numbers (`TRACK`, `SLICE_PITCH`, `TREE_ROWS` and the wire width of `pisgrid/tech`). The sheet resistance of Metal3 and Metal4 is 88 mOhm/sq and a Via2 or Via3 cut is 9 ohm. These are the typical values of the kit's Magic extraction rules, `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech` (lines `resist (allm3)/metal3 88`, `resist (allm4)/metal4 88`, `contact via2 9000` and `contact via3 9000`, in mOhm), and `libs.tech/parasitics/itf/sg13g2_typ.itf` gives the same (RPSQ=0.088, RPV=9).

| Part of the path | outp | outn |
|---|---|---|
| Metal3, riser and two steps | 6 tracks, 2.52 um, 12.6 sq, 1.11 ohm | 7 tracks, 2.94 um, 14.7 sq, 1.29 ohm |
| Metal4, half of each level | 112 tracks, 47.04 um, 235.2 sq, 20.70 ohm | the same |
| Via2 at the leaf | 1 cut, 9.00 ohm | the same |
| Via3 | 5 cuts, 45.00 ohm | the same |
| Total | 75.81 ohm | 75.99 ohm |
| Extracted mean | 86.52 ohm | 86.71 ohm |
| Extracted over hand calculation | 1.141 | 1.141 |

The vias make up 54 ohm of the path, and the wire only 22 ohm. The extracted figure is 10.7 ohm higher on both outputs, because the leaf node is the switch's drain terminal and not the Via2 above it. The drain reaches that via through its Metal1 stripe, one Via1 cut (9 ohm) and the Metal2 strap, which the hand calculation leaves out. The two outputs differ by 0.185 ohm in the extraction, which is the one Metal3 track (0.185 ohm) by which the `outn` riser is longer.

The script exits non-zero when the extracted mean over the hand calculation lies outside 0.7 to 1.3 on either output, so a missing level or a doubled via count is caught, and when the spread of the units on either output is over 3 %. Note that the kit values above are typical. The same rule file gives 103 mOhm/sq and 20 ohm a cut for its high-resistance corner.

## vdd grid

The vdd grid of `dac8` carries the 80 uA of the array, the bias mirror's currents and the switch drivers' current. Its resistance from the vdd port to the source of every source device is held to 3.6 ohm by the project row `vdd_grid` of `signoff/dac.toml`, because a weak grid moves the sources of every unit together when a driver switches. The first layout had 36.5 ohm, with the port on the Metal2 line over the slices and the array fed through one single-cut Via1 on each source stripe.

The grid is drawn by `pisgrid/primitives/unit_array.py` for the array, by `pisgrid/blocks/dac_bias.py` for the bias mirror and by `pisgrid/blocks/dac8.py` for the parts that join them.

| Layer | Array | Bias mirror |
|---|---|---|
| Via1 | a column of 5 cuts on each source stripe in each plate, 10 a stripe | the same in three rows, and 8 single cuts a stripe in the third row |
| Metal2 | two plates a row, 1.84 um tall, below and above the drain straps and 240 nm (Mn.e) from them, across the whole row | the same plates over the segment columns, and 8 source lines in the third row, where the cascode's nrs and iref lines cross the upper half |
| Via2 | an array of 7 x 5 cuts where each plate crosses a strap | arrays on every plate and source line under a strap |
| Metal3 | a strap of 8 tracks (3.14 um) between each pair of columns, and straps of 3 tracks at both sides, from the bottom rail to the top one | straps over tracks 3 to 8, 13 to 23 and 28 to 31 |
| Via3 | an array of 7 x 5 cuts where each strap crosses a band | arrays where the array's bands cross the straps |
| Metal4 | a band over each plate and wide rails of 3 tracks at the top and the bottom | the array's bands of the four middle rows, drawn on over the bias mirror |

Via arrays of more than three columns take 290 nm between columns, as V1.b1 to V4.b1 require of an array over 3 x 3 cuts. The vdd port is labelled on the Metal4 band over the lower plate of the array's middle row, at the centre of the array. The slices' drivers are fed from the array's straps through Metal3 lines down to the Metal2 line over their ntap rings.

### Measured resistance

`benches/bus_resistance.py --vdd NETLIST` takes the resistor network of vdd from signoff's extraction, finds the source node of every source device, and solves the network for the resistance from the port node to each. The source devices are the array's 64 segment fingers (their drain on d0 to d7), the bias mirror's 16 segment fingers and its diode XB, by their sizes in the generators. Dummies, whose gate is on vdd, are left out. In `signoff/dac.toml` the study is the command bench `grid`, and the row `vdd_grid` holds its figure `grid.vdd_source_ohm`, the largest resistance.

The figures below come from `make bus-resistance` at commit f7ad657 on 2026-12-23 with signoff 1.6c. `signoff run signoff/dac.toml -j 4` at commit 933e521 on the same day printed the same 2.9737 ohm, which passes the row.

| Source devices | Count | Least (ohm) | Largest (ohm) |
|---|---|---|---|
| array segments | 64 | 2.3775 | 2.4595 |
| bias segments | 16 | 2.6272 | 2.9737 |
| bias diode XB | 1 | 1.4773 | 1.4773 |

signoff reduces the vdd network to 9,738 resistors among 409 nodes, against 7,571 among 388 in the first layout, because each plate, strap and band is one shape and each via array one contact to Magic. A grid of single-track lines with single cuts needs a node at every cut, and that made the forms below too costly to simulate.

### Hand count of the nearest source

The array source nearest the port lies under the strap that carries the port's band, so its path is counted cut by cut. The kit's Magic rules give 17 ohm a diffusion contact and 9 ohm a Via1, Via2 or Via3 cut (`contact alldiffcont 17000`, `contact via1 9000`), and the cut counts come from the template and the plate and strap sizes.

| Part of the path | Cuts | Resistance |
|---|---|---|
| diffusion contacts of the source stripe | 14 | 1.214 ohm |
| Via1 into the lower plate, then its Via2 array into the strap | 5 and 35 | 1.800 + 0.257 ohm |
| Via1 into the upper plate, then its Via2 array into the strap | 5 and 35 | 1.800 + 0.257 ohm |
| the two plates in parallel | | 1.029 ohm |
| Via3 array up to the port's band | 35 | 0.257 ohm |
| total | | 2.500 ohm |

The extraction gives 2.3775 ohm for that source, 0.951 of the hand count. The count leaves out the metal of the plates and straps, which adds resistance, and the parallel paths through the neighbouring straps and bands, which take some of the current. One plate fewer would raise the count to 3.53 ohm and a single Via1 cut a stripe to about 10.7 ohm, so a factor of 2 shows. `make bus-resistance` fails when the ratio lies outside 0.7 to 1.3.

### Forms that were tried

Each form was extracted with `signoff extract signoff/dac.toml dac8` and timed with ngspice-45 on one thread at tt, on the deck of the dc bench that `signoff sim` wrote, with its control section replaced by one operating point, or by a dc sweep of the index source over the sixteen configurations with the outputs at 0.6 V. The single-line forms were uncommitted variants of the generators at commit a2be787.

| Form | Largest (ohm) | Wire resistors | One operating point | Sixteen configurations |
|---|---|---|---|---|
| first layout, port on the Metal2 line over the slices (c7be724) | 36.55 | 9,045 | 2.4 s, 59 iterations | 135 s, 15 fallbacks to gmin stepping |
| port on the array's top Metal4 rail, single-cut source lines and a Metal3 mesh in the bias mirror (a2be787) | 14.22 | 11,169 | 2.0 s, 57 iterations | 56 s, 6 fallbacks |
| nine single-track source lines a row in the array, no Metal4 straps | 6.73 | 39,716 | 9.7 s, 57 iterations | 222 s, 4 fallbacks |
| the same with Metal4 straps on every other track and the port on the middle one | 4.69 | 70,969 | over 60 s | stopped after 6 minutes |
| the same with the Metal3 mesh on the column edges, over the source stripes | 4.29 | 108,106 | not timed | not timed |
| plates, straps and bands with via arrays (933e521, the layout now) | 2.97 | 11,189 | 4.3 s, 162 iterations | 54 s, 6 fallbacks |

The counts of fallbacks include the first operating point, which always takes gmin stepping under `.options noopiter`.

## Running the study

You run the study from the root of the repository:

```
.venv/bin/python benches/bus_resistance.py               # extract dac8 and study both outputs and vdd, about 15 s
.venv/bin/python benches/bus_resistance.py NETLIST       # study the outputs of a netlist that you give
.venv/bin/python benches/bus_resistance.py --vdd NETLIST # study the vdd grid of a netlist, as signoff runs it
```

Without an argument (`make bus-resistance`) the script needs `signoff` on PATH and `build/gds/dac8.gds` built after the last change to `pisgrid/` (`make build`). It prints the table of each output with its spread and hand calculation, then the vdd table with its hand count, and its last line is PASS or FAIL. It fails when an output's ratio to its hand calculation or the vdd ratio lies outside 0.7 to 1.3, when an output's spread is over 3 %, and when the largest vdd source resistance is over the limit of the row `vdd_grid`, which it reads from `signoff/dac.toml`. With `--vdd` it prints `vdd_source_ohm` and `core_s` and exits 0 once the figure is computed, because signoff judges the row.

The script stops with an error when a netlist line cannot be read, when a unit's leaf, the port node or a source node is not found, when a network is not connected, when a resistor joins an output to another net, and when the count of source devices differs from the generators' (64 array fingers, 16 bias fingers and the diode). The arithmetic is tested in `tests/test_bus_resistance.py` on the small netlists `tests/cases/bus_*.spice` and `tests/cases/grid_*.spice`.
