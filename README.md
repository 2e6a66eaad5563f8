# pisgrid

pisgrid is a Python library of layout primitives on laygo2 for the IHP SG13G2 1.2 V CMOS process, and the blocks that are drawn with it. Devices, taps and vias are laygo2 templates that pisgrid draws itself from the SG13G2 layout rules, so every dimension sits on the placement and routing grids and every matched device has the same surroundings. No kit PCell is instantiated in a product layout and no kit cell is copied.

The first block is `dac8`, the 9-level (M = 8) thermometer current-steering feedback DAC of a continuous-time delta-sigma audio ADC that samples at 3.072 MHz with an oversampling ratio of 64. Its eight units are selected by data-weighted averaging (DWA), so unit mismatch is shaped out of the signal band, as described in Oversampling Analog to Digital Converters (Pavan and Krishnapura), under Data weighted averaging. The unit cell `dac_unit` was the first cell taken through layout and sign-off and the source array `dac_array` the second, and `dac8` is now laid out whole from the array, eight unit slices `dac_slice` and the bias mirror `dac_bias`.

## Requirements

You need the following on your machine:

- ngspice, Magic, netgen and KLayout on PATH.
- Yosys, Icarus Verilog (iverilog and vvp) and patch on PATH, for the DWA logic and its tests.
- The IHP SG13G2 kit under `PDK_ROOT`, so that `$PDK_ROOT/ihp-sg13g2` exists.
- `signoff` on PATH. The project needs this tool for its sign-off and never re-implements its checks.
- Python 3.11 or later with the venv module, and make.
- `PYTHON_EXE` naming a Python that has the klayout module, which the kit's DRC runner needs for `make antenna`.

The last line that `signoff` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed on `signoff/pending`, and the run exits 0. SIGNOFF FAIL (exit 1) and SIGNOFF ERROR (exit 2, a configuration that cannot be read) must be fixed before you submit.

## Commands

You need two commands, both run from the root of the repository:

```
make dac     # build the DAC and sign off both of its extractions
make test    # run the tests
```

A few more targets serve the design work:

| Target | What it does |
|---|---|
| `make antenna` | runs the kit's antenna deck on every layout in `build/gds/` and fails on any violation |
| `make layout-check` | runs the layout check on `dac_array`, `unit_array_4x4` and `dac8` |
| `make pictures` | draws every built layout into `docs/img/` |
| `make sizing` | runs the sizing study of the unit and writes `docs/sizing.md` |
| `make edges` | runs the edge bench on every driver of the edge study and prints its tables (Switching edges of the unit) |
| `make array-drop` | compares the extracted array with its schematic at tt and prints the source-rail drop |
| `make bus-resistance` | extracts `dac8` and prints the resistance from each unit's switch to its output port and from the vdd port to every source (Output buses) |
| `make edge-sample` | runs unit 0's edge pair over whole samples at 5 ps on the capacitance-only `dac8`, the edge transient and the step bench at tt, and compares their charges (Switching edges of the unit, section Edges of dac8) |
| `make mismatch-forms` | runs one Monte Carlo sample of the mismatch bench at tt and the sixteen-configuration sweep under the same seed, and compares the sixteen unit currents (Mismatch of dac8) |
| `make loop` | designs the NTF, synthesises the continuous-time loop and prints the loop study (Loop of the SNDR bench) |
| `make dwa` | synthesises the DWA logic on sg13g2_stdcell into `build/dwa/` and prints its cell count and area (DWA pointer logic) |
| `make dwa-bench` | runs the DWA testbench on the RTL and on the netlist against the Python DWA, with the edge test |

Each command installs what it needs into `.venv` on first use (`make setup`, which runs `pip install -e .[test]`), and again whenever `pyproject.toml` changes. `make dac` builds every layout into `build/gds/` and then runs `signoff run signoff/dac.toml` and `signoff run signoff/dac_c.toml`. The first signs off `dac_unit`, `dac_array` and `dac8` extracted with wire resistance and judges the dc rows, the area, the vdd grid, the layout rows and their faults. The second signs off `dac8` and its three cells extracted with capacitance only and judges the switching and Monte Carlo rows of the specification, of which the SNDR rows are not built yet. A whole sign-off run takes minutes, so you can start it in the background. Each run empties its folder `build/signoff/dac/` or `build/signoff/dac_c/` first and leaves `report.json` and the log of each tool there. Run it only in your own clone, because the next run empties that folder again.

CI runs `.ci/run` in a fresh clone with an empty home directory. It installs the Debian packages it calls, checks that the tools above exist (Yosys and Icarus Verilog among them), runs `make setup`, `make build`, `make antenna`, `make layout-check` and `make test`, runs `signoff run` whole with two jobs (`-j 2`) on `signoff/primitives.toml`, `signoff/dac.toml` and `signoff/dac_c.toml`, and prints `signoff/pending`. It fails when a tool is missing, when pytest runs no test, and when a sign-off exits non-zero or its last line is anything but SIGNOFF PASS or SIGNOFF OPEN. Each stage prints its time. The run must end within 60 minutes on 2 cores. That limit is the budget kept in Run budget with the measured stage times, and `.ci/run` prints the total against it but does not fail on it. The logs of the antenna, layout check, test and sign-off stages are kept in `build/ci/`.

## The unit cell

