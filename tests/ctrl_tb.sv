`timescale 1ns / 1ps

// Self-checking testbench of alstherm_ctrl, prints failures = N
module ctrl_tb;

    localparam real PERIOD = 20000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [9:0]  n_rot = 10'd0;
    logic        dem_mode = 1'b0;
    logic        dv = 1'b0;
    logic [5:0]  sel_in;
    logic        int_rst, run, busy, done, bad_length;
    logic [11:0] count;

    // barrel order, reached through the parameter, beside the default
    logic [5:0]  barrel_sel_in;
    logic        barrel_int_rst, barrel_run, barrel_busy, barrel_done, barrel_bad_length;
    logic [11:0] barrel_count;

    string group;
    int failures = 0;
    int checks = 0;
    int run_cycles = 0;
    bit checking_x = 1'b0;
    int unsigned lfsr = 32'h1234_5678;

    alstherm_ctrl dut (.*);

    alstherm_ctrl #(.BARREL_ORDER(1'b1)) barrel (
        .clk, .rst_n, .start, .n_rot, .dem_mode, .dv,
        .sel_in(barrel_sel_in), .int_rst(barrel_int_rst), .run(barrel_run), .busy(barrel_busy),
        .done(barrel_done), .bad_length(barrel_bad_length), .count(barrel_count)
    );

    always #(PERIOD / 2) clk = ~clk;

    // run is sampled at every rising edge, to count the cycles it is high
    always @(posedge clk) if (run === 1'b1) run_cycles++;

    // Icarus 13 takes `if (a && $isunknown(b))` even when $isunknown gives 0,
    // so unknown bits are found with a reduction XOR instead.
    always @(negedge clk) begin
        if (checking_x && (^{sel_in, int_rst, run, busy, done, bad_length, count}) === 1'bx) begin
            failures++;
            $display("FAIL %0t: unknown output sel_in=%b int_rst=%b run=%b busy=%b done=%b bad_length=%b count=%h",
                     $time, sel_in, int_rst, run, busy, done, bad_length, count);
        end
        if (checking_x && (^{barrel_sel_in, barrel_int_rst, barrel_run, barrel_busy, barrel_done, barrel_bad_length,
                             barrel_count}) === 1'bx) begin
            failures++;
            $display("FAIL %0t: unknown output of the barrel controller", $time);
        end
    end

    // The barrel controller sees the same inputs, so everything but its pointer must match.
    always @(negedge clk) begin
        if (checking_x && {barrel_int_rst, barrel_run, barrel_busy, barrel_done, barrel_bad_length, barrel_count} !==
                          {int_rst, run, busy, done, bad_length, count}) begin
            failures++;
            $display("FAIL %0t: the barrel controller's outputs differ from the default one's", $time);
        end
    end

    function automatic bit random_bit();
        lfsr = lfsr ^ (lfsr << 13);
        lfsr = lfsr ^ (lfsr >> 17);
        lfsr = lfsr ^ (lfsr << 5);
        return lfsr[7];
    endfunction

    // Shuffled order: one step a cycle in the group's direction, and after the group's last cycle a
    // jump of 1 to 5 units up and a new direction, both from the LFSR as it stands in that cycle.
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

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %0t: %s is %0d, expected %0d", $time, what, got, want);
        end
    endtask

    task automatic check_idle(input string where, input bit want_done, input bit want_bad,
                              input int want_count, input bit want_int_rst = 0);
        check({where, " run"}, run, 0);
        check({where, " busy"}, busy, 0);
        check({where, " int_rst"}, int_rst, want_int_rst);
        check({where, " done"}, done, want_done);
        check({where, " bad_length"}, bad_length, want_bad);
        check({where, " count"}, count, want_count);
    endtask

    task automatic pulse_start(input int rotations, input bit dem);
        @(negedge clk);
        n_rot = rotations[9:0];
        dem_mode = dem;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // One whole conversion, checked at every falling edge. dv_pattern selects
    // the decisions: 0 random, 1 always low, 2 always high, 3 alternating.
    task automatic convert(input int rotations, input bit dem, input int dv_pattern,
                           input bit start_while_busy);
        string tag;
        int first_run_cycles;

        tag = $sformatf("n_rot=%0d dem_mode=%0d", rotations, dem);
        first_run_cycles = run_cycles;

        @(negedge clk);
        n_rot = rotations[9:0];
        dem_mode = dem;
        start = 1'b1;
        dv = random_bit();

        // E0
        @(negedge clk);
        start = 1'b0;
        n_rot = ~n_rot;
        dem_mode = ~dem;
        if (rotations < 1 || rotations > 682) begin
            check_idle({tag, " at E0"}, 1, 1, 0);
            repeat (20) begin
                dv = random_bit();
                @(negedge clk);
                check_idle({tag, " after E0"}, 1, 1, 0);
            end
            check({tag, " cycles with run high"}, run_cycles - first_run_cycles, 0);
        end else begin
            convert_legal(tag, rotations, dem, dv_pattern, start_while_busy);
        end
    endtask

    task automatic convert_legal(input string tag, input int rotations, input bit dem,
                                 input int dv_pattern, input bit start_while_busy);
        int cycles;
        int want_count;
        int unit;
        int barrel_unit;
        int step;
        int previous_unit;
        logic [10:0] state;
        bit [5:0] seen;
        int first_run_cycles;
        bit decision;

        cycles = 6 * rotations;
        first_run_cycles = run_cycles;

        check({tag, " E0 run"}, run, 1);
        check({tag, " E0 busy"}, busy, 1);
        check({tag, " E0 int_rst"}, int_rst, 1);
        check({tag, " E0 done"}, done, 0);
        check({tag, " E0 bad_length"}, bad_length, 0);
        check({tag, " E0 sel_in"}, sel_in, 6'b000001);
        check({tag, " E0 barrel sel_in"}, barrel_sel_in, 6'b000001);
        check({tag, " E0 count"}, count, 0);

        // E1, reset cycle over
        dv = random_bit();
        @(negedge clk);
        check({tag, " E1 run"}, run, 1);
        check({tag, " E1 int_rst"}, int_rst, 0);
        check({tag, " E1 sel_in"}, sel_in, 6'b000001);
        check({tag, " E1 barrel sel_in"}, barrel_sel_in, 6'b000001);
        check({tag, " E1 count"}, count, 0);

        // E(c+2) for every counted cycle c
        want_count = 0;
        unit = 0;
        barrel_unit = 0;
        step = 1;
        state = 11'h5a7;
        seen = 6'b000001;
        for (int c = 0; c < cycles; c++) begin
            case (dv_pattern)
                1: decision = 1'b0;
                2: decision = 1'b1;
                3: decision = c[0];
                default: decision = random_bit();
            endcase
            dv = decision;
            if (start_while_busy && c == cycles / 2) start = 1'b1;
            @(negedge clk);
            start = 1'b0;

            if (!decision) want_count++;
            previous_unit = unit;
            if (dem) begin
                unit = (unit + decision) % 6;
                barrel_unit = unit;
            end else begin
                shuffled_step(c, state, unit, step);
                barrel_unit = (c + 1 + (c + 1) / 6) % 6;
            end

            check($sformatf("%s count after cycle %0d", tag, c), count, want_count);
            if (c < cycles - 1) begin
                check($sformatf("%s run after cycle %0d", tag, c), run, 1);
                check($sformatf("%s int_rst after cycle %0d", tag, c), int_rst, 0);
                check($sformatf("%s done after cycle %0d", tag, c), done, 0);
                check($sformatf("%s sel_in for cycle %0d", tag, c + 1), sel_in, 6'b1 << unit);
                check($sformatf("%s barrel sel_in for cycle %0d", tag, c + 1), barrel_sel_in, 6'b1 << barrel_unit);

                // the rules of a rotating order, apart from its reference
                if (!dem) begin
                    check($sformatf("%s unit of cycle %0d differs from the last", tag, c + 1),
                          sel_in == 6'b1 << previous_unit, 0);
                    if ((c + 1) % 6 == 0) seen = '0;
                    check($sformatf("%s unit of cycle %0d is new in its group", tag, c + 1), |(seen & sel_in), 0);
                    seen |= sel_in;
                end
            end
        end
        check_idle({tag, " at E(N+1)"}, 1, 0, want_count);
        check({tag, " cycles with run high"}, run_cycles - first_run_cycles, cycles + 1);

        // done and count hold until the next start
        repeat (5) begin
            dv = random_bit();
            @(negedge clk);
        end
        check_idle({tag, " after done"}, 1, 0, want_count);
    endtask

    // Both orders over the first 36 cycles, written out
    task automatic check_order_tables();
        string shuffled_units = "012345123450123450345012450123210543";
        string barrel_units = "012345123450234501345012450123501234";
        pulse_start(6, 0);
        @(negedge clk);
        for (int c = 0; c < 36; c++) begin
            dv = random_bit();
            check($sformatf("shuffled table cycle %0d", c), sel_in, 6'b1 << (shuffled_units[c] - "0"));
            check($sformatf("barrel table cycle %0d", c), barrel_sel_in, 6'b1 << (barrel_units[c] - "0"));
            @(negedge clk);
        end
        check("order tables done", done, 1);
    endtask

    // A start held high runs one conversion, and done and count then hold until start falls and rises again.
    task automatic start_held_high();
        int first_run_cycles;
        @(negedge clk);
        n_rot = 10'd2;
        dem_mode = 1'b0;
        start = 1'b1;
        first_run_cycles = run_cycles;
        @(negedge clk);
        check("start held E0 run", run, 1);
        repeat (13) begin
            dv = random_bit();
            @(negedge clk);
        end
        check("start held run after 12 cycles", run, 0);
        repeat (20) begin
            dv = random_bit();
            @(negedge clk);
            check("start held done", done, 1);
            check("start held run", run, 0);
        end
        check("start held cycles with run high", run_cycles - first_run_cycles, 13);
        start = 1'b0;
        @(negedge clk);
        check("start released done", done, 1);
        start = 1'b1;
        @(negedge clk);
        check("start raised again run", run, 1);
        check("start raised again count", count, 0);
        start = 1'b0;
        repeat (14) @(negedge clk);
        check("second conversion done", done, 1);
    endtask

    task automatic reset_mid_conversion();
        pulse_start(16, 0);
        repeat (40) begin
            dv = random_bit();
            @(negedge clk);
        end
        check("before rst_n run", run, 1);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check_idle("rst_n low", 0, 0, 0, 1);
        check("rst_n low sel_in", sel_in, 6'b000001);
        repeat (3) @(negedge clk);
        check_idle("rst_n held", 0, 0, 0, 1);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_idle("after rst_n", 0, 0, 0, 1);
    endtask

    initial begin
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        checking_x = 1'b1;
        check_idle("in reset", 0, 0, 0, 1);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        check_idle("after reset", 0, 0, 0, 1);

        if (!$value$plusargs("group=%s", group)) group = "all";
        if (group != "all" && group != "lengths" && group != "counting" && group != "orders" &&
            group != "dem_mode" && group != "start_while_busy" && group != "start_held" && group != "reset") begin
            failures++;
            $display("FAIL unknown group %s", group);
        end

        if (group == "all" || group == "lengths") begin
            convert(0, 0, 0, 0);
            convert(1, 0, 0, 0);
            convert(16, 0, 0, 0);
            convert(682, 0, 0, 0);
            convert(683, 0, 0, 0);
            convert(1023, 0, 0, 0);
            convert(0, 1, 0, 0);
            convert(1, 1, 0, 0);
        end

        if (group == "all" || group == "counting") begin
            convert(16, 0, 1, 0);
            convert(16, 0, 2, 0);
            convert(16, 0, 3, 0);
            convert(682, 0, 1, 0);
        end

        if (group == "all" || group == "orders") check_order_tables();

        if (group == "all" || group == "dem_mode") begin
            convert(16, 1, 0, 0);
            convert(16, 1, 1, 0);
            convert(16, 1, 2, 0);
            convert(16, 1, 3, 0);
            convert(682, 1, 0, 0);
        end

        if (group == "all" || group == "start_while_busy") begin
            convert(16, 0, 0, 1);
            convert(16, 1, 0, 1);
        end

        if (group == "all" || group == "start_held") start_held_high();

        if (group == "all" || group == "reset") begin
            reset_mid_conversion();
            convert(16, 0, 0, 0);
            convert(683, 0, 0, 0);
            convert(1, 1, 0, 0);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
