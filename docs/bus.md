# Output buses

Each of the eight slices of `dac8` steers its unit current into `outp` or `outn` through its switch pair, and the two outputs gather the currents of all eight slices. Each output is a binary tree of three levels, drawn by `pisgrid/blocks/dac8.py`. The leaves are the switch drains, on the Metal3 track 10 tracks to the left (`outp`) or to the right (`outn`) of each slice's centre line. From each leaf a Via2 and a Metal3 riser go up to the first row of the tree, where a Metal4 line joins the leaves of two neighbouring slices. Every junction is placed midway between the two points it joins, and two Via3 cuts with a Metal3 step between them take it up to the next row, where Metal4 joins the junctions in pairs again. The junction of the third level is the root, where the port is labelled.

| Output | Leaf track from the slice centre | Rows of levels 1, 2 and 3 above the switch drains |
|---|---|---|
| outp | -10 | 2, 4, 6 |
| outn | +10 | 3, 5, 7 |

The rows of the two trees interleave, so the outputs never share a row. The slices are 32 tracks apart, every track is 420 nm, and every wire of the trees is 200 nm wide. Because each junction lies midway, every leaf reaches the root through the same wire: the riser, half of the span of each level (16, 32 and 64 tracks of Metal4), the Metal3 steps and the same count of vias. Every unit therefore sees the same bus resistance by construction, and the extraction below confirms it.

## Measured resistance

Every figure on this page was made by one run of `.venv/bin/python benches/bus_resistance.py` with signoff 1.6c at commit d89431d on 2026-12-22, with no uncommitted change to `pisgrid/` or `signoff/`. The script runs `signoff extract signoff/dac.toml dac8`, which writes a flat netlist with the wire resistance of the block (`parasitics = "rc"`). For each output it takes the resistor network of the net and finds each unit's leaf as the output terminal of that unit's switch (PMOS 4 um / 0.13 um a finger). It then solves the network for the resistance between each leaf and the port node, with the port grounded and a unit current into the leaf. Magic extracts each switch as two fingers that share one drain node, so both fingers of a unit have the same figure.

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

## Hand calculation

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

## Running the study

You run the study from the root of the repository:

```
.venv/bin/python benches/bus_resistance.py               # extract dac8, about 10 s
.venv/bin/python benches/bus_resistance.py NETLIST       # use a netlist that you give
```

Without an argument the script needs `signoff` on PATH and `build/gds/dac8.gds` built after the last change to `pisgrid/` (`make build`). It prints the table of each output, its spread and the hand calculation, and its last line is PASS or FAIL. It stops with an error when a netlist line cannot be read, when a unit's leaf or the port node is not found, when the network of an output is not connected, or when a resistor joins an output to another net. The arithmetic is tested in `tests/test_bus_resistance.py` on the small netlists `tests/cases/bus_*.spice`.