`dac_unit` sources 10 uA from vdd through four PMOS source segments (W = 10 um in two fingers, L = 2.5 um) in parallel, gated by vbp. A PMOS cascode (64 um / 0.5 um) gated by vbc holds the drain of the segments steady, and a PMOS switch pair (8 um / 0.13 um each) steers the current into `outp` or `outn`. The switch driver has ten devices. An input inverter (XI0) makes seli from `sel`. The selb path, an inverter (XI1) and the selb driver (XI2), drives the gate of the outp switch, and the seld path, a pass gate (XTP and XTN) and the seld driver (XI3), drives the gate of the outn switch. The two paths have equal delay, so that the pulse into each output is as long as the clock says. Switching edges of the unit describes the driver and the edge bench that holds its pair skew. With `sel` at 1 the current flows into `outp`, and with `sel` at 0 into `outn`. Both outputs go to the virtual grounds of the first integrator, held between 0.5 V and 0.7 V. The schematic is `schematics/dac_unit.spice`, and LVS holds the layout to it.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 V to 1.32 V over the corners |
| vss | supply | ground of the switch drivers and the substrate |
| vbp | input | gate bias of the source segments |
| vbc | input | gate bias of the cascode |
| sel | input | select, CMOS level (1 steers the current into outp) |
| outp | output | current output, selected with sel at 1 |
| outn | output | current output, selected with sel at 0 |

The ports are in this order in the schematic and in `signoff/dac.toml`.

The layout is drawn by `.venv/bin/python -m pisgrid.blocks.dac_unit build/gds/dac_unit.gds` (`make gds`). The generator places every device on the placement grid and draws every wire with laygo2's routing on the named grids of `pisgrid/tech`, so it holds track numbers and no coordinates. The four source segments sit in two rows of four fingers, each row with a dummy finger at both ends, tied to vdd. The cascode, the switch pair and the PMOS of the driver sit below them in the same NWell, which an ntap ring on vdd surrounds. The NMOS of the driver sit below that ring, and a ptap ring on vss surrounds the whole cell. The rows are packed as closely as the spacing rules of their shapes allow. The picture was drawn by `make pictures` from the layout of commit a5ae481.

![dac_unit](docs/img/dac_unit.png)

Everything from the cascode down is drawn about one centre line, the Metal3 track midway between the two switches. The cascode drain comes down that track into one Metal2 line across both switch sources, so ncas is symmetric to both switches. The driver stands in five columns, each with its PMOS above the ntap ring and its NMOS below it. XI0 has its drain on the centre line, and one Metal2 line takes seli the same distance to each side. The selb path lies to the left of the centre line and the seld path to the right as its mirror image, with the pass gate in the place of XI1, so selb and seld, and selx and sely, are drawn as exact mirror images. Each stage takes its input on the stripe nearer the centre line and gives its output on the outer stripe, and its output rises on Metal3 one track further out, so the risers of different nets are at least two tracks apart. The layout tests trace the nets of the built GDS and check both mirror images and the symmetry of ncas.

The wiring capacitance of the mirrored nets below was extracted by `signoff extract signoff/dac.toml dac_unit` with signoff 1.6c at commit 9304a31.

| Nets | selb path | seld path | Difference |
|---|---|---|---|
| selb, seld | 1.667 fF | 1.667 fF | 0.02 % |
| selx, sely | 1.792 fF | 1.724 fF | 3.8 % |

The two nets of a pair have the same shapes but not the same neighbours. The sources of XI1 run to vdd and vss beside selx, where the pass gate has seli, so selx has 0.07 fF more.

The dac_unit sizing study gives the operating point of every device at every corner, the compliance with and without the cascode, the mismatch and the step response, and `make sizing` generates it again.

## The source array

`dac_array` holds the source segments of the eight units in one common-centroid array. Each unit has four segments of 10 um / 2.5 um in two fingers, the size of the segments of `dac_unit`, and the 32 segments sit in 4 rows of 8. Every segment is paired with its mirror image through the centre of the array, and each unit holds two such pairs, so the gate-area centroid of every unit lies exactly on the centre in database units. Each unit has one segment in every row. A ring of 28 dummy segments of the same device and orientation surrounds the active segments, with gate, source and drain on vdd. An ntap ring on vdd inside the NWell encloses every segment and dummy, and a ptap ring on vss outside the NWell encloses the well.

![dac_array](docs/img/dac_array.png)

The pictures of `dac_array`, `dac_bias` and `dac8` were drawn by `make pictures` from the layouts of commit 933e521, and that of `unit_array_4x4` from the layout of commit 6651ee3.

