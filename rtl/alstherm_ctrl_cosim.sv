`timescale 1ns / 1ps

// alstherm_ctrl with one input and one output vector for d_cosim
module alstherm_ctrl_cosim (
    input  logic [14:0] inputs,
    output logic [22:0] outputs
);

    logic        clk, rst_n, start, dem_mode, dv;
    logic [9:0]  n_rot;
    logic [5:0]  sel_in;
    logic        int_rst, run, busy, done, bad_length;
    logic [11:0] count;

    assign {clk, rst_n, start, dem_mode, dv, n_rot} = inputs;
    assign outputs = {sel_in, int_rst, run, busy, done, bad_length, count};

    alstherm_ctrl controller (
        .clk,
        .rst_n,
        .start,
        .n_rot,
        .dem_mode,
        .dv,
        .sel_in,
        .int_rst,
        .run,
        .busy,
        .done,
        .bad_length,
        .count
    );

    // progress lines in the simulator's log, for long transistor runs
    int cycles;
    always @(posedge clk) begin
        if (run) begin
            cycles <= cycles + 1;
            if (cycles % 24 == 0)
                $display("progress: cycle %0d of the conversion", cycles);
        end else if (cycles != 0) begin
            $display("progress: conversion done after %0d cycles, count %0d", cycles, count);
            cycles <= 0;
        end
    end

endmodule
