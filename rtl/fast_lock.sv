// Fast-lock controller of thistle-lock. Every rise of EN with FASTLOCK high requests the precharge of
// the loop filter (pre), holds the PFD reset (hold) and keeps the ring and the divider stopped by
// leaving arm low. The aid ends on the precharge block's pre_done, on a time-out 12 reference cycles
// after the reset's release, or on tm_en, and stays ended until EN falls. arm then rises and the
// retimer in the analog core releases the PFD and the ring on the next REF2X edges, so the start is
// aligned to the reference whatever the instant of EN. FASTLOCK is taken as it stands when EN rises.
`timescale 1ns/1ps

module fast_lock (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic tm_en,
    input  logic fastlock,
    input  logic pre_done,
    output logic pre,
    output logic hold,
    output logic arm
);

    localparam logic [3:0] TIMEOUT_CYCLES = 4'd12;

    // Mode, held while EN is high
    // FASTLOCK is taken at every REFBUF edge while EN is low and kept from EN's rise on, so a change
    // during a lock neither starts nor ends a precharge.
    logic fast;

    always_ff @(posedge clk_ref)
        if (!rst_n) fast <= fastlock;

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

    // pre_done is used directly so that the release is armed as soon as the charge switch is off.
    // The retimer resolves arm against REF2X, so it may rise at any time.
    assign pre  = fast & rst_n & ~tm_en & ~ended;
    assign hold = fast & ~released & ~pre_done;
    assign arm  = rst_n & (~fast | released | pre_done);

endmodule
