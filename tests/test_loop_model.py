import shutil
import subprocess

import numpy as np
import pytest

from measure import model_bench

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

R1, C1, C2 = 2.6e3, 49e-12, 3e-12

FILTER_TB = """
`timescale 1ns/1fs
module filter_tb;
    real current, current_z, kick_charge, r1_scale, vctl, vz;
    int  kicks;
    lpf #(.R1(2.6e3), .C1(49e-12), .C2(3e-12))
        u_lpf (.current(current), .current_z(current_z), .kick_charge(kick_charge), .kicks(kicks),
               .r1_scale(r1_scale), .vctl(vctl), .vz(vz));
    initial begin
        current = 0.0; current_z = 0.0; kick_charge = 0.0; kicks = 0; r1_scale = 1.0;
        // Off the filter's 10 ps grid, so each display shows the update at the step before.
        #10 current_z = 300e-6;
        #20.005 $display("result %.9e %.9e", vctl, vz);
        current_z = 0.0; current = -40e-6; r1_scale = 0.5;
        #5 $display("result %.9e %.9e", vctl, vz);
        $finish;
    end
endmodule
"""

PRECHARGE_TB = """
`timescale 1ns/1fs
module precharge_tb;
    logic en, hold;
    real  current, vz;
    precharge #(.V_PRE(0.45), .I_PRE(300e-6), .T_START_NS(0.2), .T_RELEASE_NS(1.0)) u_precharge
        (.en(en), .vz(vz), .current(current), .hold(hold));
    // VZ as a bare 50 pF
    always #0.01 vz = vz + current * 0.01e-9 / 50e-12;
    initial begin
        en = 1'b0; vz = 0.0;
        #10 en = 1'b1;
        @(negedge hold) $display("result %.6f %.6f", $realtime, vz);
        #5 $display("result %.9e", current);
        $finish;
    end
endmodule
"""


def simulate(tmp_path, text, top, sources):
    bench = tmp_path / f"{top}.sv"
    bench.write_text(text)
    target = tmp_path / f"{top}.vvp"
    files = [str(model_bench.ROOT / "model" / name) for name in sources] + [str(bench)]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)] + files, check=True)
    result = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, check=True)
    return [[float(field) for field in line.split()[1:]] for line in result.stdout.splitlines()
            if line.startswith("result ")]


def exact(vctl, vz, current, current_z, r1, t):
    """Both capacitor voltages after t of constant currents into VCTL and VZ."""
    tau = r1 * C1 * C2 / (C1 + C2)
    charge = C1 * vz + C2 * vctl + (current + current_z) * t
    end = (current / C2 - current_z / C1) * tau
    difference = end + (vctl - vz - end) * np.exp(-t / tau)
    return (charge + C1 * difference) / (C1 + C2), (charge - C2 * difference) / (C1 + C2)


def test_filter_update_is_exact_for_both_nodes(tmp_path):
    first, second = simulate(tmp_path, FILTER_TB, "filter_tb", ["lpf.sv"])
    assert first == pytest.approx(list(exact(0.0, 0.0, 0.0, 300e-6, R1, 20e-9)), abs=1e-7)
    vctl, vz = exact(0.0, 0.0, 0.0, 300e-6, R1, 20.005e-9)
    assert second == pytest.approx(list(exact(vctl, vz, -40e-6, 0.0, R1 / 2, 4.995e-9)), abs=1e-7)


def test_precharge_stops_at_v_pre_and_releases_after(tmp_path):
    (released, vz), (current,) = simulate(tmp_path, PRECHARGE_TB, "precharge_tb", ["precharge.sv"])
    charge_ns = 0.45 * 50e-12 / 300e-6 * 1e9
    assert released == pytest.approx(10 + 0.2 + charge_ns + 1.0, abs=0.05)
    assert vz == pytest.approx(0.45, abs=1e-3)
    assert current == 0.0


