import os
import subprocess
import sys
from pathlib import Path

import pytest

import generate

ROOT = Path(__file__).resolve().parent.parent


def post(module, folder, **environment):
    done = subprocess.run([sys.executable, "-m", f"measure.{module}"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)} | environment, timeout=60)
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return done, values


def test_pll_post(tmp_path):
    ref, out, _ = generate.pll_edges(lock_edge=100, tones=[(25e6, 40e-12, 0.3)])
    generate.pll_raw(tmp_path / "pll.raw", ref, out)
    done, values = post("pll_post", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["lock_ns"] == pytest.approx((out[100] - generate.EN_RISE) * 1e9, abs=1e-3)
    assert values["tie_ripple_ps"] == pytest.approx(40, abs=0.5)
    assert values["ref_to_out_ps"] == pytest.approx(600, abs=2)
    assert values["kick_mv"] == pytest.approx(0, abs=1e-9)
    assert "e0_ps" in values and "release_error_pct" in values
    assert done.stdout.splitlines()[-1] == "source: schematic"


def test_pll_post_prints_an_unknown_step(tmp_path):
    ref, out, _ = generate.pll_edges(lock_edge=0, residue=90e-12)
    generate.pll_raw(tmp_path / "pll.raw", ref, out)
    done, values = post("pll_post", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["lock_ns"] == pytest.approx((out[0] - generate.EN_RISE) * 1e9, abs=1e-3)
    assert "lock_step_ps" not in values
    assert "lock_step_ps: unknown" in done.stdout.splitlines()


def test_pll_post_ascii_and_extraction(tmp_path):
    ref, out, _ = generate.pll_edges(lock_edge=100)
    generate.pll_raw(tmp_path / "pll.raw", ref, out, sample=50e-12, binary=False)
    (tmp_path / "cells.spice").write_text("* The cells of bench pll\n* pfd, extracted by Magic\n.subckt pfd a b\n.ends\n"
                                          "* vco\n.subckt vco a b\n.ends\n* cp, extracted by Magic\n.subckt cp a b\n.ends\n")
    done, values = post("pll_post", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["lock_ns"] == pytest.approx((out[100] - generate.EN_RISE) * 1e9, abs=1e-3)
    assert done.stdout.splitlines()[-1] == "source: extraction (pfd, cp), schematic (vco)"


def test_testmode_post(tmp_path):
    generate.testmode_raw(tmp_path / "testmode.raw", count=67, div_period=15.5e-9)
    done, values = post("testmode_post", tmp_path, SIGNOFF_VDD="1.2")
    assert done.returncode == 0, done.stderr
    assert values == pytest.approx({"count": 67, "expected": 1024 / 15.5, "count_error": 67 - 1024 / 15.5,
                                    "done": 1, "pass": 1}, abs=1e-3)


@pytest.mark.parametrize("module, name", [("pll_post", "pll.raw"), ("testmode_post", "testmode.raw")])
@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "no vector"])
def test_bad_raw_fails_with_one_line(tmp_path, module, name, damage):
    generate.main(tmp_path / "cases")
    whole = (tmp_path / "cases" / name).read_bytes()
    if damage == "truncated":
        (tmp_path / name).write_bytes(whole[: len(whole) // 2])
    elif damage == "garbled":
        (tmp_path / name).write_bytes(whole[:150] + b"\x00\xff garbage" * 4 + whole[150:])
    elif damage == "no vector":
        (tmp_path / name).write_bytes(whole.replace(b"\tv(ref)\t", b"\tv(rf)\t").replace(b"\tdiv\t", b"\tdvi\t"))
    done, values = post(module, tmp_path)
    assert done.returncode != 0
    assert values == {}
    assert len(done.stderr.strip().splitlines()) == 1
    assert name in done.stderr or "no vector" in done.stderr


def test_no_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "measure.pll_post"], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
