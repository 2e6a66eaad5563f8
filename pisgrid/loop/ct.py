"""Continuous-time loop filter of integrators with a delayed NRZ DAC"""

import math

import numpy as np

# the plan's latency: the DAC pulse of a sample runs from half a sample to one and a half samples after it
DELAY = 0.5

# samples over which the synthesised loop must match L(z)
MATCH_SAMPLES = 64
MATCH_TOLERANCE = 1e-9


# terms of the Taylor series of the matrix exponential, after scaling the matrix below a norm of 1/2
TAYLOR_TERMS = 24


def exponential(matrix):
    """Return e^matrix by scaling and squaring a Taylor series.

    scipy's expm left OpenBLAS threads spinning on every core for a good part of a second after each
    call, which tripled the core time of a loop run, so the series is summed here with small products.
    """
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1)) if matrix.size else 0.0
    if not np.isfinite(norm):
        raise ValueError("the matrix holds a number that is not finite")
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(matrix.shape[0])
    total = term.copy()
    for index in range(1, TAYLOR_TERMS + 1):
        term = term @ scaled / index
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def chain(order):
    """Return A of a chain of order unit integrators, x1' = input, x(i+1)' = x(i), in time units of Ts."""
    if not isinstance(order, int) or isinstance(order, bool) or order < 1:
        raise ValueError(f"order must be a positive integer, not {order!r}")
    matrix = np.zeros((order, order))
    for index in range(1, order):
        matrix[index, index - 1] = 1.0
    return matrix


def step(matrix, vector, length):
    """Return (Phi, Gamma) of x' = matrix x + vector u over length with u held, exactly by the matrix exponential."""
    size = matrix.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = matrix
    augmented[:size, size] = vector
    result = exponential(augmented * length)
    return result[:size, :size], result[:size, size]


def pulse_states(order, delay, count):
    """Return the integrator states at samples 0 to count - 1 after a unit DAC pulse from delay to delay + 1.

    The pulse enters the first integrator, and the states are integrated exactly over each piece of a
    sample on which the pulse is constant.
    """
    if not 0 <= delay <= 1:
        raise ValueError(f"the DAC delay must lie between 0 and 1 sample, not {delay!r}")
    matrix, vector = chain(order), np.eye(order)[0]
    edges = sorted({0.0, delay, delay + 1.0} | set(float(n) for n in range(count)))
    states = np.zeros((count, order))
    state = np.zeros(order)
    for start, stop in zip(edges, edges[1:]):
        if start == int(start) and int(start) < count:
            states[int(start)] = state
        level = 1.0 if delay <= start < delay + 1 else 0.0
        phi, gamma = step(matrix, vector, stop - start)
        state = phi @ state + gamma * level
    if count - 1 >= edges[-1]:
        states[count - 1] = state
    return states


class Loop:
    """Loop filter y = c . x - direct v[n - 1], with x1' = u - d and a DAC pulse from delay to delay + 1.

    The loop filter's sampled response to a code impulse is L(z), so that NTF = 1 / (1 + L).
    """

    def __init__(self, coefficients, direct=0.0, delay=DELAY):
        self.coefficients = np.asarray(coefficients, dtype=float)
        if self.coefficients.ndim != 1 or self.coefficients.size < 1 or not np.all(np.isfinite(self.coefficients)):
            raise ValueError("the loop needs finite coefficients, one for each integrator")
        if not np.isfinite(direct):
            raise ValueError("the direct path must be finite")
        if not 0 <= delay <= 1:
            raise ValueError(f"the DAC delay must lie between 0 and 1 sample, not {delay!r}")
        self.direct, self.delay = float(direct), float(delay)

    @property
    def order(self):
        return self.coefficients.size

    def impulse(self, count):
        """Return the sampled loop filter response l[0 .. count - 1] to a code impulse, by exact integration."""
        response = pulse_states(self.order, self.delay, count) @ self.coefficients
        if count > 1:
            response[1] += self.direct
        return response


def synthesise(ntf, delay=DELAY, direct=True, count=MATCH_SAMPLES, tolerance=MATCH_TOLERANCE):
    """Return the Loop whose sampled response equals the L(z) of ntf over count samples.

    The coefficients are found from the sampled pulse response of each integrator output and of the
    direct path (Oversampling Analog to Digital Converters, Loop Modeling and Fix for Excess Delay).
    With direct=False the integrator coefficients are fitted alone. That loop is returned too, with its
    largest error over the count samples, so the effect of leaving the direct path out can be shown.
    """
    target = ntf.loop_impulse(count)
    columns = pulse_states(ntf.order, delay, count)
    if direct:
        path = np.zeros((count, 1))
        path[1, 0] = 1.0
        columns = np.hstack((columns, path))
    solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
    loop = Loop(solution[:ntf.order], solution[ntf.order] if direct else 0.0, delay)
    error = float(np.max(np.abs(loop.impulse(count) - target)))
    if direct and error > tolerance:
        raise ValueError(f"the loop of {ntf.order} integrators and a direct path cannot realise L(z) with a delay "
                         f"of {delay:g} sample: largest error {error:.3g} over {count} samples")
    return loop, error


def realised_ntf(loop, count=256):
    """Return (numerator, denominator) in 1/z of the NTF 1 / (1 + L) that a loop realises.

    The sampled loop filter of order integrators has a pole of that order at z = 1, so
    L(z) (1 - 1/z)^order is a polynomial P, read from the first samples of the response, and the
    NTF is (1 - 1/z)^order / ((1 - 1/z)^order + P).
    """
    order = loop.order
    response = loop.impulse(count)
    integrators = np.poly1d([1.0])
    for _ in range(order):
        integrators = integrators * np.poly1d([1.0, -1.0])
    product = np.convolve(response, integrators.coeffs)[:count]
    if np.max(np.abs(product[order + 2:])) > 1e-9 * max(1.0, np.max(np.abs(product))):
        raise ValueError("the loop's response is not that of a chain of integrators")
    numerator = np.zeros(order + 2)
    numerator[:order + 1] = integrators.coeffs
    return numerator, numerator + product[:order + 2]
