import pytest

from measure import MeasureError, show


def run_folder(tmp_path, post_log=True):
    run = tmp_path / "spec" / "pll" / "typ"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Note: no compatibility mode\npower_mw = 0.228\nvdda#branch  -1e-4\n")
    if post_log:
        (run / "post.log").write_text("lock_ns = 512.5\ntie_pp_ps = 131\nsource: extraction\n")
    (run / "cells.spice").write_text("* The cells\n* cp, extracted by Magic\n.subckt cp a\n.ends\n* vco\n.subckt vco a\n.ends\n")
    return run


def test_figures_of_deck_and_post_with_their_source(tmp_path):
    run_folder(tmp_path)
    lines = show.show(tmp_path, "pll")
    assert lines == [
        "power_mw = 0.228",
        "lock_ns = 512.5",
        "tie_pp_ps = 131",
        "source of the pll figures at typ: extraction (cp), schematic (vco)",
    ]


def test_deck_alone(tmp_path):
    run_folder(tmp_path, post_log=False)
    assert len(show.show(tmp_path, "pll")) == 2


def test_missing_log(tmp_path):
    run = run_folder(tmp_path)
    (run / "run.log").unlink()
    (run / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        show.show(tmp_path, "pll")


@pytest.mark.parametrize("runs", [0, 2])
def test_one_run_expected(tmp_path, runs):
    for index in range(runs):
        (tmp_path / "spec" / "pll" / f"corner{index}").mkdir(parents=True)
    with pytest.raises(MeasureError, match=f"holds {runs} runs"):
        show.show(tmp_path, "pll")


def test_no_figures(tmp_path):
    run = run_folder(tmp_path, post_log=False)
    (run / "run.log").write_text("garbled \x00 output\n")
    with pytest.raises(MeasureError, match="no figures"):
        show.show(tmp_path, "pll")
