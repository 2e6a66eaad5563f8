# Mismatch of dac8

The eight units of `dac8` are measured for random mismatch on the capacitance-only extraction (`signoff/dac_c.toml`) in signoff's 40-sample Monte Carlo run at tt. Each sample is one run of `benches/mismatch.sp` with the kit's mismatch models and signoff's seed (1 to 40). The reference is an ideal 10 uA drawn out of iref, and both outputs are held at 0.6 V by voltage sources whose currents are the outputs.

## Bench

The bench steps through the thermometer codes 0 to 8 as one dc sweep of an index source. Code k puts units 0 to k - 1 into outp and units k to 7 into outn, so each step of the sweep turns exactly one more unit from outn to outp, and each point starts from the one before. Unit k's current into outp is the rise of the outp current from code k to code k + 1, and its current into outn is the fall of the outn current over the same step. The post script `pisgrid/measure/mismatch.py` fails when an outp current does not rise or an outn current does not fall from one code to the next, which is what a swapped output or an unsteered unit gives.

| Figure | Definition |
|---|---|
| `mismatch.outp_variance_pct2`, `mismatch.outn_variance_pct2` | variance of the eight unit currents of one output about their own mean, with divisor 7, in percent of that mean, squared |
| `mismatch.unit_variance_pct2` | the larger of the two, held by the mismatch row to 0.25 %^2 as a mean over the 40 samples |
| `mismatch.inl_lsb` | largest \|INL_k\| over the codes, with INL_k the sum of the outp currents of units 0 to k - 1 less k times I_LSB, and I_LSB the mean of the eight outp currents (Oversampling Analog to Digital Converters, section Multi bit feedback DAC nonlinearity) |
| `mismatch.gain_error_pct` | I_LSB against the 10 uA reference, in percent |
| `mismatch.core_s` | ngspice's analysis time of the sweep on one thread |

The INL is taken from the unit sums, so the leakage of the off switches at code 0 (about 10 pA) does not enter it, and INL_0 and INL_8 are zero. The bias mirror moves every unit together. Its spread leaves the pooled variance unchanged and shows up in the gain error, which the datasheet gives as a gain error and not as mismatch.

## Results

`signoff run signoff/dac_c.toml -j 2` in the CI run of commit 317efcb gave these figures over the 40 samples at tt.

| Figure | Mean | Worst | Worst sample |
|---|---|---|---|
| unit_variance_pct2 | 0.08372 %^2 | 0.15649 %^2 | 31 |
| outp_variance_pct2 | 0.08368 %^2 | 0.15649 %^2 | 31 |
| outn_variance_pct2 | 0.08368 %^2 | 0.15648 %^2 | 31 |
| inl_lsb | 0.00559 LSB | 0.01089 LSB | 14 |
| gain_error_pct | -0.024 % | +0.459 % | 35 |
| core_s | 0.510 s | 0.754 s | 32 |

The mismatch row passes with a mean of 0.0837 %^2 against 0.25 %^2, which is a pooled sigma(I)/I of 0.289 % against 0.5 %. The gain error spreads by 0.265 % rms about its mean over the samples.

## Hand calculation

The kit's PMOS mismatch parameters are 2.2 mV and 0.33 % over the root of the gate area in um^2. A unit's source has four segments of 10 um / 2.5 um, 100 um^2 of gate, and the dac_unit sizing study (section Mismatch) gives its gm/Id as 13.34 /V at tt with the output at 0.6 V (run op_tt_0.6).

| Term | Value |
|---|---|
| sigma(Vth) | 2.2 mV / 10 = 0.22 mV |
| gm/Id x sigma(Vth) | 0.293 % |
| sigma(beta) | 0.33 % / 10 = 0.033 % |
| sigma(I)/I, hand | 0.295 % |
| expected pooled variance, hand | 0.0870 %^2 |
| pooled variance, measured (mean of 40 samples) | 0.0837 %^2 |
| pooled sigma(I)/I, measured | 0.289 % |
| measured over hand, sigma | 0.98 |

The pooled figure has 7 degrees of freedom a sample, 280 in all, so its 95 % interval is 0.92 to 1.08 of the true sigma. The measured sigma lies inside it. A factor of 2 in the sigma, or the divisor 8 in place of 7 (a factor of 7/8 in the variance), would fall outside it. The cascode and the switches are in series with the source, so their threshold errors move only the drain voltage of the source, which changes the current through the source's output conductance alone, and they are not counted in the hand figure.

