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
