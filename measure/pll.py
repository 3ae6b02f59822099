"""Lock, phase error and TIE of CLKOUT against the reference, from edge times in seconds."""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

MULTIPLY = 4
WINDOW = 500e-9
PHASE_TOLERANCE = 150e-12
FREQUENCY_TOLERANCE = 0.01
UNKNOWN = float("nan")
TONES = {"tie_ripple_ps": 25e6, "tie_spacing_ps": 31.25e6, "tie_feedthrough_ps": 62.5e6}


@dataclass
class Grid:
    anchor: float
    step: float

    @property
    def f_out(self):
        return 1 / self.step


def reference_grid(ref_edges):
    """The ideal CLKOUT grid: a quarter of the mean REF period, anchored at the first REF edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < 3:
        raise MeasureError(f"REF has {len(ref_edges)} rising edges, too few for its period")
    period = (ref_edges[-1] - ref_edges[0]) / (len(ref_edges) - 1)
    if period <= 0:
        raise MeasureError("REF edges are not in time order")
    return Grid(float(ref_edges[0]), period / MULTIPLY)


def phase_error(out_edges, grid, centre=0.0):
    """e[n] = t[n] - (anchor + k[n] step) with k[n] the grid index nearest to t[n] - centre."""
    out_edges = np.asarray(out_edges, dtype=float)
    index = np.round((out_edges - grid.anchor - centre) / grid.step)
    return out_edges - (grid.anchor + index * grid.step)


def phase_centre(out_edges, grid, end):
    """Circular mean of the CLKOUT phase against the grid over the last WINDOW of the run."""
    out_edges = np.asarray(out_edges, dtype=float)
    last = out_edges[out_edges >= end - WINDOW]
    if len(last) < 8:
        raise MeasureError(f"CLKOUT has {len(last)} edges in the last {WINDOW * 1e9:.0f} ns of the run, too few")
    angle = 2 * np.pi * (last - grid.anchor) / grid.step
    return float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * grid.step)


def lock_index(out_edges, error, settled, f_out):
    """Index of the first edge after which every edge is within PHASE_TOLERANCE of the settled
    error and every 4-cycle average frequency within FREQUENCY_TOLERANCE of f_out."""
    out_edges = np.asarray(out_edges, dtype=float)
    good = np.abs(np.asarray(error) - settled) <= PHASE_TOLERANCE
    span = out_edges[MULTIPLY:] - out_edges[:-MULTIPLY]
    frequency = MULTIPLY / span
    good[:len(span)] &= np.abs(frequency / f_out - 1) <= FREQUENCY_TOLERANCE
    bad = np.flatnonzero(~good)
    if len(bad) == 0:
        return 0
    if bad[-1] == len(good) - 1:
        raise MeasureError("CLKOUT never locks: its last edge is off the settled phase")
    return int(bad[-1] + 1)


def tones_pp(times, values, frequencies, grid):
    """Peak-to-peak sizes of the parts of values at the given frequencies, by one least-squares fit
    of all of them and the mean, so that no part leaks into another over a short window.

    At an odd multiple of half the grid rate the sine is zero on every grid point, so that part is
    fitted as the cosine against the grid alone. The sine against the edge times would there be a
    copy of the phase error itself.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    columns, parts = [np.ones(len(times))], []
    index = np.round((times - grid.anchor) / grid.step)
    for frequency in frequencies:
        cycles = 2 * frequency * grid.step
        if abs(cycles - round(cycles)) < 1e-6 and round(cycles) % 2 == 1:
            columns.append(np.cos(np.pi * round(cycles) * index))
            parts.append(1)
        else:
            phase = 2 * np.pi * frequency * (times - grid.anchor)
            columns += [np.cos(phase), np.sin(phase)]
            parts.append(2)
    if len(times) < 2 * len(columns):
        raise MeasureError(f"{len(times)} edges are too few to fit {len(frequencies)} tones")
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    sizes, first = [], 1
    for count in parts:
        sizes.append(2 * float(np.sqrt(np.sum(coefficients[first:first + count] ** 2))))
        first += count
    return sizes


