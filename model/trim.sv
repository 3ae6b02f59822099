// Frequency trim between aligned starts. With the pump off, the PFD's pulses after an aligned start
// grow by 16 ns times the VCO's frequency error a comparison, and a bipolar current into C1, gated on
// UP xor DN, turns the pulse that measures the error into the charge that removes it. Either the
// difference of two successive pulses is taken (the first one's charge reversed), which cancels e0,
// or the pulse after K comparisons. After each pass the ring is held and realigned, until the
// measured error is within the band or the passes run out, and the last release closes the loop.
`timescale 1ns/1fs

module trim (
    input  logic en,
    input  logic gated,
    input  logic up,
    input  logic dn,
    input  logic pfd_on,
    output logic measuring,
    output logic again,
    output real  current,
    output int   passes
);

    localparam int DIFFERENCE = 1;
    localparam int AFTER_K    = 2;

    int  mode, k, most, seen, skip;
    real i_trim, band_pct, band_ns, t_up, t_dn, first, measured;
    event reverse;

    initial begin
        if (!$value$plusargs("trim=%d", mode)) mode = 0;
        if (!$value$plusargs("trim_k=%d", k)) k = 4;
        if (!$value$plusargs("trim_i=%f", i_trim)) i_trim = 0.0;
        if (!$value$plusargs("trim_band_pct=%f", band_pct)) band_pct = 0.2;
        if (!$value$plusargs("trim_passes=%d", most)) most = 4;
        if (!$value$plusargs("trim_skip=%d", skip)) skip = 0;
        if (mode == DIFFERENCE) k = 1;
        band_ns   = band_pct / 100.0 * 16.0 * k;
        measuring = 1'b0;
        again     = 1'b0;
        current   = 0.0;
        passes    = 0;
        seen      = 0;
    end

    // The reference pulse is the first comparison's in the difference form, and there is none in
    // the other. The held ring's first period is short, which a pulse taken across it reads as
    // frequency, so SKIP comparisons can be passed over first, and the last one passed over is then
    // the reference in either form.
    function automatic bit referenced();
        return mode == DIFFERENCE || skip > 0;
    endfunction

    always @(posedge en)
        if (mode != 0) begin
            if (!gated) begin
                $display("trim: the trim needs the aligned start (+aligned=1)");
                $fatal(1);
            end
            passes    = 0;
            measuring = 1'b1;
        end

    always @(negedge en) begin
        measuring = 1'b0;
        current   = 0.0;
    end

    always @(posedge pfd_on)
        seen = 0;

    always @(posedge up) t_up = $realtime;
    always @(posedge dn) t_dn = $realtime;

    // UP ahead of DN means DIV is late, so the VCO is slow and the charge raises VZ. The measuring
    // pulse gates the current itself. The reference pulse's charge, reversed, comes only after the
    // measuring comparison, because charge given at the reference would move the VCO inside the
    // span being measured.
    always @(up or dn)
        if (measuring && pfd_on && seen == skip + k)
            current = i_trim * ((up && !dn) ? 1.0 : (dn && !up) ? -1.0 : 0.0);
        else
            current = 0.0;

    // Each pass ends once the reset has cleared the measuring comparison's pulses.
    always @(negedge (up | dn))
        if (measuring && pfd_on) begin
            if (seen == skip)
                first = t_dn - t_up;
            if (seen == skip + k) begin
                measured = referenced() ? t_dn - t_up - first : t_dn - t_up;
                passes = passes + 1;
                $display("trim: pass %0d at %.3f ns measured %.4f ns", passes, $realtime, measured);
                if ((measured < band_ns && measured > -band_ns) || passes >= most)
                    measuring = 1'b0;
                if (referenced()) -> reverse;
                again = 1'b1;
                #(0.01) again = 1'b0;
            end
            seen = seen + 1;
        end

    always @(reverse) begin
        current = first > 0.0 ? -i_trim : i_trim;
        #(first > 0.0 ? first : -first) current = 0.0;
    end

endmodule
