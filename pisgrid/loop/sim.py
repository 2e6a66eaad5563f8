"""Behavioural continuous-time loop, exact at the sampling instants"""

import math
import time
from collections import namedtuple

import numpy as np

from pisgrid.loop import dwa
from pisgrid.loop.ct import chain, step
from pisgrid.loop.dwa import UNITS
from pisgrid.measure import mismatch
from pisgrid.measure.sndr import read_charges

# quantizer levels -4 to +4 in units of one LSB, codes 0 to 8
FULL_SCALE = UNITS / 2
OVERLOAD = FULL_SCALE + 0.5
SELECTIONS = ("dwa", "thermometer", "random", "dwa_frozen")

# one run of the loop
Run = namedtuple("Run", "codes sel levels state seconds")


class Overload(Exception):
    """The quantizer input left the range of its levels, so the run gives no figure."""


def check_currents(outp, outn):
    """Return the sixteen unit currents as two arrays in A, refusing a wrong count or a current that is no current."""
    found = []
    for name, currents in (("outp", outp), ("outn", outn)):
        array = np.asarray(currents, dtype=float)
        if array.shape != (UNITS,):
            raise ValueError(f"{name} needs {UNITS} unit currents, got {array.size}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a unit current that is not a finite number: {list(array)}")
        if np.any(array <= 0):
            raise ValueError(f"{name} holds a unit current that is not positive: {list(array)}")
        found.append(array)
    return found


class Dac:
    """The eight units of dac8: their currents into outp and outn and, optionally, their edge charges."""

    def __init__(self, outp=None, outn=None, charges=None):
        outp = np.ones(UNITS) if outp is None else outp
        outn = np.ones(UNITS) if outn is None else outn
        self.outp, self.outn = check_currents(outp, outn)
        self.scale = 2 * np.concatenate((self.outp, self.outn)).mean()
        self.charges = charges
        self.outp_list, self.outn_list = self.outp.tolist(), self.outn.tolist()

        # edge charges are in C, so the currents must be in A like the unit currents of the charge file
        if charges is not None:
            measured = np.mean([value[2] for value in charges.values()])
            ratio = self.scale / 2 / measured
            if not 0.5 < ratio < 2:
                raise ValueError(f"the unit currents average {self.scale / 2:.6g} and those of the edge charges "
                                 f"{measured:.6g}, more than a factor of 2 apart; give the currents in A")

    @classmethod
    def from_charge_file(cls, path, outp=None, outn=None):
        """Return a Dac whose edge charges come from the edge_charges.csv of the sndr command.

        Without currents of its own the Dac takes the unit currents of the charge file.
        """
        charges = read_charges(path)
        if outp is None and outn is None:
            outp = [charges[(unit, "outp")][2] for unit in range(UNITS)]
            outn = [charges[(unit, "outn")][2] for unit in range(UNITS)]
        return cls(outp, outn, charges)

    @classmethod
    def from_mismatch_run(cls, path, charges=None):
        """Return a Dac with the sixteen unit currents of a run of the mismatch bench of dac8 (mismatch.txt)."""
        units = mismatch.unit_currents(mismatch.read_sweep(path, UNITS + 1))
        return cls(units["outp"], units["outn"], charges)

    def level(self, sel):
        """Return the differential output of a select row in LSB: code - 4 for equal units."""
        total = 0.0
        for on, outp, outn in zip(sel, self.outp_list, self.outn_list):
            total += outp if on else -outn
        return total / self.scale

    def edge_area(self, before, after, ts):
        """Return the charge beyond the ideal steps at a change of the selects, in LSB samples (outp less outn)."""
        if self.charges is None:
            return 0.0
        total = 0.0
        for unit in [unit for unit in range(UNITS) if before[unit] != after[unit]]:
            outp_on, outp_off, _ = self.charges[(unit, "outp")]
            outn_on, outn_off, _ = self.charges[(unit, "outn")]
            if after[unit]:
                total += -outp_on - outn_off
            else:
                total += outp_off + outn_on
        return total / (self.scale * ts)


