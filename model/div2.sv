// Divide-by-two: toggles T_CQ after each rising CK edge
`timescale 1ns/1fs

module div2 #(
    parameter real T_CQ_NS = 0.1
) (
    input  logic ck,
    output logic div
);

    initial div = 1'b0;

    always @(posedge ck)
        div <= #(T_CQ_NS) ~div;

endmodule
