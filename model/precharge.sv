// Precharge: at EN's rise I_PRE flows into VZ until it reaches V_PRE, with the PFD held until T_RELEASE after
`timescale 1ns/1fs

module precharge #(
    parameter real V_PRE        = 0.0,
    parameter real I_PRE        = 300e-6,
    parameter real T_START_NS   = 0.2,
    parameter real T_RELEASE_NS = 1.0,
    parameter real TIMEOUT_NS   = 448.0,
    parameter real REF_NS       = 32.0,
    parameter real STEP_NS      = 0.01
) (
    input  logic en,
    input  real  vz,
    output real  current,
    output logic hold
);

    real v_pre, i_pre, t_start, t_release, started;

    // V_PRE at zero or below leaves the aid off, and the loop is version 1's.
    initial begin
        if (!$value$plusargs("v_pre=%f", v_pre)) v_pre = V_PRE;
        if (!$value$plusargs("i_pre=%f", i_pre)) i_pre = I_PRE;
        if (!$value$plusargs("t_start_ns=%f", t_start)) t_start = T_START_NS;
        if (!$value$plusargs("t_release_ns=%f", t_release)) t_release = T_RELEASE_NS;
        current = 0.0;
        hold    = 1'b0;
    end

    // The time-out stands for the controller's: 12 reference cycles after its two-flop reset
    // synchroniser, and the PFD released one cycle after that.
    always @(posedge en) begin : aid
        if (v_pre > 0.0) begin
            hold    = 1'b1;
            started = $realtime;
            #(t_start) current = i_pre;
            while (vz < v_pre && $realtime - started < TIMEOUT_NS)
                #(STEP_NS);
            current = 0.0;
            if (vz >= v_pre)
                #(t_release) hold = 1'b0;
            else
                #(REF_NS) hold = 1'b0;
        end
    end

    always @(negedge en) begin
        disable aid;
        current = 0.0;
        hold    = 1'b0;
    end

endmodule
