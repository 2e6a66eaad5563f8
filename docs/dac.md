# Feedback DAC

`dac8` is the 9-level feedback DAC of the continuous-time delta-sigma audio ADC (fs = 3.072 MHz, OSR 64). It is built from the source array `dac_array` (the eight units' source segments in a common-centroid pattern with a dummy ring and two guard rings), eight slices `dac_slice` that each hold one unit's cascode, switch pair and switch drivers, and a bias mirror. The single unit `dac_unit` is the unit's characterisation cell and is not part of `dac8`. Each unit sources 10 uA from vdd and steers it into `outp` when its select line is at 1 and into `outn` when it is at 0. The select lines come from the DWA registers on the falling clock edge after the sample, so the DAC pulse runs from Ts/2 to 3Ts/2.

`dac_unit` and `dac_array` are drawn and signed off so far. The slices, the bias mirror and the whole DAC are open items on `signoff/pending`.

## Ports of dac8

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 V to 1.32 V over the corners |
| vss | supply | ground |
| iref | input | 10 uA drawn out of the block by the reference |
| sel0 to sel7 | input | DWA select lines, CMOS levels |
| outp, outn | output | differential current outputs into virtual grounds at 0.5 V to 0.7 V |

The outputs always carry 80 uA in all, 40 uA on each side at mid-scale. That common-mode current is not sunk in `dac8`. It is removed by a sink of 40 uA at each virtual ground, which belongs to the first loop-filter integrator. The sink is an NMOS mirror biased from the same reference as the DAC's bias mirror, so it tracks the unit current over the corners. Without it the current leaves through the integrator's input resistors and lifts the virtual grounds above the 0.7 V that the compliance row allows. The integrator is phase 2 work and is not built yet.

## Select lines

The switch driver of every unit compensates the delay difference of the register that drives its select line, whose output rises later than it falls. That compensation holds for a register that drives one unit input over short wire, as the edge bench of `dac_unit` draws it. Each 10 fF more on a select line makes the pulse about 11 ps shorter at tt and 14 ps shorter at ss_hot (`docs/edges.md`, section Load on sel), so the select lines of `dac8` must be short or buffered in the slice, and the step bench of `dac8` measures every unit's edges.

## Ports of dac_unit

| Port | Direction | Description |
|---|---|---|
| vdd | supply | source, cascode, switches and driver supply |
| vss | supply | driver ground and substrate tap |
| vbp | input | gate bias of the source segments |
| vbc | input | gate bias of the cascode |
| sel | input | select, CMOS level; 1 steers the unit into outp |
| outp, outn | output | current outputs |

## Every unit is measured at both outputs

A unit must deliver its current to `outn` as well as to `outp`. A unit whose outn switch never turns on would pass every row that measures only outp, while the converter lost half of its differential range. The unit bench therefore measures the current and the compliance on `outp` with `sel` at 1 and on `outn` with `sel` at 0, under the same figure names, so both are held to the same rows. The benches of `dac8` must do the same, and the SNDR loop must use both currents.
