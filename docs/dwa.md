# DWA pointer logic

`rtl/dwa.v` turns the flash's thermometer code into the eight select lines of `dac8` with data-weighted averaging. On each falling clock edge it counts the ones of the code, turns on that many units from its pointer upwards (modulo 8), and moves the pointer past the last unit it turned on. Successive codes therefore rotate through the units, and every unit is used equally often, so the unit mismatch is shaped out of the signal band.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | sampling clock at fs = 3.072 MHz (the flash samples on its rising edge) |
| rst_n | in | 1 | asynchronous reset, active low, that clears the pointer and every select line |
| code | in | 8 | thermometer code of the flash, bit k set when the input is above level k |
| sel | out | 8 | select lines, sel[k] steers unit k to outp |

A code that is not a thermometer code (a bubble) is counted by its ones. The units that it turns on are the same as for the thermometer code with the same number of ones, and the bubble is not corrected in any other way.

## Timing

| Edge | Time | What happens |
|---|---|---|
| rising edge n | 0 | the flash samples the loop filter, and its code n settles after the edge |
| falling edge n | T/2 | sel takes units ptr(n) to ptr(n) + count(n) - 1, and the pointer becomes ptr(n) + count(n), modulo 8 |
| rising edge n + 1 | T | the flash samples again, while sel still holds sample n |
| falling edge n + 1 | 3T/2 | sel takes sample n + 1 |

T is 325.52 ns. Both registers take the code on the falling edge, in the middle of the flash's valid window, so neither races the flash's next code. The DAC holds each sample's current from its falling edge to the next one. That is the half-sample latency of the plan, and the SNDR loop, which is not written yet, must be computed for it (Design review, row R1).

## Synthesis

`make dwa` runs `synth/dwa.ys` with Yosys on sg13g2_stdcell and the kit's typical Liberty (`sg13g2_stdcell_typ_1p20V_25C.lib`), writes the netlist to `build/dwa/dwa_netlist.v` and prints the cell count and area. The netlist is not committed.

| Figure | Value |
|---|---|
| cells | 94 |
| area | 1456.9 um^2 |
| flip-flops | 11 sg13g2_dfrbpq_1 (3 pointer bits and 8 select lines), 539 um^2 |

These figures are from `make dwa` with Yosys 0.69 at commit 7132e45 on 2026-12-23. The library has rising-edge flip-flops only, so Yosys clocks each flip-flop through its own sg13g2_inv_1. A test adds the Liberty area of every instance of the netlist and requires the sum to equal the area that Yosys reports.

## Testbench

`make dwa-bench` synthesises the netlist and runs `benches/dwa/dwa_tb.v` in Icarus Verilog on the RTL and on the netlist with the kit's cell models (`sg13g2_stdcell.v` and `sg13g2_udp.v`). The stimulus applies every code 0 to 8 at every pointer position (72 pairs) and then 10,000 random codes from a generator with the fixed seed 8, in which every sixteenth code has its ones scattered as a bubble. The testbench applies each code 20 ns after the rising edge and reads sel 1 ns before the next rising edge. `pisgrid/measure/dwa.py` compares sel in every sample with the Python DWA of `pisgrid/loop/dwa.py`, which is the second simulation, and stops at the first sample that differs.

The bench then runs one code step (three units after four samples of code 0) and requires sel to change to the new word on exactly the falling edge after the step's sample, and before a quarter sample has passed. The edge test reads the edge times from the testbench, so it does not depend on the Python DWA, which has no time.

The bench prints its progress, its core seconds and, on its last line, `dwa: PASS` or `dwa: FAIL:` with the reason, and exits non-zero on a failure. At commit 7132e45 it matched the Python DWA in all 10,135 samples on the RTL and on the netlist, took the code step to sel on the falling edge at 2278.640 ns (rising edge at 2115.880 ns) on both, and used 1.9 core s.

Icarus reports `sorry: ifnone with an edge-sensitive path is not supported` for the specify blocks of the kit's cell models and runs them without specify path delays, which the models give as 0.0 anyway. It does not run their timing checks either. The gate-level run therefore checks the function and the clock edge of the netlist, not its timing.

The testbench writes one line a sample (`sample N RISE FALL CODE SEL`, times in ns, code and sel in hex), one line for every change of sel after reset (`change TIME SEL`), its period first and `end N` last. The comparison fails on a missing file, a missing period or end line, a sample out of order, a sel word with unknown bits, and any line it cannot read.

## Planted faults

Each patch in `tests/faults/` says in its first lines that it is a deliberate test bug, and `tests/test_dwa.py` applies it to a copy of the sources.

| Patch | Bug | Must fail |
|---|---|---|
| dwa_rising_edge.patch | both registers on the rising edge | the edge test, on the RTL and on the netlist |
| dwa_one_edge_late.patch | a second falling-edge register after sel | the edge test, on the RTL and on the netlist |
| dwa_pointer_frozen.patch | the pointer held at its reset value | the comparison with the Python DWA, on the RTL and on the rebuilt netlist |

All three are caught, as recorded at commit f339206. The rising-edge copy changes sel half a sample late and the second-register copy one sample late, and the frozen pointer differs from the Python DWA at sample 2.

The frozen pointer has no `[[fault]]` entry in a sign-off configuration yet. Its entry must fail the sndr_mc row, which needs the SNDR loop and the sndr command, and neither is written yet. Until then the fault stands on `signoff/pending` as unbuilt:fault:dwa_pointer_frozen, and only `tests/test_dwa.py` catches it.
