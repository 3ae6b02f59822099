// Divide-by-two: toggles T_CQ after each rising CK edge, from the state the cell takes at power-up,
// and held low while CLEAR is high
`timescale 1ns/1fs

module div2 #(
    parameter real T_CQ_NS = 0.1,
    parameter bit  START   = 1'b0
) (
    input  logic ck,
    input  logic clear,
    output logic div
);

    initial div = START;

    always @(posedge ck)
        if (!clear) div <= #(T_CQ_NS) ~div;

    always @(posedge clear)
        div = 1'b0;

endmodule
