// Aligned start: the ring and the divider are held while the filter charges and are released on a
// REF2X edge, so that DIV's first edge pairs with that edge E0 later. Once the precharge's DONE is
// seen (the precharge's hold falls), the release is armed: the next REF2X fall releases the PFD, and
// the following REF2X rise (edge N) releases the ring and the divider. A request from the trim holds
// them again and repeats the release. With +aligned unset every output stays low and the loop is
// version 2's.
`timescale 1ns/1fs

module aligned_start #(
    parameter real T_RISE_NS = 0.3,
    parameter real T_FALL_NS = 0.3,
    parameter real T_DIV_NS  = 0.1
) (
    input  logic en,
    input  logic hold,
    input  logic again,
    input  logic ref_in,
    input  logic ref2x,
    output logic gated,
    output logic pfd_on,
    output logic divider_clear,
    output logic ring_run
);

    int  aligned, pass_falls, arm_edges;
    real e0, run_delay, ring_first, edge_n, last_ref, previous_ref;

    // E0 is DIV's first rise less edge N at the PFD's inputs. A block simulation can give it
    // directly, or as the retimer's delay from edge N to RUN and the held ring's delay from RUN to
    // its first CK rise, to which the divider's clock-to-output adds.
    initial begin
        if (!$value$plusargs("aligned=%d", aligned)) aligned = 0;
        if (!$value$plusargs("pass_falls=%d", pass_falls)) pass_falls = 0;
        if (!$value$plusargs("arm_edges=%d", arm_edges)) arm_edges = 0;
        if (!$value$plusargs("run_delay_ns=%f", run_delay)) run_delay = 0.0;
        if (!$value$plusargs("e0_ns=%f", e0)) begin
            if ($value$plusargs("ring_first_ns=%f", ring_first))
                e0 = run_delay + ring_first + T_DIV_NS;
            else
                e0 = 0.05;
        end
        gated         = aligned != 0;
        pfd_on        = 1'b0;
        divider_clear = 1'b0;
        ring_run      = 1'b0;
        last_ref      = 0.0;
        previous_ref  = 0.0;
    end

    always @(ref_in) begin
        previous_ref = last_ref;
        last_ref     = $realtime;
    end

    task automatic hold_all;
        pfd_on        = 1'b0;
        ring_run      = 1'b0;
        divider_clear = 1'b1;
    endtask

    // Edge N is made by the REF edge after the REF2X fall, half a reference period after the last
    // one, so its time is known at the fall and the ring's first CK rise can be placed from there,
    // even ahead of edge N. The divider's clear is lifted first, because a CK rise in the same
    // instant would otherwise race it.
    task automatic release_on_edge_n;
        @(negedge ref2x);
        pfd_on = 1'b1;
        edge_n = 2.0 * last_ref - previous_ref + (ref_in ? T_FALL_NS : T_RISE_NS);
        divider_clear = 1'b0;
        if (edge_n + e0 - T_DIV_NS < $realtime) begin
            $display("aligned_start: e0 of %.3f ns comes before the REF2X fall that releases the PFD", e0);
            $fatal(1);
        end
        #(edge_n + e0 - T_DIV_NS - $realtime);
        ring_run = 1'b1;
    endtask

    always @(posedge en)
        if (gated) hold_all();

    // A controller that synchronises DONE arms the first release ARM_EDGES REF rises after it (four
    // for two synchroniser flops, its own, then a cycle with the ring still held).
    always @(negedge hold) begin : first_release
        if (gated && en) begin
            repeat (arm_edges) @(posedge ref_in);
            release_on_edge_n();
        end
    end

    // The controller holds the ring a whole REFBUF cycle between passes, so its next release can
    // wait PASS_FALLS REF2X falls more than the model's own sequence needs.
    always @(posedge again) begin : next_release
        if (gated && en) begin
            disable first_release;
            hold_all();
            repeat (pass_falls) @(negedge ref2x);
            release_on_edge_n();
        end
    end

    always @(negedge en) begin
        disable first_release;
        disable next_release;
        if (gated) hold_all();
    end

endmodule
