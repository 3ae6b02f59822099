"""Test-mode count against the count that the DIV period of the same run gives."""

import numpy as np

from . import MeasureError

REF_PERIOD = 32e-9
SETTLE_CYCLES = 32
WINDOW_CYCLES = 32
BITS = 8


def read_count(time, done, bits, threshold, after=-np.inf):
    """The count on the bits at the first sample after done rises (past the time after), and that
    sample's time. Bit 0 comes first in bits."""
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} count bits given, {BITS} expected")
    high = done >= threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    rises = rises[time[rises] > after]
    if len(rises) == 0:
        raise MeasureError("done never rises")
    sample = rises[0]
    count = sum(int(np.asarray(bit, dtype=float)[sample] >= threshold) << place for place, bit in enumerate(bits))
    return count, float(time[sample])


def level(time, values, threshold, when):
    """1 when values is at or above threshold at the first sample at or after when, else 0."""
    time = np.asarray(time, dtype=float)
    index = int(np.searchsorted(time, when, side="left"))
    if index >= len(time):
        raise MeasureError(f"the run ends before {when * 1e9:.1f} ns")
    return int(np.asarray(values, dtype=float)[index] >= threshold)


def expected_count(div_edges, start):
    """WINDOW_CYCLES reference periods over the mean DIV period inside the count window."""
    div_edges = np.asarray(div_edges, dtype=float)
    first = start + SETTLE_CYCLES * REF_PERIOD
    last = first + WINDOW_CYCLES * REF_PERIOD
    inside = div_edges[(div_edges >= first) & (div_edges <= last)]
    if len(inside) < 2:
        raise MeasureError(f"DIV has {len(inside)} rising edges in the count window, too few for its period")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return WINDOW_CYCLES * REF_PERIOD / period


def figures(count, expected):
    return {"count": count, "expected": expected, "count_error": abs(count - expected)}
