// Reset test of mr_ctrl: outputs known from reset on, whatever the inputs did

`timescale 1ns / 1ps

// One controller from power-up, with its inputs driven in a given way through
// reset and known again from the release on. unknown[i] is set when output i is
// unknown (x or z) at a check after rst_n has fallen.
module mr_ctrl_reset_trial #(
    parameter string NAME = "",
    parameter int    MODE = 0,
    parameter int    SEED = 1
) (
    output logic [13:0] unknown,
    output logic        done
);

    localparam int UNKNOWN  = 0;   // every input x through reset
    localparam int FLOATING = 1;   // every input z, clk too for a while
    localparam int TOGGLING = 2;   // inputs random through reset
    localparam int BUSY     = 3;   // reset during a calibration, inputs x in reset

    localparam int CYCLES_AFTER = 3000;

    logic        base = 1'b0;
    logic        clock_on = 1'b0;
    logic        clock_known = 1'b0;
    logic        clk;
    logic        rst_n;
    logic        pd;
    logic        capture;
    logic        cal;
    logic [11:0] chan_en;
    logic        cal_load;
    logic [7:0]  trim_in;
    logic [7:0]  offset_in;
    logic        cmp;

    logic        a_en;
    logic        wr;
    logic [11:0] rd;
    logic        pre;
    logic        ramp_go;
    logic [7:0]  trim_dac;
    logic [8:0]  code;
    logic [3:0]  code_chan;
    logic        code_valid;
    logic        busy;
    logic        cal_done;
    logic        cal_fail;
    logic [7:0]  trim;
    logic [7:0]  offset;

    mr_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .capture(capture), .cal(cal),
        .chan_en(chan_en), .cal_load(cal_load), .trim_in(trim_in), .offset_in(offset_in),
        .cmp(cmp), .a_en(a_en), .wr(wr), .rd(rd), .pre(pre), .ramp_go(ramp_go),
        .trim_dac(trim_dac), .code(code), .code_chan(code_chan), .code_valid(code_valid),
        .busy(busy), .cal_done(cal_done), .cal_fail(cal_fail), .trim(trim), .offset(offset)
    );

    always #10 base = ~base;
    assign clk = !clock_on ? 1'b0 : clock_known ? base : 1'bx;

    // input drive, moved 4 ns after each rising edge
    localparam int DRIVE_X      = 0;
    localparam int DRIVE_Z      = 1;
    localparam int DRIVE_RANDOM = 2;

    int drive = DRIVE_X;
    int seed = SEED;
    int cal_odds = 300;

    function automatic bit chance(input int odds);
        return $unsigned($random(seed)) % odds == 0;
    endfunction

    always @(posedge base) begin
        #4;
        case (drive)
            DRIVE_X: begin
                {pd, capture, cal, cal_load, cmp} = 'x;
                chan_en   = 'x;
                trim_in   = 'x;
                offset_in = 'x;
            end
            DRIVE_Z: begin
                {pd, capture, cal, cal_load, cmp} = 'z;
                chan_en   = 'z;
                trim_in   = 'z;
                offset_in = 'z;
            end
            default: begin
                // pd held for long stretches, requests as short pulses
                if ($isunknown(pd) || chance(400)) pd = $isunknown(pd) ? 1'b0 : !pd;
                capture   = chance(150);
                cal       = chance(cal_odds);
                cal_load  = chance(100);
                cmp       = chance(40);
                chan_en   = 12'($random(seed));
                trim_in   = 8'($random(seed));
                offset_in = 8'($random(seed));
            end
        endcase
    end

    // checks twice a cycle, after the rising edge and at the falling one
    string output_names [14] = '{"a_en", "wr", "rd", "pre", "ramp_go", "trim_dac",
        "code", "code_chan", "code_valid", "busy", "cal_done", "cal_fail", "trim", "offset"};

    logic checking = 1'b0;
    logic [13:0] now_unknown;

    // a_en is pd inverted, with no register behind it, so it is only held to be
    // known while pd is known
    always_comb begin
        now_unknown = {$isunknown(offset), $isunknown(trim), $isunknown(cal_fail),
                       $isunknown(cal_done), $isunknown(busy), $isunknown(code_valid),
                       $isunknown(code_chan), $isunknown(code), $isunknown(trim_dac),
                       $isunknown(ramp_go), $isunknown(pre), $isunknown(rd), $isunknown(wr),
                       $isunknown(a_en) && !$isunknown(pd)};
    end

    task automatic look;
        for (int k = 0; k < 14; k++)
            if (checking && now_unknown[k] && !unknown[k]) begin
                $display("    %s: %s unknown at %0d ns (rst_n %b)", NAME, output_names[k], $time, rst_n);
                unknown[k] = 1'b1;
            end
    endtask

    always @(posedge base) begin
        #2;
        look();
    end

    always @(negedge base) look();

    task automatic cycles(input int n);
        repeat (n) @(posedge base);
    endtask

    // rst_n moves between edges
    task automatic assert_reset;
        @(negedge base);
        #3;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
    endtask

    task automatic release_reset;
        @(negedge base);
        #3;
        rst_n = 1'b1;
    endtask

    initial begin
        unknown = '0;
        done    = 1'b0;
        rst_n   = 1'bx;
        clock_known = MODE != FLOATING;
        drive = MODE == FLOATING ? DRIVE_Z : MODE == UNKNOWN ? DRIVE_X : DRIVE_RANDOM;
        // No clock edge reaches the controller before reset, because one with
        // rst_n unknown would run the default branch of the state case and hide
        // an unreset state register.
        cycles(5);
        assert_reset();
        clock_on = 1'b1;
        if (MODE == FLOATING) begin
            cycles(10);
            clock_known = 1'b1;
        end
        cycles(20);

        if (MODE == BUSY) begin
            // calibrations often, so that one is running at the second reset
            cal_odds = 20;
            drive = DRIVE_RANDOM;
            release_reset();
            cycles(500);
            wait (dut.calibrating === 1'b1 && ramp_go === 1'b1);
            cycles(7);
            assert_reset();
            drive = DRIVE_X;
            cycles(20);
            cal_odds = 300;
        end

        drive = DRIVE_RANDOM;
        cycles(3);
        release_reset();
        cycles(CYCLES_AFTER);
        done = 1'b1;
    end

endmodule


module mr_ctrl_reset_tb;

    localparam int TRIALS = 4;

    logic [13:0] unknown [TRIALS];
    logic [TRIALS-1:0] done;

    mr_ctrl_reset_trial #(.NAME("unknown_inputs"),  .MODE(0), .SEED(1)) unknown_inputs  (.unknown(unknown[0]), .done(done[0]));
    mr_ctrl_reset_trial #(.NAME("floating_inputs"), .MODE(1), .SEED(2)) floating_inputs (.unknown(unknown[1]), .done(done[1]));
    mr_ctrl_reset_trial #(.NAME("toggling_inputs"), .MODE(2), .SEED(3)) toggling_inputs (.unknown(unknown[2]), .done(done[2]));
    mr_ctrl_reset_trial #(.NAME("reset_when_busy"), .MODE(3), .SEED(4)) reset_when_busy (.unknown(unknown[3]), .done(done[3]));

    logic [13:0] any_unknown;
    int count;

    initial begin
        wait (&done);
        any_unknown = '0;
        for (int t = 0; t < TRIALS; t++) any_unknown |= unknown[t];
        count = $countones(any_unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "reset test did not finish");
    end

endmodule
