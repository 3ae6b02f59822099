// Loop model of thistle-lock: doubler, PFD, pump, filter, VCO and divider, wired as the top level,
// with the precharge, the gear, the aligned start and the trim
`timescale 1ns/1fs

module thistle_loop #(
    parameter real   T_RISE_NS  = 0.3,
    parameter real   T_FALL_NS  = 0.3,
    parameter real   WIDTH_NS   = 1.0,
    parameter real   T_CQ_NS    = 0.1,
    parameter real   T_RST_NS   = 0.25,
    parameter real   T_DIV_NS   = 0.1,
    parameter real   R1         = 2.6e3,
    parameter real   C1         = 49e-12,
    parameter real   C2         = 3e-12,
    parameter real   TAU_VCO_NS = 1.0,
    parameter real   V_RING_START = 0.0,
    parameter real   DIV_START  = 0.0,
    parameter real   ICP_SCALE  = 1.0,
    parameter real   KVCO_SCALE = 1.0,
    parameter bit    DOUBLED    = 1'b1
) (
    input  logic ref_in,
    input  logic en,
    output logic clkout,
    output real  vctl
);

    logic ref2x, compare, div, div4, feedback, up, dn, hold, enable, geared, pre_end;
    logic gated, pfd_on, divider_clear, ring_run, measuring, again;
    logic pump_up = 1'b0;
    logic pump_dn = 1'b0;
    real  current, current_z, precharge_current, trim_current, kick_charge, gain, r1_scale, vz;
    real  bias_offset, vctl_ring;
    int   kicks, passes;

    doubler #(.T_RISE_NS(T_RISE_NS), .T_FALL_NS(T_FALL_NS), .WIDTH_NS(WIDTH_NS))
        u_doubler (.ref_in(ref_in), .ref2x(ref2x));

    // Without the doubler the PFD sees REF itself and the divider is four.
    assign compare  = DOUBLED ? ref2x : ref_in;
    assign feedback = DOUBLED ? div : div4;

    // The precharge holds the PFD reset while it charges the filter.
    precharge u_precharge (.en(en), .vz(vz), .current(precharge_current), .hold(hold));

    // In the aligned start the release, not DONE, lets the PFD go.
    aligned_start #(.T_RISE_NS(T_RISE_NS), .T_FALL_NS(T_FALL_NS), .T_DIV_NS(T_DIV_NS))
        u_align (.en(en), .hold(hold), .again(again), .ref_in(ref_in), .ref2x(ref2x), .gated(gated),
                 .pfd_on(pfd_on), .divider_clear(divider_clear), .ring_run(ring_run));
    assign enable = en && (gated ? pfd_on : !hold);

    trim u_trim (.en(en), .gated(gated), .up(up), .dn(dn), .pfd_on(pfd_on), .measuring(measuring),
                 .again(again), .current(trim_current), .passes(passes));
    assign current_z = precharge_current + trim_current;

    // The controller ends the precharge request at the third REF rise after DONE (two synchroniser
    // flops, then its own), and the block's turn-off kicks the VCO's bias.
    initial pre_end = 1'b0;

    always @(negedge hold) begin : request
        if (en) begin
            repeat (3) @(posedge ref_in);
            pre_end = 1'b1;
        end
    end

    always @(negedge en) begin
        disable request;
        pre_end = 1'b0;
    end

    bias_kick u_kick (.start(pre_end), .offset(bias_offset));
    assign vctl_ring = vctl + bias_offset;

    pfd #(.T_CQ_NS(T_CQ_NS), .T_RST_NS(T_RST_NS))
        u_pfd (.ref2x(compare), .div(feedback), .en(enable), .up(up), .dn(dn));

    gear u_gear (.en(en), .up(up), .dn(dn), .gain(gain), .r1_scale(r1_scale), .on(geared));

    // The trim measures with the pump off. The gates are declared low, so that time zero shows the
    // pump no falling UP, which would put a reset charge on the filter.
    always @(up or measuring) pump_up = up && !measuring;
    always @(dn or measuring) pump_dn = dn && !measuring;

    cp #(.SCALE(ICP_SCALE))
        u_cp (.up(pump_up), .dn(pump_dn), .vctl(vctl), .gain(gain), .current(current), .kick_charge(kick_charge),
              .kicks(kicks));

    lpf #(.R1(R1), .C1(C1), .C2(C2))
        u_lpf (.current(current), .current_z(current_z), .kick_charge(kick_charge), .kicks(kicks),
               .r1_scale(r1_scale), .vctl(vctl), .vz(vz));

    vco #(.TAU_NS(TAU_VCO_NS), .GAIN(KVCO_SCALE), .V_START(V_RING_START))
        u_vco (.vctl(vctl_ring), .run(ring_run), .ck(clkout));

    // The divider starts in the state that its cell takes at power-up with CK low. The second stage
    // of the loop without the doubler has no such figure and starts low.
    div2 #(.T_CQ_NS(T_DIV_NS), .START(DIV_START > 0.5)) u_div (.ck(clkout), .clear(divider_clear), .div(div));
    div2 #(.T_CQ_NS(T_DIV_NS)) u_div4 (.ck(div), .clear(1'b0), .div(div4));

endmodule
