"""Rising-edge times of a sampled waveform."""

import numpy as np

from . import MeasureError


def rising(time, values, threshold=None, hysteresis=0.0, name="signal"):
    """Times at which values rise through threshold, linearly interpolated between samples.

    With hysteresis, an edge counts only after the waveform has been below threshold - hysteresis / 2
    since the previous edge, so ripple near the threshold never gives a second edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError(f"{name}: time and values differ in shape")
    if len(time) < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    low, high = float(values.min()), float(values.max())
    if threshold is None:
        if high - low <= 1e-9 * max(abs(high), abs(low), 1.0):
            raise MeasureError(f"{name}: flat at {low:.4g}, so it has no edges")
        threshold = (low + high) / 2
    if hysteresis < 0:
        raise MeasureError(f"{name}: negative hysteresis")

    before, after = values[:-1], values[1:]
    crossings = np.flatnonzero((before < threshold) & (after >= threshold))
    armed = np.flatnonzero(values < threshold - hysteresis / 2)
    if hysteresis > 0 and len(crossings):
        # Keep a crossing only where the waveform was armed after the last kept one.
        last_armed = np.searchsorted(armed, crossings, side="right") - 1
        kept, previous = [], -1
        for crossing, arming in zip(crossings, last_armed):
            if arming >= 0 and armed[arming] > previous:
                kept.append(crossing)
                previous = crossing
        crossings = np.asarray(kept, dtype=int)

    t0, t1 = time[crossings], time[crossings + 1]
    v0, v1 = values[crossings], values[crossings + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def falling(time, values, threshold, hysteresis=0.0, name="signal"):
    """Times at which values fall through threshold, as rising() finds them on the inverted waveform."""
    return rising(time, -np.asarray(values, dtype=float), -threshold, hysteresis, name)


def swing_hysteresis(values, fraction=0.1):
    """A hysteresis of fraction of the waveform's own swing."""
    values = np.asarray(values, dtype=float)
    return fraction * float(values.max() - values.min())
