// Loop filter: R1 between VCTL and the C1 node (VZ), C2 on VCTL, updated exactly for constant currents
`timescale 1ns/1fs

module lpf #(
    parameter real R1      = 2.6e3,
    parameter real C1      = 49e-12,
    parameter real C2      = 3e-12,
    parameter real STEP_NS = 0.01
) (
    input  real current,
    input  real current_z,
    input  real kick_charge,
    input  int  kicks,
    input  real r1_scale,
    output real vctl,
    output real vz
);

    // With constant currents I into VCTL and J into VZ the total charge Q = C1 vz + C2 vctl grows
    // as (I + J) t, and the difference d = vctl - vz relaxes to (I / C2 - J / C1) tau with
    // tau = R1 C1 C2 / (C1 + C2). The gear scales R1, and so tau, between updates.
    localparam real C_SUM = C1 + C2;

    real charge;
    real difference;
    real held;
    real held_z;
    real tau;
    real t_last;

    task automatic show;
        vctl = (charge + C1 * difference) / C_SUM;
        vz   = (charge - C2 * difference) / C_SUM;
    endtask

    task automatic advance;
        real dt, d_end;
        dt = ($realtime - t_last) * 1.0e-9;
        if (dt > 0.0) begin
            charge     = charge + (held + held_z) * dt;
            d_end      = (held / C2 - held_z / C1) * tau;
            difference = d_end + (difference - d_end) * $exp(-dt / tau);
        end
        t_last = $realtime;
        show();
    endtask

    initial begin
        charge     = 0.0;
        difference = 0.0;
        held       = 0.0;
        held_z     = 0.0;
        tau        = R1 * C1 * C2 / C_SUM;
        t_last     = 0.0;
        vctl       = 0.0;
        vz         = 0.0;
    end

    always @(current or current_z) begin
        advance();
        held   = current;
        held_z = current_z;
    end

    always @(r1_scale) begin
        advance();
        tau = r1_scale * R1 * C1 * C2 / C_SUM;
    end

    // A reset's charge lands on C2 at once.
    always @(kicks) begin
        advance();
        charge     = charge + kick_charge;
        difference = difference + kick_charge / C2;
        show();
    end

    always begin
        #(STEP_NS);
        advance();
    end

endmodule