The sources of every row run on two Metal2 plates, one below and one above the drain straps, each joined to every source stripe by a column of Via1 cuts. Wide Metal3 straps between the columns and Metal3 rails on both sides tie the plates together through Via2 arrays, and a Metal4 band over every plate and wide Metal4 rails at the top and the bottom join the straps through Via3 arrays, so vdd reaches every source through a grid of a few ohms (Output buses, section vdd grid). The gate line of every active row runs between two vbp rails, one on each side. Each unit's drain rises on its own Metal3 track to a Metal2 bus below the rings, where d0 to d7 leave the cell. The generator `pisgrid/primitives/unit_array.py` places the segments on the placement grid and draws every wire with laygo2's routing on the named grids of `pisgrid/tech`, so it holds track numbers and no coordinates. It refuses a count that it cannot place common-centroid (an odd number of segments per unit) with a ValueError that names the count. `make build` draws the array with `.venv/bin/python -m pisgrid.blocks.dac_array build/gds/dac_array.gds`, and the second size of the primitive library, `unit_array_4x4` (4 units of 4 segments of 4 um / 1 um in two fingers), with `.venv/bin/python -m pisgrid.primitives.unit_array unit_array_4x4 build/gds/unit_array_4x4.gds`.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | sources, dummies and the ntap ring |
| vss | supply | the ptap ring |
| vbp | input | gate bias of every segment |
| d0 to d7 | output | drain of unit 0 to unit 7, to be held by that unit's cascode |

The schematic `schematics/dac_array.spice` lists every segment and every dummy as its own instance. The array is extracted with wire resistance (`parasitics = "rc"`), because 80 uA flows in the shared vdd rail. The array bench `benches/array_dc.sp` holds each drain through a kit cascode of the unit's size at 0.6 V and prints the eight unit currents and their spread, the difference of the largest and the smallest over the mean. The rail drop and the comparison with the schematic are in Source array, section DC figures at tt.

## The whole DAC

`dac8` places the source array `dac_array` above a row of eight slices `dac_slice`, with the bias mirror `dac_bias` beside the array. `make build` draws the three cells on their own and the block with `.venv/bin/python -m pisgrid.blocks.dac8 build/gds/dac8.gds`. The block generator draws the cells flat into its top cell, each with its track origin on a routing track, and wires them on the same grids in track numbers. Its schematic `schematics/dac8.spice` instantiates the three cells, and LVS holds the layout to it with sizes. The design choices are in Feedback DAC. The picture below was drawn from the layout of commit 933e521.

![dac8](docs/img/dac8.png)

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 V to 1.32 V over the corners |
| vss | supply | ground |
| iref | input | 10 uA drawn out of the block by the reference |
| sel0 to sel7 | input | DWA select lines, CMOS levels (1 steers unit k into outp) |
| outp, outn | output | current outputs into virtual grounds at 0.5 V to 0.7 V |

The slice holds one unit's cascode, switch pair and switch driver, drawn by the generator of `dac_unit` without the source rows, so its devices and wiring are those of the unit. Its ports are vdd, vss, vbc, d (the cascode source, fed by the unit's drain line from the array), sel, outp and outn. The bias mirror makes the cascode bias vbc from the reference current and holds iref at the gate voltage of the source segments through a copy of one unit. Its reference segments sit beside the array and not in it, so an error of the reference moves every unit together as a gain error (Feedback DAC, section Bias mirror). The outputs run as two binary trees on Metal4, so every unit reaches its port through the same wire, and the select lines drop straight from each slice's input to the bottom edge.

`dac8` is signed off on two extractions of the same layout (Feedback DAC, section Two extractions). `signoff/dac.toml` extracts it with wire resistance (`parasitics = "rc"`) for the dc rows, and `signoff/dac_c.toml` with capacitance only for the switching and Monte Carlo rows. The vdd grid joins every source of the array and of the bias mirror to the port, which is labelled on the middle Metal4 band over the array, through Metal2 plates, wide Metal3 straps, Metal4 bands and via arrays, and the row `vdd_grid` holds the largest resistance from the port to a source to 3.6 ohm (Output buses, section vdd grid). The dc bench `benches/dc.sp` runs sixteen configurations in one nested dc sweep: unit k into outp with sel k at 1 and every other select at 0, and unit k into outn with sel k at 0 and every other select at 1, each output swept from 0.5 V to 0.7 V with the other held at 0.6 V. Its post script `pisgrid/measure/dac_dc.py` prints the current at 0.6 V and the compliance of each of the sixteen, so the rows unit_current and compliance judge every unit on both outputs. It also fails when the deck probes an inner net that the simulated netlist lacks.

## The layout check

`pisgrid/checks/layout.py` proves from the built GDS alone that an array of current-source segments is common-centroid, that its dummy ring is complete and tied off, and that both guard rings are present. It reads the layout with klayout.db and traces the nets through the drawn layers (Activ, GatPoly, Cont, the metals and their vias) to the port labels, so it takes nothing from the generator. You run it on a built layout as follows:

```
.venv/bin/python -m pisgrid.checks.layout build/gds/dac_array.gds --cell dac_array --units 8 --segments 4
```

`make layout-check` runs it on `dac_array`, on `unit_array_4x4` and on `dac8`, and CI runs that target. A PMOS segment is one Activ island under pSD in an NWell with gate poly across it. The array positions are the PMOS segments inside the closed ntap ring that holds a segment of every unit, so a bias replica elsewhere in a block is never taken for a unit. In `dac8` each slice's ntap ring holds the slice's cascode, whose source is on a drain label too, and that ring holds one unit only. A segment whose drain net carries a unit's label (d0 to d7) belongs to that unit, and every other array position is a dummy. The check must find exactly `--units` groups of `--segments` segments with equal gates, and it stops with the count it found when it does not. It then prints five figures, one a line as `name = value`:

