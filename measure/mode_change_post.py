"""mode_change figures from $SIGNOFF_DIR/mode_change.raw: lock, the test-mode count and the relock."""

import os

import numpy as np

from . import MeasureError, edges, pll, post, raw, testmode


def measure(folder):
    data = raw.read(folder / "mode_change.raw")
    time = data.time
    try:
        threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None

    en_rise = edges.rising(time, data.vector("en"), threshold, name="en")
    tm_rise = edges.rising(time, data.vector("tm_en"), threshold, name="tm_en")
    tm_fall = edges.falling(time, data.vector("tm_en"), threshold, name="tm_en")
    if len(en_rise) == 0 or len(tm_rise) == 0 or len(tm_fall) == 0:
        raise MeasureError("en or tm_en lacks its edge")
    ref = data.vector("ref")
    clkout = data.vector("clkout")
    ref_edges = edges.rising(time, ref, hysteresis=edges.swing_hysteresis(ref), name="ref")
    out_edges = edges.rising(time, clkout, hysteresis=edges.swing_hysteresis(clkout), name="clkout")

    # first lock, judged on the run up to the test mode's start
    # OPEN follows TM_EN through the sequencer's two-flop synchroniser, so the loop stays closed for
    # two more reference cycles, which the lock's 0.5 us window may need.
    before = tm_rise[0] + 2 * testmode.REF_PERIOD
    first = pll.figures(ref_edges[ref_edges < before], out_edges[out_edges < before], en_rise[0], before)

    bits = [data.vector(f"count{place}") for place in range(testmode.BITS)]
    count, done_at = testmode.read_count(time, data.vector("done"), bits, threshold, after=tm_rise[0])
    done_index = np.searchsorted(time, done_at)
    passed = int(data.vector("pass")[done_index] >= threshold)
    div = data.vector("div")
    div_edges = edges.rising(time, div, hysteresis=edges.swing_hysteresis(div), name="div")
    expected = testmode.expected_count(div_edges, tm_rise[0])

    # relock from the forced voltage, timed from tm_en's fall
    after = tm_fall[0]
    relock = pll.figures(ref_edges[ref_edges >= after], out_edges[out_edges >= after], after, float(time[-1]))
    return {
        "lock_ns": first["lock_ns"],
        "count": count,
        "count_error": abs(count - expected),
        "pass": passed,
        "done_ns": (done_at - tm_rise[0]) * 1e9,
        "relock_ns": relock["lock_ns"],
        "relock_residue_ps": relock["lock_residue_ps"],
        "relock_tie_pp_ps": relock["tie_pp_ps"],
        "relock_fout_error_pct": relock["fout_error_pct"],
    }


if __name__ == "__main__":
    post.main(measure)
