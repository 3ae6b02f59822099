"""layout/rules.py on small layouts with known answers either side of each bound."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rule_layouts as cases

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)


def measure(path):
    layout, top = rules.load(str(path))
    return layout, top


def spacing(path, name):
    layout, top = measure(path)
    _, layer, space, wider, run = next(rule for rule in rules.SPACING if rule[0] == name)
    return rules.wide_spacing(layout, top, layer, space, wider, run)


# LU.b
def test_nplus_just_inside_reach(tmp_path):
    count, worst = rules.tie_distance(*measure(cases.nplus_at(tmp_path / "in.gds", 19.9)))
    assert count == 0
    assert worst == pytest.approx(19.9, abs=0.01)


def test_nplus_just_outside_reach(tmp_path):
    count, worst = rules.tie_distance(*measure(cases.nplus_at(tmp_path / "out.gds", 20.1)))
    assert count == 1
    assert worst == pytest.approx(20.1, abs=0.01)


def test_every_part_of_a_long_strip_counts(tmp_path):
    # The strip touches the tie's reach near its start, but its far end is 24.5 um away.
    count, worst = rules.tie_distance(*measure(cases.long_nplus(tmp_path / "strip.gds", 24.0)))
    assert count == 1
    assert worst == pytest.approx(24.5, abs=0.01)


def test_nplus_in_nwell_is_no_fet(tmp_path):
    count, worst = rules.tie_distance(*measure(cases.nplus_in_nwell(tmp_path / "ntap.gds")))
    assert (count, worst) == (0, 0.0)


def test_no_tie_at_all(tmp_path):
    count, worst = rules.tie_distance(*measure(cases.no_tie(tmp_path / "bare.gds")))
    assert count == 1
    assert worst == float("inf")


# wide-line spacing
def test_metal1_space_under_bound(tmp_path):
    count, closest = spacing(cases.beside_line(tmp_path / "m1.gds", "Metal1", 0.35, 0.21, 5), "M1.e")
    assert count == 1
    assert closest == pytest.approx(0.21, abs=1e-6)


def test_metal1_space_over_bound(tmp_path):
    count, closest = spacing(cases.beside_line(tmp_path / "m1.gds", "Metal1", 0.35, 0.23, 5), "M1.e")
    assert count == 0
    assert closest == pytest.approx(0.23, abs=1e-6)


def test_metal1_narrow_line_is_not_wide(tmp_path):
    count, closest = spacing(cases.beside_line(tmp_path / "m1.gds", "Metal1", 0.3, 0.21, 5, 0.3), "M1.e")
    assert (count, closest) == (0, None)


def test_metal1_short_run_is_free(tmp_path):
    count, _ = spacing(cases.beside_line(tmp_path / "m1.gds", "Metal1", 0.35, 0.21, 0.9), "M1.e")
    assert count == 0


def test_very_wide_line_half_micron(tmp_path):
    count, closest = spacing(cases.beside_line(tmp_path / "w.gds", "Metal1", 10.5, 0.5, 11), "M1.f")
    assert count == 1
    assert closest == pytest.approx(0.5, abs=1e-6)


def test_very_wide_line_seven_tenths(tmp_path):
    count, _ = spacing(cases.beside_line(tmp_path / "w.gds", "Metal1", 10.5, 0.7, 11), "M1.f")
    assert count == 0


def test_metal3_bound_both_sides(tmp_path):
    under, _ = spacing(cases.beside_line(tmp_path / "a.gds", "Metal3", 0.45, 0.23, 3), "M3.e")
    over, _ = spacing(cases.beside_line(tmp_path / "b.gds", "Metal3", 0.45, 0.25, 3), "M3.e")
    assert (under, over) == (1, 0)


def test_topmetal2_bound_both_sides(tmp_path):
    under, _ = spacing(cases.beside_line(tmp_path / "a.gds", "TopMetal2", 6, 4.9, 60, 2), "TM2.bR")
    over, _ = spacing(cases.beside_line(tmp_path / "b.gds", "TopMetal2", 6, 5.1, 60, 2), "TM2.bR")
    assert (under, over) == (1, 0)


# whole script, as make test runs it
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(*paths):
    return subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, check=False)


def test_script_passes_clean_layout(tmp_path):
    result = run(cases.nplus_at(tmp_path / "ok.gds", 10))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b: 0 violations" in result.stdout


def test_script_fails_on_violation(tmp_path):
    result = run(cases.nplus_at(tmp_path / "ok.gds", 10), cases.nplus_at(tmp_path / "far.gds", 20.1))
    assert result.returncode == 1
    assert "rules: 1 violations in 2 files" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode == 2


def test_script_fails_on_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(garbled)
    assert result.returncode == 2


def test_script_fails_with_no_file():
    assert run().returncode == 2