| Figure | Meaning | Row in signoff/dac.toml |
|---|---|---|
| centroid_offset_nm | largest distance of a unit's gate-area centroid from the gate-area centroid of all active segments, computed exactly in database units | layout_centroid, at most 0 |
| dummy_gaps | active segments without a segment or dummy next to them on one of their four sides | layout_dummies, at most 0 |
| dummies_untied | dummies with a gate, source or drain on any net but vdd | layout_dummies_tied, at most 0 |
| ntap_ring | 1 when a closed ntap ring on vdd inside the array's NWell encloses every array segment and dummy | layout_ntap_ring, at least 1 |
| ptap_ring | 1 when a closed ptap ring on vss outside that NWell encloses it | layout_ptap_ring, at least 1 |

A segment counts as a neighbour when it overlaps at least half of the side it faces and the gap between them is smaller than the segment itself. A dummy at a corner of the ring touches no active segment on a side, so a missing corner dummy does not count as a gap. Each ring is judged by its own kind and net. An ntap ring is Activ in the NWell without pSD, and a ptap ring is Activ under pSD outside every NWell, so the ptap ring can never stand in for a deleted ntap ring. When no such ring is found, the check takes the PMOS segments of the NWell that holds the most unit segments as the array, so the other figures are still printed.

After them it prints `core_s`, the CPU time of the check, because every bench of the project prints its core seconds (Run budget). The simulation benches print theirs as ngspice's analysis time. The check prints `layout: FAIL:` and the reason for each figure past its limit, and exits 1. It prints `layout: ERROR:` and exits 2 when it cannot decide: the GDS is missing or cannot be read, the top cell is missing or not unique, a drain label is missing or sits on no metal, there is no PMOS device, two labels share one net, or the unit groups are not as expected. With `--netlist` it also reads the cell's extracted netlist and requires the supply ports, the drain nets (as ports of the array, or as inner nets of a block such as `dac8`) and the same PMOS gate area as in the GDS (to 0.1 %), so its figures belong to the layout that was extracted. In `signoff/dac.toml` the check is the command bench `layout` on `dac_array` and the command bench `dac8_layout` on `dac8`, and each is given signoff's extraction in `$SIGNOFF_NETLIST` in that way. `dac8` labels d0 to d7 on the drain lines in its top cell for this.

Three faults damage a copy of the built `dac_array` with the scripts in `tests/faults/` and run the check on it as their own command, and three more do the same to the array inside `dac8` (named with the prefix `dac8_`). Each script finds the array as the closed ntap ring that encloses the most PMOS segments. `dummy_column_deleted` removes the leftmost column of dummies inside it, `ntap_ring_deleted` removes the diffusion and contacts of that ntap ring, and `ptap_ring_deleted` those of the ptap ring around its NWell. The damaged array no longer matches its schematic, so no bench could run on its extraction, and the check's printed reason is what catches each fault.

## Switching edges and the second harmonic

Each unit's switching edges deliver a charge that differs from an ideal step at the clock edge. For each output the edge bench of `dac_unit` prints the charge that the turn-on edge delivers short of an ideal step (q_on_short) and the charge that the turn-off edge delivers beyond one (q_off_beyond), each over one sample, and the pair skew s = (q_off_beyond - q_on_short) / I_unit. Under DWA a sample of code v turns on about min(v, 8 - v) units and turns off as many, so the edge error follows the rectified signal. The second harmonic of outp - outn is then

```
H2 = 20 log10(4 / (3 pi) * |s_p - s_n| / (2 Ts))  dBc
```

where s_p and s_n are the pair skews of outp and outn. The amplitude of the tone cancels from the ratio. Gate feedthrough, which is equal and opposite at the two edges of a pulse, and the common-mode part of the two skews drop out. Because the unit current always flows into one of the outputs, s_n is close to -s_p, and a skew of 25 ps gives -89.7 dBc at Ts = 325.5 ns. The derivation is in `pisgrid/loop/edges.py`.

| Function | Module | Result |
|---|---|---|
| second_harmonic_dbc(outp_skew, outn_skew, ts) | pisgrid.loop.edges | H2 in dBc, -inf for equal skews |
| skew_for_dbc(dbc, ts) | pisgrid.loop.edges | the skew, opposite on the two outputs, that gives dbc |
| selects(codes, start) | pisgrid.loop.dwa | sel of the eight units in each sample, from a pointer that advances by the code modulo 8 |
| charges(sel, edges, ts) | pisgrid.loop.dwa | charge into outp and into outn in each sample, from the unit current and the four edge charges of every unit |
| tone_codes(count, tone_bin, amplitude) | pisgrid.loop.modulator | codes 0 to 8 of a second-order error-feedback modulator, NTF (1 - 1/z)^2 |
| harmonic_dbc, floor_dbc | pisgrid.loop.spectrum | readings of a Hann-windowed spectrum against its tone |

The functions raise ValueError for a non-finite input, Ts <= 0, a skew longer than one sample, codes outside 0 to 8, and modulator inputs beyond 3 units, where the quantizer could overload. Each edge charge is added in the sample of its edge, because the bench measures it over one sample.

`tests/test_loop_edges.py` compares the formula with the DWA model. The modulator takes 2^16 samples of a -3 dBFS tone (2.83 units peak) at bin 21 (984.4 Hz), and the model's H2 is read from the error of the skewed model against the same codes with ideal edges, which removes the tone's own spectrum. The edge charges are those of the edge bench of `dac_unit` (ngspice-45, kit models, largest step 5 ps) and were not simulated again for this table. The figures come from that test file at commit 9c61d41, and those of the final driver at commit 9f23274, with the charges of the run at b8de803.

