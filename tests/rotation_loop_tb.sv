`timescale 1ns / 1ps

// First-order incremental loop with mismatched unit sources, driven by four rotation orders
module rotation_loop_tb;

    localparam real PERIOD = 20000.0;
    localparam real THERMAL_VOLTAGE = 0.025693;
    localparam real ALPHA = 16.0;
    localparam real DEGREES_PER_MU = 640.0;
    localparam int  ORDERS = 4;

    // order 0 is a plain modulo-6 pointer kept here, the others are the controller's
    localparam int MODULO = 0;
    localparam int BARREL = 1;
    localparam int DEM = 2;
    localparam int SHUFFLED = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [9:0] n_rot;
    logic [ORDERS-1:0] dv = '0;
    logic [5:0] sel_in [ORDERS];
    logic [ORDERS-1:0] int_rst, run, busy, done, bad_length;
    logic [11:0] count [ORDERS];

    real unit_current [6];
    real delta_vbe [6];
    real vbe [6];
    real worst_error [ORDERS];
    real worst_mu [ORDERS];
    int  failures = 0;
    int  trace_file = 0;
    int  point_file = 0;

    always #(PERIOD / 2) clk = ~clk;

    // controllers for the barrel, dem_mode and shuffled orders, the modulo order borrows their timing
    alstherm_ctrl #(.BARREL_ORDER(1'b1)) barrel (
        .clk, .rst_n, .start, .n_rot, .dem_mode(1'b0), .dv(dv[BARREL]),
        .sel_in(sel_in[BARREL]), .int_rst(int_rst[BARREL]), .run(run[BARREL]), .busy(busy[BARREL]),
        .done(done[BARREL]), .bad_length(bad_length[BARREL]), .count(count[BARREL])
    );

    alstherm_ctrl dem (
        .clk, .rst_n, .start, .n_rot, .dem_mode(1'b1), .dv(dv[DEM]),
        .sel_in(sel_in[DEM]), .int_rst(int_rst[DEM]), .run(run[DEM]), .busy(busy[DEM]),
        .done(done[DEM]), .bad_length(bad_length[DEM]), .count(count[DEM])
    );

    alstherm_ctrl shuffled (
        .clk, .rst_n, .start, .n_rot, .dem_mode(1'b0), .dv(dv[SHUFFLED]),
        .sel_in(sel_in[SHUFFLED]), .int_rst(int_rst[SHUFFLED]), .run(run[SHUFFLED]), .busy(busy[SHUFFLED]),
        .done(done[SHUFFLED]), .bad_length(bad_length[SHUFFLED]), .count(count[SHUFFLED])
    );

    // loop state, one set per order
    bit  converting = 1'b0;
    int  unit_now;
    int  unit_modulo;
    int  cycle;
    real residue [ORDERS];
    int  vbe_transfers [ORDERS];

    // One modulator cycle per order. dv is high when the integrator sits above its common mode.
    // The orders are written out because a task here makes the Icarus run about 60 % slower.
    always @(negedge clk) begin
        if (converting) begin
            unit_now = unit_modulo;
            if (residue[MODULO] > 0.0) begin
                dv[MODULO] = 1'b1;
                residue[MODULO] = residue[MODULO] - ALPHA * delta_vbe[unit_now];
            end else begin
                dv[MODULO] = 1'b0;
                residue[MODULO] = residue[MODULO] + vbe[unit_now];
                vbe_transfers[MODULO] = vbe_transfers[MODULO] + 1;
            end

            if (trace_file != 0) $fdisplay(trace_file, "%0d %0d", index_of(sel_in[BARREL]), index_of(sel_in[SHUFFLED]));

            unit_now = index_of(sel_in[BARREL]);
            if (residue[BARREL] > 0.0) begin
                dv[BARREL] = 1'b1;
                residue[BARREL] = residue[BARREL] - ALPHA * delta_vbe[unit_now];
            end else begin
                dv[BARREL] = 1'b0;
                residue[BARREL] = residue[BARREL] + vbe[unit_now];
                vbe_transfers[BARREL] = vbe_transfers[BARREL] + 1;
            end

            unit_now = index_of(sel_in[DEM]);
            if (residue[DEM] > 0.0) begin
                dv[DEM] = 1'b1;
                residue[DEM] = residue[DEM] - ALPHA * delta_vbe[unit_now];
            end else begin
                dv[DEM] = 1'b0;
                residue[DEM] = residue[DEM] + vbe[unit_now];
                vbe_transfers[DEM] = vbe_transfers[DEM] + 1;
            end

            unit_now = index_of(sel_in[SHUFFLED]);
            if (residue[SHUFFLED] > 0.0) begin
                dv[SHUFFLED] = 1'b1;
                residue[SHUFFLED] = residue[SHUFFLED] - ALPHA * delta_vbe[unit_now];
            end else begin
                dv[SHUFFLED] = 1'b0;
                residue[SHUFFLED] = residue[SHUFFLED] + vbe[unit_now];
                vbe_transfers[SHUFFLED] = vbe_transfers[SHUFFLED] + 1;
            end

            unit_modulo = (unit_modulo == 5) ? 0 : unit_modulo + 1;
            cycle = cycle + 1;
        end
    end

    // a pointer that is not one-hot counts as a failure and reads as unit 0
    function int index_of(input logic [5:0] one_hot);
        case (one_hot)
            6'b000001: index_of = 0;
            6'b000010: index_of = 1;
            6'b000100: index_of = 2;
            6'b001000: index_of = 3;
            6'b010000: index_of = 4;
            6'b100000: index_of = 5;
            default: begin
                index_of = 0;
                failures = failures + 1;
                $display("FAIL: pointer %b is not one-hot in cycle %0d", one_hot, cycle);
            end
        endcase
    endfunction

    function automatic string order_name(input int order);
        case (order)
            MODULO: return "modulo6";
            BARREL: return "barrel";
            DEM: return "dem_mode";
            default: return "shuffled";
        endcase
    endfunction

    // One conversion at one mu, every order side by side
    task automatic convert(input real mu, input int rotations);
        real total_current, large_current;
        real mean_delta_vbe, mean_vbe, reference_mu, full_scale, estimate, error_c;
        real vbe_nominal;
        int cycles, vbe_count;

        cycles = 6 * rotations;
        vbe_nominal = ALPHA * THERMAL_VOLTAGE * $ln(5.0) * (1.0 - mu) / mu;

        // unit k on the small PNP, the other five on the large one
        total_current = 0.0;
        for (int k = 0; k < 6; k++) total_current += unit_current[k];
        mean_delta_vbe = 0.0;
        mean_vbe = 0.0;
        for (int k = 0; k < 6; k++) begin
            large_current = total_current - unit_current[k];
            delta_vbe[k] = THERMAL_VOLTAGE * $ln(large_current / unit_current[k]);
            vbe[k] = vbe_nominal + THERMAL_VOLTAGE * $ln(large_current / 5.0);
            mean_delta_vbe += delta_vbe[k] / 6.0;
            mean_vbe += vbe[k] / 6.0;
        end
        full_scale = mean_vbe + ALPHA * mean_delta_vbe;
        reference_mu = ALPHA * mean_delta_vbe / full_scale;

        @(negedge clk);
        n_rot = rotations[9:0];
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (int_rst[SHUFFLED:BARREL] !== 3'b111 || run[SHUFFLED:BARREL] !== 3'b111) begin
            failures++;
            $display("FAIL: reset cycle not seen at mu = %f", mu);
        end

        // Integrator held at zero through the reset cycle. The loop is armed a quarter period
        // after the falling edge, to avoid racing the loop process on that edge.
        #(PERIOD / 4);
        for (int order = 0; order < ORDERS; order++) begin
            residue[order] = 0.0;
            vbe_transfers[order] = 0;
        end
        cycle = 0;
        unit_modulo = 0;
        converting = 1'b1;
        wait (cycle == cycles);
        converting = 1'b0;

        @(negedge clk);
        if (done[SHUFFLED:BARREL] !== 3'b111 || run[SHUFFLED:BARREL] !== 3'b000) begin
            failures++;
            $display("FAIL: conversion did not end after %0d cycles at mu = %f", cycles, mu);
        end

        if (trace_file != 0) begin
            $fclose(trace_file);
            trace_file = 0;
        end
        if (point_file != 0) $fwrite(point_file, "%.17g", mu);

        for (int order = 0; order < ORDERS; order++) begin
            vbe_count = (order == MODULO) ? vbe_transfers[order] : count[order];
            if (vbe_count != vbe_transfers[order]) begin
                failures++;
                $display("FAIL: %s count %0d, loop made %0d VBE transfers",
                         order_name(order), vbe_count, vbe_transfers[order]);
            end
            estimate = (vbe_count - residue[order] / full_scale) / cycles;
            error_c = DEGREES_PER_MU * (estimate - reference_mu);
            if (point_file != 0) $fwrite(point_file, " %.17g", error_c);
            if (error_c < 0.0) error_c = -error_c;
            if (error_c > worst_error[order]) begin
                worst_error[order] = error_c;
                worst_mu[order] = mu;
            end
        end
        if (point_file != 0) $fwrite(point_file, "\n");
    endtask

    initial begin
        int rotations, points, refine_points, error_ppm;
        real mu_first, mu_last, mu, step;
        real centre [ORDERS];
        string path;

        if (!$value$plusargs("rotations=%d", rotations)) rotations = 682;
        if (!$value$plusargs("points=%d", points)) points = 751;
        if (!$value$plusargs("refine_points=%d", refine_points)) refine_points = 41;
        mu_first = 0.45;
        mu_last = 0.60;
        step = (mu_last - mu_first) / (points - 1);
        for (int k = 0; k < 6; k++) begin
            if (!$value$plusargs($sformatf("unit%0d_ppm=%%d", k), error_ppm)) begin
                failures++;
                $display("FAIL: +unit%0d_ppm missing", k);
                error_ppm = 0;
            end
            unit_current[k] = 1.0 + error_ppm * 1.0e-6;
        end
        for (int order = 0; order < ORDERS; order++) worst_error[order] = 0.0;

        // barrel and shuffled pointers of the first conversion, and the signed error of every point
        if ($value$plusargs("trace=%s", path)) trace_file = $fopen(path, "w");
        if ($value$plusargs("point_log=%s", path)) point_file = $fopen(path, "w");

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        for (int i = 0; i < points; i++) begin
            mu = mu_first + step * i;
            convert(mu, rotations);
        end

        // The worst errors sit on narrow peaks (near mu = 7/12 for the barrel order), so each
        // order's worst point is swept again over one step either side.
        for (int order = 0; order < ORDERS; order++) centre[order] = worst_mu[order];
        for (int order = 0; order < ORDERS; order++) begin
            for (int i = 0; i < refine_points; i++) begin
                mu = centre[order] - step + 2.0 * step * i / (refine_points - 1);
                convert(mu, rotations);
            end
        end

        for (int order = 0; order < ORDERS; order++)
            $display("worst_error_c %s = %.4f at mu = %.6f", order_name(order), worst_error[order],
                     worst_mu[order]);
        if (point_file != 0) $fclose(point_file);
        $display("points = %0d", points + ORDERS * refine_points);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
