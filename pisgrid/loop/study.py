"""Loop study of the SNDR bench: the NTF, the continuous-time loop and its SNDR"""

import argparse
import math
import sys
import time

import numpy as np
from scipy import signal

from pisgrid.loop import ct, ntf, sim, spectrum

FS = 3.072e6
TONE_HZ = 937.5
DBFS = -3.0
SETTLE = 1024
COUNT = 2 ** 14
LONG_COUNT = 2 ** 16

# the ideal loop must reach this SNDR at -3 dBFS
TARGET_DB = 90.0

# cutoffs are tried on a grid of 1/64 of the Nyquist frequency, starting at the reference's pi/8
CUTOFF_STEP = 64
FIRST_CUTOFF = 8

# largest stable amplitude: the first overload on a grid of 0.1 dB up from -3 dBFS
AMPLITUDE_STEP_DB = 0.1
HIGHEST_DBFS = 0.0

DRAWS = 20
SIGMA = 0.005
CUT_UNIT = 3
CUT = 0.8


def amplitude(dbfs):
    """Return the sine amplitude in LSB of dbfs against the DAC's full scale of 4 LSB."""
    return sim.FULL_SCALE * 10 ** (dbfs / 20)


def sndr(loop, count=COUNT, dbfs=DBFS, **options):
    """Return (SNDR in dB, run) of the loop on the tone nearest TONE_HZ of count samples."""
    tone_bin = spectrum.coherent_bin(TONE_HZ, FS, count)
    found = sim.run(loop, amplitude(dbfs), count, tone_bin, SETTLE, ts=1 / FS, **options)
    return spectrum.inband_sndr_db(found.codes - sim.FULL_SCALE, tone_bin, count // (2 * ntf.OSR)), found


def largest_stable_dbfs(loop, start=DBFS, count=COUNT, tone_bin=None):
    """Return the highest amplitude in dBFS on the grid up from start below the first one that overloads.

    None means that start overloads already.
    """
    tone_bin = spectrum.coherent_bin(TONE_HZ, FS, count) if tone_bin is None else tone_bin
    steps = round((HIGHEST_DBFS - start) / AMPLITUDE_STEP_DB)
    stable = None
    for index in range(steps + 1):
        dbfs = round(start + index * AMPLITUDE_STEP_DB, 6)
        try:
            sim.run(loop, amplitude(dbfs), count, tone_bin, SETTLE)
        except sim.Overload:
            return stable
        stable = dbfs
    return stable


def try_cutoff(step):
    """Return (cutoff, NTF, loop, out-of-band gain, SNDR at -3 dBFS or None, largest stable dBFS or None).

    The SNDR is the lower of the short form (2^14 samples) and the long form (2^16), because a change of
    1e-15 in the loop moves a reading by a few tenths of a dB, and the cutoff must hold in both.
    """
    cutoff = step / CUTOFF_STEP
    design = ntf.butterworth_ntf(ntf.ORDER, cutoff)
    loop, _ = ct.synthesise(design)
    try:
        figure = min(sndr(loop)[0], sndr(loop, LONG_COUNT)[0])
    except sim.Overload:
        return cutoff, design, loop, design.out_of_band_gain(), None, None
    return cutoff, design, loop, design.out_of_band_gain(), figure, largest_stable_dbfs(loop)


def choose_cutoff(report=print):
    """Return the lowest cutoff on the grid that keeps the ideal loop stable at -3 dBFS with TARGET_DB, and every try.

    As in the reference, a cutoff whose SNDR is not enough is raised, and one with SNDR to spare is lowered,
    because a lower cutoff lowers the out-of-band gain and raises the largest stable amplitude.
    """
    tried = {}

    def attempt(step):
        if step not in tried:
            tried[step] = try_cutoff(step)
            cutoff, _, _, gain, figure, stable = tried[step]
            shown = "overload" if figure is None else f"{figure:.2f} dB"
            report(f"loop: cutoff {step}/{CUTOFF_STEP} of Nyquist, out-of-band gain {gain:.3f}, SNDR {shown} "
                   f"(the lower of 2^14 and 2^16 samples), largest stable {stable} dBFS")
        return tried[step][4] is not None and tried[step][4] >= TARGET_DB

    step = FIRST_CUTOFF
    if attempt(step):
        while step > 1 and attempt(step - 1):
            step -= 1
    else:
        while True:
            step += 1
            if step >= CUTOFF_STEP:
                raise ValueError(f"no cutoff reaches {TARGET_DB} dB")
            if attempt(step):
                break
    return tried[step], [tried[key] for key in sorted(tried)]


def second_order_example():
    """Return (k1, k2, largest difference from scipy's zero-order-hold conversion over 64 samples)."""
    loop, _ = ct.synthesise(ntf.NTF([1, -2, 1], [1, 0, 0]), delay=0.0, direct=False)
    k1, k2 = loop.coefficients
    system = signal.cont2discrete(([k1, k2], [1, 0, 0]), 1.0, method="zoh")
    numerator, denominator = np.squeeze(system[0]), system[1]
    impulse = np.zeros(64)
    impulse[0] = 1
    converted = signal.lfilter(numerator, denominator, impulse)
    return k1, k2, float(np.max(np.abs(converted - loop.impulse(64))))


def drawn_dac(seed):
    """Return a Dac whose eight units are drawn with SIGMA about 1, the same on both outputs."""
    units = 1 + SIGMA * np.random.default_rng(seed).standard_normal(sim.UNITS)
    return sim.Dac(units, units)


def cut_dac():
    units = np.ones(sim.UNITS)
    units[CUT_UNIT] = CUT
    return sim.Dac(units, units)


def worse(figures):
    """Return the name of the lower SNDR of {name: dB}."""
    if not figures:
        raise ValueError("no SNDR to compare")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"SNDR of {name} is not a number: {value!r}")
    return min(figures, key=lambda name: figures[name])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS, help="seeded draws of the unit currents")
    options = parser.parse_args(argv)
    started = time.process_time()

    # the reference's worked figures
    numerator, denominator = ntf.butterworth_highpass(3, 1 / 8)
    example = ntf.butterworth_ntf(3, 1 / 8)
    print("loop: butter(3, 1/8, 'high')")
    print(f"  b = {' '.join(f'{value:+.4f}' for value in numerator)}")
    print(f"  a = {' '.join(f'{value:+.4f}' for value in denominator)}")
    print(f"  NTF = b / {numerator[0]:.4f}: {' '.join(f'{value:+.4f}' for value in example.numerator)} over "
          f"{' '.join(f'{value:+.4f}' for value in example.denominator)}")
    k1, k2, difference = second_order_example()
    print(f"loop: second-order NRZ example, k1 = {k1:.6f}, k2 = {k2:.6f}, largest difference from scipy's "
          f"zero-order hold {difference:.2e}")

    # the project's NTF
    chosen, tried = choose_cutoff()
    cutoff, design, loop, gain, figure, stable = chosen
    print(f"loop: chosen cutoff {cutoff:.6f} of Nyquist ({cutoff * FS / 2 / 1e3:.1f} kHz), out-of-band gain "
          f"{gain:.3f}, SNDR at least {figure:.2f} dB at {DBFS:g} dBFS, largest stable {stable} dBFS")
    print(f"  NTF numerator   {' '.join(f'{value:+.6f}' for value in design.numerator)}")
    print(f"  NTF denominator {' '.join(f'{value:+.6f}' for value in design.denominator)}")
    print(f"  poles |z| {' '.join(f'{value:.4f}' for value in np.abs(design.poles()))}")
    print(f"loop: continuous-time coefficients at a delay of {loop.delay:g} sample: "
          f"{' '.join(f'c{index + 1} = {value:.6f}' for index, value in enumerate(loop.coefficients))}, "
          f"direct path k0 = {loop.direct:.6f}")
    error = float(np.max(np.abs(loop.impulse(ct.MATCH_SAMPLES) - design.loop_impulse(ct.MATCH_SAMPLES))))
    print(f"  largest difference from L(z) over {ct.MATCH_SAMPLES} samples {error:.2e}")

    # the delayed loop without its direct path
    for delay in (ct.DELAY, 1.0):
        designed, _ = ct.synthesise(design, delay=delay)
        bare = ct.Loop(designed.coefficients, 0.0, delay)
        _, realised = ct.realised_ntf(bare)
        largest = float(np.max(np.abs(np.roots(realised))))
        try:
            shown = f"SNDR {sndr(bare)[0]:.2f} dB"
        except sim.Overload as overload:
            shown = str(overload)
        print(f"loop: delay {delay:g} without the direct path (k0 = {designed.direct:.6f} left out): largest pole "
              f"|z| = {largest:.4f}; {shown}")

    # study figures
    for count in (COUNT, LONG_COUNT):
        value, found = sndr(loop, count)
        print(f"loop: ideal DAC, {count} samples, tone bin {spectrum.coherent_bin(TONE_HZ, FS, count)}: "
              f"SNDR {value:.2f} dB, {found.seconds:.2f} core s")
    for selection in ("dwa", "thermometer", "random"):
        values = [sndr(loop, dac=drawn_dac(seed), selection=selection, seed=seed)[0]
                  for seed in range(1, options.draws + 1)]
        print(f"loop: sigma {SIGMA * 100:g} %, {options.draws} draws (seeds 1 to {options.draws}), {selection}: "
              f"SNDR mean {np.mean(values):.2f} dB, least {min(values):.2f} dB, greatest {max(values):.2f} dB")
    cut = {selection: sndr(loop, dac=cut_dac(), selection=selection)[0] for selection in ("dwa", "thermometer")}
    for selection, value in cut.items():
        print(f"loop: unit {CUT_UNIT} at {CUT:g} of the others, {selection}: SNDR {value:.2f} dB")
    print(f"loop: the worse of the two is {worse(cut)}")
    value, _ = sndr(loop, dac=drawn_dac(1), selection="dwa_frozen")
    print(f"loop: DWA pointer held at 0, sigma {SIGMA * 100:g} % draw of seed 1: SNDR {value:.2f} dB")
    print(f"loop: {time.process_time() - started:.1f} core s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
