`timescale 1ns / 1ps

// alstherm_ctrl runs one conversion of the modulator. After a start with n_rot from 1 to 682 it
// holds the integrator in reset for one clock, then runs 6*n_rot cycles and counts the VBE
// transfers (dv low). Meanwhile sel_in steers one unit source to the small PNP. By default each
// group of six cycles visits every unit once, stepping up or down from a unit that an LFSR picks, so
// the order does not lock to the bitstream. BARREL_ORDER selects barrel order instead (one step a
// clock and an extra step between rotations), and dem_mode steps one unit after each dVBE transfer.
// Any other n_rot ends at once with done, bad_length and a zero count. From rst_n until the first
// start the integrator is held in reset, so vint sits at vcm before any conversion.

module alstherm_ctrl #(
    parameter bit BARREL_ORDER = 1'b0
) (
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

    localparam logic [9:0]  MAX_ROTATIONS = 10'd682;
    localparam logic [10:0] SHUFFLE_SEED = 11'h5a7;

    typedef enum logic [1:0] {IDLE, RESET, CONVERT, DONE} state_t;

    state_t      state;
    logic [9:0]  last_rotation;
    logic [9:0]  rotation;
    logic [2:0]  phase;
    logic        step_on_dv;
    logic        start_last;
    logic [10:0] shuffle;
    logic        step_down;

    logic        start_request;
    logic        length_ok;
    logic        last_cycle;
    logic [2:0]  jump_code;
    logic [5:0]  up;
    logic [5:0]  up_2;
    logic [5:0]  up_3;
    logic [5:0]  up_4;
    logic [5:0]  down;
    logic [5:0]  jump;
    logic [5:0]  shuffled_next;
    logic [5:0]  barrel_next;
    logic [5:0]  dem_next;

    // A start is taken on its rising edge, so a start held high runs one conversion, and one
    // that rises while busy is dropped for good.
    assign start_request = start && !start_last;
    assign length_ok     = (n_rot != 10'd0) && (n_rot <= MAX_ROTATIONS);
    assign last_cycle    = (phase == 3'd5) && (rotation == last_rotation);

    // pointer steps
    assign up   = {sel_in[4:0], sel_in[5]};
    assign up_2 = {sel_in[3:0], sel_in[5:4]};
    assign up_3 = {sel_in[2:0], sel_in[5:3]};
    assign up_4 = {sel_in[1:0], sel_in[5:2]};
    assign down = {sel_in[0], sel_in[5:1]};

    // Between groups the pointer jumps 1 to 5 units up, from three LFSR bits, so no unit runs
    // twice across the boundary. Jumps of 1 to 3 come twice as often, which still leaves every
    // unit equally likely to start a group.
    assign jump_code = shuffle[3:1];

    always_comb begin
        case (jump_code)
            3'd0, 3'd5: jump = up;
            3'd1, 3'd6: jump = up_2;
            3'd2, 3'd7: jump = up_3;
            3'd3:       jump = up_4;
            default:    jump = down;
        endcase
    end

    assign shuffled_next = (phase == 3'd5) ? jump : (step_down ? down : up);
    assign barrel_next   = (phase == 3'd5) ? up_2 : up;
    assign dem_next      = dv ? up : sel_in;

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
            start_last    <= 1'b0;
            shuffle       <= SHUFFLE_SEED;
            step_down     <= 1'b0;
        end else begin
            start_last <= start;

            case (state)
                IDLE, DONE: begin
                    if (start_request) begin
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
                            shuffle       <= SHUFFLE_SEED;
                            step_down     <= 1'b0;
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
                        if (step_on_dv)
                            sel_in <= dem_next;
                        else if (BARREL_ORDER)
                            sel_in <= barrel_next;
                        else
                            sel_in <= shuffled_next;

                        // x^11 + x^9 + 1, period 2047, so the order never repeats within 682 rotations
                        shuffle <= {shuffle[9:0], shuffle[10] ^ shuffle[8]};

                        if (phase == 3'd5) begin
                            phase     <= 3'd0;
                            rotation  <= rotation + 10'd1;
                            step_down <= shuffle[0];
                        end else begin
                            phase <= phase + 3'd1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
