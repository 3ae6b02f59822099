// VCO bias kick: when the controller ends the precharge request, the precharge block's turn-off
// couples a few fC into IBVCO, and the VCO's 55 ns bias filters (IBG, VREF) carry it as an offset on
// the ring's input for about 200 ns. The offset against the time since the request fell is a table
// that the model bench measures on the precharge block with the VCO attached. Without the table the
// offset stays zero.
`timescale 1ns/1fs

module bias_kick #(
    parameter real STEP_NS = 1.0
) (
    input  logic start,
    output real  offset
);

    localparam int MAX_POINTS = 256;

    real after [0:MAX_POINTS-1];
    real volts [0:MAX_POINTS-1];
    int  points;
    real started;

    // One point a line, "ns volts", in rising time, from the +kick_table plusarg.
    task automatic load_table;
        int file, status;
        string path;
        real t, v;
        points = 0;
        if (!$value$plusargs("kick_table=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bias_kick: cannot open table '%s'", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %f\n", t, v);
            if (status == 2) begin
                if (points == MAX_POINTS || (points > 0 && t <= after[points-1])) begin
                    $display("bias_kick: too many points or time not rising at line %0d of '%s'", points + 1, path);
                    $fatal(1);
                end
                after[points] = t;
                volts[points] = v;
                points = points + 1;
            end else if (status != -1) begin
                $display("bias_kick: unreadable line %0d in '%s'", points + 1, path);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    // Linear between the points, zero before the first and after the last.
    function automatic real offset_at(input real t);
        int i;
        if (points < 2 || t < after[0] || t > after[points-1])
            return 0.0;
        i = 0;
        while (after[i+1] < t)
            i = i + 1;
        return volts[i] + (volts[i+1] - volts[i]) * (t - after[i]) / (after[i+1] - after[i]);
    endfunction

    initial begin
        load_table();
        offset = 0.0;
    end

    always @(posedge start) begin : kick
        started = $realtime;
        while (points >= 2 && $realtime - started <= after[points-1]) begin
            offset = offset_at($realtime - started);
            #(STEP_NS);
        end
        offset = 0.0;
    end

    always @(negedge start) begin
        disable kick;
        offset = 0.0;
    end

endmodule
