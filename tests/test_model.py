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



def test_phase_margin_known_answer():
    # With C1 = 15 C2 the zero and pole sit a factor of 4 either side of 1 / sqrt(tau_z tau_p), and
    # a loop gain of 4 / (N C_sum w^2) there puts the crossover on that point.
    r1, c1, c2, n = 2e3, 45e-12, 3e-12, 2
    omega = 1 / np.sqrt(r1 * c1 * r1 * c1 * c2 / (c1 + c2))
    icp = 40e-6
    kvco = n * (c1 + c2) * omega ** 2 / 4 / icp
    crossover, margin = model_params.phase_margin(icp, kvco, r1, c1, c2, n)
    assert crossover == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert margin == pytest.approx(np.degrees(np.arctan(4) - np.arctan(0.25)), abs=1e-6)
    _, delayed = model_params.phase_margin(icp, kvco, r1, c1, c2, n, delay=8e-9)
    assert delayed == pytest.approx(margin - np.degrees(omega * 8e-9), abs=1e-6)


def test_phase_margin_of_the_plan_loop():
    crossover, margin = model_params.phase_margin(40e-6, 600e6, 2.6e3, 49e-12, 3e-12, 2, 8e-9)
    assert crossover == pytest.approx(4.7e6, rel=0.01)
    assert margin == pytest.approx(49.3, abs=0.1)


def test_phase_margin_refuses_bad_values():
    with pytest.raises(MeasureError):
        model_params.phase_margin(40e-6, 600e6, 2.6e3, 0.0, 3e-12, 2, 8e-9)
    with pytest.raises(MeasureError):
        model_params.phase_margin(40e-6, 600e6, 2.6e3, 49e-12, 3e-12, 2, -1e-9)
    with pytest.raises(MeasureError):
        model_params.phase_margin(1e-12, 1.0, 2.6e3, 49e-12, 3e-12, 2)


def precharge_waveforms(v_pre=0.48, i_pre=300e-6, c1=49e-12, c2=3e-12, t_en=20e-9, t_start=0.3e-9, t_release=1e-9):
    """EN, DONE, VZ and VCTL of a constant current into the C1 node until VZ reaches v_pre, with
    VCTL following through R1 C2."""
    r1, step = 2.6e3, 1e-12
    time = np.arange(0, 200e-9, step)
    vz, vctl = np.zeros(len(time)), np.zeros(len(time))
    stop = None
    for i in range(1, len(time)):
        on = time[i] >= t_en + t_start and stop is None
        current = i_pre if on else 0.0
        through = (vz[i - 1] - vctl[i - 1]) / r1
        vz[i] = vz[i - 1] + (current - through) / c1 * step
        vctl[i] = vctl[i - 1] + through / c2 * step
        if on and vz[i] >= v_pre:
            stop = time[i]
    en = np.where(time >= t_en, 1.2, 0.0)
    done = np.where(time >= stop + t_release, 1.2, 0.0)
    return time, en, done, vz, vctl, stop


