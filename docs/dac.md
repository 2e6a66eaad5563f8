# Feedback DAC

`dac8` is the 9-level feedback DAC of the continuous-time delta-sigma audio ADC (fs = 3.072 MHz, OSR 64). It is built from the source array `dac_array` (the eight units' source segments in a common-centroid pattern with a dummy ring and two guard rings), eight slices `dac_slice` that each hold one unit's cascode, switch pair and switch driver, and the bias mirror `dac_bias`. Each unit sources 10 uA from vdd and steers it into `outp` when its select line is at 1 and into `outn` when it is at 0. The select lines come from the DWA registers on the falling clock edge after the sample, so the DAC pulse runs from Ts/2 to 3Ts/2.

The single unit `dac_unit` is the unit's characterisation cell and is not part of `dac8`. The slice is drawn by the same generator as the unit, without the source rows, so its cascode, switches and driver are the devices and wires of `dac_unit`.

## Ports of dac8

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 V to 1.32 V over the corners |
| vss | supply | ground |
| iref | input | 10 uA drawn out of the block by the reference |
| sel0 to sel7 | input | DWA select lines, CMOS levels |
| outp, outn | output | differential current outputs into virtual grounds at 0.5 V to 0.7 V |

The outputs always carry 80 uA in all, 40 uA on each side at mid-scale. That common-mode current is not sunk in `dac8`. It is removed by a sink of 40 uA at each virtual ground, which belongs to the first loop-filter integrator. The sink is an NMOS mirror biased from the same reference as the DAC's bias mirror, so it tracks the unit current over the corners. Without it the current leaves through the integrator's input resistors and lifts the virtual grounds above the 0.7 V that the compliance row allows. The integrator is phase 2 work and is not built yet.

## Floorplan

`pisgrid/blocks/dac8.py` draws the block flat from the generators of its three cells, each placed with its track origin on a routing track, so every wire of the cells stays on the grids of the block. The block is 107.0 um wide and 65.0 um tall (6958 um^2 in the area row of the signoff run at commit 933e521).

| Part | Place |
|---|---|
| slices | a row along the bottom edge, 32 tracks (13.44 um) apart |
| source array | above the slices, its right edge over that of the last slice |
| bias mirror | beside the array, above the first three slices |

The slices keep two tracks between their ptap rings. Where two rings share a side, the corner contacts of the two rings fall on top of each other at different offsets and the kit's deck reports them as contact bars, so the rings are kept apart and joined by a Metal2 line along their bottom sides.

Each unit's drain bus leaves the array at its bottom edge, and a Metal3 line drops from it onto the d line of the unit's slice, which feeds both sides of the cascode source. The buses of the three units whose slices lie left of the array are lengthened on Metal2 to reach them.

## Bias mirror

`dac_bias` is the bench bias of `benches/unit_bias.spi` drawn as a cell. The reference current drawn out of iref flows through a copy of one unit, four segments of 10 um / 2.5 um and a 64 um / 0.5 um cascode, so iref itself is the gate line of every source segment. A second copy of four segments feeds an NMOS mirror (2 um / 2 um) into the diode XB (11 um / 2 um), which sets vbc. The eight segments sit in two columns of four, with the reference and copy segments alternating, so both groups have their centroid on the same point.

The reference segments sit beside the array, in the bias mirror's own NWell and rings, and not in the array's dummy ring. An error of the reference, whether its own mismatch or a gradient between it and the array's centre, moves every unit together. That is a gain error of the DAC, and it leaves the within-array variance of the mismatch row unchanged. The gain error is not measured yet. The mismatch bench is to print it, and the datasheet, which is not generated yet, is to list it as a gain error. The array is kept exactly as it was signed off, so the layout check still finds exactly eight groups of four segments inside its ntap ring. The source lines of the bias mirror lie on the rows of the array's source lines and are joined to the array's vdd rail, so the reference segments see the same source-rail potential as the units. At gm/Id = 13 /V each millivolt of difference there would be 1.3 % of full scale.

## Wiring

| Net | Route |
|---|---|
| outp, outn | a binary tree of three levels on Metal4 over the slices, with Metal3 between the levels, from each switch drain to the root where the port is labelled |
| sel0 to sel7 | Metal3 from the input of each slice straight down to the bottom edge, 1.7 um |
| vbc | the bias riser down to one Metal2 line across the cascode gates of all slices |
| iref | the bias riser up past the array to the top of the array's left gate rail, with the port labelled on the riser beside the drain of the reference cascode |
| vdd | two Metal2 plates a row of the array and the bias mirror, wide Metal3 straps and Metal4 bands joined by via arrays, with the port on the middle band of the array, and Metal3 lines from the array's straps down to a Metal2 line over the slices' ntap rings |
| vss | Metal1 straps from the slices' ptap rings to the rings of the array and the bias mirror |

The reference current leaves the block where iref is labelled. With the label on the line over the array, the 10 uA ran through the wire between the reference's gate line and the array's, and the extracted units carried 0.30 % more than the schematic at tt (10.032 uA against 10.002 uA, signoff run at commit d89431d). At gm/Id = 13.3 /V that is a gate offset of about 0.23 mV, which 10 uA makes across 23 ohm. With the label beside the drain of the reference cascode, the wire to the array carries no current, and `signoff sim signoff/dac.toml dc --corner tt` on the layout of commit a1d1cc1 gave 10.008 uA to 10.009 uA.

Every junction of the output trees lies midway between the two branches it joins, so each unit reaches its output through the same length of wire and the same vias. The tree of outp is the mirror image of itself about its root, and so is the tree of outn. Output buses (section Measured resistance) gives the extracted resistance from each switch to its port.

The select lines run on the track of the slice's own input and are not buffered. The compensation of the switch driver was tuned against a short select line (Switching edges of the unit, section Load on sel), and each line adds 1.7 um of Metal3 to the 2.9 um of the slice's input track. The step bench of `dac8`, step 6 of the order of work, will measure every unit's edges with this wiring.

The vdd grid holds every source of the array and of the bias mirror within 2.97 ohm of the port in the signoff run at commit 933e521, and the row `vdd_grid` limits it to 3.6 ohm. Output buses (section vdd grid) gives the layers, the measured resistance and its hand count.

## Two extractions

`dac8` is signed off on two extractions of the same layout. `signoff/dac.toml` extracts it with wire resistance (`parasitics = "rc"`) and holds the dc rows (unit_current and compliance), the area, the vdd grid and the layout rows, together with `dac_unit` and `dac_array`. `signoff/dac_c.toml` extracts `dac8`, `dac_array`, `dac_slice` and `dac_bias` with capacitance only (`parasitics = "c"`), and carries the switching and Monte Carlo rows of its own locked limits file (settling, mismatch, sndr and sndr_mc, and the stretch rows inl, glitch and sndr_stretch), none of which has its bench yet. On the layout of commit 933e521 the resistive netlist costs about 27 ms a Newton iteration and the capacitance-only one about 1.4 ms (Run budget, section Cost of the two netlists), which is why the switching and Monte Carlo rows run on the second.

The dc bench is listed in `signoff/dac_c.toml` as well, so that `signoff sim` can run it there, and no row of that file uses it. The table compares the sixteen unit currents of the two extractions at tt, from `signoff sim signoff/dac.toml dc --corner tt` and `signoff sim signoff/dac_c.toml dc --corner tt` with signoff 1.6c at commit f7ad657 on 2026-12-23.

| Unit | Output | With wire resistance (uA) | Capacitance only (uA) | Difference |
|---|---|---|---|---|
| 0 | outp | 10.0019 | 10.0022 | -0.0025 % |
| 1 | outp | 10.0021 | 10.0022 | -0.0009 % |
| 2 | outp | 10.0023 | 10.0022 | +0.0011 % |
| 3 | outp | 10.0025 | 10.0022 | +0.0034 % |
| 4 | outp | 10.0027 | 10.0022 | +0.0049 % |
| 5 | outp | 10.0028 | 10.0022 | +0.0057 % |
| 6 | outp | 10.0028 | 10.0022 | +0.0057 % |
| 7 | outp | 10.0026 | 10.0022 | +0.0042 % |
| 0 to 7 | outn | the same as on outp to 0.00001 uA | 10.0022 | the same as on outp |

Without wire resistance every unit carries 10.0022 uA, and the sixteen agree to 0.0000014 %. With it the units spread by 0.0083 % and their mean is 0.0027 % higher. The first layout gave 10.0077 uA to 10.0093 uA with wire resistance in the signoff run at commit a1d1cc1, 0.06 % above the capacitance-only 10.0022 uA, with its array sources 2.2 mV below the vdd port at tt (Design review of the plan, fourth round, R27).

The spread follows the wiring of each unit's drain. The 10 uA of a unit runs from its segments through its bus and d line to its slice's cascode, so the segments sit above the cascode source by the drop of that wire and see a smaller source-to-drain voltage. The drop depends on where the slice's d line meets the bus, and unit 0, whose bus is lengthened on Metal2 to its slice left of the array, has the largest. A solve of the extracted d networks, with 1.25 uA drawn at every segment finger and the cascode source held, gives a rise of 440 uV (d5) to 679 uV (d0), which at the unit's gds/Id of 0.368 /V (Source array, section DC figures at tt) predicts unit 5 at 0.0084 % above unit 0. The measured difference is 0.0082 %. The same solve of the vdd network gives source drops of 19.8 uV to 20.2 uV for the units and 26.9 uV for the reference segments, and with the reference's own drain line it predicts a mean shift 0.0075 % below the measured one. That common part is a gain error of a few ppm, and it was not traced further. The solves were run on the extraction of commit f7ad657 as a diagnostic and are not part of any bench.

## Every unit is measured at both outputs

A unit must deliver its current to `outn` as well as to `outp`. A unit whose outn switch never turns on would pass every row that measures only outp, while the converter lost half of its differential range. The unit bench therefore measures the current and the compliance on `outp` with `sel` at 1 and on `outn` with `sel` at 0, under the same figure names, so both are held to the same rows. The dc bench of `dac8` does the same. The mismatch bench and the SNDR loop, which are not written yet, must take both currents as well.

## The dc bench

`benches/dc.sp` feeds the extracted `dac8` from {vdd} with an ideal 10 uA drawn out of iref, and holds both outputs with sources. Sixteen configurations run as one nested dc sweep of an index source and the output sweep, so each point starts from the one before:

| Index | Selects | Output swept from 0.5 V to 0.7 V | Other output |
|---|---|---|---|
| k = 0 to 7 | sel k at vdd, the others at 0 | outp | outn at 0.6 V |
| 8 + k | sel k at 0, the others at vdd | outn | outp at 0.6 V |

The sweep steps by 10 mV, so 0.6 V is a point of every sweep. The post script `pisgrid/measure/dac_dc.py` prints `i_unit_ua` (the current at 0.6 V) and `compliance_pct` (largest minus smallest current over the sweep, over the current at 0.6 V) for each of the sixteen, and `core_s`, the analysis time that ngspice reports on its one thread. The rows unit_current and compliance hold all sixteen at every corner.

The bench uses ngspice's default solver. KLU found the matrix of the first layout's extraction singular at the first operating point, and on the deck and netlist of the signoff run at commit 933e521 it needed 352 s and 48,295 Newton iterations at ff_cold against 76 s and 1,947 with the default solver (Run budget, section Over the ceiling). The deck sets `.options noopiter`, so an operating point that must be solved again after the select lines change goes straight to gmin stepping, and it prints ngspice's total of Newton iterations after the analysis time. The bench keeps its 60 s ceiling at tt and ss_hot and runs over it at ff_cold (Run budget, section Over the ceiling).

Before the figures are printed, the post script reads the deck and the cells of the run from the run folder and fails on any inner net that the deck probes (`v(xdut.NAME)`) and that is not a net of `dac8` in the netlist that was simulated, because ngspice makes a new node at 0 V for a missing name without an error. The clean deck probes no inner net. A deck that writes the probe file with `wrdata dc_probes.txt` must leave that file, and its absence fails the run, while a probe file left in the folder by another run is not read.

## Opened cascode gate

The fault `cascode_gate_open` applies `tests/faults/cascode_gate_open.patch` to a copy of the project. The patch takes the vias between the vbc line and the cascode gate strap of unit 3 out of the generator, connects that gate to its own net `cg3` in the schematic, labels the strap `cg3` on Metal1 in the top cell, and adds the probe `v(xdut.cg3)` to the dc deck. signoff extracts the patched copy and runs the dc bench on it, and the fault must fail the compliance row.

The opened gate is left to the gate tunnelling current of the PSP models, which sets its voltage. The deck sets no `rshunt`. In the unit's schematic runs of the Design review of the plan (second round, R17), a shunt of 1e10 ohm held the gate at 0.12 V to 0.36 V, where the cascode conducts fully and the long source alone meets the 1 % row. A strong shunt therefore turns the fault into a shorted gate, which is a different fault. `tests/test_cascode_gate_open.py` runs the patched bench on the schematic at tt with `.options rshunt` at 1e13 ohm and at 1e14 ohm, and requires the compliance of both outputs of unit 3 to fail the row and to move by less than 5 % between the two.

## Results

The figures of `dac8` are in the user guide, section Results, each with the run that made it. The same section lists what is not measured or not made yet.
