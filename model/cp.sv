// Charge pump: up and down currents from the table against VCTL, and the charge left at each reset
`timescale 1ns/1fs

module cp #(
    parameter string TABLE   = "",
    parameter real   STEP_NS = 0.01,
    parameter real   SCALE   = 1.0
) (
    input  logic up,
    input  logic dn,
    input  real  vctl,
    input  real  gain,
    output real  current,
    output real  kick_charge,
    output int   kicks
);

    localparam int MAX_POINTS = 64;

    real volts   [0:MAX_POINTS-1];
    real i_up    [0:MAX_POINTS-1];
    real i_dn    [0:MAX_POINTS-1];
    real q_reset [0:MAX_POINTS-1];
    int  points;

    // Table
    // One point a line, "volts up_amps down_amps reset_coulombs", in rising volts. The reset charge
    // is what one comparison at zero skew leaves on VCTL beyond (up - down) x the overlap.
    task automatic load_table;
        int file, status;
        string path;
        real v, a, b, q;
        if (!$value$plusargs("pump_table=%s", path))
            path = TABLE;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cp: cannot open table '%s'", path);
            $fatal(1);
        end
        points = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %f %f %f\n", v, a, b, q);
            if (status == 4) begin
                if (points == MAX_POINTS || (points > 0 && v <= volts[points-1])) begin
                    $display("cp: too many points or volts not rising in '%s'", path);
                    $fatal(1);
                end
                volts[points]   = v;
                i_up[points]    = a;
                i_dn[points]    = b;
                q_reset[points] = q;
                points = points + 1;
            end else if (status != -1) begin
                $display("cp: unreadable line %0d in '%s'", points + 1, path);
                $fatal(1);
            end
        end
        $fclose(file);
        if (points < 2) begin
            $display("cp: fewer than two points in '%s'", path);
            $fatal(1);
        end
    endtask

    function automatic real lookup(input real v, input int column);
        int i;
        real w, a, b;
        if (v <= volts[0]) begin
            i = 0; w = 0.0;
        end else if (v >= volts[points-1]) begin
            i = points - 2; w = 1.0;
        end else begin
            i = 0;
            while (volts[i+1] < v)
                i = i + 1;
            w = (v - volts[i]) / (volts[i+1] - volts[i]);
        end
        case (column)
            0: begin a = i_up[i];    b = i_up[i+1];    end
            1: begin a = i_dn[i];    b = i_dn[i+1];    end
            default: begin a = q_reset[i]; b = q_reset[i+1]; end
        endcase
        return a + w * (b - a);
    endfunction

    task automatic update;
        current = SCALE * gain * ((up ? lookup(vctl, 0) : 0.0) - (dn ? lookup(vctl, 1) : 0.0));
    endtask

    initial begin
        load_table();
        current     = 0.0;
        kick_charge = 0.0;
        kicks       = 0;
    end

    always @(up or dn or gain)
        update();

    // The currents follow VCTL through long pulses during acquisition.
    always begin
        #(STEP_NS);
        if (up || dn)
            update();
    end

    always @(negedge up) begin
        kick_charge = SCALE * gain * lookup(vctl, 2);
        kicks       = kicks + 1;
    end

endmodule
