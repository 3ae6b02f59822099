// Reset test of tm_seq: no output may be unknown once EN has reset it
`timescale 1ns/1ps

module tm_seq_reset_tb;

    localparam real REF_PERIOD_NS = 32.0;
    localparam real DIV_PERIOD_NS = 16.2;
    localparam real RELEASE_NS    = 330.0;
    localparam real WATCH_NS      = 800.0;

    // Clocks and tester inputs
    // DIV runs a little slower than 62.5 MHz, so its edges walk across the reference edges.
    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n;
    logic tm_en;
    logic tm_hi;

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;
    always #(DIV_PERIOD_NS / 2) clk_div = ~clk_div;

    // One sequencer with DIV running and one with DIV stopped
    logic       open  [2];
    logic       tg_on [2];
    logic [7:0] count [2];
    logic       done  [2];
    logic       pass  [2];

    tm_seq running (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_hi  (tm_hi),
        .open   (open[0]),
        .tg_on  (tg_on[0]),
        .count  (count[0]),
        .done   (done[0]),
        .pass   (pass[0])
    );

    tm_seq stopped (
        .clk_ref(clk_ref),
        .clk_div(1'b0),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_hi  (tm_hi),
        .open   (open[1]),
        .tg_on  (tg_on[1]),
        .count  (count[1]),
        .done   (done[1]),
        .pass   (pass[1])
    );

    // Unknown output bits
    // Sampling starts 1 ns after the first reference edge. Whether the flops see EN fall at time
    // zero depends on the order in which the simulator starts its processes, and the reset is only
    // certain to have taken effect at that clock edge.
    function automatic string bit_name(input int i);
        if (i == 11) return "open";
        if (i == 10) return "tg_on";
        if (i == 1)  return "done";
        if (i == 0)  return "pass";
        return $sformatf("count[%0d]", i - 2);
    endfunction

    logic [11:0] unknown [2] = '{12'd0, 12'd0};
    logic        watching    = 1'b0;

    initial begin
        @(posedge clk_ref);
        #1 watching = 1'b1;
    end

    // Samples every 0.5 ns, never on a clock edge
    initial begin
        logic [11:0] bits;
        #0.25;
        forever begin
            if (watching)
                for (int unit = 0; unit < 2; unit++) begin
                    bits = {open[unit], tg_on[unit], count[unit], done[unit], pass[unit]};
                    for (int i = 0; i < 12; i++)
                        if ($isunknown(bits[i]) && !unknown[unit][i]) begin
                            unknown[unit][i] = 1'b1;
                            $display("%s: %s = %b at %0.2f ns",
                                     unit ? "DIV stopped" : "DIV running", bit_name(i),
                                     bits[i], $realtime);
                        end
                end
            #0.5;
        end
    end

    // Sequence
    // tm_en rises after the release, so the outputs are also watched leaving reset into a
    // measurement.
    initial begin
        int total;
        rst_n = 1'b0;
        tm_en = 1'b0;
        tm_hi = 1'b0;

        #(RELEASE_NS);
        rst_n = 1'b1;
        #(REF_PERIOD_NS * 3 + 3.0);
        tm_en = 1'b1;
        #(RELEASE_NS + WATCH_NS - $realtime);

        total = 0;
        for (int unit = 0; unit < 2; unit++)
            total += $countones(unknown[unit]);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
