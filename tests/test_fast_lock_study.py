from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError, fast_lock_study, model_bench


def figures(lock, tie, step):
    return {"lock_ns": lock, "tie_pp_ps": tie, "lock_step_ps": step}


def test_summary_keeps_the_first_instant_and_the_worst_of_all():
    runs = [figures(550, 142, 21), figures(612, 151, 18), figures(534, 149, 24), figures(560, 130, 20)]
    found = fast_lock_study.summary(runs)
    assert found == pytest.approx({"lock": 550, "worst": 612, "best": 534, "tie": 142, "v": 21, "fail": 25})
    # the same runs with the worst first
    found = fast_lock_study.summary([runs[1], runs[0]] + runs[2:])
    assert (found["lock"], found["worst"], found["best"], found["tie"]) == (612, 612, 534, 151)


def test_summary_of_no_runs_fails():
    with pytest.raises(MeasureError):
        fast_lock_study.summary([])


def test_corner_name_drops_the_release_suffix_only():
    assert fast_lock_study.corner_name("build/study/spec/model/slow_release_1.0") == "slow"
    assert fast_lock_study.corner_name("spec/model/ff_cold_bcs_release_1.0") == "ff_cold_bcs"
    assert fast_lock_study.corner_name("spec/model/ff_cold_bcs") == "ff_cold_bcs"
    assert fast_lock_study.corner_name("spec/model/slow_en_at_66n") == "slow_en_at_66n"


def test_corner_folder(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError):
        fast_lock_study.corner_folder(tmp_path / "run")
    (folder / "loop_params.svh").write_text("")
    assert fast_lock_study.corner_folder(tmp_path / "run") == folder
    other = tmp_path / "run" / "spec" / "model" / "slow"
    other.mkdir()
    (other / "loop_params.svh").write_text("")
    with pytest.raises(MeasureError):
        fast_lock_study.corner_folder(tmp_path / "run")


def test_a_run_without_tables_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "loop_params.svh").write_text("")
    with pytest.raises(MeasureError):
        fast_lock_study.Corner(tmp_path / "run", tmp_path / "work")


def test_every_mean_has_its_own_tag():
    means = fast_lock_study.aligned_means(["start", "aligned", "trim", "damping", "period", "own", "passes"])
    tags = [mean.tag for mean in means]
    assert len(set(tags)) == len(tags)
    assert len({mean.label for mean in means}) == len(means)


def test_passes_as_the_controller_runs_them():
    corner = SimpleNamespace(precharge_at=lambda fraction: {"v_pre": 0.43, "i_pre": 290e-6, "t_start_ns": 8.0,
                                                            "t_release_ns": 1.0})
    reference = SimpleNamespace(vco=[(0.4, 65e6), (0.6, 185e6)], model=SimpleNamespace(params={"C1": 49e-12}))
    means = [mean for mean in fast_lock_study.aligned_means(["passes"]) if mean.pass_falls]
    assert means
    options = fast_lock_study.mean_plusargs(means[0], corner, None, reference)
    assert (options["trim"], options["trim_k"], options["trim_band_pct"], options["pass_falls"], options["arm_edges"]) \
        == (2, 2, 0.0, 3, 4)
    assert options["trim_passes"] == means[0].trim_passes


def test_trim_current_is_f_c1_over_kvco_16_ns_k():
    reference = SimpleNamespace(vco=[(0.4, 65e6), (0.6, 185e6)], model=SimpleNamespace(params={"C1": 49e-12}))
    assert fast_lock_study.trim_current(reference, 4) == pytest.approx(125e6 * 49e-12 / (600e6 * 16e-9 * 4))


def release_run(start, passes=0, offset=0.0):
    """A model run's edges: REF every 32 ns, CLKOUT from start on the 8 ns grid offset by offset, and
    a few ring edges well off the grid before start, as the trim's passes leave them."""
    ref = 20e-9 + 32e-9 * np.arange(60)
    before = start - 40e-9 + 9.1e-9 * np.arange(3)
    after = 20e-9 + 8e-9 * np.arange(int(np.ceil((start - 20e-9) / 8e-9)), 240) + offset
    singles = {"en": 50e-9, "end": ref[-1], "start": after[0], "period": 8.016e-9, "first_up": start + 0.3e-9,
               "first_dn": start + 0.35e-9}
    if passes:
        singles["passes"] = passes
    return ref, np.concatenate([before, after]), singles