The gain error takes the mismatch of the reference's own four segments against the mean of the eight units, sqrt(1 + 1/8) x 0.295 % = 0.31 % by hand, against 0.265 % rms measured. With 39 degrees of freedom the 95 % interval of the measured spread is 0.78 to 1.22 of the true one, and the measured figure is 0.85 of the hand figure, so the two agree.

## Two forms of the sweep

The sixteen-configuration form of the dc bench steers each unit alone into outp (sel k at 1, every other select at 0) and then alone into outn (sel k at 0, every other select at 1). `make mismatch-forms` runs `benches/mismatch_forms.py`, which runs the mismatch bench for sample 1 under `signoff sim` and then `benches/mismatch16.sp` under the same header, seed and extracted cells, and compares the sixteen currents. The forms must agree within 0.01 % of a unit. `benches/mismatch_forms.py --write-cases` at commit 317efcb gave:

| Unit | Output | Thermometer codes (uA) | Sixteen configurations (uA) | Difference (%) |
|---|---|---|---|---|
| 0 | outp | 9.999412 | 9.999346 | +0.00066 |
| 1 | outp | 9.953748 | 9.953835 | -0.00088 |
| 2 | outp | 10.048060 | 10.048163 | -0.00103 |
| 3 | outp | 10.008194 | 10.008270 | -0.00076 |
| 4 | outp | 10.020736 | 10.020830 | -0.00093 |
| 5 | outp | 9.961705 | 9.961790 | -0.00085 |
| 6 | outp | 10.008500 | 10.008600 | -0.00100 |
| 7 | outp | 10.055810 | 10.055900 | -0.00090 |
| 0 | outn | 9.999342 | 9.999353 | -0.00010 |
| 1 | outn | 9.953739 | 9.953750 | -0.00011 |
| 2 | outn | 10.048106 | 10.048116 | -0.00010 |
| 3 | outn | 10.008163 | 10.008173 | -0.00010 |
| 4 | outn | 10.020743 | 10.020754 | -0.00011 |
| 5 | outn | 9.961678 | 9.961688 | -0.00010 |
| 6 | outn | 10.008514 | 10.008525 | -0.00010 |
| 7 | outn | 10.055827 | 10.055837 | -0.00010 |

The largest difference is 0.00103 % of a unit (unit 2 into outp). The thermometer sweep took 0.553 s of analysis and the sixteen configurations 1.064 s. `tests/test_measure_mismatch.py` holds the comparison to 0.01 % on the two result files of this run, which `benches/mismatch_forms.py --write-cases` copied to tests/cases. The run folders are in build/mismatch_forms and are not kept.

## Width-cut fault

The fault `unit_width_cut_mismatch` applies `tests/faults/unit_width_cut.patch`, which draws the four segments of unit 3 at 8 um in place of 10 um in the array generator and in the schematic of `dac_array`, so LVS still matches. The narrow segments keep their straps on the tracks of the full width, so the array wiring is unchanged. signoff rebuilds the layouts with `make gds`, extracts the patched copy and runs the 40 samples of the mismatch row again.

With one unit at a fraction r of the others, the eight currents have a variance of (1 - r)^2 / 8 about their mean, in units of the others' current, and the mean is (7 + r) / 8, so the figure is 8 (1 - r)^2 / (7 + r)^2 x 10^4 %^2, plus the random mismatch of the clean array.

| Case | Unit 3 over the others | unit_variance_pct2 |
|---|---|---|
| hand, r = 0.8 from the width alone | 0.800 | 52.60 + 0.08 = 52.7 %^2 |
| measured, mean of 40 samples | 0.812 (0.807 to 0.819) | 46.27 %^2 (43.14 to 49.23) |
| hand, r from the measured ratio | 0.812 | 46.18 + 0.08 = 46.3 %^2 |

The measured figures come from the fault's run in the CI run of commit 317efcb. The measured figure is 0.88 of the hand figure for the width alone. The narrow segment carries more than 0.8 of a full one, because the kit's model does not scale the current exactly with W at 4 um a finger. A pair of single segments, 10 um and 8 um in two fingers, at the same gate and drain voltages gave 0.809 to 0.810 over gate voltages from 0.55 V to 0.75 V, in a scratch run at tt that is not kept in the repository. The fault is caught by a factor of 185 over the limit. The gain error falls to -2.37 % on average, and the INL rises to 0.096 LSB.

`tests/test_unit_width_cut.py` applies the patch to a copy of the generator and the schematics, checks that it applies without fuzz or offset, and builds `dac_array` from the copy. Every layer that changes does so within 1 um of unit 3's segments, each of the four loses exactly a fifth of its diffusion, and no other segment loses any. The fault's entry on the sndr_mc row uses the same patch and comes with the loop of the SNDR bench.
