import numpy as np
import pytest

from measure import mode_change_post


def test_mode_change_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    assert mode_change_post.falling(time, values, 0.6) == pytest.approx([5.995e-9], abs=1e-12)
    assert len(mode_change_post.falling(time, np.zeros(len(time)), 0.6)) == 0