def ref_to_out(ref_edges, out_edges, start, step):
    """Mean delay from each REF edge at or after start to the first CLKOUT edge at or after it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= out_edges[-1])]
    if len(ref_edges) == 0:
        raise MeasureError("no REF edge with a CLKOUT edge after it in the last window")
    following = out_edges[np.searchsorted(out_edges, ref_edges, side="left")]
    delay = following - ref_edges
    # A delay close to a whole grid step lands on either side of it from edge to edge. Those
    # just after the REF edge are taken as a step late, so the mean is of one edge's delay.
    if delay.max() - delay.min() > step / 2:
        delay = np.where(delay < step / 2, delay + step, delay)
    return float(delay.mean())


def figures(ref_edges, out_edges, en_rise, end):
    """Every pll bench figure, in the units of its name."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    grid = reference_grid(ref_edges)
    if len(out_edges) < 2 * MULTIPLY:
        raise MeasureError(f"CLKOUT has {len(out_edges)} rising edges, too few")
    # We wrap every edge about the settled phase, not about zero. The two agree unless the settled
    # error sits near half a grid step, where wrapping about zero would flip edges by a whole step.
    centre = phase_centre(out_edges, grid, end)
    error = phase_error(out_edges, grid, centre)
    tail = out_edges >= end - WINDOW
    settled = float(error[tail].mean())

    lock = lock_index(out_edges, error, settled, grid.f_out)
    t_lock = out_edges[lock]
    if end - t_lock < WINDOW:
        raise MeasureError(f"the run ends {(end - t_lock) * 1e9:.1f} ns after lock, less than {WINDOW * 1e9:.0f} ns")
    after = (out_edges >= t_lock) & (out_edges <= t_lock + WINDOW)
    window_edges = out_edges[after]
    f_mean = (len(window_edges) - 1) / (window_edges[-1] - window_edges[0])

    # v, the phase moved over the output period that ends on the lock edge. A loop released inside
    # the band locks on its first edge, which has no period before it, so v is unknown there.
    step_in = abs(error[lock] - error[lock - 1]) * 1e12 if lock > 0 else UNKNOWN
    values = {
        "lock_ns": (t_lock - en_rise) * 1e9,
        "fout_error_pct": abs(f_mean / grid.f_out - 1) * 100,
        "tie_pp_ps": float(np.ptp(error[after])) * 1e12,
        "lock_residue_ps": (error[lock] - settled) * 1e12,
        "lock_step_ps": step_in,
        "settled_phase_ps": settled * 1e12,
        "tie_settled_pp_ps": float(np.ptp(error[tail])) * 1e12,
    }
    sizes = tones_pp(out_edges[tail], error[tail], list(TONES.values()), grid)
    for name, size in zip(TONES, sizes):
        values[name] = size * 1e12
    values["ref_to_out_ps"] = ref_to_out(ref_edges, out_edges, end - WINDOW, grid.step) * 1e12
    return values


def release_figures(release, ref_edges, div_edges, out_edges, nominal=125e6):
    """e0 (ps), DIV's first rise after the PFD's release less the REF2X edge at the PFD nearest to
    it, and the VCO's frequency error (%) at the release. A ring that runs before the release is
    timed over its last four CLKOUT periods before it, where no pump pulse has moved VCTL yet. A
    held ring is timed over the four periods after its first, which is short after a hold."""
    div_edges = np.asarray(div_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    div_after = div_edges[div_edges > release]
    before = out_edges[(out_edges <= release) & (out_edges > release - 64e-9)]
    after = out_edges[out_edges > release]
    if len(div_after) == 0 or len(after) < 6:
        raise MeasureError(f"too few DIV or CLKOUT edges after the release at {release * 1e9:.2f} ns")
    if len(ref_edges) == 0:
        raise MeasureError("no REF2X edge at the PFD")
    first = div_after[0]
    paired = ref_edges[np.argmin(np.abs(ref_edges - first))]
    span = before[-5:] if len(before) >= 5 else after[1:6]
    frequency = 4 / (span[-1] - span[0])
    return {"e0_ps": (first - paired) * 1e12, "release_error_pct": (frequency / nominal - 1) * 100}


def bias_kick(time, vref, pre_fall, before=20e-9, after=300e-9):
    """Largest excursion (mV) of the VCO's VREF over the 300 ns after PRE falls, from its mean over
    the 20 ns before."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    base = (time >= pre_fall - before) & (time < pre_fall)
    span = (time >= pre_fall) & (time <= pre_fall + after)
    if time[0] > pre_fall - before or time[-1] < pre_fall + after:
        raise MeasureError(f"the run does not cover {before * 1e9:.0f} ns before and {after * 1e9:.0f} ns after PRE falls")
    return float(np.abs(vref[span] - vref[base].mean()).max()) * 1e3
