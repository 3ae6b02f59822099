import numpy as np
import pytest

import generate
from measure import MeasureError, pll

END = 3e-6
STEP = generate.STEP


def run(**options):
    ref, out, error = generate.pll_edges(end=END, **options)
    return pll.figures(ref, out, generate.EN_RISE, END), out, error


def test_lock_at_known_edge():
    values, out, _ = run(lock_edge=100)
    assert values["lock_ns"] == pytest.approx((out[100] - generate.EN_RISE) * 1e9, abs=1e-6)
    values, out, _ = run(lock_edge=60)
    assert values["lock_ns"] == pytest.approx((out[60] - generate.EN_RISE) * 1e9, abs=1e-6)


def test_residue_and_settled_phase_keep_their_sign():
    values, _, _ = run(settled=600e-12, residue=120e-12)
    assert values["settled_phase_ps"] == pytest.approx(600, abs=0.5)
    assert values["lock_residue_ps"] == pytest.approx(120, abs=0.5)
    values, _, _ = run(settled=-600e-12, residue=-120e-12)
    assert values["settled_phase_ps"] == pytest.approx(-600, abs=0.5)
    assert values["lock_residue_ps"] == pytest.approx(-120, abs=0.5)


@pytest.mark.parametrize("residue", [120e-12, -120e-12])
def test_step_into_the_band(residue):
    values, out, error = run(residue=residue, tau=15, before=400e-12)
    assert values["lock_step_ps"] == pytest.approx(abs(error[100] - error[99]) * 1e12, abs=1e-3)
    assert values["lock_step_ps"] == pytest.approx(abs(residue - 400e-12) * 1e12, abs=0.5)


@pytest.mark.parametrize("residue", [100e-12, -100e-12])
def test_inside_the_band_from_the_first_edge(residue):
    values, out, error = run(lock_edge=0, residue=residue, tau=15)
    assert values["lock_ns"] == pytest.approx((out[0] - generate.EN_RISE) * 1e9, abs=1e-6)
    assert np.isnan(values["lock_step_ps"])
    assert values["lock_residue_ps"] == pytest.approx(residue * 1e12, abs=0.5)
    window = out <= out[0] + 500e-9
    assert values["tie_pp_ps"] == pytest.approx(np.ptp(error[window]) * 1e12, abs=1e-3)


def test_one_edge_out_of_the_band_gives_a_step():
    # The same run with its first edge pushed just out of the band locks on the second edge.
    ref, out, error = generate.pll_edges(lock_edge=0, residue=100e-12, tau=15, end=END)
    out = out.copy()
    out[0] += 60e-12
    values = pll.figures(ref, out, generate.EN_RISE, END)
    assert values["lock_ns"] == pytest.approx((out[1] - generate.EN_RISE) * 1e9, abs=1e-6)
    assert values["lock_step_ps"] == pytest.approx(abs(error[1] - error[0] - 60e-12) * 1e12, abs=0.01)


def test_tie_pp_over_the_window_after_lock():
    values, out, error = run(residue=120e-12, tau=15)
    lock = out[100]
    window = (out >= lock) & (out <= lock + 500e-9)
    assert values["tie_pp_ps"] == pytest.approx(np.ptp(error[window]) * 1e12, abs=1e-3)
    assert values["tie_pp_ps"] == pytest.approx(120 * (1 - np.exp(-(window.sum() - 1) / 15)), abs=0.01)
    assert values["tie_settled_pp_ps"] < 1


@pytest.mark.parametrize("phase", [0.3, 0.3 + np.pi])
def test_ripple_sine_of_40_ps(phase):
    values, _, _ = run(residue=0, tones=[(25e6, 40e-12, phase)])
    assert values["tie_ripple_ps"] == pytest.approx(40, abs=0.5)
    assert values["tie_spacing_ps"] < 1
    assert values["tie_feedthrough_ps"] < 1


# At 62.5 MHz only the part in phase with the grid shows on the edges.
ON_GRID = -2 * np.pi * 62.5e6 * generate.REF_FIRST


def test_spacing_and_feedthrough_parts():
    values, _, _ = run(residue=0, tones=[(31.25e6, 30e-12, 1.0), (62.5e6, 16e-12, ON_GRID)])
    assert values["tie_spacing_ps"] == pytest.approx(30, abs=0.5)
    assert values["tie_feedthrough_ps"] == pytest.approx(16, abs=0.5)
    assert values["tie_ripple_ps"] < 1


def test_feedthrough_with_a_large_settled_phase():
    # The sine against the edge times would copy the phase error itself here.
    values, _, _ = run(settled=2.5e-9, residue=0, tones=[(62.5e6, 10e-12, ON_GRID)])
    assert values["tie_feedthrough_ps"] == pytest.approx(10, abs=0.5)
    values, _, _ = run(settled=2.5e-9, residue=0, tones=[(62.5e6, 10e-12, ON_GRID + np.pi / 2)])
    assert values["tie_feedthrough_ps"] < 0.5


@pytest.mark.parametrize("settled", [600e-12, -600e-12])
def test_ref_to_out_is_a_positive_delay(settled):
    values, _, _ = run(settled=settled, residue=0)
    assert values["ref_to_out_ps"] == pytest.approx(settled * 1e12 % 8000, abs=0.5)


