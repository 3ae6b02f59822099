// Divide-by-two: toggles T_CQ after each rising CK edge, from the state the cell takes at power-up
`timescale 1ns/1fs

module div2 #(
    parameter real T_CQ_NS = 0.1,
    parameter bit  START   = 1'b0
) (
    input  logic ck,
    output logic div
);

    initial div = START;

    always @(posedge ck)
        div <= #(T_CQ_NS) ~div;

endmodule
