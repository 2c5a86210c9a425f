`timescale 1ns / 1ps

// One conversion of alstherm_ctrl driving the model, started as the conversion deck starts the transistor
// circuit: reset held across a clock edge, one start, the reset cycle, then 6*n_rot counted cycles.
module alstherm_conversion_tb #(
    parameter bit BARREL_ORDER = 1'b0
);

    localparam real HALF_PERIOD = 10000.0;
    localparam real HOLD_DELAY = 4000.0;
    localparam integer SPARE_CYCLES = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        dem_mode = 1'b0;
    logic [9:0]  n_rot = 10'd682;
    logic        dv;
    real         vint;
    logic [5:0]  sel_in;
    logic        int_rst, run, busy, done, bad_length;
    logic [11:0] count;

    integer cycles = 0;
    integer clocks = 0;
    real vbe_sum = 0.0;
    real dvbe_sum = 0.0;
    real vint_start, vint_end;

    alstherm_ctrl #(.BARREL_ORDER(BARREL_ORDER)) controller (.*);
    alstherm_afe_model afe (.clk, .run, .int_rst, .sel_in, .dv, .vint);

    always #(HALF_PERIOD) clk = ~clk;

    // counted cycles and the emitters that their capacitors sampled
    always @(negedge clk) begin
        #(HALF_PERIOD / 2);
        if (run === 1'b1 && int_rst === 1'b0) begin
            cycles++;
            vbe_sum += afe.e5_sampled;
            dvbe_sum += afe.e5_sampled - afe.e1_sampled;
        end
    end

    // a conversion that does not end within its cycles is an error, counted in clocks
    always @(posedge clk) begin
        clocks++;
        if (clocks > 6 * n_rot + SPARE_CYCLES + 4)
            $fatal(1, "alstherm_conversion_tb: no done after %0d clocks", clocks);
    end

    initial begin
        integer value;
        if ($value$plusargs("n_rot=%d", value))
            n_rot = value;
        if ($value$plusargs("dem_mode=%d", value))
            dem_mode = (value != 0);

        // reset across the first rising edge, start across the third (E0)
        #(2.5 * HALF_PERIOD) rst_n = 1'b1;
        #(2 * HALF_PERIOD) start = 1'b1;
        #(HALF_PERIOD) start = 1'b0;

        // residue origin: vint at the end of the reset cycle, just before phi1 (E1)
        @(posedge clk);
        #5 vint_start = vint;

        wait (done === 1'b1);
        #(HOLD_DELAY) vint_end = vint;
        if (bad_length !== 1'b0)
            $fatal(1, "alstherm_conversion_tb: the controller refused n_rot = %0d", n_rot);
        if (cycles != 6 * n_rot)
            $fatal(1, "alstherm_conversion_tb: %0d counted cycles for n_rot = %0d", cycles, n_rot);
        $display("count = %0d", count);
        $display("cycles = %0d", cycles);
        $display("vint_start = %.12e", vint_start);
        $display("vint_end = %.12e", vint_end);
        $display("vbe = %.12e", vbe_sum / cycles);
        $display("dvbe = %.12e", dvbe_sum / cycles);
        $finish;
    end

endmodule