| Edge charges | s_p, s_n | H2 predicted | H2 of the model |
|---|---|---|---|
| first driver, extracted, ss_hot | -46.4 ps, +46.1 ps | -84.40 dBc | -84.47 dBc |
| new driver, schematic, tt | -2.54 ps, +2.62 ps | -109.47 dBc | -109.54 dBc |
| final driver, extracted, tt | +1.02 ps, -0.98 ps | -117.72 dBc | -117.79 dBc |
| final driver, extracted, ss_hot | -0.65 ps, +0.68 ps | -121.25 dBc | -121.32 dBc |
| final driver, extracted, ff_cold | +1.58 ps, -1.49 ps | -113.98 dBc | -114.05 dBc |

The ideal DAC with the same codes has its second harmonic at -154.5 dBc, and the error spectrum 3 to 16 bins from the harmonic lies at -145.1 dBc and -170.2 dBc for the two rows. Swapping q_on_short and q_off_beyond reverses the skews and leaves the H2 of the error unchanged, and equal skews on the two outputs leave the error at -255 dBc. For the final driver the H2 of the whole spectrum moves by up to 0.22 dB when the skews are reversed, because the ideal DAC's own H2 at -154.5 dBc adds to it with a sign. That is more than the 0.1 dB the case allows at tt and ss_hot, so those two cases are listed misses on `signoff/pending`.

## Repository

| Path | Contents |
|---|---|
| README.md | this guide |
| Makefile | setup, build, test, dac and the targets of the design work |
| pyproject.toml | package pisgrid and its dependencies |
| .ci/run | the CI script |
| pisgrid/tech | laygo2 technology for SG13G2 |
| pisgrid/templates | MOS, tap and via templates |
| pisgrid/primitives | unit array and guard ring, with the mirror and matched pair to come |
| pisgrid/blocks | the DAC and later blocks |
| pisgrid/loop | DWA element selection, the switching-edge harmonic, a second-order test modulator, spectrum readings and the in-band SNDR, the Butterworth NTF, the continuous-time loop with its direct path, the behavioural loop and its study, with the jitter example still to be written |
| pisgrid/measure | post scripts of the benches and the DWA flow |
| pisgrid/checks | the antenna check, the layout check and the check of the review table |
| pisgrid/testing | the pytest plugin that marks listed misses |
| schematics | SPICE schematics of every signed-off cell |
| rtl, synth | the DWA logic `rtl/dwa.v` and its Yosys script `synth/dwa.ys`, with the behavioural Verilog to come |
| benches | ngspice decks, the study scripts and the DWA testbench, with the SNDR command still to be written |
| signoff | sign-off configurations, locked copies of the limits and the pending list |
| tests | pytest, with own inputs in tests/cases, outside files in tests/fixtures and fault patches in tests/faults |
| doc | the design review table, `doc/design_review.rst`, with the severity and cover of every finding |
| docs | short reports on the design, with the datasheet still to be generated |
| docs/img | pictures of the built layouts, drawn by `make pictures` |
| build | build output, never committed |

GDS, waveforms and extraction output are never committed.

## The pending list

`signoff/pending` lists everything that is not met or not built yet. Each row is a key, white space and a reason, and `#` starts a comment line. The list starts from the locked copy, and your copy may only drop or narrow rows, or add rows whose reason starts with `tool:`. The wildcards of the locked list (such as `dac_c:faults:*`) only grant permission. Name each failing item by the finest key that `report.json` gives, under the configuration that judges it (`dac_c:spec:settling`, not `dac_c:spec:*` and not `dac:spec:settling`), because a wildcard over a met item would hide its regression under SIGNOFF OPEN. A row is dropped as soon as its item passes, and signoff fails a row under which nothing fails.

Rows under `unbuilt:` name parts that do not exist yet, such as `unbuilt:dwa:rtl`.

Rows under `tool:` are for a fault of signoff itself. The reason must start with `tool:` and say what was seen, and the smallest own check of the project stands in for the check that signoff cannot run.

Rows under `miss:` name a test of the project that fails, by its pytest node id, with the reason:

```
miss:tests/test_measure_dc.py::test_compliance_edge   why the case fails, in a few words
```

A failing test stays in the suite and is listed in this way, never replaced by one that passes. The plugin `pisgrid.testing.misses`, loaded by `tests/conftest.py`, reads the list at the start of every pytest run and behaves as follows:

| Case | Result |
|---|---|
| listed test fails with AssertionError | expected failure (XFAIL), and the run passes |
| listed test passes | failure (strict XPASS) until you remove the row |
| listed test raises another exception (FileNotFoundError from a missing tool) | failure |
| listed test is skipped | failure, because a skip would hide the miss |
| unlisted test fails | failure |
| row names no collected test in a whole run | the run stops with an error that names the row and its line |
| `signoff/pending` is missing, or a line cannot be parsed | the run stops with an error that names the file and line |

A node id must be written in full, with its parameters (`tests/test_a.py::test_b[tt]`), and a `miss:` key must not hold a wildcard. The bare row `miss:*` of the locked list is a permission and marks no test.

