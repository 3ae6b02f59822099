import numpy as np
import pytest

import generate
from measure import MeasureError, edges, raw, testmode

THRESHOLD = generate.VDD / 2


def read(path):
    data = raw.read(path)
    bits = [data.vector(f"count{place}") for place in range(8)]
    return data, bits


def test_count_bits_in_order(tmp_path):
    # 67 reads as 194 with the bits reversed.
    data, bits = read(generate.testmode_raw(tmp_path / "testmode.raw", count=67))
    count, when = testmode.read_count(data.time, data.vector("done"), bits, THRESHOLD)
    assert count == 67
    assert when == pytest.approx(2.35e-6, abs=100e-12)


@pytest.mark.parametrize("counts", [(64, 70), (70, 64)])
def test_first_done_is_read(tmp_path, counts):
    pulses = [(1.2e-6, 1.5e-6, counts[0]), (2.0e-6, 2.4e-6, counts[1])]
    data, bits = read(generate.testmode_raw(tmp_path / "testmode.raw", pulses=pulses))
    count, _ = testmode.read_count(data.time, data.vector("done"), bits, THRESHOLD)
    assert count == counts[0]
    count, _ = testmode.read_count(data.time, data.vector("done"), bits, THRESHOLD, after=1.6e-6)
    assert count == counts[1]


def test_done_never_rises(tmp_path):
    data, bits = read(generate.testmode_raw(tmp_path / "testmode.raw", done_at=3e-6))
    with pytest.raises(MeasureError, match="done never rises"):
        testmode.read_count(data.time, data.vector("done"), bits, THRESHOLD)


def test_expected_from_the_window_periods(tmp_path):
    # DIV runs at 10 ns until just before the window and at 15.5 ns inside it.
    path = generate.testmode_raw(tmp_path / "testmode.raw", div_period=15.5e-9, early_period=10e-9)
    data = raw.read(path)
    div = edges.rising(data.time, data.vector("div"))
    assert testmode.expected_count(div, 100e-9) == pytest.approx(1024 / 15.5, abs=1e-3)


def test_too_few_div_edges():
    with pytest.raises(MeasureError, match="too few"):
        testmode.expected_count(np.array([1.2e-6]), 100e-9)


def test_count_error():
    assert testmode.figures(67, 1024 / 15.5)["count_error"] == pytest.approx(67 - 1024 / 15.5)
    assert testmode.figures(65, 1024 / 15.5)["count_error"] == pytest.approx(1024 / 15.5 - 65)


@pytest.mark.parametrize("passed", [True, False])
def test_pass_read_with_the_count(tmp_path, passed):
    data, _ = read(generate.testmode_raw(tmp_path / "testmode.raw", passed=passed))
    assert testmode.level(data.time, data.vector("pass"), THRESHOLD, 2.35e-6 + 1e-9) == int(passed)
    assert testmode.level(data.time, data.vector("done"), THRESHOLD, 2.35e-6 + 1e-9) == 1
    assert testmode.level(data.time, data.vector("done"), THRESHOLD, 2.0e-6) == 0


def test_level_after_the_run(tmp_path):
    data, _ = read(generate.testmode_raw(tmp_path / "testmode.raw"))
    with pytest.raises(MeasureError, match="ends before"):
        testmode.level(data.time, data.vector("done"), THRESHOLD, 3e-6)
