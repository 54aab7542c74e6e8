// Self-checking testbench of mr_ctrl around the real-number model mr_model

`timescale 1ns / 1ps

module mr_ctrl_tb;

    localparam int T_WAKE    = 50;
    localparam int T_TRACK   = 25;
    localparam int FIRST_OFFSET_RAMP = 16;   // 16 search ramps come first
    localparam int N_MAX     = 300;
    localparam int CAL_LIMIT = 4000;   // 80 us at 50 MHz
    localparam real T_CLK    = 20e-9;

    logic        clk = 1'b0;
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

    mr_model model (
        .clk(clk), .a_en(a_en), .wr(wr), .rd(rd), .pre(pre), .ramp_go(ramp_go),
        .trim_dac(trim_dac), .cmp(cmp)
    );

    always #10 clk = ~clk;

    logic [69:0] outputs;
    assign outputs = {a_en, wr, rd, pre, ramp_go, trim_dac, code, code_chan, code_valid,
                      busy, cal_done, cal_fail, trim, offset};

    // bookkeeping
    int errors = 0;
    int failures = 0;
    int passes = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            if (errors < 6) $display("    %0t: %s", $time, what);
            errors++;
        end
    endtask

    task automatic finish_case(input string name);
        if (errors == 0) begin
            $display("PASS %s", name);
            passes++;
        end else begin
            $display("FAIL %s (%0d errors)", name, errors);
            failures++;
        end
        errors = 0;
    endtask

    // analog path
    // Each case shapes the model's ramp so that its calibration result is known, and
    // drives the cells through model.vin.
    int level [12];
    int want [12];
    int ramps = 0;
    int cal_ramp0 = 0;
    int lo_shift = 0;       // ref_lo moved by this many counts from a given ramp of a calibration on
    int lo_shift_from = 0;
    logic [7:0] scale_trim;
    int scale_offset;

    // level that the latch compares with the ramp while a held level is read
    function automatic real read_level(input real held);
        return model.buffer_out(model.bus_a0 + model.bus_a1 * (held - model.CENTRE)) + model.comp_offset;
    endfunction

    function automatic real held_for(input real target);
        real low, high, middle;
        low  = -1.0;
        high = 2.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (read_level(middle) < target) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real input_for(input int k, input real target);
        real low, high, middle;
        low  = -1.0;
        high = 2.0;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (read_level(model.held_level(k, middle)) < target) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ramp step in one clock period, and the ramp level that the latch sees a given
    // number of periods after the release
    function automatic real ramp_step(input logic [7:0] t);
        return model.ramp_slope[t] * T_CLK;
    endfunction

    function automatic real level_of_count(input logic [7:0] t, input real count);
        return model.ramp_start + (count - model.comp_delay / T_CLK) * ramp_step(t);
    endfunction

    function automatic int span_of(input int k, input int g, input int t);
        return g + t > 0 ? k / (g + t) : 1000;
    endfunction

    // The references lie floor(k / (g + trim)) counts apart at every trim, and ref_lo
    // converts to lo counts at the last trim whose span reaches 256, where the search
    // stops. Both reference crossings then fall half a period from a clock edge there.
    // Droop, read drift, read kick and the ramp's lag and bend are cleared, and the bus
    // precharge matches ref_lo, so that every read of a reference converts alike.
    task automatic set_model(input int k, input int g, input int lo);
        real held_lo, low, high;
        int stop;
        release model.cmp;
        lo_shift = 0;
        for (int c = 0; c < 12; c++) model.droop[c] = 0.0;
        model.read_drift = 0.0;
        model.read_kick  = 0.0;
        model.ramp_lag   = 0.0;
        model.ramp_bend  = 0.0;
        held_lo = model.held_level(10, model.vin[10]);
        model.bus_a0 = held_lo - model.bus_a1 * (held_lo - model.CENTRE);

        low  = read_level(held_lo);
        high = read_level(model.held_level(11, model.vin[11]));
        stop = 0;
        for (int t = 0; t < 256; t++) begin
            model.ramp_slope[t] = (high - low) / (span_of(k, g, t) * T_CLK);
            if (span_of(k, g, t) >= 256) stop = t;
        end
        model.ramp_start = low - (lo - 0.5 - model.comp_delay / T_CLK) * ramp_step(8'(stop));
        model.wake_start = model.ramp_start;
        model.wake_ratio = 1.0;
        scale_trim   = 8'(stop);
        scale_offset = lo;
    endtask

    // ref_lo moved at each of its reads after a given ramp of a calibration
    always @(posedge ramp_go) begin
        ramps++;
        if (lo_shift != 0 && ramps - cal_ramp0 > lo_shift_from && rd[10])
            model.held[10] = held_for(read_level(model.held_level(10, model.vin[10]))
                                      + lo_shift * ramp_step(trim_dac));
    end

    // strobed codes
    int          valid_count = 0;
    logic [8:0]  got_code [0:63];
    logic [3:0]  got_chan [0:63];

    always @(negedge clk)
        if (rst_n === 1'b1 && code_valid === 1'b1) begin
            if (valid_count < 64) begin
                got_code[valid_count] = code;
                got_chan[valid_count] = code_chan;
            end
            valid_count++;
        end

    // protocol and wake checks on every cycle
    logic monitor_on = 1'b0;
    logic check_wake = 1'b0;
    logic pd_before  = 1'b0;
    logic wr_before  = 1'b0;
    int   wr_high    = 0;
    int   wake_checks = 0;

    // Every ref_lo read of a calibration, in the search and for the offset, must be
    // the first read after a sample that followed T_TRACK cycles of tracking.
    logic in_cal      = 1'b0;
    logic ramp_before = 1'b0;
    int   last_track  = 0;
    int   reads_since_sample = 0;
    int   offset_reads = 0;

    always @(negedge clk) begin : protocol
        if (monitor_on && rst_n === 1'b1) begin
            check(!$isunknown(outputs), "unknown output");
            check(a_en === !pd, "a_en is not the inverse of pd");
            if (ramp_go) check($onehot(rd) && !pre && !wr, "count without exactly one read switch");
            check(pre == (rd == 0), "bus neither precharged nor read, or both");
            if (rd != 0) check($onehot(rd) && !wr, "read overlaps another read or a write");
            if (pd_before && pd)
                check(!busy && wr && rd == 0 && pre && !ramp_go && !code_valid, "activity in power-down");

            if (wr) wr_high++;
            else begin
                if (wr_before && check_wake) begin
                    check(wr_high >= T_WAKE, $sformatf("wr high %0d cycles before sampling", wr_high));
                    wake_checks++;
                end
                if (wr_before) begin
                    last_track = wr_high;
                    reads_since_sample = 0;
                end
                wr_high = 0;
            end

            if (!busy) in_cal = 1'b0;
            if (ramp_go && !ramp_before) begin
                if (in_cal && rd[10]) begin
                    check(reads_since_sample == 0,
                          $sformatf("ref_lo on ramp %0d of a calibration follows another read without a sample",
                                    ramps - cal_ramp0 - 1));
                    check(last_track >= T_TRACK,
                          $sformatf("ref_lo on ramp %0d of a calibration follows %0d cycles of tracking",
                                    ramps - cal_ramp0 - 1, last_track));
                    if (ramps - cal_ramp0 > FIRST_OFFSET_RAMP) offset_reads++;
                end
                reads_since_sample++;
            end
        end
        pd_before   = pd;
        wr_before   = wr;
        ramp_before = ramp_go;
    end

    // stimulus moves 4 ns after a rising edge
    task automatic tick(input int n);
        repeat (n) @(posedge clk);
        #4;
    endtask

    task automatic pulse_cal;
        cal_ramp0 = ramps;
        cal = 1'b1;
        tick(1);
        cal = 1'b0;
        in_cal = 1'b1;
    endtask

    task automatic pulse_capture(input logic [11:0] mask);
        chan_en = mask;
        capture = 1'b1;
        tick(1);
        capture = 1'b0;
    endtask

    task automatic load_codes(input logic [7:0] t, input logic [7:0] o);
        trim_in   = t;
        offset_in = o;
        cal_load  = 1'b1;
        tick(1);
        cal_load  = 1'b0;
        check(trim == t && offset == o && cal_done, "cal_load in idle did not load the codes");
    endtask

    task automatic wait_idle(input int limit, output int cycles);
        cycles = 0;
        while (busy && cycles < limit) begin
            tick(1);
            cycles++;
        end
        check(!busy, $sformatf("still busy after %0d cycles", limit));
    endtask

    task automatic run_cal(output int cycles);
        pulse_cal();
        check(busy && !cal_done, "calibration did not start or cal_done stayed high");
        // a stuck-low comparator runs every conversion to N_MAX, about 7000 cycles
        wait_idle(10000, cycles);
        cycles++;
    endtask

    task automatic expect_codes(input int t, input int o, input bit done, input bit fail);
        check(trim == t, $sformatf("trim %02h, expected %02h", trim, 8'(t)));
        check(offset == o, $sformatf("offset %0d, expected %0d", offset, o));
        check(cal_done == done, $sformatf("cal_done %b, expected %b", cal_done, done));
        check(cal_fail == fail, $sformatf("cal_fail %b, expected %b", cal_fail, fail));
        check(trim_dac == trim, "DAC does not see the committed trim");
    endtask

    // calibration expected to fail from committed codes 5a/9
    task automatic cal_must_fail(input string name);
        int cycles;
        load_codes(8'h5a, 8'd9);
        run_cal(cycles);
        expect_codes(8'h5a, 9, 1'b0, 1'b1);
        set_model(102400, 256, 12);
        finish_case(name);
    endtask

    task automatic expect_capture(input logic [11:0] mask);
        int n;
        n = 0;
        for (int k = 0; k < 12; k++)
            if (mask[k]) begin
                if (n < valid_count) begin
                    check(got_chan[n] == k, $sformatf("code %0d from cell %0d, expected %0d", n, got_chan[n], k));
                    check(got_code[n] == want[k],
                          $sformatf("cell %0d code %0d, expected %0d", k, got_code[n], want[k]));
                end
                n++;
            end
        check(valid_count == n, $sformatf("%0d codes, expected %0d", valid_count, n));
    endtask

    // one calibration, checked against the codes and flags it must leave
    task automatic cal_and_expect(input int t, input int o, input bit done, input bit fail);
        int cycles;
        run_cal(cycles);
        expect_codes(t, o, done, fail);
    endtask

    // one capture of the given cells, checked against want
    task automatic capture_and_check(input logic [11:0] mask);
        int cycles;
        valid_count = 0;
        pulse_capture(mask);
        wait_idle(6000, cycles);
        expect_capture(mask);
    endtask

    // rail inputs in LSB, each half a count inside its code at the trim and offset
    // where the calibration of the model stops, and the codes that they must give
    task automatic set_levels(input int l0, l1, l2, l3, l4, l5, l6, l7, l8, l9);
        level[0] = l0; level[1] = l1; level[2] = l2; level[3] = l3; level[4] = l4;
        level[5] = l5; level[6] = l6; level[7] = l7; level[8] = l8; level[9] = l9;
        for (int k = 0; k < 10; k++)
            model.vin[k] = input_for(k, level_of_count(scale_trim, scale_offset + level[k] - 0.5));
    endtask

    task automatic set_want(input int w0, w1, w2, w3, w4, w5, w6, w7, w8, w9);
        want[0] = w0; want[1] = w1; want[2] = w2; want[3] = w3; want[4] = w4;
        want[5] = w5; want[6] = w6; want[7] = w7; want[8] = w8; want[9] = w9;
        want[10] = 0;
        want[11] = 256;
    endtask

    // pd during a calibration, at a given ramp and cycle into it, while reading or tracking
    task automatic abort_cal(input int ramp, input int delay, input int index, input logic tracking,
                             input string name);
        int cycles;
        int first;
        cycles = 0;
        first  = ramps;
        pulse_cal();
        while (ramps < first + ramp + 1 && cycles < 6000) begin
            tick(1);
            cycles++;
        end
        check(rd[index] === 1'b1, $sformatf("ramp %0d does not read cell %0d", ramp, index));
        tick(delay);
        check(busy && !cal_done, "calibration not running at the abort");
        check(wr === tracking && (rd == 0) === tracking,
              $sformatf("abort expected while %s", tracking ? "tracking" : "reading"));

        pd = 1'b1;
        tick(2);
        check(!busy, "busy did not fall on pd");
        tick(20);
        pulse_cal();
        tick(20);
        pulse_capture(12'h3ff);
        valid_count = 0;
        tick(100);
        check(valid_count == 0, "code_valid in power-down");
        expect_codes(8'h90, 12, 1'b0, 1'b0);

        pd = 1'b0;
        tick(100);
        check(!busy, "a request from power-down started after pd fell");
        expect_codes(8'h90, 12, 1'b0, 1'b0);
        finish_case(name);
    endtask

    int cycles;
    string parameters;

    initial begin
        $timeformat(-9, 0, " ns", 12);
        if (!$value$plusargs("parameters=%s", parameters)) parameters = "tests/cases/model_logic.txt";
        rst_n     = 1'b0;
        pd        = 1'b0;
        capture   = 1'b0;
        cal       = 1'b0;
        cal_load  = 1'b0;
        chan_en   = 12'h000;
        trim_in   = 8'h00;
        offset_in = 8'h00;

        // The model clears its tables at time 0, so they are loaded after it.
        #1;
        model.load(parameters);
        model.vin[0]  = 0.8;
        model.vin[1]  = 0.5;
        model.vin[10] = 0.2;
        model.vin[11] = 0.8;

        // reset values, then known outputs on every cycle
        #2;
        check(!$isunknown(outputs), "unknown output in reset");
        check(!busy && wr && rd == 0 && pre && !ramp_go && a_en, "analog controls in reset");
        check(trim == 8'h80 && offset == 0 && trim_dac == 8'h80 && !cal_done && !cal_fail, "codes in reset");
        check(code == 0 && code_chan == 0 && !code_valid, "result in reset");
        tick(3);
        rst_n = 1'b1;
        monitor_on = 1'b1;
        tick(20);
        check(!busy && wr && trim == 8'h80, "not idle after reset");

        // reset in the middle of a calibration
        pulse_cal();
        tick(300);
        rst_n = 1'b0;
        #1;
        check(!$isunknown(outputs), "unknown output in reset during calibration");
        check(!busy && wr && rd == 0 && pre && !ramp_go && trim_dac == 8'h80, "still running in reset");
        check(trim == 8'h80 && offset == 0 && !cal_done && !cal_fail, "codes not reset");
        tick(2);
        rst_n = 1'b1;
        tick(10);
        finish_case("reset_outputs_known");

        // Calibration and capture with the parameters as read, 0.8 V and 0.5 V on
        // cells 0 and 1. The references lie 256 counts apart at trim 6f and 255 at
        // 70, with ref_lo crossing 12.2 counts after the release.
        run_cal(cycles);
        expect_codes(8'h6f, 13, 1'b1, 1'b0);
        check(cycles <= CAL_LIMIT, $sformatf("calibration took %0d cycles", cycles));
        want[0]  = 256;
        want[1]  = 128;
        want[10] = 0;
        want[11] = 256;
        capture_and_check(12'hc03);
        finish_case("model_parameters");

        // normal calibrations: exact span, then a final step up
        set_model(102400, 256, 12);
        run_cal(cycles);
        expect_codes(8'h90, 12, 1'b1, 1'b0);
        check(cycles <= CAL_LIMIT, $sformatf("calibration took %0d cycles", cycles));
        $display("    calibration %0d cycles", cycles);
        finish_case("cal_normal");

        set_model(42200, 64, 12);
        cal_and_expect(8'h65, 12, 1'b1, 1'b0);
        finish_case("cal_final_step_up");

        set_model(102400, 256, 4);
        cal_and_expect(8'h90, 4, 1'b1, 1'b0);
        set_model(102400, 256, 32);
        cal_and_expect(8'h90, 32, 1'b1, 1'b0);
        finish_case("cal_offset_limits_pass");

        // The offset reads see ref_lo drift from the search, which moves the
        // final span and exercises the rounding and both ends of the window.
        set_model(102400, 256, 12);
        lo_shift = 1;
        lo_shift_from = 18;
        cal_and_expect(8'h8f, 13, 1'b1, 1'b0);
        finish_case("cal_offset_rounding");

        lo_shift = 3;
        lo_shift_from = 16;
        cal_and_expect(8'h8f, 15, 1'b1, 1'b0);
        lo_shift = -3;
        cal_and_expect(8'h91, 9, 1'b1, 1'b0);
        finish_case("cal_span_window_pass");

        load_codes(8'h5a, 8'd9);
        lo_shift = 4;
        cal_and_expect(8'h5a, 9, 1'b0, 1'b1);
        lo_shift = -4;
        cal_and_expect(8'h5a, 9, 1'b0, 1'b1);
        finish_case("cal_span_window_fail");

        // Each read leaves ref_lo a count lower. Reads without their own track would
        // see 12, 11, 10 and 9 and commit offset 11 with trim 91.
        set_model(102400, 256, 12);
        model.read_kick = held_for(read_level(model.held_level(10, model.vin[10])) - ramp_step(scale_trim))
                          - model.held_level(10, model.vin[10]);
        offset_reads = 0;
        cal_and_expect(8'h90, 12, 1'b1, 1'b0);
        check(offset_reads == 4, $sformatf("%0d offset reads checked, expected 4", offset_reads));
        finish_case("cal_offset_first_reads");

        // pd in each search step, the offset reads and the final check
        set_model(102400, 256, 12);
        cal_and_expect(8'h90, 12, 1'b1, 1'b0);
        set_model(42200, 64, 12);
        for (int step = 0; step < 8; step++)
            abort_cal(2 * step + 1, step % 2 ? 3 : 20, 11, 1'b0, $sformatf("pd_abort_bit%0d", 7 - step));
        abort_cal(16, 10, 10, 1'b0, "pd_abort_offset_first");
        abort_cal(17, 20, 10, 1'b1, "pd_abort_offset_track");
        abort_cal(18, 10, 10, 1'b0, "pd_abort_offset_third");
        abort_cal(20, 10, 11, 1'b0, "pd_abort_final_check");

        cal_and_expect(8'h65, 12, 1'b1, 1'b0);
        finish_case("cal_after_aborts");

        // cal_load during counts
        set_model(102400, 256, 12);
        cal_and_expect(8'h90, 12, 1'b1, 1'b0);
        set_levels(0, 1, 128, 255, 256, 287, 288, 300, -5, 60);
        check_wake = 1'b1;
        valid_count = 0;
        pulse_capture(12'h3ff);
        cycles = 0;
        while (busy && cycles < 5000) begin
            if (ramp_go && rd[1] && trim_in != 8'h11) begin
                trim_in   = 8'h11;
                offset_in = 8'h22;
                cal_load  = 1'b1;
            end else cal_load = 1'b0;
            check(trim_dac == 8'h90, "trim_dac moved during a capture");
            tick(1);
            cycles++;
        end
        cal_load = 1'b0;
        set_want(0, 1, 128, 255, 256, 287, 511, 511, 0, 60);
        expect_capture(12'h3ff);
        expect_codes(8'h90, 12, 1'b1, 1'b0);
        check_wake = 1'b0;

        pulse_cal();
        while (ramps % 21 != 4 && busy) tick(1);
        trim_in   = 8'h33;
        offset_in = 8'h07;
        cal_load  = 1'b1;
        tick(1);
        cal_load  = 1'b0;
        check(busy && trim_dac != 8'h33, "cal_load reached the DAC during a calibration");
        wait_idle(6000, cycles);
        expect_codes(8'h90, 12, 1'b1, 1'b0);
        finish_case("cal_load_ignored_while_busy");

        // recalibration from 7f towards fe
        load_codes(8'h7f, 8'd10);
        set_model(130560, 256, 12);
        cal_and_expect(8'hfe, 12, 1'b1, 1'b0);
        finish_case("recal_7f_to_fe");

        // implausible results keep the old codes
        force model.cmp = 1'b1;
        cal_must_fail("cmp_stuck_high");
        force model.cmp = 1'b0;
        cal_must_fail("cmp_stuck_low");
        set_model(130816, 256, 12);
        cal_must_fail("cal_fail_trim_255");
        set_model(65536, 256, 12);
        cal_must_fail("cal_fail_trim_0");
        set_model(5300, 0, 12);
        cal_must_fail("cal_fail_span");
        set_model(102400, 256, 3);
        cal_must_fail("cal_fail_offset_low");
        set_model(102400, 256, 33);
        cal_must_fail("cal_fail_offset_high");

        // The comparator stays low through the last search step's ref_hi only. That
        // step keeps its bit as a long span and the final span lands in the window,
        // so only the over-range flag stops the commit.
        set_model(102400, 256, 12);
        load_codes(8'h5a, 8'd9);
        pulse_cal();
        wait (ramps - cal_ramp0 == 16);
        force model.cmp = 1'b0;
        @(negedge ramp_go);
        release model.cmp;
        wait_idle(6000, cycles);
        expect_codes(8'h5a, 9, 1'b0, 1'b1);
        set_model(102400, 256, 12);
        finish_case("cal_fail_over_last_step");

        // Longest calibration: ref_lo at 32 and every search step's ref_hi silent until
        // N_MAX. Every bit is kept and the last step is over range, so it must fail,
        // but within the time limit.
        set_model(102400, 256, 32);
        load_codes(8'h5a, 8'd9);
        pulse_cal();
        cycles = 1;
        while (busy && cycles < 6000) begin
            if (rd[11] && ramps - cal_ramp0 <= 16) force model.cmp = 1'b0;
            else release model.cmp;
            tick(1);
            cycles++;
        end
        release model.cmp;
        check(!busy, "still busy after 6000 cycles");
        expect_codes(8'h5a, 9, 1'b0, 1'b1);
        check(cycles <= CAL_LIMIT, $sformatf("calibration took %0d cycles", cycles));
        $display("    calibration %0d cycles", cycles);
        finish_case("cal_time_longest");

        // back-to-back captures
        set_model(102400, 256, 12);
        cal_and_expect(8'h90, 12, 1'b1, 1'b0);
        check_wake  = 1'b1;
        wake_checks = 0;
        set_levels(10, 20, 30, 40, 50, 60, 70, 80, 90, 100);
        set_want(10, 20, 30, 40, 50, 60, 70, 80, 90, 100);
        capture_and_check(12'h3ff);

        set_levels(200, 100, 50, 25, 12, 6, 3, 1, 0, 255);
        set_want(200, 100, 50, 25, 12, 6, 3, 1, 0, 255);
        capture_and_check(12'hfff);

        set_levels(5, 250, 7, 0, 0, 0, 0, 0, 0, 0);
        set_want(5, 250, 7, 0, 0, 0, 0, 0, 0, 0);
        capture_and_check(12'h005);

        want[1] = 250;
        capture_and_check(12'h002);
        check(wake_checks == 4, $sformatf("%0d wake checks for 4 captures", wake_checks));
        check_wake = 1'b0;
        finish_case("back_to_back_wake");

        // pd during the third of ten conversions
        set_levels(10, 20, 100, 40, 50, 60, 70, 80, 90, 100);
        valid_count = 0;
        pulse_capture(12'h3ff);
        cycles = 0;
        while (!(ramp_go && rd[2]) && cycles < 2000) begin
            tick(1);
            cycles++;
        end
        tick(3);
        pd = 1'b1;
        tick(2);
        check(!busy, "busy did not fall on pd");
        tick(400);
        check(valid_count == 2, $sformatf("%0d codes, expected 2 before pd", valid_count));
        pulse_capture(12'h3ff);
        tick(800);
        check(valid_count == 2 && !busy, "a capture ran in power-down");
        load_codes(8'h44, 8'd5);
        load_codes(8'h90, 8'd12);
        pd = 1'b0;
        tick(200);
        check(valid_count == 2 && !busy, "a capture from power-down started after pd fell");
        valid_count = 0;
        pulse_capture(12'h3ff);
        wait_idle(6000, cycles);
        check(valid_count == 10, "no capture after power-down");
        expect_codes(8'h90, 12, 1'b1, 1'b0);
        finish_case("pd_during_capture");

        $display("%0d passed, %0d failed", passes, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #20ms;
        $fatal(1, "watchdog: the bench did not finish in 20 ms");
    end

endmodule
