// Reset test of thistle_logic: no output may be unknown once EN has reset it
`timescale 1ns/1ps

module thistle_logic_reset_tb;

    localparam real REF_PERIOD_NS = 32.0;
    localparam real DIV_PERIOD_NS = 16.2;
    localparam real RELEASE_NS    = 330.0;
    localparam real WATCH_NS      = 800.0;
    localparam real CHARGE_NS     = 90.0;
    localparam int  UNITS         = 4;
    localparam int  BITS          = 14;

    // Clocks and inputs
    // DIV runs a little slower than 62.5 MHz, so its edges walk across the reference edges.
    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n;
    logic tm_en;
    logic tm_hi;

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;
    always #(DIV_PERIOD_NS / 2) clk_div = ~clk_div;

    // Units: DIV running or stopped, FASTLOCK high or low
    logic       open     [UNITS];
    logic       tg_on    [UNITS];
    logic       pre      [UNITS];
    logic       arm      [UNITS];
    logic [7:0] count    [UNITS];
    logic       done     [UNITS];
    logic       pass     [UNITS];
    logic       pre_done [UNITS];

    string unit_name [UNITS] = '{"DIV running, FASTLOCK high", "DIV stopped, FASTLOCK high",
                                 "DIV running, FASTLOCK low", "DIV stopped, FASTLOCK low"};

    genvar unit;
    for (unit = 0; unit < UNITS; unit++) begin : units
        thistle_logic dut (
            .clk_ref (clk_ref),
            .clk_div (unit % 2 ? 1'b0 : clk_div),
            .rst_n   (rst_n),
            .tm_en   (tm_en),
            .tm_hi   (tm_hi),
            .fastlock(unit < 2 ? 1'b1 : 1'b0),
            .pre_done(pre_done[unit]),
            .open    (open[unit]),
            .tg_on   (tg_on[unit]),
            .pre     (pre[unit]),
            .arm     (arm[unit]),
            .count   (count[unit]),
            .done    (done[unit]),
            .pass    (pass[unit])
        );

        // Precharge block stand-in: DONE rises CHARGE_NS after PRE and falls with it
        initial pre_done[unit] = 1'b0;

        always @(pre[unit])
            if (pre[unit] === 1'b1)
                pre_done[unit] <= #(CHARGE_NS) 1'b1;
            else
                pre_done[unit] = 1'b0;
    end

    // Unknown output bits
    // Sampling starts 1 ns after the first reference edge. Whether the flops see EN fall at time
    // zero depends on the order in which the simulator starts its processes, and the reset is only
    // certain to have taken effect at that clock edge.
    function automatic string bit_name(input int i);
        if (i == 13) return "open";
        if (i == 12) return "tg_on";
        if (i == 11) return "pre";
        if (i == 10) return "arm";
        if (i == 1)  return "done";
        if (i == 0)  return "pass";
        return $sformatf("count[%0d]", i - 2);
    endfunction

    logic [BITS-1:0] unknown [UNITS];
    logic            watching = 1'b0;

    initial begin
        for (int i = 0; i < UNITS; i++)
            unknown[i] = '0;
        @(posedge clk_ref);
        #1 watching = 1'b1;
    end

    // Samples every 0.5 ns, never on a clock edge
    initial begin
        logic [BITS-1:0] bits;
        #0.25;
        forever begin
            if (watching)
                for (int n = 0; n < UNITS; n++) begin
                    bits = {open[n], tg_on[n], pre[n], arm[n], count[n], done[n], pass[n]};
                    for (int i = 0; i < BITS; i++)
                        if ($isunknown(bits[i]) && !unknown[n][i]) begin
                            unknown[n][i] = 1'b1;
                            $display("%s: %s = %b at %0.2f ns", unit_name[n], bit_name(i),
                                     bits[i], $realtime);
                        end
                end
            #0.5;
        end
    end

    // Sequence
    // tm_en rises after the release and the precharge, so the outputs are also watched leaving
    // reset into the aid and then into a measurement.
    initial begin
        int total;
        rst_n = 1'b0;
        tm_en = 1'b0;
        tm_hi = 1'b0;

        #(RELEASE_NS);
        rst_n = 1'b1;
        #(REF_PERIOD_NS * 6 + 3.0);
        tm_en = 1'b1;
        #(RELEASE_NS + WATCH_NS - $realtime);

        total = 0;
        for (int n = 0; n < UNITS; n++)
            total += $countones(unknown[n]);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
