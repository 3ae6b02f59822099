import pytest

from measure import MeasureError, fast_lock_study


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
