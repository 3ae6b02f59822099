// Loop filter: R1 in series with C1, C2 across, updated exactly for a constant pump current
`timescale 1ns/1fs

module lpf #(
    parameter real R1      = 2.6e3,
    parameter real C1      = 49e-12,
    parameter real C2      = 3e-12,
    parameter real STEP_NS = 0.01
) (
    input  real current,
    input  real kick_charge,
    input  int  kicks,
    output real vctl
);

    // With a constant current I the total charge Q = C1 v1 + C2 v2 grows as I t, and the
    // difference d = v2 - v1 relaxes to I tau / C2 with tau = R1 C1 C2 / (C1 + C2).
    localparam real C_SUM = C1 + C2;
    localparam real TAU   = R1 * C1 * C2 / C_SUM;

    real charge;
    real difference;
    real held;
    real t_last;

    task automatic advance;
        real dt, d_end;
        dt = ($realtime - t_last) * 1.0e-9;
        if (dt > 0.0) begin
            charge     = charge + held * dt;
            d_end      = held * TAU / C2;
            difference = d_end + (difference - d_end) * $exp(-dt / TAU);
        end
        t_last = $realtime;
        vctl   = (charge + C1 * difference) / C_SUM;
    endtask

    initial begin
        charge     = 0.0;
        difference = 0.0;
        held       = 0.0;
        t_last     = 0.0;
        vctl       = 0.0;
    end

    always @(current) begin
        advance();
        held = current;
    end

    // A reset's charge lands on C2 at once.
    always @(kicks) begin
        advance();
        charge     = charge + kick_charge;
        difference = difference + kick_charge / C2;
        vctl       = (charge + C1 * difference) / C_SUM;
    end

    always begin
        #(STEP_NS);
        advance();
    end

endmodule
