import numpy as np
import pytest

import generate
from measure import MeasureError, edges

TIME = np.arange(0, 200e-9, 10e-12)


def test_known_rises():
    rises = np.array([10e-9, 41.234e-9, 77.7e-9, 150.001e-9])
    found = edges.rising(TIME, generate.clock(TIME, rises))
    assert found == pytest.approx(rises, abs=1e-15)


def test_default_threshold_is_own_midpoint():
    # A slow ramp from 0.2 V to 1.0 V over 10 ns crosses 0.6 V exactly halfway up.
    values = np.interp(TIME, [0, 50e-9, 60e-9, 200e-9], [0.2, 0.2, 1.0, 1.0])
    assert edges.rising(TIME, values) == pytest.approx([55e-9], abs=1e-15)
    assert edges.rising(TIME, values, threshold=0.4) == pytest.approx([52.5e-9], abs=1e-15)


def test_falling_edges_are_not_counted():
    values = np.interp(TIME, [0, 50e-9, 60e-9, 200e-9], [1.0, 1.0, 0.0, 0.0])
    assert len(edges.rising(TIME, values)) == 0


def test_hysteresis_removes_ripple_double_edge():
    # Rise to 0.65, dip to 0.55 and rise on to 1.2: two crossings of 0.6 V, one real edge.
    values = np.interp(TIME, [0, 20e-9, 21e-9, 22e-9, 23e-9, 200e-9], [0, 0, 0.65, 0.55, 1.2, 1.2])
    assert len(edges.rising(TIME, values, threshold=0.6)) == 2
    found = edges.rising(TIME, values, threshold=0.6, hysteresis=0.24)
    assert found == pytest.approx([20e-9 + 0.6 / 0.65 * 1e-9], abs=1e-15)


def test_hysteresis_keeps_every_real_edge():
    rises = np.arange(5e-9, 190e-9, 8e-9)
    values = generate.clock(TIME, rises) + 0.02 * np.sin(2 * np.pi * 25e6 * TIME)
    found = edges.rising(TIME, values, hysteresis=edges.swing_hysteresis(values))
    assert len(found) == len(rises)
    assert np.max(np.abs(found - rises)) < 20e-12


def test_flat_signal_fails():
    with pytest.raises(MeasureError, match="flat"):
        edges.rising(TIME, np.full_like(TIME, 1.2), name="en")


def test_falling_edges_at_a_threshold():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    assert edges.falling(time, values, 0.6) == pytest.approx([5.995e-9], abs=1e-12)
    assert edges.rising(time, values, 0.6) == pytest.approx([2.005e-9], abs=1e-12)
    assert len(edges.falling(time, np.zeros(len(time)), 0.6)) == 0