def test_ref_to_out_across_a_whole_step():
    values, _, _ = run(settled=0, residue=0, tones=[(25e6, 40e-12, 0.0)])
    assert values["ref_to_out_ps"] == pytest.approx(8000, abs=15)


def test_settled_phase_near_half_a_step():
    values, out, error = run(settled=3.95e-9, residue=100e-12)
    window = (out >= out[100]) & (out <= out[100] + 500e-9)
    assert values["tie_pp_ps"] == pytest.approx(np.ptp(error[window]) * 1e12, abs=1e-3)
    assert values["lock_residue_ps"] == pytest.approx(100, abs=0.5)
    assert values["settled_phase_ps"] == pytest.approx(3950, abs=0.5)


def test_fout_error():
    values, _, _ = run(residue=0, frequency_error=2e-5)
    assert values["fout_error_pct"] == pytest.approx(2e-3, rel=0.02)
    values, _, _ = run(residue=0)
    assert values["fout_error_pct"] < 1e-6


@pytest.mark.parametrize("sizes", [(200e-12, 400e-12), (400e-12, 200e-12)])
def test_lock_after_the_last_excursion(sizes):
    ref, out, error = generate.pll_edges(lock_edge=40, residue=0)
    out = out.copy()
    out[120] += sizes[0]
    out[150] += sizes[1]
    values = pll.figures(ref, out, generate.EN_RISE, END)
    assert values["lock_ns"] == pytest.approx((out[151] - generate.EN_RISE) * 1e9, abs=1e-6)


@pytest.mark.parametrize("fast", [0.012, -0.012])
def test_frequency_condition(fast):
    # The phase is held on the settled value so that only the frequency test can refuse edges.
    out = generate.REF_FIRST + np.arange(300) * STEP
    out[150:] -= fast * 4 * STEP
    error = np.zeros(len(out))
    assert pll.lock_index(out, error, 0.0, 1 / STEP) == 150
    out[150:] += fast / 2 * 4 * STEP
    assert pll.lock_index(out, error, 0.0, 1 / STEP) == 0


def test_phase_condition_edges():
    out = generate.REF_FIRST + np.arange(300) * STEP
    error = np.zeros(len(out))
    error[[100, 200]] = [151e-12, -149e-12]
    assert pll.lock_index(out, error, 0.0, 1 / STEP) == 101
    error[200] = -151e-12
    assert pll.lock_index(out, error, 0.0, 1 / STEP) == 201


def test_no_lock():
    ref, out, _ = generate.pll_edges(lock_edge=40, residue=0)
    out = out.copy()
    out[-1] += 300e-12
    with pytest.raises(MeasureError, match="never locks"):
        pll.figures(ref, out, generate.EN_RISE, END)


def test_lock_too_late():
    ref, out, _ = generate.pll_edges(lock_edge=320, residue=0)
    with pytest.raises(MeasureError, match="after lock"):
        pll.figures(ref, out, generate.EN_RISE, END)


def test_too_few_edges():
    ref, out, _ = generate.pll_edges()
    with pytest.raises(MeasureError, match="REF has 2"):
        pll.figures(ref[:2], out, generate.EN_RISE, END)
    with pytest.raises(MeasureError, match="too few"):
        pll.figures(ref, out[:5], generate.EN_RISE, END)


def test_release_pairs_the_first_div_edge_with_the_nearest_ref2x_edge():
    ref2x = np.arange(20) * 16e-9 + 2e-9
    run_rise = ref2x[5] + 0.3e-9
    for e0 in (35e-12, -40e-12):
        div = ref2x[6:] + e0
        out = ref2x[6] + e0 + np.arange(12) * 8e-9 / 1.002
        values = pll.release_figures(run_rise, ref2x, div, out)
        assert values["e0_ps"] == pytest.approx(e0 * 1e12, abs=1e-6)
        assert values["release_error_pct"] == pytest.approx(0.2, abs=1e-6)


def test_a_running_ring_is_timed_before_the_release():
    ref2x = np.arange(20) * 16e-9 + 2e-9
    release = ref2x[5] + 0.3e-9
    slow = release - 100e-9 + np.arange(16) * 8e-9 / 0.9
    fast = slow[slow > release][0] + 1e-9 + np.arange(12) * 8e-9 / 1.2
    out = np.concatenate([slow[slow <= release], fast])
    div = out[out > release][::2]
    values = pll.release_figures(release, ref2x, div, out)
    assert values["release_error_pct"] == pytest.approx(-10, abs=1e-6)


def test_release_without_edges_after_run_fails():
    ref2x = np.arange(20) * 16e-9
    with pytest.raises(MeasureError, match="too few"):
        pll.release_figures(400e-9, ref2x, ref2x[:5], ref2x[:5])


def test_bias_kick_from_the_mean_before_pre_falls():
    time = np.arange(0, 600e-9, 0.1e-9)
    vref = np.full_like(time, 0.58)
    vref[(time > 250e-9) & (time < 260e-9)] += 1.5e-3
    assert pll.bias_kick(time, vref, 200e-9) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(MeasureError):
        pll.bias_kick(time, vref, 5e-9)
