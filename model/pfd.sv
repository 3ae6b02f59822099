// Phase-frequency detector: two set-only flip-flops cleared T_RST after both are set
`timescale 1ns/1fs

module pfd #(
    parameter real T_CQ_NS  = 0.1,
    parameter real T_RST_NS = 0.25
) (
    input  logic ref2x,
    input  logic div,
    input  logic en,
    output logic up,
    output logic dn
);

    logic clearing;

    initial begin
        up       = 1'b0;
        dn       = 1'b0;
        clearing = 1'b0;
    end

    // A clock edge that arrives while the reset is on is lost, as in the TSPC flip-flops.
    always @(posedge ref2x)
        if (en && !clearing)
            up <= #(T_CQ_NS) 1'b1;

    always @(posedge div)
        if (en && !clearing)
            dn <= #(T_CQ_NS) 1'b1;

    always @(posedge (up & dn)) begin
        clearing = 1'b1;
        #(T_RST_NS);
        up       = 1'b0;
        dn       = 1'b0;
        clearing = 1'b0;
    end

    always @(negedge en) begin
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
