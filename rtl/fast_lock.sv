// Fast-lock controller of thistle-lock. Every rise of EN with fastlock high requests the precharge of
// the loop filter (pre) and holds the PFD reset (hold), so no pump switch is on while the filter
// charges. The aid ends on the precharge block's pre_done, on a time-out 12 reference cycles after
// the reset's release, or on tm_en, and stays ended until EN falls. hold drops on pre_done at once,
// and otherwise one reference cycle after pre has fallen.
`timescale 1ns/1ps

module fast_lock (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic tm_en,
    input  logic fastlock,
    input  logic pre_done,
    output logic pre,
    output logic hold
);

    localparam logic [3:0] TIMEOUT_CYCLES = 4'd12;

    // Reset synchroniser
    // Assertion is asynchronous, so pre and hold are cleared as soon as EN falls.
    logic [1:0] ref_reset;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset <= 2'b00;
        else        ref_reset <= {ref_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];

    // Input synchronisers
    // The tm_en synchroniser leaves reset with the sequencer's, so both see TM_EN at the same edge
    // and open passes from hold to the sequencer without a gap. The pre_done synchroniser leaves
    // reset with EN itself, so a precharge shorter than the release still ends pre within three
    // cycles. pre_done is low for tens of ns after EN rises, so that release cannot upset it.
    logic [1:0] done_sync;
    logic [1:0] enable_sync;
    logic       done_seen;
    logic       enable_seen;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) done_sync <= 2'b00;
        else        done_sync <= {done_sync[0], pre_done};

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) enable_sync <= 2'b00;
        else            enable_sync <= {enable_sync[0], tm_en};

    assign done_seen   = done_sync[1];
    assign enable_seen = enable_sync[1];

    // End of the aid
    // released is also set by the synchronised pre_done, at the edge that sets ended. pre_done
    // falls a few ns after pre does, and hold would otherwise rise again until the next edge.
    logic [3:0] cycles;
    logic       ended;
    logic       released;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            cycles   <= 4'd0;
            ended    <= 1'b0;
            released <= 1'b0;
        end else begin
            if (!ended)
                cycles <= cycles + 4'd1;
            if (done_seen || enable_seen || cycles == TIMEOUT_CYCLES - 4'd1)
                ended <= 1'b1;
            if (ended || done_seen)
                released <= 1'b1;
        end

    // pre_done is used directly so that the PFD starts as soon as the charge switch is off.
    assign pre  = fastlock & rst_n & ~tm_en & ~ended;
    assign hold = fastlock & ~released & ~pre_done;

endmodule