class Selector:
    """Element selection: DWA, a fixed thermometer mapping, random selection or DWA with its pointer held at 0."""

    def __init__(self, kind="dwa", seed=None):
        if kind not in SELECTIONS:
            raise ValueError(f"selection must be one of {', '.join(SELECTIONS)}, not {kind!r}")
        if kind == "random" and seed is None:
            raise ValueError("random selection needs a fixed seed")
        self.kind, self.pointer = kind, 0
        self.random = np.random.default_rng(seed) if kind == "random" else None

    def select(self, code):
        """Return the selects of a code as a tuple of eight booleans."""
        if self.kind == "random":
            chosen = set(self.random.choice(UNITS, size=code, replace=False).tolist())
            return tuple(unit in chosen for unit in range(UNITS))
        pointer = self.pointer
        if self.kind == "dwa":
            self.pointer = (pointer + code) % UNITS
        return dwa.block(code, pointer)


def discretise(loop, omega, amplitude, length):
    """Return (Phi, Gamma) of the loop filter with the input sine as two more states, over length samples."""
    order = loop.order
    matrix = np.zeros((order + 2, order + 2))
    matrix[:order, :order] = chain(order)
    matrix[0, order] = amplitude
    matrix[order, order + 1] = omega
    matrix[order + 1, order] = -omega
    return step(matrix, -np.eye(order + 2)[0], length)


def run(loop, amplitude, count, tone_bin, settle=1024, dac=None, selection="dwa", seed=None, ts=1 / 3.072e6):
    """Run the loop on a sine of amplitude LSB at tone_bin of count samples, and return the last count samples.

    The filter state is carried across the two pieces of every sample by the matrix exponential, because
    the DAC level changes at the loop's delay. A quantizer input beyond the outer levels by more than half
    an LSB raises Overload.
    """
    if not isinstance(count, int) or not isinstance(tone_bin, int) or not isinstance(settle, int):
        raise ValueError("count, tone_bin and settle must be integers")
    if count < 16 or not 0 < tone_bin < count // 2 or settle < 0:
        raise ValueError(f"no tone at bin {tone_bin} of {count} samples after {settle}")
    if not math.isfinite(amplitude) or amplitude < 0:
        raise ValueError(f"amplitude must be a finite number of LSB, not {amplitude!r}")
    dac = Dac() if dac is None else dac
    selector = Selector(selection, seed)
    started = time.process_time()

    # pieces of a sample before and after the DAC changes, as lists for a loop on Python floats
    omega = 2 * math.pi * tone_bin / count
    pieces = []
    for length in (loop.delay, 1 - loop.delay):
        phi, gamma = discretise(loop, omega, amplitude, length) if length > 0 else (None, None)
        pieces.append(None if phi is None else (phi.tolist(), gamma.tolist()))
    first, second = pieces
    coefficients = loop.coefficients.tolist()

    # start the sine at phase 0, so that the loop sees no step at its input
    order = loop.order
    state = [0.0] * (order + 2)
    state[order + 1] = 1.0

    total = settle + count
    codes = [0] * total
    levels = [0.0] * total
    sels = [None] * total
    sel = tuple(unit >= UNITS // 2 for unit in range(UNITS))
    level, previous = dac.level(sel), 0
    for index in range(total):
        # quantize, with the direct path from the last code
        value = sum(c * x for c, x in zip(coefficients, state)) - loop.direct * previous
        if abs(value) > OVERLOAD:
            raise Overload(f"quantizer overload at sample {index - settle} (input {value:+.3f} LSB, levels "
                           f"{-FULL_SCALE:g} to {FULL_SCALE:g}) with a sine of {amplitude:.4f} LSB")
        quantized = min(FULL_SCALE, max(-FULL_SCALE, math.floor(value + 0.5)))
        code = int(quantized + FULL_SCALE)
        codes[index], previous = code, quantized

        # select the units and integrate the two pieces of the sample
        before = sel
        sel = selector.select(code)
        sels[index] = sel
        if first is not None:
            state = [sum(p * x for p, x in zip(row, state)) + g * level for row, g in zip(*first)]
        area = dac.edge_area(before, sel, ts)
        if area:
            state[0] -= area
        level = dac.level(sel)
        levels[index] = level
        if second is not None:
            state = [sum(p * x for p, x in zip(row, state)) + g * level for row, g in zip(*second)]
    seconds = time.process_time() - started
    return Run(np.array(codes[settle:]), np.array(sels[settle:], dtype=bool), np.array(levels[settle:]),
               np.array(state), seconds)
