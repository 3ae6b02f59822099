// Logic of thistle-lock: the test sequencer and the fast-lock controller, with the PFD held open by either
`timescale 1ns/1ps

module thistle_logic (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       tm_en,
    input  logic       tm_hi,
    input  logic       fastlock,
    input  logic       pre_done,
    output logic       open,
    output logic       tg_on,
    output logic       pre,
    output logic       arm,
    output logic [7:0] count,
    output logic       done,
    output logic       pass
);

    logic test_open;
    logic hold;

    tm_seq sequencer (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_hi  (tm_hi),
        .open   (test_open),
        .tg_on  (tg_on),
        .count  (count),
        .done   (done),
        .pass   (pass)
    );

    fast_lock controller (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .tm_en   (tm_en),
        .fastlock(fastlock),
        .pre_done(pre_done),
        .pre     (pre),
        .hold    (hold),
        .arm     (arm)
    );

    assign open = test_open | hold;

endmodule