def test_precharge_values_known_answer():
    time, en, done, vz, vctl, stop = precharge_waveforms()
    found = model_params.precharge_values(time, en, done, vz, vctl, 49e-12, 3e-12, 0.6)
    assert found["v_pre"] == pytest.approx(0.48, abs=1e-3)
    assert found["i_pre"] == pytest.approx(300e-6, rel=0.01)
    assert found["t_start_ns"] == pytest.approx(0.3, abs=0.01)
    assert found["t_release_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["release_ns"] == pytest.approx((stop + 1e-9 - 20e-9) * 1e9, abs=0.01)


def test_precharge_values_refuse_a_missing_done():
    time, en, done, vz, vctl, _ = precharge_waveforms()
    with pytest.raises(MeasureError):
        model_params.precharge_values(time, en, np.zeros(len(time)), vz, vctl, 49e-12, 3e-12, 0.6)
    with pytest.raises(MeasureError):
        model_params.precharge_values(time, np.zeros(len(time)), done, vz, vctl, 49e-12, 3e-12, 0.6)
    with pytest.raises(MeasureError):
        model_params.precharge_values(time, en, done, np.zeros(len(time)), np.zeros(len(time)), 49e-12, 3e-12, 0.6)


def ring_waveforms(first_rise=150e-9, period=10e-9, div_on_second=True):
    """EN at 20 ns, VCTL ramping 2.5 mV/ns, CK still until first_rise, and DIV halving CK from the
    state given."""
    time = np.arange(0, 300e-9, 10e-12)
    en = np.where(time >= 20e-9, 1.2, 0.0)
    vctl = 2.5e6 * time
    running = time >= first_rise
    phase = np.where(running, (time - first_rise) / period, 0.0)
    ck = np.where(running & (phase % 1 < 0.5), 1.2, 0.0)
    div = np.where(running & ((np.floor(phase) + (1 if div_on_second else 0)) % 2 == 0), 1.2, 0.0)
    return time, en, ck, div, vctl


def test_ring_start_known_answer():
    for div_on_second, state in ((True, 1.0), (False, 0.0)):
        time, en, ck, div, vctl = ring_waveforms(div_on_second=div_on_second)
        found = model_params.ring_start(time, en, ck, div, vctl, 0.6, 0.6)
        assert found["v_ring_start"] == pytest.approx(0.375, abs=1e-3)
        assert found["div_start"] == state


def test_ring_start_refuses_a_still_ring():
    time, en, ck, div, vctl = ring_waveforms()
    with pytest.raises(MeasureError):
        model_params.ring_start(time, en, np.zeros(len(time)), div, vctl, 0.6, 0.6)
    with pytest.raises(MeasureError):
        model_params.ring_start(time, en, ck, np.zeros(len(time)), vctl, 0.6, 0.6)


def test_read_params(tmp_path):
    names = ["T_RISE_NS", "T_FALL_NS", "WIDTH_NS", "T_CQ_NS", "T_RST_NS", "T_DIV_NS", "R1", "C1", "C2", "TAU_VCO_NS",
             "V_RING_START", "DIV_START"]
    text = "// header\n" + "".join(f"localparam real {name} = {index + 1.5:g};\n" for index, name in enumerate(names))
    params = model_bench.read_params(write(tmp_path / "p.svh", text))
    assert params["R1"] == 7.5 and params["TAU_VCO_NS"] == 10.5
    with pytest.raises(MeasureError):
        model_bench.read_params(write(tmp_path / "q.svh", text.replace("localparam real R1", "localparam R1")))
    with pytest.raises(MeasureError):
        model_bench.read_params(write(tmp_path / "r.svh", text.replace("localparam real C2 = 9.5;\n", "")))
    with pytest.raises(MeasureError):
        model_bench.read_params(tmp_path / "missing.svh")


def test_voltage_and_frequency_from_the_vco_table():
    table = [(0.3, 0.0), (0.4, 50e6), (0.5, 117e6), (0.6, 190e6)]
    assert model_bench.voltage_at(table, 100e6) == pytest.approx(0.4 + 0.1 * 50 / 67)
    assert model_bench.frequency_at(table, model_bench.voltage_at(table, 100e6)) == pytest.approx(100e6)
    with pytest.raises(MeasureError):
        model_bench.voltage_at(table, 200e6)


def test_sweep_figures_pick_the_worst_in_either_order():
    runs = [{"lock_ns": 300, "tie_pp_ps": 140}, {"lock_ns": 420, "tie_pp_ps": 151}, {"lock_ns": 330, "tie_pp_ps": 149}]
    for order in (runs, runs[::-1]):
        found = model_bench.sweep_figures(300, order)
        assert found["lock_worst_ns"] == 420
        assert found["lock_spread_pct"] == pytest.approx(40)
        assert found["tie_fail_pct"] == pytest.approx(100 / 3)
    with pytest.raises(MeasureError):
        model_bench.sweep_figures(300, [])


def test_step_response_with_every_edge_in_the_band():
    # A loop that is already on the new reference after the step settles at its first edge.
    ref = np.arange(20e-9, 6000e-9, 32e-9)
    out = np.arange(21e-9, 6000e-9, 8e-9)
    settle, peak = model_bench.step_response(ref, out, {"step": 3000e-9, "end": 6000e-9})
    assert settle == pytest.approx((out[out >= 3000e-9][0] - 3000e-9) * 1e9)
    assert peak == pytest.approx(0, abs=1e-3)


def test_bias_kick_known_answer():
    # A ring at 100 MHz on a steady VCTL whose frequency steps up by 1 MHz for 100 ns after the
    # request falls at 100 ns; with 500 MHz/V that is a 2 mV offset.
    step = 10e-12
    time = np.arange(0, 600e-9, step)
    frequency = np.where((time >= 100e-9) & (time < 200e-9), 101e6, 100e6)
    phase = np.cumsum(frequency) * step
    ck = np.where(phase % 1 < 0.5, 1.2, 0.0)
    vctl = np.full(len(time), 0.5)
    kick = model_params.bias_kick(time, ck, vctl, 100e-9, 500e6, 0.6, length=300e-9, tail=50e-9)
    assert kick[0][0] == 0.0 and kick[-1][0] == pytest.approx(300.0)
    values = dict(kick)
    assert values[50.0] == pytest.approx(2e-3, rel=0.05)
    assert values[150.0] == pytest.approx(0.0, abs=1e-4)


def test_bias_kick_refuses_a_short_run():
    time = np.arange(0, 300e-9, 10e-12)
    ck = np.where((time * 100e6) % 1 < 0.5, 1.2, 0.0)
    with pytest.raises(MeasureError):
        model_params.bias_kick(time, ck, np.full(len(time), 0.5), 100e-9, 500e6, 0.6)
