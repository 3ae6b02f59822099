// VCO: phase integrator on the ring's f(VCTL) table, behind the V-to-I's first-order response, from
// standstill until VCTL first reaches V_START
`timescale 1ns/1fs

module vco #(
    parameter string TABLE    = "",
    parameter real   STEP_NS  = 0.01,
    parameter real   TAU_NS   = 1.0,
    parameter real   GAIN     = 1.0,
    parameter real   PIVOT_HZ = 125.0e6,
    parameter real   V_START  = 0.0
) (
    input  real  vctl,
    input  logic run,
    output logic ck
);

    localparam int MAX_POINTS = 64;

    real volts [0:MAX_POINTS-1];
    real hertz [0:MAX_POINTS-1];
    int  points;

    real v_in;
    real phase;
    real frequency;
    bit  running;
    int  aligned;
    bit  gated;
    real first_short;
    logic ring;

    // A gated ring gives no edge while RUN is low.
    assign ck = ring && (run || !gated);

    // f(VCTL) table
    // One point a line, "volts hertz", in rising volts. Outside the table the end values hold.
    task automatic load_table;
        int file, status;
        string path;
        real v, f;
        if (!$value$plusargs("vco_table=%s", path))
            path = TABLE;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("vco: cannot open table '%s'", path);
            $fatal(1);
        end
        points = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %f\n", v, f);
            if (status == 2) begin
                if (points == MAX_POINTS) begin
                    $display("vco: more than %0d points in '%s'", MAX_POINTS, path);
                    $fatal(1);
                end
                if (points > 0 && v <= volts[points-1]) begin
                    $display("vco: volts not rising at line %0d of '%s'", points + 1, path);
                    $fatal(1);
                end
                volts[points] = v;
                hertz[points] = f;
                points = points + 1;
            end else if (status != -1) begin
                $display("vco: unreadable line %0d in '%s'", points + 1, path);
                $fatal(1);
            end
        end
        $fclose(file);
        if (points < 2) begin
            $display("vco: fewer than two points in '%s'", path);
            $fatal(1);
        end
    endtask

    // GAIN scales the slope about PIVOT_HZ, so a gain sweep keeps the lock voltage.
    function automatic real f_of(input real v);
        int i;
        real f;
        if (v <= volts[0])
            f = hertz[0];
        else if (v >= volts[points-1])
            f = hertz[points-1];
        else begin
            i = 0;
            while (volts[i+1] < v)
                i = i + 1;
            f = hertz[i] + (hertz[i+1] - hertz[i]) * (v - volts[i]) / (volts[i+1] - volts[i]);
        end
        if (hertz[0] < PIVOT_HZ && hertz[points-1] > PIVOT_HZ)
            f = PIVOT_HZ + GAIN * (f - PIVOT_HZ);
        else
            f = GAIN * f;
        return f > 0.0 ? f : 0.0;
    endfunction

    initial begin
        load_table();
        if (!$value$plusargs("aligned=%d", aligned)) aligned = 0;
        if (!$value$plusargs("ring_short_ns=%f", first_short)) first_short = 0.0;
        gated = aligned != 0;
        ring  = 1'b0;
        v_in  = vctl;
        phase = 0.0;
        running = V_START <= 0.0 && !gated;
    end

    // Gated ring
    // RUN's rise gives the first CK rise at once. The held ring's nodes start from the rails, so its
    // first period is shorter than a running ring's by the block simulation's ring_short_ns.
    always @(posedge run)
        if (gated) begin
            running = 1'b1;
            ring    = 1'b1;
            phase   = first_short * 1.0e-9 * f_of(v_in);
            if (phase > 0.49) phase = 0.49;
        end

    always @(negedge run)
        if (gated) begin
            running = 1'b0;
            ring    = 1'b0;
            phase   = 0.0;
        end

    // Phase integration
    // Each step adds f x STEP to the phase, and ck toggles at the interpolated instant of every
    // half cycle, so edge times do not snap to the step. The ring starts from standstill: it holds
    // ck low until VCTL first reaches V_START, gives its first rise there, and runs from then on.
    // The precharge block's simulation, with the ring attached, gives V_START; below it the ring's
    // start-up has not grown to a full swing yet, although the table, taken with the ring already
    // running, has a frequency there.
    always begin
        #(STEP_NS);
        v_in      = v_in + (vctl - v_in) * (1.0 - $exp(-STEP_NS / TAU_NS));
        frequency = f_of(v_in);
        if (!running) begin
            if (!gated && vctl >= V_START) begin
                running = 1'b1;
                ring    = 1'b1;
                phase   = 0.0;
            end
        end else if (phase + frequency * STEP_NS * 1.0e-9 >= 0.5) begin
            ring  <= #((0.5 - phase) / (frequency * 1.0e-9)) ~ring;
            phase = phase + frequency * STEP_NS * 1.0e-9 - 0.5;
        end else
            phase = phase + frequency * STEP_NS * 1.0e-9;
    end

endmodule