def test_aligned_lock_is_the_first_edge_after_the_final_release():
    ref, out, singles = release_run(300e-9, passes=3, offset=40e-12)
    found = model_bench.aligned_lock_figures(ref, out, singles)
    assert found["lock_ns"] == pytest.approx((singles["start"] - singles["en"]) * 1e9)
    assert np.isnan(found["lock_step_ps"])
    assert found["tie_pp_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["release_error_pct"] == pytest.approx((8 / 8.016 - 1) * 100)
    assert found["e0_ps"] == pytest.approx(50.0)
    assert found["passes"] == 3


def test_version_2_runs_are_measured_on_every_edge():
    ref, out, singles = release_run(300e-9)
    del singles["start"]
    found = model_bench.aligned_lock_figures(ref, out, singles)
    assert found["passes"] == 0
    assert found["lock_ns"] == pytest.approx((out[3] - singles["en"]) * 1e9)
    assert not np.isnan(found["lock_step_ps"])


def test_case_summary_counts_failed_runs_over_the_limit():
    run = {"lock_ns": 300.0, "tie_pp_ps": 120.0, "lock_step_ps": float("nan"), "release_error_pct": 0.1,
           "e0_ps": 50.0, "passes": 2}
    worse = dict(run, lock_ns=340.0, tie_pp_ps=151.0, lock_step_ps=30.0)
    case = fast_lock_study.case_summary([run, worse, "the loop model failed"])
    assert (case["over"], case["failed"], case["instants"]) == (2, 1, 3)
    assert (case["lock_worst"], case["lock_spread"], case["tie_worst"]) == (340.0, 40.0, 151.0)
    assert fast_lock_study.span(case["v"]) == "30 (1 unknown)"
    assert fast_lock_study.span([1.0, 2.5], "{:.1f}") == "1.0 to 2.5"


def test_release_and_trim_plusargs(tmp_path):
    path = tmp_path / "release.txt"
    path.write_text("run_delay_ns 0.12\nring_first_ns 0.31\nring_short_ns 0.388\n")
    release = model_bench.read_release(path)
    assert model_bench.release_plusargs(release) == {"aligned": 1, "run_delay_ns": "0.1200", "ring_first_ns": "0.3100",
                                                    "ring_short_ns": "0.3880"}
    path.write_text("ring_short_ns 0.388\n")
    with pytest.raises(MeasureError):
        model_bench.read_release(path)
    path.write_text("e0_ns 0.05\nskew 1\n")
    with pytest.raises(MeasureError):
        model_bench.read_release(path)
    assert model_bench.trim_plusargs(2, 129e-6, 4)["trim_i"] == "1.290000e-04"
    with pytest.raises(MeasureError):
        model_bench.trim_plusargs(3, 129e-6)


def release_waveforms(e0, short, arm=20e-9, edge_n=34.3e-9, step=5e-12):
    """EN_PFD, REF2X at the PFD and DIV of an aligned start, with DIV's first rise e0 after edge N and
    its first period short by short, on a 1 V swing."""
    time = np.arange(0.0, 140e-9, step)
    en_pfd = (time > edge_n - 14e-9).astype(float)
    ref2x = ((time - (edge_n - 16e-9)) % 16e-9 < 1.5e-9).astype(float)
    rises = edge_n + e0 + np.concatenate([[0.0], 16e-9 - short + 16e-9 * np.arange(6)])
    div = np.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + 8e-9)] = 1.0
    return time, en_pfd, ref2x, div, arm


@pytest.mark.parametrize("e0", [21e-12, -6e-12, 0.4e-9])
def test_release_values_from_the_block_waveforms(e0):
    time, en_pfd, ref2x, div, arm = release_waveforms(e0, 0.388e-9)
    found = model_bench.release_values(time, en_pfd, ref2x, div, arm, 0.5)
    assert found["e0_ns"] == pytest.approx(e0 * 1e9, abs=0.006)
    assert found["ring_short_ns"] == pytest.approx(0.388, abs=0.006)
    assert found["pfd_lead_ns"] == pytest.approx(14.0, abs=0.006)


def test_release_values_refuse_a_divider_that_never_starts():
    time, en_pfd, ref2x, div, arm = release_waveforms(21e-12, 0.388e-9)
    with pytest.raises(MeasureError):
        model_bench.release_values(time, en_pfd, ref2x, np.zeros_like(div), arm, 0.5)
    with pytest.raises(MeasureError):
        model_bench.release_values(time, np.zeros_like(en_pfd), ref2x, div, arm, 0.5)


def test_enable_figures_count_the_runs_over_the_limit():
    runs = [{"lock_ns": 300.0, "tie_pp_ps": 140.0}, {"lock_ns": 420.0, "tie_pp_ps": 151.0},
            {"lock_ns": 330.0, "tie_pp_ps": 150.0}]
    assert model_bench.enable_figures(runs) == {"lock_worst_ns": 420.0, "tie_worst_ps": 151.0, "tie_over_150": 1}
    with pytest.raises(MeasureError):
        model_bench.enable_figures([])
