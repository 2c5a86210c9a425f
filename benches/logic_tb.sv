`timescale 1ns / 1ps

// Self-checking testbench of alstherm_ctrl driving the real-number model of the macro, with its reset test
module logic_tb;

    parameter bit BARREL_ORDER = 1'b0;

    localparam real PERIOD = 20000.0;
    localparam logic [10:0] SHUFFLE_SEED = 11'h5a7;

    // rst_n is low from time zero, so the controller only leaves X at the first clock edge
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [9:0]  n_rot = 10'd0;
    logic        dem_mode = 1'b0;
    logic        dv;
    real         vint;
    logic [5:0]  sel_in;
    logic        int_rst, run, busy, done, bad_length;
    logic [11:0] count;

    int checks = 0;
    int failed = 0;
    int unknown = 0;
    bit watching = 1'b0;
    int run_cycles = 0;

    alstherm_ctrl #(.BARREL_ORDER(BARREL_ORDER)) dut (.*);

    alstherm_afe_model afe (.clk, .run, .int_rst, .sel_in, .dv, .vint);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) if (run === 1'b1) run_cycles++;

    // unknown outputs, of the controller and of the decision that it counts
    always @(negedge clk) begin
        if (watching && (^{sel_in, int_rst, run, busy, done, bad_length, count, dv}) === 1'bx) begin
            unknown++;
            $display("FAIL %0t: unknown output sel_in=%b int_rst=%b run=%b busy=%b done=%b bad_length=%b count=%h dv=%b",
                     $time, sel_in, int_rst, run, busy, done, bad_length, count, dv);
        end
    end

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        checks++;
        if (got !== want) begin
            failed++;
            $display("FAIL %0t: %s is %0d, expected %0d", $time, what, got, want);
        end
    endtask

    task automatic check_idle(input string where, input bit want_done, input bit want_bad, input int want_count,
                              input bit want_int_rst);
        check({where, ": run"}, run, 0);
        check({where, ": busy"}, busy, 0);
        check({where, ": int_rst"}, int_rst, want_int_rst);
        check({where, ": done"}, done, want_done);
        check({where, ": bad_length"}, bad_length, want_bad);
        check({where, ": count"}, count, want_count);
    endtask

    // the state that rst_n leaves, whatever came before
    task automatic check_reset(input string where);
        check_idle(where, 0, 0, 0, 1);
        check({where, ": sel_in"}, sel_in, 6'b000001);
    endtask

    // Shuffled order, written from the controller's description: one unit up or down a cycle, and after
    // the last cycle of each group a jump of 1 to 5 units up and a new direction, both from the LFSR
    // x^11 + x^9 + 1 as it stands in that cycle.
    task automatic shuffled_step(input int cycle, inout logic [10:0] state, inout int unit, inout int step);
        int jumps [8] = '{1, 2, 3, 4, 5, 1, 2, 3};
        if (cycle % 6 == 5) begin
            unit = (unit + jumps[state[3:1]]) % 6;
            step = state[0] ? 5 : 1;
        end else begin
            unit = (unit + step) % 6;
        end
        state = {state[9:0], state[10] ^ state[8]};
    endtask

    // Sets the inputs for a start at the next rising edge, E0.
    task automatic request(input int rotations, input bit dem);
        @(negedge clk);
        n_rot = rotations[9:0];
        dem_mode = dem;
        start = 1'b1;
    endtask

    // One conversion from E0 on, checked in the middle of every cycle. hold_start keeps start high
    // to its end. busy_start 1 raises start for one cycle half way, and 2 raises it there for good.
    task automatic convert(input int rotations, input bit dem, input bit hold_start = 0, input int busy_start = 0);
        string tag;
        int cycles, vbe_cycles, unit, step, previous, first_run_cycles;
        logic [10:0] state;
        bit [5:0] seen;
        bit decision;

        tag = $sformatf("n_rot %0d, dem_mode %0d", rotations, dem);
        cycles = 6 * rotations;
        first_run_cycles = run_cycles;
        request(rotations, dem);

        // after E0 the inputs change, so a conversion must run on what it latched
        @(negedge clk);
        if (!hold_start) start = 1'b0;
        n_rot = ~n_rot;
        dem_mode = ~dem_mode;

        if (rotations < 1 || rotations > 682) begin
            check_idle({tag, " after E0"}, 1, 1, 0, 0);
            repeat (8) begin
                @(negedge clk);
                check_idle({tag, " later"}, 1, 1, 0, 0);
            end
            check({tag, ": cycles with run high"}, run_cycles - first_run_cycles, 0);
            start = 1'b0;
            return;
        end

        check({tag, " reset cycle: run"}, run, 1);
        check({tag, " reset cycle: busy"}, busy, 1);
        check({tag, " reset cycle: int_rst"}, int_rst, 1);
        check({tag, " reset cycle: done"}, done, 0);
        check({tag, " reset cycle: bad_length"}, bad_length, 0);
        check({tag, " reset cycle: count"}, count, 0);
        check({tag, " reset cycle: sel_in"}, sel_in, 6'b000001);

        vbe_cycles = 0;
        unit = 0;
        step = 1;
        state = SHUFFLE_SEED;
        seen = '0;
        for (int c = 0; c < cycles; c++) begin
            @(negedge clk);
            if (busy_start == 1) start = (c == cycles / 2);
            if (busy_start == 2 && c == cycles / 2) start = 1'b1;

            check($sformatf("%s cycle %0d: run", tag, c), run, 1);
            check($sformatf("%s cycle %0d: int_rst", tag, c), int_rst, 0);
            check($sformatf("%s cycle %0d: done", tag, c), done, 0);
            check($sformatf("%s cycle %0d: count", tag, c), count, vbe_cycles);
            check($sformatf("%s cycle %0d: sel_in", tag, c), sel_in, 6'b1 << unit);

            // the rules of a rotating order, apart from its reference
            if (!dem) begin
                if (c % 6 == 0) seen = '0;
                check($sformatf("%s cycle %0d: unit new in its group", tag, c), |(seen & sel_in), 0);
                if (c > 0)
                    check($sformatf("%s cycle %0d: unit differs from the last", tag, c), sel_in == 6'b1 << previous, 0);
                seen |= sel_in;
            end

            // the decision that the controller counts at the next rising edge
            decision = dv;
            if (decision === 1'b0) vbe_cycles++;
            previous = unit;
            if (dem)
                unit = (unit + decision) % 6;
            else if (BARREL_ORDER)
                unit = (c + 1 + (c + 1) / 6) % 6;
            else
                shuffled_step(c, state, unit, step);
        end

        @(negedge clk);
        check_idle({tag, " after the last cycle"}, 1, 0, vbe_cycles, 0);
        check({tag, ": cycles with run high"}, run_cycles - first_run_cycles, cycles + 1);
        if (rotations > 1) check({tag, ": decisions of both kinds"}, vbe_cycles > 0 && vbe_cycles < cycles, 1);

        // done and count hold until the next start, also with start still high
        repeat (8) begin
            @(negedge clk);
            check_idle({tag, " while done"}, 1, 0, vbe_cycles, 0);
        end
        check({tag, ": cycles with run high, later"}, run_cycles - first_run_cycles, cycles + 1);
        start = 1'b0;
    endtask

    // rst_n asserted a quarter period after a falling edge, held across a rising edge, released
    // between edges
    task automatic reset_now(input string where);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_reset({where, ", rst_n asserted"});
        start = 1'b0;
        @(posedge clk);
        #1;
        check_reset({where, ", rst_n across an edge"});
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        check_reset({where, ", rst_n released"});
        repeat (2) @(negedge clk);
        check_reset({where, ", after release"});
    endtask

    task automatic reset_in_every_state();
        // idle before any start
        @(negedge clk);
        reset_now("idle");

        // reset cycle, just after E0
        request(16, 0);
        @(negedge clk);
        check("reset cycle before rst_n: int_rst", int_rst, 1);
        check("reset cycle before rst_n: run", run, 1);
        reset_now("reset cycle");

        // converting, in both modes
        request(16, 0);
        repeat (40) @(negedge clk);
        check("converting before rst_n: run", run, 1);
        reset_now("converting");
        request(16, 1);
        repeat (40) @(negedge clk);
        check("converting in dem_mode before rst_n: run", run, 1);
        reset_now("converting in dem_mode");

        // done, with a count and with bad_length
        convert(1, 0);
        check("done before rst_n", done, 1);
        reset_now("done");
        convert(1023, 0);
        check("done with bad_length before rst_n", bad_length, 1);
        reset_now("done with bad_length");
    endtask

    initial begin
        // power-up: reset held across two rising edges
        repeat (2) @(posedge clk);
        #1;
        watching = 1'b1;
        check_reset("power-up, rst_n held");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_reset("power-up, after release");

        // lengths, default order
        convert(0, 0);
        convert(1, 0);
        convert(16, 0);
        convert(682, 0);
        convert(683, 0);
        convert(1023, 0);

        // dem_mode
        convert(1, 1);
        convert(16, 1);
        convert(682, 1);
        convert(0, 1);

        // start while busy, and start held high through a whole conversion
        convert(16, 0, 0, 1);
        convert(16, 1, 0, 1);
        convert(16, 0, 0, 2);
        convert(16, 0, 1, 0);
        convert(16, 1, 1, 0);
        convert(683, 0, 1, 0);

        // restart straight after done
        convert(2, 0);
        convert(2, 0);

        reset_in_every_state();
        convert(16, 0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failed + unknown);
        $finish;
    end

endmodule
