// Self-checking testbench of tm_seq, counting the loop model's VCO through its divider
`timescale 1ns/1fs

// The tables hold CLKOUT in hertz against VCTL, from the VCO deck with VCTL held through 100 Ohm
// on the schematic (vco_typ.tab at typ, vco_fast.tab at fast). The vco module reads bare number
// pairs only, so their source is named here. The paths are macros because Icarus 13 cannot pass
// a string parameter on to an instance.
`ifndef TYP_TABLE
`define TYP_TABLE "tb/vco_typ.tab"
`endif
`ifndef FAST_TABLE
`define FAST_TABLE "tb/vco_fast.tab"
`endif

module tm_seq_tb;

    localparam real REF_PERIOD_NS = 32.0;
    localparam real WINDOW_NS     = 1024.0;
    localparam real VCTL_LOCKED   = 0.5;
    localparam int  DONE_EARLIEST = 64;
    localparam int  DONE_LATEST   = 80;
    localparam int  MAX_POINTS    = 64;

    // The VCO steps at 50 ps to keep the run short. The model times each edge inside its step,
    // so the counts do not depend on the step.
    localparam real VCO_STEP_NS   = 0.05;

    // Sequencer and reference
    logic       clk_ref = 1'b0;
    logic       clk_div;
    logic       rst_n;
    logic       tm_en;
    logic       tm_hi;
    logic       open;
    logic       tg_on;
    logic [7:0] count;
    logic       done;
    logic       pass;

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    tm_seq dut (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_hi  (tm_hi),
        .open   (open),
        .tg_on  (tg_on),
        .count  (count),
        .done   (done),
        .pass   (pass)
    );

    // VCO and divider
    // VCTL follows the tester pin only while the gate is on. With the gate off the loop is
    // closed, and we hold VCTL at a lock voltage of 0.5 V instead of modelling the loop.
    real  vctl_pin;
    real  vctl;
    logic fast;
    logic ck_typ;
    logic ck_fast;
    logic div_typ;
    logic div_fast;

    assign vctl = (tg_on === 1'b1) ? vctl_pin : VCTL_LOCKED;

    vco #(.TABLE(`TYP_TABLE), .STEP_NS(VCO_STEP_NS))  vco_typ  (.vctl(vctl), .run(1'b1), .ck(ck_typ));
    vco #(.TABLE(`FAST_TABLE), .STEP_NS(VCO_STEP_NS)) vco_fast (.vctl(vctl), .run(1'b1), .ck(ck_fast));

    div2 div2_typ  (.ck(ck_typ), .clear(1'b0), .div(div_typ));
    div2 div2_fast (.ck(ck_fast), .clear(1'b0), .div(div_fast));

    assign clk_div = fast ? div_fast : div_typ;

    // Typical table
    real table_volts [0:MAX_POINTS-1];
    real table_hertz [0:MAX_POINTS-1];
    int  points;

    task automatic read_table(input string name);
        int  file, status;
        real v, f;
        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "tm_seq_tb: cannot open %s", name);
        points = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%f %f\n", v, f);
            if (status == 2 && points < MAX_POINTS) begin
                table_volts[points] = v;
                table_hertz[points] = f;
                points++;
            end else if (status != -1)
                $fatal(1, "tm_seq_tb: unreadable line %0d in %s", points + 1, name);
        end
        $fclose(file);
    endtask

    function automatic real hertz_at(input real volts);
        int i;
        if (volts <= table_volts[0])
            return table_hertz[0];
        if (volts >= table_volts[points-1])
            return table_hertz[points-1];
        i = 0;
        while (table_volts[i+1] < volts)
            i++;
        return table_hertz[i] + (table_hertz[i+1] - table_hertz[i]) * (volts - table_volts[i])
                                / (table_volts[i+1] - table_volts[i]);
    endfunction

    // Counts over the window, with DIV at half the VCO
    function automatic real counts_at(input real volts);
        return hertz_at(volts) * WINDOW_NS * 1.0e-9 / 2.0;
    endfunction

    // A VCO whose DIV period divides the window exactly gives the same count at any phase.
    function automatic real volts_for(input int counts);
        real hertz;
        int  i;
        hertz = 2.0 * counts / (WINDOW_NS * 1.0e-9);
        if (hertz <= table_hertz[0] || hertz > table_hertz[points-1])
            $fatal(1, "tm_seq_tb: %0d counts is outside the typical table", counts);
        i = 0;
        while (table_hertz[i+1] < hertz)
            i++;
        return table_volts[i] + (table_volts[i+1] - table_volts[i]) * (hertz - table_hertz[i])
                                / (table_hertz[i+1] - table_hertz[i]);
    endfunction

    // Checks
    int failures = 0;
    int checks   = 0;

    task automatic fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s at %0.1f ns", name, what, $realtime);
    endtask

    task automatic expect_bit(input string name, input string signal, input logic seen,
                              input logic wanted);
        checks++;
        if (seen !== wanted)
            fail(name, $sformatf("%s = %b, expected %b", signal, seen, wanted));
    endtask

    task automatic expect_count(input string name, input logic [7:0] seen, input int lowest,
                                input int highest);
        checks++;
        if ($isunknown(seen) || seen < lowest || seen > highest) begin
            if (lowest == highest)
                fail(name, $sformatf("count = %0d, expected %0d", seen, lowest));
            else
                fail(name, $sformatf("count = %0d, expected %0d to %0d", seen, lowest, highest));
        end
    endtask

    task automatic expect_reset(input string name);
        expect_bit(name, "open", open, 1'b0);
        expect_bit(name, "tg_on", tg_on, 1'b0);
        expect_count(name, count, 0, 0);
        expect_bit(name, "done", done, 1'b0);
        expect_bit(name, "pass", pass, 1'b0);
    endtask

    // Stimulus steps
    // Tester inputs change on the falling reference edge, well clear of the synchronisers.
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk_ref);
    endtask

    task automatic prepare(input real volts, input logic high, input logic use_fast);
        @(negedge clk_ref);
        vctl_pin = volts;
        tm_hi    = high;
        fast     = use_fast;
        wait_cycles(4);
    endtask

    // Raises tm_en and waits for done, toggling tm_hi flip_at cycles after the rise
    task automatic start(input string name, input int flip_at);
        int elapsed;
        tm_en = 1'b1;

        wait_cycles(4);
        expect_bit(name, "open after the rise", open, 1'b1);
        expect_bit(name, "tg_on after the rise", tg_on, 1'b1);
        expect_count({name, ", after the rise"}, count, 0, 0);
        expect_bit(name, "done after the rise", done, 1'b0);
        expect_bit(name, "pass after the rise", pass, 1'b0);

        elapsed = 4;
        while (done !== 1'b1 && elapsed < DONE_LATEST) begin
            wait_cycles(1);
            elapsed++;
            if (elapsed == flip_at)
                tm_hi = ~tm_hi;
        end
        checks++;
        if (done !== 1'b1)
            fail(name, $sformatf("done = %b %0d cycles after the rise", done, elapsed));
        else if (elapsed < DONE_EARLIEST)
            fail(name, $sformatf("done rose %0d cycles after the rise", elapsed));
    endtask

    task automatic measure(input string name, input real volts, input logic high,
                           input logic use_fast, input int lowest, input int highest,
                           input logic wanted_pass, input int flip_at = 0);
        logic [7:0] result;
        prepare(volts, high, use_fast);
        start(name, flip_at);

        expect_count(name, count, lowest, highest);
        expect_bit(name, "pass", pass, wanted_pass);
        expect_bit(name, "open at done", open, 1'b1);
        expect_bit(name, "tg_on at done", tg_on, 1'b1);

        // result held while tm_en is high
        result = count;
        wait_cycles(8);
        expect_count({name, ", held"}, count, result, result);
        expect_bit({name, ", held"}, "done", done, 1'b1);
        expect_bit({name, ", held"}, "pass", pass, wanted_pass);

        tm_en = 1'b0;
        wait_cycles(4);
        expect_bit({name, ", after the fall"}, "open", open, 1'b0);
        expect_bit({name, ", after the fall"}, "tg_on", tg_on, 1'b0);
        expect_bit({name, ", after the fall"}, "done", done, 1'b0);
        expect_bit({name, ", after the fall"}, "pass", pass, 1'b0);
    endtask

    // Drops tm_en drop_at cycles into a measurement that would pass, then watches done and pass
    // for longer than a whole measurement takes.
    task automatic abort(input string name, input int drop_at);
        logic stray_done;
        logic stray_pass;
        prepare(volts_for(100), 1'b1, 1'b0);
        tm_en = 1'b1;
        wait_cycles(drop_at);
        expect_bit(name, "open before the fall", open, 1'b1);

        tm_en = 1'b0;
        wait_cycles(4);
        expect_bit(name, "open after the fall", open, 1'b0);
        expect_bit(name, "tg_on after the fall", tg_on, 1'b0);

        stray_done = 1'b0;
        stray_pass = 1'b0;
        repeat (DONE_LATEST) begin
            @(negedge clk_ref);
            if (done !== 1'b0) stray_done = done;
            if (pass !== 1'b0) stray_pass = pass;
        end
        expect_bit(name, "done after the fall", stray_done, 1'b0);
        expect_bit(name, "pass after the fall", stray_pass, 1'b0);
    endtask

    // EN falls between reference edges
    task automatic pull_reset(input string name);
        #5.3;
        rst_n = 1'b0;
        #(REF_PERIOD_NS);
        expect_reset(name);
    endtask

    task automatic release_reset;
        tm_en = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(4);
    endtask

    // Sequence
    initial begin
        int lowest, highest;

        rst_n    = 1'b0;
        tm_en    = 1'b0;
        tm_hi    = 1'b0;
        fast     = 1'b0;
        vctl_pin = VCTL_LOCKED;
        read_table(`TYP_TABLE);

        wait_cycles(4);
        expect_reset("reset at start");
        release_reset();

        // Pass limits, a count either side
        measure("tm_hi low, 51 counts", volts_for(51), 1'b0, 1'b0, 51, 51, 1'b1);
        measure("tm_hi low, 52 counts", volts_for(52), 1'b0, 1'b0, 52, 52, 1'b0);
        measure("tm_hi high, 76 counts", volts_for(76), 1'b1, 1'b0, 76, 76, 1'b0);
        measure("tm_hi high, 77 counts", volts_for(77), 1'b1, 1'b0, 77, 77, 1'b1);

        // Saturation
        // The fast VCO at 1.32 V gives about 259 counts, which would wrap to 2 or 3.
        measure("saturation, tm_hi high", 1.32, 1'b1, 1'b1, 255, 255, 1'b1);
        measure("saturation, tm_hi low", 1.32, 1'b0, 1'b1, 255, 255, 1'b0);

        // VCO stopped
        measure("no DIV edges, tm_hi low", 0.30, 1'b0, 1'b0, 0, 0, 1'b1);
        measure("no DIV edges, tm_hi high", 0.30, 1'b1, 1'b0, 0, 0, 1'b0);

        // Two measurements in a row
        lowest  = int'($floor(counts_at(0.35)));
        highest = int'($ceil(counts_at(0.35)));
        measure("first of two, 0.35 V", 0.35, 1'b0, 1'b0, lowest, highest, 1'b1);
        lowest  = int'($floor(counts_at(0.75)));
        highest = int'($ceil(counts_at(0.75)));
        measure("second of two, 0.75 V", 0.75, 1'b1, 1'b0, lowest, highest, 1'b1);

        // tm_en falling during a measurement
        abort("tm_en falls in the settle", 12);
        measure("after a fall in the settle", volts_for(77), 1'b1, 1'b0, 77, 77, 1'b1);
        abort("tm_en falls in the window", 52);
        measure("after a fall in the window", volts_for(51), 1'b0, 1'b0, 51, 51, 1'b1);

        // tm_hi changed while counting
        measure("tm_hi raised in the window", volts_for(40), 1'b0, 1'b0, 40, 40, 1'b1, 50);
        measure("tm_hi dropped in the window", volts_for(90), 1'b1, 1'b0, 90, 90, 1'b1, 50);

        // EN low in the count window
        prepare(volts_for(77), 1'b1, 1'b0);
        tm_en = 1'b1;
        wait_cycles(50);
        expect_bit("EN low in the window", "open before EN falls", open, 1'b1);
        pull_reset("EN low in the window");
        wait_cycles(8);
        expect_reset("EN low with tm_en high");
        release_reset();

        // EN low with a result held
        prepare(volts_for(77), 1'b1, 1'b0);
        start("EN low after done", 0);
        expect_count("EN low after done", count, 77, 77);
        expect_bit("EN low after done", "pass before EN falls", pass, 1'b1);
        pull_reset("EN low after done");
        release_reset();
        measure("after EN", volts_for(51), 1'b0, 1'b0, 51, 51, 1'b1);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #200_000;
        $fatal(1, "tm_seq_tb: still running at 200 us");
    end

endmodule