A whole run is one whose arguments cover every path in `testpaths` (`pytest`, `pytest tests` or `make test`). Tests deselected with `-k`, `-m` or `--deselect` still count as collected, so a whole run with a filter still checks every row. A run of a subset (`pytest tests/test_misses.py`, a node id, or `--lf`) checks the rows of the files it collects whole and the rows whose file does not exist, and prints the other rows under "listed misses" as not checked. You can point a run at another list with `--pending PATH`, which the plugin's own tests use.

## Results

Every figure below was made by one run, `signoff run signoff/dac.toml -j 2` with signoff 1.6c at commit b8de803 on 2026-12-22, on the extracted netlists of `dac_unit` and of `dac_array`, the latter with wire resistance. The benches feed the cells from a bias of kit devices on an ideal 10 uA reference. Each unit row holds both outputs, outp with `sel` at 1 and outn with `sel` at 0, and the table gives the worst of them at each corner. The array rows give the least and the greatest of the eight unit currents.

| Check or figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| drc of dac_unit and dac_array, the kit's KLayout deck | no violation | pass, both | | |
| lvs of dac_unit, with sizes | match | 17 devices and 7 ports match | | |
| lvs of dac_array, with sizes | match | 60 devices and 11 ports match | | |
| pex of dac_unit, wiring capacitance | | 52.0 fF | | |
| pex of dac_array, wiring capacitance and resistors | | 436.6 fF, 7316 resistors | | |
| dac_unit.area_um2 | | 679.6 um^2 | | |
| dac_array.area_um2 | | 2813.5 um^2 | | |
| unit_cell_current (uA) | 9 to 11 | 10.0026 | 10.0013 | 10.0064 |
| unit_cell_compliance (%) | at most 1 | 0.0293 | 0.0631 | 0.0279 |
| unit_cell_settling (ns), rising and falling | at most 30 | 0.740 | 0.975 | 0.466 |
| unit_cell_pair_skew (ps), outp and outn | -25 to 25 | +1.02, -0.98 | -0.65, +0.68 | +1.58, -1.49 |
| array_unit_current (uA), least to greatest | 9 to 11 | 9.9795 to 9.9798 | 9.9818 to 9.9820 | 9.9790 to 9.9793 |
| array_spread (%) | at most 0.2 | 0.0028 | 0.0023 | 0.0033 |
| fault outn_gate_on_selb | must fail unit_cell_current | caught (outn carries 5.8e-5 uA at ff_cold) | | |

The same run caught the faults dummy_column_deleted, ntap_ring_deleted and ptap_ring_deleted of the layout check by their printed reasons. `make antenna` at the same commit found no violation of the kit's antenna deck in `dac_unit`, `dac_array` and `unit_array_4x4`. `signoff run signoff/primitives.toml -j 2` at the same commit passed drc, lvs (36 devices and 7 ports) and pex (118.4 fF, 4976 resistors) on `unit_array_4x4`, whose rows stay open until the primitive library has its benches. The extracted array delivers 0.229 % less current than its schematic at tt, which the 163 uV drop of the source rail explains (the first layout of the array in Source array, section DC figures at tt).

The layout check was added after that run. `signoff run signoff/dac.toml -j 2` with signoff 1.6c at commit ef3e9a2 on 2026-12-22 ran it as the bench `layout` on `dac_array`, and `make layout-check` at the same commit ran it on both built arrays:

| Figure (row) | Limit | dac_array | unit_array_4x4 |
|---|---|---|---|
| array positions inside the ntap ring | | 60: 8 units of 4 segments and 28 dummies | 36: 4 units of 4 segments and 20 dummies |
| centroid_offset_nm (layout_centroid) | at most 0 | 0 | 0 |
| dummy_gaps (layout_dummies) | at most 0 | 0 | 0 |
| dummies_untied (layout_dummies_tied) | at most 0 | 0 | 0 |
| ntap_ring (layout_ntap_ring) | at least 1 | 1 | 1 |
| ptap_ring (layout_ptap_ring) | at least 1 | 1 | 1 |
| fault dummy_column_deleted | must fail the check | caught, exit 1 with "dummy gap" (4 active segments without their left neighbour) | |
| fault ntap_ring_deleted | must fail the check | caught, exit 1 with "no closed ntap ring on vdd" | |
| fault ptap_ring_deleted | must fail the check | caught, exit 1 with "no closed ptap ring on vss" | |

The rows of `unit_array_4x4` are not in `signoff/primitives.toml`, so only `make layout-check` judges that size. In the sign-off run the check also found 1500 um^2 of PMOS gate in the GDS of `dac_array` and in signoff's extraction of it. The run at the same commit of `signoff/primitives.toml` ended SIGNOFF OPEN with drc, lvs and pex of `unit_array_4x4` passing, as before.

### dac8

`signoff run signoff/dac.toml -j 4` with signoff 1.6c at commit 933e521 on 2026-12-23 signed off `dac_unit`, `dac_array`, `dac_slice`, `dac_bias` and `dac8` and measured the rows of `dac8` on its extraction with wire resistance. It ended SIGNOFF PASS. The dc bench draws an ideal 10 uA out of iref, so the bias mirror inside the block sets every unit current. Each row holds sixteen figures at each corner, the eight units into outp with their select at 1 and into outn with their select at 0, and the table gives the least and the greatest.

