import pytest

from measure import MeasureError, model_compare


def run_folder(root, rows, source="extraction"):
    (root / "spec" / "pll" / "typ").mkdir(parents=True)
    (root / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(rows))
    (root / "spec" / "pll" / "typ" / "post.log").write_text(f"lock_ns = 1\nsource: {source}\n")
    return root


def test_prints_both_lock_times_and_the_difference(tmp_path, capsys):
    model = run_folder(tmp_path / "model", ["model_lock_time_corners,typ,900,ns,schematic\n"])
    pll = run_folder(tmp_path / "pll", ["lock_time,typ,1000,ns,schematic\n", "lock_time,slow,1300,ns,schematic\n"])
    model_compare.main([str(model), str(pll), "typ"])
    out = capsys.readouterr().out
    assert "model 900.0 ns (source: model)" in out
    assert "transistors 1000.0 ns (source: extraction)" in out
    assert "model_lock_error_pct = 10.00" in out


@pytest.mark.parametrize("rows", [[], ["lock_time,typ,1000,ns,x\n", "lock_time,typ,1001,ns,x\n"], ["lock_time,typ,abc,ns,x\n"]])
def test_missing_doubled_or_garbled_values_fail(tmp_path, rows):
    model = run_folder(tmp_path / "model", ["model_lock_time_corners,typ,900,ns,schematic\n"])
    pll = run_folder(tmp_path / "pll", rows)
    with pytest.raises(MeasureError):
        model_compare.main([str(model), str(pll), "typ"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_compare.main([str(tmp_path / "none"), str(tmp_path / "none"), "typ"])
