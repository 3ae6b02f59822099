// Self-checking testbench of the fast-lock controller inside thistle_logic, with a stand-in for the
// precharge block and the loop model's VCO and divider on DIV
`timescale 1ns/1fs

`ifndef TYP_TABLE
`define TYP_TABLE "tb/vco_typ.tab"
`endif

module fast_lock_tb;

    localparam real REF_PERIOD_NS = 32.0;
    localparam real VCTL_LOCKED   = 0.5;
    localparam real VCO_STEP_NS   = 0.05;
    localparam real SAMPLE_NS     = 0.5;
    localparam real SETTLE_NS     = 0.5;

    // The time-out runs 12 cycles from the synchronised release, which comes at the second
    // REFBUF edge after EN rises, so pre ends at the 14th edge.
    localparam int  TIMEOUT_EDGE  = 14;
    localparam int  DONE_LATEST   = 80;
    localparam int  WATCH_CYCLES  = 40;

    // The precharge block's DONE falls a little after PRE, as its latch clears.
    localparam real DONE_FALL_NS  = 2.0;

    // Inputs
    logic clk_ref = 1'b0;
    logic clk_div;
    logic rst_n;
    logic tm_en;
    logic tm_hi;
    logic fastlock;
    logic pre_done = 1'b0;

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // Logic under test and a lone sequencer as reference
    logic       open;
    logic       tg_on;
    logic       pre;
    logic       arm;
    logic [7:0] count;
    logic       done;
    logic       pass;
    logic       hold;

    logic       ref_open;
    logic       ref_tg_on;
    logic [7:0] ref_count;
    logic       ref_done;
    logic       ref_pass;

    thistle_logic dut (
        .clk_ref (clk_ref),
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .tm_en   (tm_en),
        .tm_hi   (tm_hi),
        .fastlock(fastlock),
        .pre_done(pre_done),
        .open    (open),
        .tg_on   (tg_on),
        .pre     (pre),
        .arm     (arm),
        .count   (count),
        .done    (done),
        .pass    (pass)
    );

    assign hold = dut.controller.hold;

    // Mode as the controller must take it: FASTLOCK at each REFBUF edge while EN is low, then held
    logic mode = 1'b1;

    always @(posedge clk_ref)
        if (rst_n !== 1'b1)
            mode <= fastlock;

    tm_seq reference (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n  (rst_n),
        .tm_en  (tm_en),
        .tm_hi  (tm_hi),
        .open   (ref_open),
        .tg_on  (ref_tg_on),
        .count  (ref_count),
        .done   (ref_done),
        .pass   (ref_pass)
    );

    // VCO and divider
    // As in the sequencer's bench, VCTL is held at a lock voltage while the gate is off.
    real  vctl_pin;
    real  vctl;
    logic ck;

    assign vctl = (tg_on === 1'b1) ? vctl_pin : VCTL_LOCKED;

    vco #(.TABLE(`TYP_TABLE), .STEP_NS(VCO_STEP_NS)) vco_typ (.vctl(vctl), .run(1'b1), .ck(ck));
    div2 divider (.ck(ck), .clear(1'b0), .div(clk_div));

    // Precharge block stand-in
    // DONE rises charge_ns after PRE while EN is high, unless the comparator is stuck, and falls
    // when PRE falls.
    real  charge_ns = 90.0;
    logic stuck     = 1'b0;

    always @(posedge pre) begin : charging
        #(charge_ns);
        if (pre === 1'b1 && rst_n === 1'b1 && !stuck)
            pre_done = 1'b1;
    end

    always @(negedge pre) begin
        disable charging;
        pre_done <= #(DONE_FALL_NS) 1'b0;
    end

    // Checks
    int    failures = 0;
    int    checks   = 0;
    string scenario = "start";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0.2f ns", scenario, what, $realtime);
    endtask

    task automatic expect_bit(input string signal, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted)
            fail($sformatf("%s = %b, expected %b", signal, seen, wanted));
    endtask

    task automatic expect_time(input string what, input real seen, input real lowest,
                               input real highest);
        checks++;
        if (seen < lowest || seen > highest)
            fail($sformatf("%s after %0.2f ns, expected %0.2f to %0.2f ns", what, seen, lowest,
                           highest));
    endtask

    // Monitors
    // Sampled between clock edges all through the run, each records its first violation in a
    // scenario. close_scenario makes one check of each.
    localparam int MONITORS = 7;

    logic      violated  [MONITORS];
    string     violation [MONITORS];
    realtime   violated_at [MONITORS];
    logic      pre_ended;
    logic      hold_ended;
    logic      armed;

    task automatic flag(input int monitor, input string what);
        if (!violated[monitor]) begin
            violated[monitor]    = 1'b1;
            violation[monitor]   = what;
            violated_at[monitor] = $realtime;
        end
    endtask

    task automatic open_scenario(input string name);
        scenario = name;
        for (int i = 0; i < MONITORS; i++)
            violated[i] = 1'b0;
    endtask

    task automatic close_scenario;
        for (int i = 0; i < MONITORS; i++) begin
            checks++;
            if (violated[i]) begin
                failures++;
                $display("FAIL %s: %s at %0.2f ns", scenario, violation[i], violated_at[i]);
            end
        end
    endtask

    initial begin
        for (int i = 0; i < MONITORS; i++)
            violated[i] = 1'b0;
        pre_ended  = 1'b0;
        hold_ended = 1'b0;
        armed      = 1'b0;
        #(SAMPLE_NS / 2);
        forever begin
            // No pump switch while the precharge switch changes
            if (pre === 1'b1 && pre_done === 1'b0 && open !== 1'b1)
                flag(0, $sformatf("open = %b with pre high and pre_done low", open));

            // Wrapper outputs
            if (open !== (ref_open | hold) || tg_on !== ref_tg_on || count !== ref_count ||
                done !== ref_done || pass !== ref_pass)
                flag(1, $sformatf("outputs %b %b %h %b %b, sequencer %b %b %h %b %b, hold %b",
                                  open, tg_on, count, done, pass, ref_open, ref_tg_on,
                                  ref_count, ref_done, ref_pass, hold));

            // Version 1's loop with FASTLOCK low
            if (mode === 1'b0 && (pre !== 1'b0 || hold !== 1'b0 || open !== ref_open))
                flag(2, $sformatf("pre = %b, hold = %b, open = %b with FASTLOCK low", pre, hold,
                                  open));

            // Ring and divider held while the filter charges, and with EN low
            if (rst_n !== 1'b1 && arm !== 1'b0)
                flag(5, $sformatf("arm = %b with EN low", arm));
            else if (pre === 1'b1 && pre_done === 1'b0 && arm !== 1'b0)
                flag(5, $sformatf("arm = %b with pre high and pre_done low", arm));
            else if (rst_n === 1'b1 && mode === 1'b0 && arm !== 1'b1)
                flag(5, $sformatf("arm = %b with FASTLOCK low", arm));

            // One release per rise of EN, never after the PFD's
            if (rst_n !== 1'b1)
                armed = 1'b0;
            else begin
                if (armed && arm !== 1'b1)
                    flag(6, $sformatf("arm = %b after it rose", arm));
                if (hold === 1'b0 && arm !== 1'b1)
                    flag(6, $sformatf("arm = %b with hold low", arm));
                if (arm === 1'b1)
                    armed = 1'b1;
            end

            // One aid per rise of EN
            if (rst_n !== 1'b1) begin
                pre_ended  = 1'b0;
                hold_ended = 1'b0;
            end else begin
                if (pre_ended && pre !== 1'b0)
                    flag(3, $sformatf("pre = %b after it fell", pre));
                if (hold_ended && hold !== 1'b0)
                    flag(4, $sformatf("hold = %b after it fell", hold));
                if (pre === 1'b0)
                    pre_ended = 1'b1;
                if (hold === 1'b0)
                    hold_ended = 1'b1;
            end

            #(SAMPLE_NS);
        end
    end

    // Stimulus steps
    // Tester inputs change on the falling reference edge. EN moves phase by phase_ns from there.
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk_ref);
    endtask

    task automatic raise_en(input real phase_ns);
        @(negedge clk_ref);
        #(phase_ns);
        rst_n = 1'b1;
        #(SETTLE_NS);
    endtask

    task automatic drop_en(input real phase_ns);
        #(phase_ns);
        rst_n = 1'b0;
        #(SETTLE_NS);
        expect_bit("pre once EN fell", pre, 1'b0);
        wait_cycles(4);
    endtask

    // Waits for an output to reach a level, at most limit_ns, and returns the time taken
    typedef enum {PRE, PRE_DONE, OPEN, DONE} watched_t;

    function automatic logic level_of(input watched_t signal);
        case (signal)
            PRE:      return pre;
            PRE_DONE: return pre_done;
            OPEN:     return open;
            default:  return done;
        endcase
    endfunction

    task automatic wait_for(input string what, input watched_t signal, input logic level,
                            input real limit_ns, output real waited);
        realtime start;
        start = $realtime;
        while (level_of(signal) !== level && $realtime - start < limit_ns)
            #(0.05);
        waited = $realtime - start;
        checks++;
        if (level_of(signal) !== level)
            fail($sformatf("%s not seen within %0.1f ns", what, limit_ns));
    endtask

    // A precharge ended by pre_done
    task automatic precharge(input string name, input real charge, input real phase_ns);
        real waited;
        open_scenario(name);
        charge_ns = charge;
        stuck     = 1'b0;
        expect_bit("open with EN low", open, 1'b1);
        expect_bit("pre with EN low", pre, 1'b0);

        raise_en(phase_ns);
        expect_bit("pre as EN rose", pre, 1'b1);
        expect_bit("open as EN rose", open, 1'b1);

        expect_bit("arm as EN rose", arm, 1'b0);
        wait_for("pre_done", PRE_DONE, 1'b1, charge + 1.0, waited);
        #(SETTLE_NS);
        expect_bit("open as pre_done rose", open, 1'b0);
        expect_bit("arm as pre_done rose", arm, 1'b1);
        wait_for("pre falling", PRE, 1'b0, 3.0 * REF_PERIOD_NS, waited);
        expect_time("pre fell after pre_done", waited + SETTLE_NS, 0.0, 3.0 * REF_PERIOD_NS);

        wait_cycles(WATCH_CYCLES);
        expect_bit("pre at the end", pre, 1'b0);
        expect_bit("open at the end", open, 1'b0);
        drop_en(7.1);
        expect_bit("open once EN fell", open, 1'b1);
        close_scenario();
    endtask

    // A precharge whose detector never fires
    task automatic time_out(input string name, input real phase_ns);
        int      edges;
        realtime pre_fell;
        real     waited;
        open_scenario(name);
        stuck = 1'b1;

        @(negedge clk_ref);
        #(phase_ns);
        rst_n = 1'b1;
        #(0.1);
        expect_bit("pre as EN rose", pre, 1'b1);
        edges = 0;
        while (pre === 1'b1 && edges < TIMEOUT_EDGE + 4) begin
            @(posedge clk_ref);
            edges++;
            #(SETTLE_NS);
        end
        pre_fell = $realtime - SETTLE_NS;
        checks++;
        if (pre !== 1'b0)
            fail($sformatf("pre = %b %0d REFBUF edges after EN, expected low from edge %0d",
                           pre, edges, TIMEOUT_EDGE));
        else if (edges != TIMEOUT_EDGE)
            fail($sformatf("pre fell at REFBUF edge %0d after EN, expected %0d", edges,
                           TIMEOUT_EDGE));
        expect_bit("open as pre fell", open, 1'b1);

        // The release is timed from the fall of pre, so without one it counts as failed.
        if (pre === 1'b0) begin
            #(REF_PERIOD_NS - 2.0 * SETTLE_NS);
            expect_bit("open a cycle after pre fell", open, 1'b1);
            expect_bit("arm a cycle after pre fell", arm, 1'b0);
            wait_for("open falling", OPEN, 1'b0, REF_PERIOD_NS, waited);
            expect_time("open fell after pre", $realtime - pre_fell, REF_PERIOD_NS - 1.0,
                        REF_PERIOD_NS + 1.0);
            expect_bit("arm as open fell", arm, 1'b1);
        end else begin
            checks += 3;
            failures += 3;
            $display("FAIL %s: release of the PFD not timed, pre never fell", scenario);
        end

        wait_cycles(WATCH_CYCLES);
        expect_bit("pre at the end", pre, 1'b0);
        expect_bit("open at the end", open, 1'b0);
        drop_en(3.3);
        stuck = 1'b0;
        close_scenario();
    endtask

    // EN falling while the filter charges, then a new precharge at the next rise
    task automatic en_low(input string name, input int fall_at);
        real waited;
        open_scenario(name);
        charge_ns = 250.0;
        stuck     = 1'b0;
        raise_en(4.7);
        expect_bit("pre as EN rose", pre, 1'b1);
        wait_cycles(fall_at);
        expect_bit("pre before EN fell", pre, 1'b1);
        expect_bit("pre_done before EN fell", pre_done, 1'b0);
        drop_en(9.9);
        expect_bit("open with EN low", open, 1'b1);

        raise_en(12.1);
        expect_bit("pre as EN rose again", pre, 1'b1);
        expect_bit("open as EN rose again", open, 1'b1);
        wait_for("pre_done", PRE_DONE, 1'b1, charge_ns + 1.0, waited);
        wait_for("pre falling", PRE, 1'b0, 3.0 * REF_PERIOD_NS, waited);
        #(SETTLE_NS);
        expect_bit("open after the precharge", open, 1'b0);
        wait_cycles(WATCH_CYCLES);
        drop_en(1.7);
        close_scenario();
    endtask

    // TM_EN rising rise_at cycles after EN (0: already high), through a measurement
    task automatic test_mode(input string name, input int rise_at);
        logic gap;
        real  waited;
        open_scenario(name);
        charge_ns = 300.0;
        stuck     = 1'b0;
        vctl_pin  = VCTL_LOCKED;
        if (rise_at == 0)
            tm_en = 1'b1;
        raise_en(5.5);

        gap = 1'b0;
        if (rise_at > 0) begin
            expect_bit("pre before TM_EN", pre, 1'b1);
            wait_cycles(rise_at);
            expect_bit("pre before TM_EN", pre, 1'b1);
            tm_en = 1'b1;
            #(SETTLE_NS);
        end
        expect_bit("pre with TM_EN high", pre, 1'b0);

        // open high throughout, handed from hold to the sequencer
        repeat (int'(8.0 * REF_PERIOD_NS / 0.05)) begin
            if (open !== 1'b1)
                gap = 1'b1;
            #(0.05);
        end
        checks++;
        if (gap)
            fail("open fell between the aid and test mode");
        expect_bit("sequencer's open", ref_open, 1'b1);
        expect_bit("pre_done", pre_done, 1'b0);

        wait_for("done", DONE, 1'b1, DONE_LATEST * REF_PERIOD_NS, waited);
        expect_bit("pre at done", pre, 1'b0);
        expect_bit("open at done", open, 1'b1);
        expect_bit("arm at done", arm, 1'b1);

        // Relock with the aid off
        @(negedge clk_ref);
        tm_en = 1'b0;
        wait_cycles(4);
        expect_bit("open after TM_EN fell", open, 1'b0);
        expect_bit("pre after TM_EN fell", pre, 1'b0);
        wait_cycles(WATCH_CYCLES);
        expect_bit("pre at the end", pre, 1'b0);
        expect_bit("open at the end", open, 1'b0);
        drop_en(2.9);
        close_scenario();
    endtask

    // FASTLOCK low: precharge, EN and test-mode steps with the aid off
    task automatic version_one(input string name);
        real waited;
        open_scenario(name);
        charge_ns = 90.0;
        stuck     = 1'b0;
        expect_bit("open with EN low", open, 1'b0);
        raise_en(6.6);
        expect_bit("pre as EN rose", pre, 1'b0);
        expect_bit("open as EN rose", open, 1'b0);
        expect_bit("arm as EN rose", arm, 1'b1);
        wait_cycles(WATCH_CYCLES);
        expect_bit("pre_done", pre_done, 1'b0);

        @(negedge clk_ref);
        tm_en = 1'b1;
        wait_cycles(4);
        expect_bit("open in test mode", open, 1'b1);
        wait_for("done", DONE, 1'b1, DONE_LATEST * REF_PERIOD_NS, waited);
        @(negedge clk_ref);
        tm_en = 1'b0;
        wait_cycles(4);
        expect_bit("open after test mode", open, 1'b0);
        drop_en(8.8);

        raise_en(0.3);
        wait_cycles(5);
        drop_en(11.2);
        close_scenario();
    endtask

    // FASTLOCK changed while EN is high: the mode stays as it was at EN's rise
    task automatic mode_change(input string name, input logic at_rise, input int change_at);
        real  waited;
        logic in_charge;
        open_scenario(name);
        charge_ns = 150.0;
        stuck     = 1'b0;
        fastlock  = at_rise;
        wait_cycles(2);
        raise_en(10.3);
        expect_bit("pre as EN rose", pre, at_rise);
        wait_cycles(change_at);
        fastlock = ~at_rise;
        #(SETTLE_NS);
        in_charge = at_rise && change_at * REF_PERIOD_NS < charge_ns;
        expect_bit("pre as FASTLOCK changed", pre, in_charge);
        expect_bit("arm as FASTLOCK changed", arm, ~in_charge);
        if (in_charge) begin
            wait_for("pre_done", PRE_DONE, 1'b1, charge_ns + 1.0, waited);
            #(SETTLE_NS);
            expect_bit("arm as pre_done rose", arm, 1'b1);
            wait_for("pre falling", PRE, 1'b0, 3.0 * REF_PERIOD_NS, waited);
        end
        wait_cycles(WATCH_CYCLES);
        expect_bit("pre at the end", pre, 1'b0);
        expect_bit("open at the end", open, 1'b0);
        expect_bit("arm at the end", arm, 1'b1);
        drop_en(5.2);
        close_scenario();
        fastlock = 1'b1;
        wait_cycles(2);
    endtask

    // Sequence
    initial begin
        rst_n    = 1'b0;
        tm_en    = 1'b0;
        tm_hi    = 1'b0;
        fastlock = 1'b1;
        vctl_pin = VCTL_LOCKED;
        wait_cycles(4);

        // Ended by the detector, at several EN phases and charge times
        precharge("precharge of 90 ns", 90.0, 1.3);
        precharge("precharge of 90 ns, EN late in the cycle", 90.0, 14.9);
        precharge("precharge of 90 ns, EN after the rising edge", 90.0, 17.2);
        precharge("precharge of 20 ns, done before the release", 20.0, 3.1);
        precharge("precharge of 250 ns", 250.0, 8.4);
        precharge("precharge of 330 ns, near the time-out", 330.0, 2.2);

        // Detector that never fires
        time_out("time-out", 5.0);
        time_out("time-out, EN late in the cycle", 15.6);
        precharge("precharge after a time-out", 90.0, 6.0);

        // EN low during the precharge
        en_low("EN low one cycle in", 1);
        en_low("EN low five cycles in", 5);

        // Test mode during the precharge
        test_mode("TM_EN one cycle in", 1);
        test_mode("TM_EN four cycles in", 4);
        test_mode("TM_EN high as EN rises", 0);
        precharge("precharge after test mode", 90.0, 4.4);

        // Version 1's loop
        fastlock = 1'b0;
        wait_cycles(2);
        version_one("FASTLOCK low");
        fastlock = 1'b1;
        wait_cycles(2);
        precharge("precharge after FASTLOCK low", 90.0, 9.0);

        // FASTLOCK moved during a lock
        mode_change("FASTLOCK falling during the precharge", 1'b1, 1);
        mode_change("FASTLOCK falling after the precharge", 1'b1, 8);
        mode_change("FASTLOCK rising after EN", 1'b0, 2);
        precharge("precharge after FASTLOCK moved", 90.0, 2.6);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #200_000;
        $fatal(1, "fast_lock_tb: still running at 200 us");
    end

endmodule