| Check or figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| drc of the five cells, the kit's KLayout deck | no violation | pass, all five | | |
| lvs of dac_slice, with sizes | match | 13 devices and 7 ports match | | |
| lvs of dac_bias, with sizes | match | 12 devices and 4 ports match | | |
| lvs of dac_array, with sizes | match | 60 devices and 11 ports match | | |
| lvs of dac8, with sizes | match | 176 devices and 13 ports match | | |
| pex of dac_array, wiring capacitance and resistors | | 472.5 fF, 8643 resistors | | |
| pex of dac8, wiring capacitance and resistors | | 878.4 fF, 11189 resistors | | |
| dac8.area_um2 (area) | at most 10,000 um^2 | 6958.1 um^2 (107.0 um x 65.0 um) | | |
| vdd_grid (ohm), largest from the vdd port to a source | at most 3.6 | 2.9737 | | |
| unit_current (uA), least to greatest | 9 to 11 | 10.0019 to 10.0028 | 10.0034 to 10.0041 | 10.0055 to 10.0065 |
| compliance (%), least to greatest | at most 1 | 0.0298 to 0.0300 | 0.0743 to 0.0746 | 0.0284 to 0.0285 |
| array_unit_current (uA) of dac_array, least to greatest | 9 to 11 | 9.9984 to 9.9985 | 9.9972 to 9.9973 | 10.0012 to 10.0013 |
| array_spread (%) of dac_array | at most 0.2 | 0.0005 | 0.0004 | 0.0006 |
| dac8_layout rows: centroid offset, dummy gaps, untied dummies, ntap ring, ptap ring | 0 nm, 0, 0, at least 1, at least 1 | 0 nm, 0, 0, 1, 1 | | |
| dc.core_s (s), the bench's analysis time | | 49.6 | 39.7 | 72.9 |
| fault cascode_gate_open | must fail compliance | caught: unit 3 carries 0.486 uA, 192.4 %, opened gate 0.91 V to 0.98 V | 0.784 uA, 136.9 %, 0.83 V to 0.90 V | 1.059 uA, 184.8 %, 1.00 V to 1.06 V |
| faults dac8_dummy_column_deleted, dac8_ntap_ring_deleted, dac8_ptap_ring_deleted | must fail the layout check | caught with "dummy gap", "no closed ntap ring on vdd" and "no closed ptap ring on vss" | | |

The same run caught the four earlier faults again, and the unit rows gave the figures of the table above to within 0.0001 uA, 0.0001 % and 0.01 ps. The array rows changed with the array's new vdd grid, and Source array compares the extracted array with its schematic. The same bench on the schematic of `dac8` gives 10.0021 uA for unit 0 on outp at tt (test_extracted_unit_matches_schematic in tests/test_measure_dac_dc.py, which holds the two to 1 %, as recorded at commit 886814e), against 10.0019 uA extracted (`signoff sim signoff/dac.toml dc --corner tt` at commit f7ad657). The outputs' bus resistance is 86.52 ohm for every unit on outp and 86.71 ohm on outn in the run of `benches/bus_resistance.py` at commit d89431d (Output buses, section Measured resistance), which predates the vdd grid of 933e521. `make antenna` on the layouts of commit 933e521 found no violation in any of the six.

`signoff run signoff/dac_c.toml -j 2` at commit cc98d46 on 2026-12-23, whose layouts are those of 933e521, passed drc, lvs and pex of `dac_array`, `dac_slice`, `dac_bias` and `dac8` with capacitance only, and measured the switching edges of `dac8` with every select driven from its own kit flip-flop (Switching edges of the unit, section Edges of dac8). It ended SIGNOFF OPEN, with the rows mismatch, sndr and sndr_mc open on `signoff/pending`. The step bench prints 32 settling times at each corner (eight units, turn-on and turn-off, outp and outn), and the sndr command prints the pair skew of every unit on both outputs.

| Row or figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| settling (ns), least to greatest | at most 30 | 0.441 to 0.895 | 0.677 to 1.202 | 0.347 to 0.669 |
| glitch (fC), mid-scale change and back, stretch | printed | +0.058, +0.071 | -0.082, -0.069 | +0.076, +0.090 |
| dac8_pair_skew (ps), least to greatest | -25 to 25 | -0.61 to +0.70 | -0.84 to +1.56 | -0.94 to +0.93 |
| step.core_s and sndr.core_s (s) | | 69.1, 85.3 | 68.9, 86.0 | 72.9, 86.4 |

`signoff run signoff/dac_c.toml -j 2` in the CI run of commit 317efcb ran the mismatch bench, which steps through the thermometer codes 0 to 8 on one sample of the capacitance-only `dac8` and takes each unit's current into outp and into outn from the change of the output currents at its code step (Mismatch of dac8). It ran the 40 Monte Carlo samples at tt and ended SIGNOFF OPEN with only sndr and sndr_mc open.

