"""Data-weighted averaging of the eight units"""

from dataclasses import fields

import numpy as np

from pisgrid.loop.edges import UnitEdges

UNITS = 8


def check_codes(codes):
    """Return codes as an integer array after refusing anything but whole numbers 0 to UNITS."""
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("codes must be a non-empty sequence")
    if array.dtype.kind not in "iuf" or not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise ValueError("codes must be whole numbers")
    if array.min() < 0 or array.max() > UNITS:
        raise ValueError(f"codes must lie in 0 to {UNITS}, found {array.min():g} to {array.max():g}")
    return array.astype(int)


def pointers(codes, start=0):
    """Return the pointer of each sample, the first unit that the sample selects."""
    codes = check_codes(codes)
    if start not in range(UNITS):
        raise ValueError(f"start must be a unit 0 to {UNITS - 1}, not {start!r}")
    return (start + np.concatenate(([0], np.cumsum(codes)[:-1]))) % UNITS


def block(code, pointer):
    """Return sel of one sample as UNITS booleans: code units from the pointer on, unit 0 after the last."""
    return tuple((unit - pointer) % UNITS < code for unit in range(UNITS))


def selects(codes, start=0):
    """Return sel of every unit in every sample, an array of (samples, UNITS) booleans."""
    codes = check_codes(codes)
    rows = [block(code, pointer) for code, pointer in zip(codes.tolist(), pointers(codes, start).tolist())]
    return np.array(rows, dtype=bool).reshape(-1, UNITS)


def per_unit(edges):
    """Return unit current and the four edge charges as arrays of one value for each unit."""
    units = [edges] * UNITS if isinstance(edges, UnitEdges) else edges
    if not isinstance(units, (list, tuple)) or len(units) != UNITS or not all(isinstance(unit, UnitEdges) for unit in units):
        raise ValueError(f"edges must be one UnitEdges or {UNITS} of them")
    return [np.array([getattr(unit, field.name) for unit in units]) for field in fields(UnitEdges)]


def charges(sel, edges, ts, previous=None):
    """Return the charge in C that outp and that outn receive in each sample.

    edges is one UnitEdges for every unit or a sequence of one for each unit.
    previous is sel before the first sample, all units on outn when it is None.
    """
    sel = np.asarray(sel)
    if sel.dtype != bool or sel.ndim != 2 or sel.shape[1] != UNITS or sel.shape[0] == 0:
        raise ValueError(f"sel must be booleans of shape (samples, {UNITS})")
    if isinstance(ts, bool) or not isinstance(ts, (int, float)) or not np.isfinite(ts) or ts <= 0:
        raise ValueError(f"ts must be positive and finite, not {ts!r}")
    current, outp_on, outp_off, outn_on, outn_off = per_unit(edges)

    # find each unit's edges
    before = np.zeros(UNITS, bool) if previous is None else np.asarray(previous, dtype=bool)
    if before.shape != (UNITS,):
        raise ValueError(f"previous must hold {UNITS} selects")
    earlier = np.vstack((before, sel[:-1]))
    rising, falling = sel & ~earlier, ~sel & earlier

    # Add each edge's charge in the sample that the edge opens. The bench measures it over
    # one sample, so nothing of it is left for the next.
    outp = sel * current * ts - rising * outp_on + falling * outp_off
    outn = ~sel * current * ts - falling * outn_on + rising * outn_off
    return outp.sum(axis=1), outn.sum(axis=1)
