// modramp controller. It samples all twelve cells at once and converts the
// enabled ones in turn, counting clock cycles from the ramp's release to the
// comparator's decision. Calibration searches the ramp trim in a working register
// and commits trim and offset together only when the result looks plausible, so an
// aborted or failed calibration leaves the old codes in force. pd drops any capture
// or calibration at once and holds every cell in track until it is released.

`timescale 1ns / 1ps

module mr_ctrl #(
    parameter int T_WAKE   = 50,   // track after every start, from power-down or not
    parameter int T_TRACK  = 25,   // track before each calibration sample
    parameter int T_PRE    = 5,
    parameter int T_SETTLE = 15,
    parameter int N_MAX    = 300
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        capture,
    input  logic        cal,
    input  logic [11:0] chan_en,
    input  logic        cal_load,
    input  logic [7:0]  trim_in,
    input  logic [7:0]  offset_in,
    input  logic        cmp,

    output logic        a_en,
    output logic        wr,
    output logic [11:0] rd,
    output logic        pre,
    output logic        ramp_go,
    output logic [7:0]  trim_dac,

    output logic [8:0]  code,
    output logic [3:0]  code_chan,
    output logic        code_valid,
    output logic        busy,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [7:0]  trim,
    output logic [7:0]  offset
);

    localparam logic [3:0] CHAN_LO = 4'd10;
    localparam logic [3:0] CHAN_HI = 4'd11;
    localparam logic [8:0] OVER    = 9'd511;

    typedef enum logic [2:0] {IDLE, TRACK, SAMPLE, PRECHARGE, SETTLE, COUNT, NEXT} state_t;
    typedef enum logic [2:0] {STEP_LO, STEP_HI, STEP_DONE, OFFSET_LO, CHECK_HI, CAL_END} cal_phase_t;

    state_t      state;
    cal_phase_t  phase;
    logic        calibrating;
    logic [8:0]  timer;
    logic [8:0]  count;
    logic [3:0]  chan;
    logic [11:0] pending;
    logic [7:0]  work;
    logic [2:0]  bit_index;
    logic [8:0]  raw_lo;
    logic [10:0] lo_sum;
    logic [2:0]  lo_reads;
    logic        saw_over;

    // next enabled cell at or above a given one
    function automatic logic [4:0] first_from(input logic [11:0] mask);
        for (int k = 0; k < 12; k++)
            if (mask[k]) return {1'b0, 4'(k)};
        return 5'h10;
    endfunction

    logic [4:0] next_chan;
    assign next_chan = first_from(pending);

    // result of the conversion that ends at this edge
    logic       done_now;
    logic [8:0] raw_now;
    assign done_now = state == COUNT && (cmp || count == 9'(N_MAX - 1));
    assign raw_now  = cmp ? count : OVER;

    // an over-range conversion counts as a long span
    logic span_short;
    assign span_short = raw_now != OVER && raw_lo != OVER && 10'(raw_now) < 10'(raw_lo) + 10'd256;

    logic [8:0] lo_mean;
    logic [7:0] offset_new;
    assign lo_mean    = 9'((lo_sum + 11'd2) >> 2);
    assign offset_new = lo_mean[7:0];

    // final span against the new offset, saturated at both ends
    logic [9:0] check_span;
    always_comb begin
        if (raw_now == OVER) check_span = 10'd511;
        else if (raw_now < lo_mean) check_span = 10'd0;
        else check_span = 10'(raw_now) - 10'(lo_mean);
    end

    logic [8:0] code_now;
    assign code_now = raw_now == OVER ? OVER : (raw_now > 9'(offset) ? raw_now - 9'(offset) : 9'd0);

    // trim after the final span check, one step towards 256 counts
    logic [7:0] trim_final;
    always_comb begin
        trim_final = work;
        if (check_span != 10'd511 && check_span > 10'd256 && work != 8'hff) trim_final = work + 8'd1;
        if (check_span < 10'd256 && work != 8'h00) trim_final = work - 8'd1;
    end

    logic plausible;
    assign plausible = lo_mean >= 9'd4 && lo_mean <= 9'd32 && !saw_over && raw_now != OVER
                       && check_span >= 10'd253 && check_span <= 10'd259
                       && trim_final != 8'h00 && trim_final != 8'hff;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= STEP_LO;
            calibrating <= 1'b0;
            timer       <= '0;
            count       <= '0;
            chan        <= '0;
            pending     <= '0;
            work        <= '0;
            bit_index   <= 3'd7;
            raw_lo      <= '0;
            lo_sum      <= '0;
            lo_reads    <= '0;
            saw_over    <= 1'b0;
            code        <= '0;
            code_chan   <= '0;
            code_valid  <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            trim        <= 8'h80;
            offset      <= 8'd0;
        end else begin
            code_valid <= 1'b0;

            if (pd) begin
                // abort, committed codes stay
                state       <= IDLE;
                calibrating <= 1'b0;

                // stored codes may be loaded while powered down
                if (state == IDLE && cal_load) begin
                    trim     <= trim_in;
                    offset   <= offset_in;
                    cal_done <= 1'b1;
                    cal_fail <= 1'b0;
                end
            end else begin
                case (state)
                    IDLE: begin
                        if (cal) begin
                            calibrating <= 1'b1;
                            cal_done    <= 1'b0;
                            cal_fail    <= 1'b0;
                            work        <= 8'h80;   // search from zero, bit 7 on trial
                            bit_index   <= 3'd7;
                            saw_over    <= 1'b0;
                            phase       <= STEP_LO;
                            timer       <= 9'(T_WAKE - 1);
                            state       <= TRACK;
                        end else if (capture) begin
                            pending     <= chan_en;
                            timer       <= 9'(T_WAKE - 1);
                            if (chan_en != '0) state <= TRACK;
                        end else if (cal_load) begin
                            trim     <= trim_in;
                            offset   <= offset_in;
                            cal_done <= 1'b1;
                            cal_fail <= 1'b0;
                        end
                    end

                    TRACK: begin
                        if (timer == 0) state <= SAMPLE;
                        else timer <= timer - 9'd1;
                    end

                    SAMPLE: begin
                        if (calibrating) begin
                            chan <= CHAN_LO;
                        end else begin
                            chan    <= next_chan[3:0];
                            pending <= pending & ~(12'd1 << next_chan[3:0]);
                        end
                        timer <= 9'(T_PRE - 1);
                        state <= PRECHARGE;
                    end

                    PRECHARGE: begin
                        if (timer == 0) begin
                            timer <= 9'(T_SETTLE - 1);
                            state <= SETTLE;
                        end else timer <= timer - 9'd1;
                    end

                    SETTLE: begin
                        if (timer == 0) begin
                            count <= '0;
                            state <= COUNT;
                        end else timer <= timer - 9'd1;
                    end

                    COUNT: begin
                        if (done_now) state <= NEXT;
                        else count <= count + 9'd1;

                        if (done_now && !calibrating) begin
                            code       <= code_now;
                            code_chan  <= chan;
                            code_valid <= 1'b1;
                        end

                        if (done_now && calibrating) begin
                            case (phase)
                                STEP_LO: begin
                                    raw_lo <= raw_now;
                                    phase  <= STEP_HI;
                                end
                                STEP_HI: begin
                                    if (span_short) work[bit_index] <= 1'b0;
                                    saw_over <= raw_now == OVER || raw_lo == OVER;
                                    phase    <= STEP_DONE;
                                end
                                OFFSET_LO: begin
                                    lo_sum   <= lo_sum + 11'(raw_now);
                                    lo_reads <= lo_reads + 3'd1;
                                    if (raw_now == OVER) saw_over <= 1'b1;
                                end
                                CHECK_HI: begin
                                    phase <= CAL_END;
                                    if (plausible) begin
                                        trim     <= trim_final;
                                        offset   <= offset_new;
                                        cal_done <= 1'b1;
                                    end else begin
                                        cal_fail <= 1'b1;
                                    end
                                end
                                default: ;
                            endcase
                        end
                    end

                    NEXT: begin
                        timer <= 9'(T_PRE - 1);
                        if (!calibrating) begin
                            if (next_chan[4]) state <= IDLE;
                            else begin
                                chan    <= next_chan[3:0];
                                pending <= pending & ~(12'd1 << next_chan[3:0]);
                                state   <= PRECHARGE;
                            end
                        end else begin
                            case (phase)
                                STEP_HI: begin
                                    chan  <= CHAN_HI;
                                    state <= PRECHARGE;
                                end
                                STEP_DONE: begin
                                    timer <= 9'(T_TRACK - 1);
                                    state <= TRACK;
                                    if (bit_index == 0) begin
                                        phase    <= OFFSET_LO;
                                        lo_sum   <= '0;
                                        lo_reads <= '0;
                                    end else begin
                                        phase     <= STEP_LO;
                                        bit_index <= bit_index - 3'd1;
                                        work[bit_index - 3'd1] <= 1'b1;
                                    end
                                end
                                OFFSET_LO: begin
                                    // Each ref_lo read is a first read after its own track and sample, as
                                    // in a capture, because a read leaves the cell about 0.6 mV from its
                                    // sampled level. ref_hi is still unread since the last sample.
                                    if (lo_reads == 3'd4) begin
                                        chan  <= CHAN_HI;
                                        phase <= CHECK_HI;
                                        state <= PRECHARGE;
                                    end else begin
                                        timer <= 9'(T_TRACK - 1);
                                        state <= TRACK;
                                    end
                                end
                                default: begin
                                    calibrating <= 1'b0;
                                    state       <= IDLE;
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // analog controls
    assign a_en     = !pd;
    assign wr       = state == IDLE || state == TRACK;
    // The bus is held at vref_lo whenever no cell is read. A bus left floating
    // through the wake drifts to vdda and drags the buffer along, and the
    // buffer's recovery then corrupts the first read.
    assign pre      = !(state == SETTLE || state == COUNT);
    assign ramp_go  = state == COUNT;
    assign rd       = (state == SETTLE || state == COUNT) ? 12'd1 << chan : 12'd0;
    assign trim_dac = calibrating ? work : trim;
    assign busy     = state != IDLE;

endmodule
