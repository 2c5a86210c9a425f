`timescale 1ns / 1ps

// alstherm_ctrl runs one conversion of the modulator. After a start with n_rot from 1 to 682 it
// holds the integrator in reset for one clock, then runs 6*n_rot cycles and counts the VBE
// transfers (dv low). Meanwhile sel_in steers one unit source to the small PNP, in barrel order
// (one step a clock and an extra step between rotations) or, with dem_mode, one step after each
// dVBE transfer. Any other n_rot ends at once with done, bad_length and a zero count. From rst_n
// until the first start the integrator is held in reset, so vint sits at vcm before any conversion.

module alstherm_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  n_rot,
    input  logic        dem_mode,
    input  logic        dv,
    output logic [5:0]  sel_in,
    output logic        int_rst,
    output logic        run,
    output logic        busy,
    output logic        done,
    output logic        bad_length,
    output logic [11:0] count
);

    localparam logic [9:0] MAX_ROTATIONS = 10'd682;

    typedef enum logic [1:0] {IDLE, RESET, CONVERT, DONE} state_t;

    state_t     state;
    logic [9:0] last_rotation;
    logic [9:0] rotation;
    logic [2:0] phase;
    logic       step_on_dv;

    logic       length_ok;
    logic       last_cycle;
    logic [5:0] barrel_next;
    logic [5:0] dem_next;

    assign length_ok  = (n_rot != 10'd0) && (n_rot <= MAX_ROTATIONS);
    assign last_cycle = (phase == 3'd5) && (rotation == last_rotation);

    // pointer steps
    assign barrel_next = (phase == 3'd5) ? {sel_in[3:0], sel_in[5:4]} : {sel_in[4:0], sel_in[5]};
    assign dem_next    = dv ? {sel_in[4:0], sel_in[5]} : sel_in;

    // busy spans exactly the cycles of run
    assign busy = run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            run           <= 1'b0;
            int_rst       <= 1'b1;
            done          <= 1'b0;
            bad_length    <= 1'b0;
            count         <= 12'd0;
            sel_in        <= 6'b000001;
            phase         <= 3'd0;
            rotation      <= 10'd0;
            last_rotation <= 10'd0;
            step_on_dv    <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start) begin
                        count      <= 12'd0;
                        done       <= !length_ok;
                        bad_length <= !length_ok;
                        if (length_ok) begin
                            state         <= RESET;
                            run           <= 1'b1;
                            int_rst       <= 1'b1;
                            sel_in        <= 6'b000001;
                            phase         <= 3'd0;
                            rotation      <= 10'd0;
                            last_rotation <= n_rot - 10'd1;
                            step_on_dv    <= dem_mode;
                        end else begin
                            state   <= DONE;
                            int_rst <= 1'b0;
                        end
                    end
                end

                // transfer of this cycle is lost to the shorted C_int
                RESET: begin
                    state   <= CONVERT;
                    int_rst <= 1'b0;
                end

                CONVERT: begin
                    if (!dv)
                        count <= count + 12'd1;

                    if (last_cycle) begin
                        state <= DONE;
                        run   <= 1'b0;
                        done  <= 1'b1;
                    end else begin
                        sel_in <= step_on_dv ? dem_next : barrel_next;
                        if (phase == 3'd5) begin
                            phase    <= 3'd0;
                            rotation <= rotation + 10'd1;
                        end else begin
                            phase <= phase + 3'd1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
