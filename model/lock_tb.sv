// Lock case of the pll bench on the loop model, with an optional reference step after lock
`timescale 1ns/1fs

module lock_tb;

    `include "loop_params.svh"

    parameter real  ICP_SCALE  = 1.0;
    parameter real  KVCO_SCALE = 1.0;
    parameter bit   DOUBLED    = 1'b1;

    // The pll bench's reference: 32 ns, first rise at 20 ns, 100 ps edges, 15.9 ns flat top.
    localparam real FIRST_NS  = 20.05;
    localparam real PERIOD_NS = 32.0;
    localparam real HIGH_NS   = 16.0;

    logic ref_in, en, clkout;
    real  vctl;

    real  en_ns, end_ns, step_at_ns, phase_step_ns, frequency_step_pct;
    real  period, next_rise;
    int   edges;
    string edges_file;

    thistle_loop #(
        .T_RISE_NS(T_RISE_NS), .T_FALL_NS(T_FALL_NS), .WIDTH_NS(WIDTH_NS),
        .T_CQ_NS(T_CQ_NS), .T_RST_NS(T_RST_NS), .T_DIV_NS(T_DIV_NS),
        .R1(R1), .C1(C1), .C2(C2), .TAU_VCO_NS(TAU_VCO_NS),
        .V_RING_START(V_RING_START), .DIV_START(DIV_START),
        .ICP_SCALE(ICP_SCALE), .KVCO_SCALE(KVCO_SCALE), .DOUBLED(DOUBLED)
    ) u_loop (.ref_in(ref_in), .en(en), .clkout(clkout), .vctl(vctl));

    initial begin
        if (!$value$plusargs("edges=%s", edges_file)) edges_file = "edges.txt";
        if (!$value$plusargs("end_ns=%f", end_ns)) end_ns = 2600.0;
        if (!$value$plusargs("step_at_ns=%f", step_at_ns)) step_at_ns = -1.0;
        if (!$value$plusargs("phase_step_ns=%f", phase_step_ns)) phase_step_ns = 0.0;
        if (!$value$plusargs("frequency_step_pct=%f", frequency_step_pct)) frequency_step_pct = 0.0;
        edges = $fopen(edges_file, "w");
        if (edges == 0) begin
            $display("lock_tb: cannot write '%s'", edges_file);
            $fatal(1);
        end
        $fdisplay(edges, "end %.6f", end_ns);
        if (step_at_ns >= 0.0) $fdisplay(edges, "step %.6f", step_at_ns);
        #(end_ns);
        $fclose(edges);
        $finish;
    end

    // enable, at the pll bench's instant unless moved
    initial begin
        en = 1'b0;
        if (!$value$plusargs("en_ns=%f", en_ns)) en_ns = 50.05;
        #(en_ns) en = 1'b1;
        $fdisplay(edges, "en %.6f", $realtime);
    end

    // reference
    // A step moves the next rising edge (phase) or every later period (frequency).
    initial begin
        ref_in    = 1'b0;
        period    = PERIOD_NS;
        next_rise = FIRST_NS;
        forever begin
            #(next_rise - $realtime);
            ref_in = 1'b1;
            $fdisplay(edges, "ref %.6f", $realtime);
            #(period * HIGH_NS / PERIOD_NS);
            ref_in = 1'b0;
            next_rise = next_rise + period;
            if (step_at_ns >= 0.0 && next_rise >= step_at_ns && next_rise - period < step_at_ns) begin
                next_rise = next_rise + phase_step_ns;
                period    = PERIOD_NS / (1.0 + frequency_step_pct / 100.0);
            end
        end
    end

    always @(posedge clkout)
        $fdisplay(edges, "out %.6f", $realtime);

    // ends of the aids, never the settling of the nets at time zero
    always @(negedge u_loop.hold)
        if (en) $fdisplay(edges, "release %.6f", $realtime);

    always @(negedge u_loop.geared)
        if (en) $fdisplay(edges, "gear_off %.6f", $realtime);

    // The release into the closed loop: the VCO's period there, and the first UP and DN rises,
    // whose difference is DIV's first edge less the REF2X edge that it pairs with (e0). In the
    // aligned start the ring's final release is also the start of CLKOUT's measured edges.
    bit  watching = 1'b0;
    bit  seen_up  = 1'b0;
    bit  seen_dn  = 1'b0;

    task automatic closing;
        watching = 1'b1;
        $fdisplay(edges, "period %.6f", 1.0e9 / u_loop.u_vco.frequency);
    endtask

    always @(negedge u_loop.hold)
        if (en && !u_loop.gated) closing();

    always @(posedge u_loop.pfd_on)
        if (!u_loop.measuring && !watching) watching = 1'b1;

    always @(posedge u_loop.ring_run)
        if (!u_loop.measuring) begin
            $fdisplay(edges, "start %.6f", $realtime);
            closing();
        end

    always @(posedge u_loop.up)
        if (watching && !seen_up) begin
            seen_up = 1'b1;
            $fdisplay(edges, "first_up %.6f", $realtime);
        end

    always @(posedge u_loop.dn)
        if (watching && !seen_dn) begin
            seen_dn = 1'b1;
            $fdisplay(edges, "first_dn %.6f", $realtime);
        end

    always @(u_loop.passes)
        if (u_loop.passes > 0) $fdisplay(edges, "pass %.6f", $realtime);

endmodule
