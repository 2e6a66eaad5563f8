# Loop of the SNDR bench

The SNDR rows of `dac8` are judged on a behavioural model of the converter's loop: a third-order continuous-time loop filter, a 9-level quantizer, and the DAC with its eight units selected by DWA. The loop is simulated exactly at the sampling instants, so its figures depend only on the NTF, the DAC's latency, the unit currents and the edge charges. `make loop` (`pisgrid/loop/study.py`) prints every figure on this page. The figures come from `make loop` at commit 317efcb, which took 50.3 core s.

## NTF

The NTF is a Butterworth high-pass, designed as in Oversampling Analog to Digital Converters (section A Systematic NTF Design Procedure). scipy's `butter(3, 1/8, 'high')` gives the reference's example to four digits, and dividing by its leading coefficient sets NTF(infinity) = 1:

| | z^0 | z^-1 | z^-2 | z^-3 |
|---|---|---|---|---|
| b of the high-pass | +0.6735 | -2.0204 | +2.0204 | -0.6735 |
| a of the high-pass | +1.0000 | -2.2192 | +1.7151 | -0.4535 |
| NTF numerator, b / 0.6735 | +1 | -3 | +3 | -1 |

For the project's loop (order 3, 9 levels, OSR 64) the cutoff is chosen by the reference's iteration on a grid of 1/64 of the Nyquist frequency. It starts at the reference's pi/8 (1/8 of Nyquist) and is lowered while the ideal loop still reaches 90 dB of SNDR at -3 dBFS, because a lower cutoff lowers the out-of-band gain and raises the largest stable amplitude. A cutoff that missed 90 dB would be raised instead.

| Cutoff (of Nyquist) | Out-of-band gain | SNDR at -3 dBFS, 2^14 and 2^16 samples | Largest stable amplitude |
|---|---|---|---|
| 7/64 | 1.412 | 90.13 dB, 88.86 dB | -0.3 dBFS |
| 8/64 | 1.485 | 94.10 dB, 93.48 dB | -0.3 dBFS |

The loop takes 8/64 of Nyquist (192 kHz at 3.072 MHz), which is the reference's example itself. A cutoff is judged on the lower SNDR of the short form (2^14 output codes) and the long form (2^16), because a reading moves by a few tenths of a dB when the loop changes by a rounding error. At 7/64 the short form read 90.13 dB with the project's own matrix exponential and 89.97 dB with scipy's `expm` put in its place, whose results differ by about 1e-15, so a choice on one reading would have flipped. That second reading comes from a scratch run at commit 317efcb that set `pisgrid.loop.ct.exponential = scipy.linalg.expm` before the synthesis and the run; the script is not kept in the repository. The largest stable amplitude is the highest on a grid of 0.1 dB up from -3 dBFS below the first one that overloads the quantizer in a run of 2^14 samples. The 93.5 dB to 94.1 dB of the ideal loop lies 19 dB above the sndr row and 9 dB above the stretch row, so the loop does not limit the DAC's rows.

| NTF | z^0 | z^-1 | z^-2 | z^-3 |
|---|---|---|---|---|
| numerator | +1 | -3 | +3 | -1 |
| denominator | +1 | -2.219169 | +1.715118 | -0.453546 |

Its poles lie at |z| = 0.8239 (a pair) and 0.6682.

## Continuous-time loop

The loop filter is a chain of three integrators with feed-forward coefficients, and the quantizer input is y = c1 x1 + c2 x2 + c3 x3 - k0 v[n - 1]. The first integrator takes the input less the DAC output, x1' = u - d, and each next one integrates the one before, with time in units of the sample period Ts. The DAC is NRZ, and the pulse of the code of sample n runs from n + 0.5 to n + 1.5, the half sample of latency that the DWA registers give when they take sel on the falling edge. The direct path k0 takes the last code around the quantizer (Fix for Excess Delay in the reference).

The coefficients are found as in Loop Modeling of the reference: the loop is broken after the sampler, a discrete-time impulse is applied, and the sampled responses of each integrator output and of the direct path are fitted to the impulse response of L(z) = 1/NTF(z) - 1. The responses are integrated exactly with the matrix exponential, piece by piece where the pulse is constant. The fit must match L(z) within 1e-9 over 64 samples.

| Coefficient | Value |
|---|---|
| c1 | 0.779065 |
| c2 | 0.255579 |
| c3 | 0.042403 |
| k0, direct path | 0.358468 |

The synthesised loop matches L(z) within 7.9e-12 over 64 samples. The same code gives the reference's second-order example (section A Second Order Example), NTF = (1 - 1/z)^2 with an NRZ DAC and no excess delay, as k1 = 1.5 and k2 = 1, and scipy's zero-order-hold conversion of (k1 s + k2) / s^2 agrees with its sampled response within 4.3e-14.

