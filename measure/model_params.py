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


def open_loop(f, icp, kvco, r1, c1, c2, n, delay=0.0, tau_vco=0.0):
    """Open-loop gain of the loop at f (Hz): pump into the filter, VCO in Hz/V, divide by n, and the
    PFD's sampling delay and the VCO's V-to-I lag."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n * s) * np.exp(-s * delay) / (1 + s * tau_vco)


def phase_margin(icp, kvco, r1, c1, c2, n, delay=0.0, tau_vco=0.0):
    """Crossover (Hz) and phase margin (degrees) of the loop."""
    if min(icp, kvco, r1, c1, c2, n) <= 0 or delay < 0 or tau_vco < 0:
        raise MeasureError(f"loop values not positive: Icp {icp:.3g}, Kvco {kvco:.3g}, R1 {r1:.3g}, "
                           f"C1 {c1:.3g}, C2 {c2:.3g}, N {n}")
    low, high = 1e3, 1e10
    if abs(open_loop(low, icp, kvco, r1, c1, c2, n)) < 1 or abs(open_loop(high, icp, kvco, r1, c1, c2, n)) > 1:
        raise MeasureError("the loop's crossover lies outside 1 kHz to 10 GHz")
    # The magnitude falls with frequency throughout, so bisect on a log scale.
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, r1, c1, c2, n, delay, tau_vco)) > 1:
            low = middle
        else:
            high = middle
    crossover = float(np.sqrt(low * high))
    phase = np.angle(open_loop(crossover, icp, kvco, r1, c1, c2, n, delay, tau_vco))
    # np.angle wraps at -180 degrees, so a loop with no margin left comes back as a large positive one.
    margin = 180 + np.degrees(phase)
    if margin > 180:
        margin -= 360
    return crossover, float(margin)


def precharge_values(time, en, done, vz, vctl, c1, c2, threshold):
    """V_PRE, charge current and delays of the precharge, from its block simulation.

    The current into the filter is the slope of its charge, C1 VZ + C2 VCTL. The charge runs while
    that current is above half its peak, and V_PRE is VZ where it ends, which is where the model
    turns its own current off.
    """
    time = np.asarray(time, dtype=float)
    rises = edges.rising(time, en, threshold)
    if len(rises) == 0:
        raise MeasureError("precharge: EN never rises")
    t_en = rises[0]
    dones = edges.rising(time, done, threshold)
    dones = dones[dones > t_en]
    if len(dones) == 0:
        raise MeasureError("precharge: DONE never rises after EN")
    t_done = dones[0]

    charge = c1 * np.asarray(vz, dtype=float) + c2 * np.asarray(vctl, dtype=float)
    current = np.gradient(charge, time)
    window = (time >= t_en) & (time <= t_done)
    if not np.any(window) or np.max(current[window]) <= 0:
        raise MeasureError("precharge: no current into the filter between EN and DONE")
    on = window & (current > np.max(current[window]) / 2)
    index = np.flatnonzero(on)
    t_start, t_stop = time[index[0]], time[index[-1]]
    if t_stop - t_start < 1e-9:
        raise MeasureError("precharge: the charge lasts under 1 ns")
    i_pre = (np.interp(t_stop, time, charge) - np.interp(t_start, time, charge)) / (t_stop - t_start)
    return {"v_pre": float(np.interp(t_stop, time, vz)), "i_pre": float(i_pre),
            "t_start_ns": float(t_start - t_en) * 1e9, "t_release_ns": float(t_done - t_stop) * 1e9,
            "release_ns": float(t_done - t_en) * 1e9, "v_final": float(vctl[-1])}


def ring_start(time, en, ck, div, vctl, ck_threshold, div_threshold):
    """VCTL at the ring's first CK rise after EN, and the divider's state at power-up (1 where DIV
    first rises on the second CK rise, 0 where on the first), from a simulation in which the ring
    starts from standstill."""
    time = np.asarray(time, dtype=float)
    rises = edges.rising(time, en, div_threshold)
    if len(rises) == 0:
        raise MeasureError("ring start: EN never rises")
    ck_rises = edges.rising(time, ck, ck_threshold)
    ck_rises = ck_rises[ck_rises > rises[0]]
    div_rises = edges.rising(time, div, div_threshold)
    div_rises = div_rises[div_rises > rises[0]]
    if len(ck_rises) == 0 or len(div_rises) == 0:
        raise MeasureError("ring start: the ring or the divider never rises after EN")
    before = int(np.count_nonzero(ck_rises <= div_rises[0]))
    if before not in (1, 2):
        raise MeasureError(f"ring start: DIV first rises after {before} CK rises, not one or two")
    return {"v_ring_start": float(np.interp(ck_rises[0], time, vctl)), "div_start": float(before - 1)}


def bias_kick(time, ck, vctl, t_fall, kvco, ck_threshold, step=5e-9, length=300e-9, tail=50e-9):
    """The VCO's input offset (V) against the time since the precharge request fell, at steps of
    step over length: each CK period's frequency less the mean of the last tail of the run, less
    what the change of VCTL over the period explains, over kvco (Hz/V). The run has to last
    length + tail after t_fall, with VCTL steady, so the offset is the bias filters' alone."""
    time = np.asarray(time, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if time[-1] < t_fall + length + tail:
        raise MeasureError("bias kick: the run ends too soon after the request falls")
    rises = edges.rising(time, ck, ck_threshold)
    rises = rises[rises >= t_fall - 4 * step]
    if len(rises) < 10:
        raise MeasureError(f"bias kick: {len(rises)} CK rises after the request falls, too few")
    middle = (rises[:-1] + rises[1:]) / 2
    frequency = 1 / np.diff(rises)
    level = np.array([np.mean(vctl[(time >= a) & (time <= b)]) for a, b in zip(rises[:-1], rises[1:])])
    last = middle >= time[-1] - tail
    if np.count_nonzero(last) < 3:
        raise MeasureError("bias kick: too few CK periods at the end of the run")
    offset = (frequency - frequency[last].mean()) / kvco - (level - level[last].mean())
    after = np.arange(0.0, length + step / 2, step)
    return [(float(t * 1e9), float(np.interp(t_fall + t, middle, offset))) for t in after]
