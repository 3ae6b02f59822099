import numpy as np
import pytest

from measure import MeasureError, model_bench, model_params


def test_integral_of_a_pulse():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time >= 5e-9) & (time <= 7e-9), 40e-6, 0.0)
    assert model_params.integral(time, current, 1e-9, 15e-9) == pytest.approx(80e-15, rel=0.02)
    assert model_params.integral(time, current, 8e-9, 15e-9) == pytest.approx(0.0, abs=1e-20)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 20e-9, 11)
    with pytest.raises(MeasureError):
        model_params.integral(time, np.zeros(11), 15e-9, 25e-9)
    with pytest.raises(MeasureError):
        model_params.integral(time, np.zeros(11), 5e-9, 4e-9)


def charges(i_up, i_dn, q_zero, skews):
    return [q_zero + (i_up * s if s > 0 else i_dn * s) for s in skews]


def test_pump_point_known_currents():
    skews = [-2e-9, 0.1e-9, 2e-9]
    i_up, i_dn, q_zero = model_params.pump_point(skews, charges(40e-6, 36e-6, 2e-15, skews))
    assert i_up == pytest.approx(40e-6)
    assert i_dn == pytest.approx(36e-6)
    assert q_zero == pytest.approx(2e-15)
    # up and down swapped
    i_up, i_dn, _ = model_params.pump_point(skews, charges(36e-6, 40e-6, 0, skews))
    assert (i_up, i_dn) == pytest.approx((36e-6, 40e-6))


def test_pump_point_with_a_negative_middle_skew():
    skews = [-2e-9, -0.2e-9, 2e-9]
    _, _, q_zero = model_params.pump_point(skews, charges(40e-6, 30e-6, -1e-15, skews))
    assert q_zero == pytest.approx(-1e-15)


def test_pump_point_refuses_bad_input():
    with pytest.raises(MeasureError):
        model_params.pump_point([2e-9, 0, -2e-9], [1, 0, -1])
    with pytest.raises(MeasureError):
        # charge falling with skew: the sign of the pump is swapped
        model_params.pump_point([-2e-9, 0, 2e-9], [80e-15, 0, -80e-15])
    with pytest.raises(MeasureError):
        model_params.pump_point([-2e-9, 2e-9], [0, 1])


def test_mismatch_picks_the_worst_either_way():
    assert model_params.mismatch_pct([40e-6, 40e-6], [40e-6, 30e-6]) == pytest.approx(100 * 10 / 35)
    assert model_params.mismatch_pct([30e-6, 40e-6], [40e-6, 40e-6]) == pytest.approx(100 * 10 / 35)
    assert model_params.mismatch_pct([40e-6], [44e-6]) == pytest.approx(100 * 4 / 42)


def lagged_edges(tau, f0=117e6, f1=154e6, step=200e-9, stop=400e-9):
    """Rising edges of a VCO whose frequency follows a step from f0 to f1 with time constant tau."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.where(time < step, f0, f1 - (f1 - f0) * np.exp(-np.clip(time - step, 0, None) / tau))
    phase = np.cumsum(frequency) * 1e-12 + 0.3
    index = np.flatnonzero(np.diff(np.floor(phase)) > 0)
    return time[index + 1]


def test_lag_tau_known_answer():
    for tau in (1e-9, 5e-9):
        rises = lagged_edges(tau)
        assert model_params.lag_tau(rises, 200e-9, 300e-9) == pytest.approx(tau, abs=0.05e-9)


def test_lag_tau_refuses_a_flat_response():
    rises = np.arange(0, 400e-9, 8e-9)
    with pytest.raises(MeasureError):
        model_params.lag_tau(rises, 200e-9, 300e-9)
    with pytest.raises(MeasureError):
        model_params.lag_tau(rises[:3], 200e-9, 300e-9)


def admittance(omega, r1, c1, c2):
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)


@pytest.mark.parametrize("r1, c1, c2", [(2.6e3, 49e-12, 3e-12), (5.2e3, 24.5e-12, 6e-12)])
def test_filter_values_known_answer(r1, c1, c2):
    low, high = 2 * np.pi * 1e4, 2 * np.pi * 1e8
    found = model_params.filter_values(low, admittance(low, r1, c1, c2), high, admittance(high, r1, c1, c2))
    assert found == pytest.approx((r1, c1, c2), rel=1e-3)


def test_filter_values_refuse_a_lossless_node():
    low, high = 2 * np.pi * 1e4, 2 * np.pi * 1e8
    with pytest.raises(MeasureError):
        model_params.filter_values(low, 1j * low * 50e-12, high, 1j * high * 3e-12)


def test_frequency_counts_edges_in_the_window():
    time = np.arange(0, 200e-9, 0.05e-9)
    clock = (np.sin(2 * np.pi * 125e6 * time) > 0).astype(float)
    assert model_params.frequency(time, clock, 10e-9, 190e-9) == pytest.approx(125e6, rel=1e-3)
    assert model_params.frequency(time, np.zeros(len(time)) + clock * 0 + (time > 1e-7), 0, 2e-7) == 0.0


def write(path, text):
    path.write_text(text)
    return path


def test_read_edges(tmp_path):
    ref, out, singles = model_bench.read_edges(write(tmp_path / "a", "end 100.0\nref 20.0\nen 50.0\nout 60.0\nout 68.0\n"))
    assert ref == pytest.approx([20e-9])
    assert out == pytest.approx([60e-9, 68e-9])
    assert singles == pytest.approx({"end": 100e-9, "en": 50e-9})


@pytest.mark.parametrize("text", ["end 100\nref 20\nout 6x0\nen 5\n", "end 100\nref 20\n", "end 100\nen 5\nen 6\n",
                                  "end 100\nen 5\nclk 3\n", "end 100\nen 5\nout\n"])
def test_read_edges_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        model_bench.read_edges(write(tmp_path / "b", text))


def test_kvco_at_finds_the_segment():
    table = [(0.3, 0.0), (0.4, 50e6), (0.5, 117e6), (0.6, 190e6)]
    slope, volts = model_bench.kvco_at(table)
    assert slope == pytest.approx(730e6)
    assert volts == pytest.approx(0.5 + 8e6 / 730e6)
    with pytest.raises(MeasureError):
        model_bench.kvco_at(table[:2])


def test_acquisition_is_the_first_edge_within_one_percent():
    step = 8e-9
    periods = np.concatenate((np.full(40, 10e-9), np.full(100, step)))
    out = 50e-9 + np.cumsum(periods)
    assert model_bench.acquisition_ns(out, 50e-9, step) == pytest.approx((out[43] - 50e-9) * 1e9)
    with pytest.raises(MeasureError):
        model_bench.acquisition_ns(50e-9 + np.cumsum(np.full(50, 10e-9)), 50e-9, step)