DIVIDER_TB = """
`timescale 1ns/1fs
module divider_tb;
    logic ck, clear, div;
    div2 #(.T_CQ_NS(0.15), .START(1'b1)) u_div (.ck(ck), .clear(clear), .div(div));
    initial begin
        ck = 1'b0; clear = 1'b0;
        #1 clear = 1'b1;
        #1 $display("result %0d", div);
        #2 ck = 1'b1;
        #1 $display("result %0d", div);
        ck = 1'b0; clear = 1'b0;
        #2 ck = 1'b1;
        @(posedge div) $display("result %.6f", $realtime);
        $finish;
    end
endmodule
"""

VCO_TB = """
`timescale 1ns/1fs
module vco_tb;
    logic run, ck;
    real  vctl;
    int   rises;
    vco #(.TAU_NS(1.0)) u_vco (.vctl(vctl), .run(run), .ck(ck));
    always @(posedge ck) begin
        rises = rises + 1;
        $display("result %.6f", $realtime);
    end
    initial begin
        rises = 0; run = 1'b0; vctl = 0.5;
        #100 $display("result %0d", rises);
        run = 1'b1;
        #30 run = 1'b0;
        #20 $finish;
    end
endmodule
"""

SOURCES = ["doubler.sv", "pfd.sv", "cp.sv", "lpf.sv", "vco.sv", "div2.sv", "precharge.sv", "gear.sv", "bias_kick.sv",
           "aligned_start.sv", "trim.sv", "thistle_loop.sv", "lock_tb.sv"]

# A loop of round values: 40 uA with no reset charge, 600 MHz/V through 125 MHz at 0.5 V
PARAMS = {"T_RISE_NS": 0.25, "T_FALL_NS": 0.25, "WIDTH_NS": 1.5, "T_CQ_NS": 0.17, "T_RST_NS": 0.24, "T_DIV_NS": 0.17,
          "R1": 2.6e3, "C1": 49e-12, "C2": 3e-12, "TAU_VCO_NS": 3.2, "V_RING_START": 0.4, "DIV_START": 1}


def write_tables(folder):
    (folder / "pump.table").write_text("0.0 40e-6 40e-6 0\n1.2 40e-6 40e-6 0\n")
    (folder / "vco.table").write_text("0.3 5e6\n0.8 305e6\n")
    (folder / "loop_params.svh").write_text("".join(f"localparam real {k} = {v};\n" for k, v in PARAMS.items()))


def gated_vco_rises(tmp_path, plusargs):
    (tmp_path / "vco.table").write_text("0.3 5e6\n0.8 305e6\n")
    bench = tmp_path / "vco_tb.sv"
    bench.write_text(VCO_TB)
    target = tmp_path / "vco_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "vco_tb", "-o", str(target), str(model_bench.ROOT / "model" / "vco.sv"),
                    str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(target), "+vco_table=vco.table"] + plusargs, cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    return [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("result ")]


def run_loop(tmp_path, **plusargs):
    write_tables(tmp_path)
    target = tmp_path / "loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "lock_tb", "-o", str(target)]
                   + [str(model_bench.ROOT / "model" / name) for name in SOURCES], check=True)
    edges = tmp_path / "run.edges"
    subprocess.run(["vvp", "-n", str(target), f"+edges={edges}", "+pump_table=pump.table", "+vco_table=vco.table"]
                   + [f"+{key}={value}" for key, value in plusargs.items()], cwd=tmp_path, capture_output=True,
                   check=True)
    return model_bench.read_edges(edges)


PRECHARGE = {"v_pre": 0.48, "i_pre": 300e-6, "t_start_ns": 0.2, "t_release_ns": 1.0}


def test_divider_clear_holds_div_low_and_the_next_rise_takes_it_high(tmp_path):
    (low,), (held,), (rise,) = simulate(tmp_path, DIVIDER_TB, "divider_tb", ["div2.sv"])
    assert (low, held) == (0, 0)
    assert rise == pytest.approx(7.15, abs=1e-6)


def test_ungated_ring_ignores_run(tmp_path):
    rises = gated_vco_rises(tmp_path, [])
    assert rises[0] < 8.5
    assert rises[-1] > 140.0


def test_gated_ring_is_still_until_run_and_starts_on_it(tmp_path):
    rises = gated_vco_rises(tmp_path, ["+aligned=1"])
    assert rises[0] == 0
    edges = rises[1:]
    assert edges[0] == pytest.approx(100.0, abs=1e-6)
    assert np.diff(edges) == pytest.approx(8.0, abs=0.02)
    assert edges[-1] < 130.0


