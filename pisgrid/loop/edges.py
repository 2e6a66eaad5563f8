"""Switching-edge harmonic"""

import math
from dataclasses import dataclass

# second harmonic of |sin| over the peak of the sine
RECTIFIED_SECOND = 4 / (3 * math.pi)


def finite(**values):
    """Return the values in order, after refusing any that is not a finite number."""
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    return list(values.values())


@dataclass(frozen=True)
class UnitEdges:
    """Edge charges of one unit in C and its current in A."""

    unit_current: float
    outp_on_short: float
    outp_off_beyond: float
    outn_on_short: float
    outn_off_beyond: float

    def __post_init__(self):
        finite(**vars(self))
        if self.unit_current <= 0:
            raise ValueError(f"unit_current must be positive, not {self.unit_current!r}")

    def pair_skews(self):
        """Return the pair skews of outp and outn in s."""
        return (pair_skew(self.outp_on_short, self.outp_off_beyond, self.unit_current),
                pair_skew(self.outn_on_short, self.outn_off_beyond, self.unit_current))


def pair_skew(on_short, off_beyond, unit_current):
    """Return (off_beyond - on_short) / unit_current in s."""
    on_short, off_beyond, unit_current = finite(on_short=on_short, off_beyond=off_beyond,
                                                unit_current=unit_current)
    if unit_current <= 0:
        raise ValueError(f"unit_current must be positive, not {unit_current!r}")
    return (off_beyond - on_short) / unit_current


# In a sample of code v[n] after v[n-1], DWA turns on N_on = min(v[n], 8 - v[n-1]) units and
# turns off N_off = min(v[n-1], 8 - v[n]), so N_on, N_off = m +- dv/2 with dv = v[n] - v[n-1]
# and m = min(w, 8 - w), w = (v[n] + v[n-1]) / 2. outn turns on where outp turns off, so the
# error of outp - outn is I (s_p - s_n) m - (sum of the four edge charges) dv / 2. The dv term
# is a first difference of the codes, a linear filter that only scales the tone, and it holds
# the gate feedthrough, which is equal and opposite at the two edges of a pulse. The
# common-mode part I (s_p + s_n) m / 2 cancels in outp - outn. For x = w - 4 = A sin(wt),
# m = 4 - |x| has a second harmonic of 4 A / (3 pi) and the tone is 2 A I Ts, so A cancels.
def second_harmonic_dbc(outp_skew, outn_skew, ts):
    """Return the second harmonic of outp - outn in dBc, or -inf when the skews are equal."""
    outp_skew, outn_skew, ts = finite(outp_skew=outp_skew, outn_skew=outn_skew, ts=ts)
    if ts <= 0:
        raise ValueError(f"ts must be positive, not {ts!r}")
    for name, skew in (("outp_skew", outp_skew), ("outn_skew", outn_skew)):
        if abs(skew) > ts:
            raise ValueError(f"{name} of {skew:g} s is longer than the sample of {ts:g} s")

    differential = abs(outp_skew - outn_skew) / 2
    if differential == 0:
        return -math.inf
    return 20 * math.log10(RECTIFIED_SECOND * differential / ts)


def skew_for_dbc(dbc, ts):
    """Return the skew in s, opposite on outp and outn, that gives a second harmonic of dbc."""
    dbc, ts = finite(dbc=dbc, ts=ts)
    if ts <= 0:
        raise ValueError(f"ts must be positive, not {ts!r}")

    # Refuse a harmonic that needs a skew longer than one sample.
    ceiling = 20 * math.log10(RECTIFIED_SECOND)
    if dbc > ceiling:
        raise ValueError(f"{dbc:g} dBc needs a skew longer than one sample (at most {ceiling:.2f} dBc)")
    return ts * 10 ** (dbc / 20) / RECTIFIED_SECOND