| Row or figure | Limit | Mean of 40 samples | Worst sample |
|---|---|---|---|
| mismatch (%^2), pooled variance of the eight units, larger output | mean at most 0.25 | 0.0837 (sigma(I)/I = 0.289 %) | 0.1565 (sample 31) |
| inl (LSB), largest \|INL\| from the unit sums, stretch | printed | 0.0056 | 0.0109 (sample 14) |
| gain error (%), mean unit current against 10 uA | printed | -0.024 (0.265 rms about the mean) | +0.459 (sample 35) |
| mismatch.core_s (s) | | 0.510 | 0.754 (sample 32) |
| fault unit_width_cut_mismatch | must fail mismatch | caught: 46.27 %^2, unit 3 at 0.812 of the others | 49.23 (sample 27) |

In `signoff/dac.toml` the same edge pair of unit 0 runs on the resistive extraction at tt. `signoff run signoff/dac.toml -j 2` at commit cc98d46 ended SIGNOFF PASS with every row above and settling of 0.54 ns to 0.91 ns (settling_rc, at most 30 ns) and pair skews of +3.88 ps and -3.15 ps (pair_skew_rc, -25 ps to +25 ps), in 132.2 s of analysis, against +0.50 ps and -0.34 ps with capacitance only.

The dc bench and the opened-cascode fault keep the plan's ceiling of 60 s a corner at tt and ss_hot and run over it at ff_cold, and the fault over it at every corner in this run on a loaded machine. Run budget gives the measured times (section The dc bench) and the forms of the bench that were tried (section Over the ceiling).

### Loop study

`make loop` at commit 317efcb (50.3 core s) designed the NTF, synthesised the loop and ran the study of Loop of the SNDR bench. The NTF is the Butterworth high-pass of the reference at 1/8 of Nyquist, the loop three integrators with c1 = 0.779065, c2 = 0.255579, c3 = 0.042403 and a direct path k0 = 0.358468 for the half sample of latency, and its sampled response matches L(z) within 7.9e-12 over 64 samples.

| Case, -3 dBFS at 937.5 Hz, OSR 64 | SNDR |
|---|---|
| ideal DAC, 2^14 and 2^16 samples | 94.10 dB, 93.48 dB |
| sigma(I)/I = 0.5 %, 20 draws, DWA | mean 94.36 dB, least 93.62 dB |
| sigma(I)/I = 0.5 %, 20 draws, fixed mapping | mean 58.32 dB, least 51.84 dB |
| sigma(I)/I = 0.5 %, 20 draws, random selection | mean 68.82 dB, least 65.04 dB |
| unit 3 at 0.8, DWA and fixed mapping | 84.79 dB, 34.70 dB |
| DWA pointer held at 0 | 62.55 dB |

The largest stable amplitude is -0.3 dBFS. The sndr command does not run this loop yet, so no row of `dac8` takes these figures.

### DWA logic

`make dwa-bench` at commit 7132e45 on 2026-12-23 (Yosys 0.69, Icarus Verilog 13.0) synthesised `rtl/dwa.v` into 94 cells of sg13g2_stdcell with 1456.9 um^2 on the typical Liberty, matched the Python DWA in all 10,135 samples on the RTL and on the netlist, and took a code step to sel on the falling edge after its sample on both. The tests catch the three planted DWA faults (DWA pointer logic, section Planted faults).

### Not measured or not made yet

The parts below are not measured or not made yet. Each open item stands on `signoff/pending` under the key given, and an item without a key fails no check until its bench or row exists.

| Part | State | Key on signoff/pending |
|---|---|---|
| rows sndr and sndr_mc of `signoff/dac_c.toml` | not measured. The sndr command runs only its edge transient, so it prints no sndr_db and exits non-zero in a Monte Carlo sample | dac_c:spec:sndr, dac_c:spec:sndr_mc |
| stretch row sndr_stretch | not measured. signoff prints a note, because the loop of the sndr command does not exist | none, because a stretch row is printed and gates nothing |
| project row sndr_edge_loss | not written, and it comes with the loop of the sndr command | none |
| settling time of an edge near the 30 ns limit | the step bench reads a single-pole edge that settles in exactly 30 ns as 27.92 ns, because it takes the final level from the last 10 ns of a 40 ns window. The edges of `dac8` settle in under 1.3 ns, where this does not matter | miss:tests/test_sndr_edges.py::test_step_bench_reads_the_edge_at_the_settling_limit_at_30_ns[outp-True] and [outn-False] |
| SNDR bench | the behavioural loop of `pisgrid/loop` is built and studied (Loop of the SNDR bench), but the sndr command does not run it yet, the direct path exists only in the model, and the jitter example and the in-band error slopes of the selection methods are not computed | unbuilt:sndr:bench, unbuilt:loop:direct_path, unbuilt:loop:jitter_example, unbuilt:loop:dwa_shaping |
| faults on the sndr_mc row (width cut and frozen pointer) | no `[[fault]]` entry yet. The width-cut patch is built and caught on the mismatch row | unbuilt:fault:unit_width_cut_sndr, unbuilt:fault:dwa_pointer_frozen |
| xschem symbol, LEF abstract and behavioural Verilog of `dac8` with the DWA | not made | unbuilt:handover:symbol, unbuilt:handover:lef, unbuilt:handover:verilog |
| datasheet | not generated | unbuilt:handover:datasheet |
| density rules of the kit's DRC deck | not run. signoff applies them only to a cell marked `density = true`, a finished tile, and no cell of the project is marked, so every drc pass above is without them | none |

The pre-layout figures of the unit are in the dac_unit sizing study, each with the run that made it.