@pytest.mark.parametrize("short_ns", [0.4, -1.0])
def test_gated_ring_takes_its_first_period_from_the_block(tmp_path, short_ns):
    edges = gated_vco_rises(tmp_path, ["+aligned=1", f"+ring_short_ns={short_ns}"])[1:]
    assert edges[1] - edges[0] == pytest.approx(8.0 - short_ns, abs=0.02)
    assert edges[2] - edges[1] == pytest.approx(8.0, abs=0.02)


def test_version_2_start_is_unchanged_by_the_new_lines(tmp_path):
    ref, out, singles = run_loop(tmp_path, end_ns=400.0, **PRECHARGE)
    assert "start" not in singles and "passes" not in singles
    assert "period" in singles and "first_up" in singles
    # the ring runs from standstill before the PFD's release
    assert out[0] < singles["release"]


@pytest.mark.parametrize("e0_ns", [-0.56, 0.0, 0.2, 0.8])
def test_aligned_start_places_div_e0_after_edge_n(tmp_path, e0_ns):
    ref, out, singles = run_loop(tmp_path, end_ns=400.0, aligned=1, e0_ns=e0_ns, **PRECHARGE)
    assert out[0] == pytest.approx(singles["start"], abs=1e-15)
    assert (singles["first_dn"] - singles["first_up"]) * 1e9 == pytest.approx(e0_ns, abs=1e-4)
    # edge N is the REF2X rise after the first REF2X fall that follows the release
    edge_n = singles["start"] - (e0_ns - PARAMS["T_DIV_NS"]) * 1e-9
    rises = np.sort(np.concatenate([ref, ref + 16e-9])) + PARAMS["T_RISE_NS"] * 1e-9
    falls = rises + PARAMS["WIDTH_NS"] * 1e-9
    arm = falls[falls > singles["release"]][0]
    assert edge_n == pytest.approx(rises[rises > arm][0], abs=1e-13)


def test_aligned_start_from_the_retimer_and_ring_delays(tmp_path):
    _, _, singles = run_loop(tmp_path, end_ns=400.0, aligned=1, run_delay_ns=0.1, ring_first_ns=0.3, **PRECHARGE)
    assert (singles["first_dn"] - singles["first_up"]) * 1e9 == pytest.approx(0.1 + 0.3 + PARAMS["T_DIV_NS"], abs=1e-4)


@pytest.mark.parametrize("form, k", [(1, 1), (2, 4)])
def test_trim_brings_the_release_within_its_band(tmp_path, form, k):
    current = 125e6 * PARAMS["C1"] / (600e6 * 16e-9 * k)
    ref, out, singles = run_loop(tmp_path, end_ns=1200.0, aligned=1, e0_ns=0.05,
                                 **model_bench.trim_plusargs(form, current, k), **PRECHARGE)
    assert 2 <= singles["passes"] <= 6
    assert abs(8e-9 / singles["period"] - 1) < 0.002
    # inside the band from the first edge after the final release
    figures = model_bench.aligned_lock_figures(ref, out, singles)
    assert figures["lock_ns"] * 1e-9 + singles["en"] == pytest.approx(singles["start"], abs=1e-15)
    assert np.isnan(figures["lock_step_ps"])
    assert figures["tie_pp_ps"] < 150


@pytest.mark.parametrize("form, k", [(1, 1), (2, 4)])
def test_trim_past_the_short_first_period(tmp_path, form, k):
    # Taken across the held ring's short first period, the pulses read it as frequency; passed over,
    # they leave the release within the band.
    current = 125e6 * PARAMS["C1"] / (600e6 * 16e-9 * k)
    errors = []
    for skip in (0, 1):
        _, _, singles = run_loop(tmp_path, end_ns=1200.0, aligned=1, e0_ns=0.02, ring_short_ns=0.388,
                                 **model_bench.trim_plusargs(form, current, k, skip=skip), **PRECHARGE)
        errors.append((8e-9 / singles["period"] - 1) * 100)
    assert abs(errors[0]) > 0.4
    assert abs(errors[1]) < 0.2
