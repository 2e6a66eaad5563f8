# Source array

`dac_array` holds the current sources of the eight DAC units. Each unit has four PMOS segments of 10 um / 2.5 um, each drawn in two fingers, with the gates on vbp, the sources on vdd and the drains on d0 to d7. The 32 segments are placed common-centroid in 4 rows of 8 inside a ring of 28 dummy segments, an ntap ring on vdd and a ptap ring on vss, and vdd is fed to the sources through two Metal2 plates a row, wide Metal3 straps between the columns and Metal4 bands over the plates, all joined by via arrays (Output buses, section vdd grid). The schematic is `schematics/dac_array.spice`.

## DC figures at tt

Every figure in this section was made by one run of `make array-drop` at commit f7ad657 on 2026-12-23 with ngspice-45. The study extracts the array with `signoff extract signoff/dac.toml dac_array`, which gives a flat netlist with the wire resistance, and runs the bench `benches/array_dc.sp` once on the schematic and once on the extracted netlist. Both runs use the section mos_tt without mismatch at 27 C and 1.2 V, with one thread. Each drain is held at 0.6 V through a kit cascode, and the bias is made by kit devices from an ideal 10 uA reference. The schematic run also reads gm, gds and Id of the PSP instance of XU0S0. The extracted run writes the voltage of the source node of every active device. Magic extracts each finger as a device of its own, so there are 64 source nodes, eight in each unit.

| Figure | Value |
|---|---|
| mean unit current, schematic | 10.00252 uA |
| mean unit current, extracted | 9.99846 uA |
| difference, extracted against schematic | -0.0406 % |
| source drop below vdd, mean of 64 nodes | 26.6 uV |
| source drop, least and largest | 25.0 uV and 27.5 uV |
| mean source drop of a unit, least and largest | 26.5 uV (d3, d4) and 26.7 uV (d1, d6) |
| gm/Id of XU0S0, schematic | 13.341 /V |
| (gm + gds)/Id of XU0S0, schematic | 13.709 /V |
| predicted difference, -(gm/Id) x mean drop | -0.0355 % |
| predicted difference with gds | -0.0365 % |
| measured over predicted difference | 1.143 |
| unit spread, extracted | 0.0005 % |
| unit spread predicted from the drop of each unit | 0.0002 % |

The extracted array delivers 0.041 % less current than the schematic, and the vdd wiring accounts for most of it. The sources sit 26.6 uV below vdd on average, and a segment loses gm/Id times that drop in relative current, which predicts -0.036 %. Because the cascode holds the drain, the drop also lowers Vsd, and with gds added the prediction becomes -0.037 %. The measured shift is 1.14 times the prediction, so 0.004 % of the unit current is left that the source drop does not explain, and the study probes neither the drain wiring nor the well. The study exits non-zero when the ratio of measured to predicted shift lies outside 0.8 to 1.25. Note that a shift common to every unit changes the full scale of the DAC and not its linearity.

The mean drop of the units spans 0.2 uV, from 26.5 uV for d3 and d4 to 26.7 uV for d1 and d6. Multiplied by gm/Id this gives a systematic spread of 0.0002 % of the unit current, against the 0.0005 % between the largest and the smallest extracted current. d3 and d4, with the least drop, carry the most current (9.99849 uA each), and d6 the least (9.99844 uA). The whole systematic spread is far below the 0.2 % that the array_spread row allows.

The first layout of the array, with one source line a row and a Metal3/Metal4 mesh of single cuts, gave 163.2 uV of mean drop and -0.229 % against the schematic (`make array-drop` at commit 5636ad1).

## Figures at the corners

The sign-off run `signoff run signoff/dac.toml -j 4` with signoff 1.6c at commit 933e521 on 2026-12-23 measured the extracted array at every corner with the same bench, without mismatch.

| Corner | Least and greatest unit current | Spread | Row array_unit_current (9 to 11 uA) | Row array_spread (at most 0.2 %) |
|---|---|---|---|---|
| tt | 9.9984 uA to 9.9985 uA | 0.0005 % | met | met |
| ss_hot | 9.9972 uA to 9.9973 uA | 0.0004 % | met | met |
| ff_cold | 10.0012 uA to 10.0013 uA | 0.0006 % | met | met |

The spread is a systematic figure of the layout. The random spread of the segments is the concern of the mismatch row, which is not measured on `dac8` yet and stands open on `signoff/pending`.

## Running the study

You can repeat the study with `make array-drop`. It builds the layouts, runs the extraction and both simulations in `build/array_drop/` (folders `schematic` and `extracted`, each with its deck, `.spiceinit` and log) and takes about 10 seconds. It stops with an error when signoff, ngspice, the kit or the extracted netlist is missing, or when a run fails or a file it wrote cannot be read. The arithmetic is tested in `tests/test_array_drop.py`.
