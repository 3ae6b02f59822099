// Gear: pump current times K and R1 over sqrt(K) from EN, until UP and DN agree for N comparisons.
// A K under 1, or another R1 scale, serves as damping for the approach.
`timescale 1ns/1fs

module gear #(
    parameter real K           = 1.0,
    parameter int  COMPARISONS = 8,
    parameter real WINDOW_NS   = 0.1,
    parameter int  TIMEOUT     = 64
) (
    input  logic en,
    input  logic up,
    input  logic dn,
    output real  gain,
    output real  r1_scale,
    output logic on
);

    real k, r1, t_up, t_dn;
    int  good, seen, ends;
    bit  ending;

    // With +gear_end=0 the gear stays on to the end of the run.
    initial begin
        if (!$value$plusargs("gear_k=%f", k)) k = K;
        if (!$value$plusargs("gear_r1=%f", r1)) r1 = 1.0 / $sqrt(k);
        if (!$value$plusargs("gear_end=%d", ends)) ends = 1;
        gain     = 1.0;
        r1_scale = 1.0;
        on       = 1'b0;
        ending   = 1'b0;
    end

    always @(posedge en)
        if (k != 1.0 || r1 != 1.0) begin
            good     = 0;
            seen     = 0;
            ending   = 1'b0;
            on       = 1'b1;
            gain     = k;
            r1_scale = r1;
        end

    always @(negedge en) begin
        on       = 1'b0;
        gain     = 1.0;
        r1_scale = 1.0;
    end

    always @(posedge up) t_up = $realtime;
    always @(posedge dn) t_dn = $realtime;

    // Detector
    // Each comparison's skew is the part of the leading pulse beyond the common reset width. The
    // count of comparisons is only a time-out.
    always @(posedge (up & dn))
        if (on) begin
            good = (t_up - t_dn < WINDOW_NS && t_dn - t_up < WINDOW_NS) ? good + 1 : 0;
            seen = seen + 1;
            if (ends != 0 && (good >= COMPARISONS || seen >= TIMEOUT))
                ending = 1'b1;
        end

    // The gear changes only once the reset has cleared both pump switches.
    always @(negedge (up | dn))
        if (on && ending) begin
            on       = 1'b0;
            gain     = 1.0;
            r1_scale = 1.0;
        end

endmodule
