"""Loop-model parameters from the model bench's block simulations."""

import numpy as np

from . import MeasureError, edges


def following(starts, events, name):
    """For each start, the first event at or after it."""
    events = np.asarray(events, dtype=float)
    index = np.searchsorted(events, starts, side="left")
    if np.any(index >= len(events)):
        raise MeasureError(f"{name}: no edge after {np.max(starts) * 1e9:.2f} ns")
    return events[index]


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"integral over {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def pump_point(skews, charges):
    """Up and down currents and the charge at zero skew, from comparisons at three skews.

    A skew is DIV's edge less REF2X's, so a positive skew lengthens UP. Below zero the slope is
    the down current, above it the up current.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != (3,) or charges.shape != (3,):
        raise MeasureError("a pump point needs three skews and three charges")
    if not (skews[0] < skews[1] < skews[2]):
        raise MeasureError(f"pump skews not rising: {skews * 1e9} ns")
    if skews[0] >= 0 or skews[2] <= 0:
        raise MeasureError(f"pump skews do not straddle zero: {skews * 1e9} ns")
    # The middle comparison lies on one side of zero, so it fixes that side's current exactly
    # with the outer point there, and the charge at zero with it.
    if skews[1] >= 0:
        i_up = (charges[2] - charges[1]) / (skews[2] - skews[1])
        q_zero = charges[1] - i_up * skews[1]
        i_dn = (q_zero - charges[0]) / (0 - skews[0])
    else:
        i_dn = (charges[1] - charges[0]) / (skews[1] - skews[0])
        q_zero = charges[1] - i_dn * skews[1]
        i_up = (charges[2] - q_zero) / skews[2]
    if i_up <= 0 or i_dn <= 0:
        raise MeasureError(f"pump currents not positive: up {i_up * 1e6:.3g} uA, down {i_dn * 1e6:.3g} uA")
    return float(i_up), float(i_dn), float(q_zero)


def mismatch_pct(i_up, i_dn):
    """Worst |up - down| over their mean, in percent."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    return float(np.max(np.abs(i_up - i_dn) / ((i_up + i_dn) / 2)) * 100)


def frequency(time, values, start, stop, name="clkout"):
    """Mean frequency of the rising edges within [start, stop], or 0 with fewer than three."""
    rises = edges.rising(time, values, hysteresis=edges.swing_hysteresis(values), name=name)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        return 0.0
    return float((len(rises) - 1) / (rises[-1] - rises[0]))


def lag_tau(rises, step_time, late_from):
    """Time constant of a first-order lag between a step of VCTL and the VCO's frequency.

    After the lag has died out the edges run at f1 but late by df x tau cycles against a
    frequency that had stepped at once, so tau = (f1 (t - ts) - n + phase at ts) / df for the
    n-th edge after the step, averaged over the edges from late_from on.
    """
    rises = np.asarray(rises, dtype=float)
    before = rises[rises < step_time]
    after = rises[rises >= step_time]
    late = after[after >= late_from]
    if len(before) < 4 or len(late) < 4:
        raise MeasureError("too few VCO edges around the step for its time constant")
    f0 = 1 / np.mean(np.diff(before[-4:]))
    f1 = 1 / np.mean(np.diff(late))
    if abs(f1 - f0) < 0.01 * f0:
        raise MeasureError("the VCO's frequency hardly moves with the step")
    phase = f0 * (step_time - before[-1])
    numbers = np.searchsorted(after, late) + 1
    return float(np.mean((f1 * (late - step_time) - numbers + phase) / (f1 - f0)))


def filter_values(omega_low, y_low, omega_high, y_high):
    """R1, C1 and C2 of the filter, from its admittance at a low and a high frequency.

    Y = j w C2 + j w C1 / (1 + j w R1 C1). At the low frequency Y is j w (C1 + C2); at the high
    one we solve for R1 and C2 with C1 = total - C2 by fixed-point steps, which converge
    fast because w R1 C1 is large there.
    """
    total = y_low.imag / omega_low
    if total <= 0:
        raise MeasureError(f"filter capacitance not positive: {total * 1e12:.3g} pF")
    if y_high.real <= 0:
        raise MeasureError("the filter's high-frequency admittance has no positive real part")
    c2 = y_high.imag / omega_high
    r1 = 1 / y_high.real
    for _ in range(50):
        c1 = total - c2
        if c1 <= 0:
            break
        a = omega_high * r1 * c1
        r1 = a ** 2 / (1 + a ** 2) / y_high.real
        c2 = (y_high.imag - omega_high * c1 / (1 + a ** 2)) / omega_high
    c1 = total - c2
    if not (c1 > 0 and c2 > 0 and r1 > 0):
        raise MeasureError(f"filter values not positive: R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return float(r1), float(c1), float(c2)
