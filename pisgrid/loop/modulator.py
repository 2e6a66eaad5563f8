"""Second-order 9-level modulator"""

import math

import numpy as np

from pisgrid.loop.dwa import UNITS

# input range in units about mid-scale
FULL_SCALE = UNITS / 2

# The error feedback adds at most 1.5 units to the input, so an input beyond 3 units could
# take the quantizer past its outer levels and let the loop overload.
INPUT_LIMIT = FULL_SCALE + 0.5 - 1.5


def error_feedback_codes(inputs):
    """Return the codes 0 to UNITS of a loop with NTF (1 - 1/z)^2 for inputs in units."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a non-empty sequence of finite numbers")
    if np.max(np.abs(inputs)) > INPUT_LIMIT:
        raise ValueError(f"inputs reach {np.max(np.abs(inputs)):g} units, beyond the limit of {INPUT_LIMIT:g}")

    codes = np.empty(inputs.size, dtype=int)
    last = second = 0.0
    for index, value in enumerate(inputs.tolist()):
        wanted = value - 2 * last + second
        level = min(FULL_SCALE, max(-FULL_SCALE, math.floor(wanted + 0.5)))
        second, last = last, level - wanted
        codes[index] = int(level + FULL_SCALE)
    return codes


def tone_codes(count, tone_bin, amplitude, settle=1024):
    """Return count codes of a sine of amplitude units at tone_bin, after settle samples."""
    if not isinstance(count, int) or not isinstance(tone_bin, int) or not isinstance(settle, int):
        raise ValueError("count, tone_bin and settle must be integers")
    if count < 16 or not 0 < tone_bin < count // 2 or settle < 0:
        raise ValueError(f"no tone at bin {tone_bin} of {count} samples after {settle}")
    index = np.arange(-settle, count)
    codes = error_feedback_codes(amplitude * np.sin(2 * np.pi * tone_bin * index / count))
    return codes[settle:]