Without the direct path the delayed loop does not realise the NTF. At half a sample of delay, with k0 left out, the poles of the loop move to |z| = 0.7941, and the ideal loop still runs at 91.38 dB. At one whole sample of delay the fitted direct path is 0.780831, and without it the largest pole lies at |z| = 1.0673, so that loop diverges and overloads the quantizer in its first samples.

## Behavioural loop

`pisgrid/loop/sim.py` runs the loop on a sine at -3 dBFS of the DAC's full scale (2.832 LSB against the outer levels of 4 LSB), at 937.5 Hz, bin 5 of 2^14 samples at 3.072 MHz. The sine starts at phase 0 and 1024 settling samples are dropped. The filter and the sine are states of one linear system, which is carried across the two halves of every sample by the matrix exponential, because the DAC level changes at half a sample. The DAC level of a sample is the sum of the currents into outp of the selected units less the sum of the currents into outn of the others, over twice the mean of the sixteen currents, so equal units give the code less 4. An edge charge of a unit (turn-on short of an ideal step, turn-off beyond it, on each output, as the sndr command writes them) can be added as an impulse at the unit's transition. `Dac.from_mismatch_run` takes the sixteen currents from a run of the mismatch bench (mismatch.txt), and `Dac.from_charge_file` takes the edge charges and unit currents from the edge_charges.csv of the sndr command. The level is taken over twice the mean current, not over the mean alone, so that one code step is one level of the quantizer. Units are selected by DWA, by a fixed thermometer mapping, by random selection with a fixed seed, or by DWA with its pointer held at 0. A quantizer input more than half an LSB beyond the outer levels stops the run with the overload reason, and no figure is given. A run of 2^14 samples took 0.30 core s and one of 2^16 samples 1.15 core s in that run. The matrix exponential is a scaled and squared Taylor series of 24 terms (`pisgrid/loop/ct.py`), held to scipy's `expm` within 1e-12 by a test, because each call of `expm` left OpenBLAS threads spinning on the other cores for a good part of a second, which tripled the core time of a run.

The SNDR is that of the output codes in band, up to fs/128 (24 kHz, bin 128 of 2^14), under a Hann window. The tone is the group of its bin and the two beside it, as in `pisgrid/loop/spectrum.py`, and the noise and distortion are the other bins from 2 to the band edge.

## Study figures

| Case | SNDR |
|---|---|
| ideal DAC, 2^14 samples, bin 5 | 94.10 dB |
| ideal DAC, 2^16 samples, bin 21 (984.4 Hz) | 93.48 dB |
| sigma(I)/I = 0.5 %, 20 draws (seeds 1 to 20), DWA | mean 94.36 dB, least 93.62 dB |
| sigma(I)/I = 0.5 %, 20 draws, fixed thermometer mapping | mean 58.32 dB, least 51.84 dB |
| sigma(I)/I = 0.5 %, 20 draws, random selection (seed of the draw) | mean 68.82 dB, least 65.04 dB |
| unit 3 at 0.8 of the others, DWA | 84.79 dB |
| unit 3 at 0.8 of the others, fixed thermometer mapping | 34.70 dB |
| DWA pointer held at 0, draw of seed 1 | 62.55 dB |

The drawn units are the same on both outputs. The pointer held at 0 selects as the thermometer mapping does. These are the expectations for the SNDR rows and their faults: with DWA, unit mismatch at the limit of the mismatch row costs the loop nothing measurable, and one unit cut by 20 % still gives 84.8 dB, above the 75 dB of the sndr_mc row, as finding R8 of the design review expects. A frozen pointer falls to about 60 dB.

## Tests

`tests/test_loop_ct.py` holds the reference's two worked figures, the pulse response of the synthesised loop against L(z) over 64 samples within 1e-9 at delays of 0, 0.25, 0.5 and 1 sample, the closed form of the pulse response of the integrator chain, the realised NTF with and without the direct path, the SNDR against the discrete-time error-feedback loop of the same NTF within 2 dB, and the matrix exponential against scipy's `expm` within 1e-12. The SNDR reader is held to a sine in white noise of known power within 0.2 dB (the mean of twenty seeded records of 2^16 samples), at two noise powers a factor of 2 apart, and a tone just past the band edge must not count while one just inside must. An input one grid step past the largest stable amplitude must stop with the overload reason. With one unit 20 % low, DWA must give an SNDR more than 20 dB above that of fixed mapping, with the two runs made in both orders, and the helper that names the worse figure is tested with its inputs in both orders. Unit currents of the wrong count, a negative, zero or NaN current, and a missing charge file or mismatch run fail with their reasons. The loop also runs on the sixteen currents of Monte Carlo sample 1 of `dac8` (the result file of Mismatch of dac8, section Two forms of the sweep), where DWA must beat fixed mapping by more than 10 dB.
