// Reference doubler: a pulse of WIDTH at each REF edge, after the rise or the fall path's delay
`timescale 1ns/1fs

module doubler #(
    parameter real T_RISE_NS = 0.3,
    parameter real T_FALL_NS = 0.3,
    parameter real WIDTH_NS  = 1.0
) (
    input  logic ref_in,
    output logic ref2x
);

    initial ref2x = 1'b0;

    always @(posedge ref_in) begin
        ref2x <= #(T_RISE_NS) 1'b1;
        ref2x <= #(T_RISE_NS + WIDTH_NS) 1'b0;
    end

    always @(negedge ref_in) begin
        ref2x <= #(T_FALL_NS) 1'b1;
        ref2x <= #(T_FALL_NS + WIDTH_NS) 1'b0;
    end

endmodule
