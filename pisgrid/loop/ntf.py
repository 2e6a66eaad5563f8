"""Butterworth noise transfer functions"""

import numpy as np
from scipy import signal

# the project's loop: third order, nine levels, OSR 64
ORDER = 3
LEVELS = 9
OSR = 64


class NTF:
    """A noise transfer function as polynomials in 1/z, with NTF(infinity) = 1."""

    def __init__(self, numerator, denominator, cutoff=None):
        numerator = np.asarray(numerator, dtype=float)
        denominator = np.asarray(denominator, dtype=float)
        if numerator.ndim != 1 or denominator.ndim != 1 or numerator.size < 2 or numerator.size != denominator.size:
            raise ValueError("an NTF needs a numerator and a denominator of the same order, at least one")
        if not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)):
            raise ValueError("NTF coefficients must be finite")
        if numerator[0] != 1 or denominator[0] != 1:
            raise ValueError(f"NTF(infinity) must be 1, the leading coefficients are {numerator[0]:g} and "
                             f"{denominator[0]:g}")
        self.numerator, self.denominator, self.cutoff = numerator, denominator, cutoff

    @property
    def order(self):
        return self.numerator.size - 1

    def response(self, omega):
        """Return NTF(e^(j omega)) for angular frequencies in rad a sample."""
        z = np.exp(-1j * np.asarray(omega, dtype=float))
        return np.polyval(self.numerator[::-1], z) / np.polyval(self.denominator[::-1], z)

    def out_of_band_gain(self):
        """Return the largest |NTF| over frequency, read on a fine grid."""
        return float(np.max(np.abs(self.response(np.linspace(0, np.pi, 8193)))))

    def poles(self):
        return np.roots(self.denominator)

    def loop_filter(self):
        """Return L(z) = 1 / NTF(z) - 1 as (numerator, denominator) in 1/z; its numerator starts with 0."""
        return self.denominator - self.numerator, self.numerator.copy()

    def loop_impulse(self, count):
        """Return the first count samples of the impulse response of L(z)."""
        numerator, denominator = self.loop_filter()
        impulse = np.zeros(count)
        impulse[0] = 1
        return signal.lfilter(numerator, denominator, impulse)


def butterworth_highpass(order, cutoff):
    """Return (b, a) of the digital Butterworth high-pass of cutoff, a fraction of the Nyquist frequency."""
    if not isinstance(order, int) or isinstance(order, bool) or order < 1:
        raise ValueError(f"order must be a positive integer, not {order!r}")
    if not 0 < cutoff < 1:
        raise ValueError(f"cutoff must lie between 0 and 1 of the Nyquist frequency, not {cutoff!r}")
    return signal.butter(order, cutoff, "high")


def butterworth_ntf(order, cutoff):
    """Return the NTF of the Butterworth high-pass of cutoff, scaled so that NTF(infinity) = 1.

    The high-pass has |H(-1)| = 1, and its leading coefficient is H(infinity), so dividing the numerator
    by it gives a valid NTF (Oversampling Analog to Digital Converters, A Systematic NTF Design Procedure).
    """
    numerator, denominator = butterworth_highpass(order, cutoff)
    return NTF(numerator / numerator[0], denominator / denominator[0], cutoff)
