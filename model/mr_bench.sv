// mr_ctrl around the model, driven as the transistor benches drive the macro.
// +params=FILE loads the model, +inputs=FILE the twelve input levels. +mode=cal
// calibrates and then captures with the codes loaded in power-down, as the
// capture bench does with the transistors; +mode=sweep calibrates and then
// converts in[1] over the input range. Events go to +events=FILE.

`timescale 1ns / 1ps

module mr_bench;

    localparam real RELEASE_NS = 1000.0;
    localparam real CAPTURE_NS = 1030.0;
    localparam int CAL_LIMIT = 6000;
    localparam real SWEEP_STEP = 0.6 / 256 / 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        capture = 1'b0;
    logic        cal = 1'b0;
    logic [11:0] chan_en = 12'hc03;
    logic        cal_load = 1'b0;
    logic [7:0]  trim_in = 8'h00;
    logic [7:0]  offset_in = 8'h00;
    logic        cmp;

    logic        a_en, wr, pre, ramp_go, code_valid, busy, cal_done, cal_fail;
    logic [11:0] rd;
    logic [7:0]  trim_dac, trim, offset;
    logic [8:0]  code;
    logic [3:0]  code_chan;

    mr_ctrl controller (
        .clk, .rst_n, .pd, .capture, .cal, .chan_en, .cal_load, .trim_in, .offset_in, .cmp,
        .a_en, .wr, .rd, .pre, .ramp_go, .trim_dac,
        .code, .code_chan, .code_valid, .busy, .cal_done, .cal_fail, .trim, .offset
    );

    mr_model model (.clk, .a_en, .wr, .rd, .pre, .ramp_go, .trim_dac, .cmp);

    // rising edges at 5 ns and every 20 ns, as the benches' clock source
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    // event log, in the format of the co-simulation's
    integer events;

    always @(posedge ramp_go) begin
        #0.001;
        $fdisplay(events, "%0.3f cross %0d %0d", $realtime, controller.chan, $rtoi(model.crossing_delay() * 1e12));
    end

    always @(posedge clk) begin
        if (controller.done_now)
            $fdisplay(events, "%0.3f raw %0d %0d %0d", $realtime, controller.chan, controller.raw_now, trim_dac);
        if (code_valid)
            $fdisplay(events, "%0.3f code %0d %0d %0d %0d", $realtime, code_chan, code, trim, offset);
    end

    task automatic read_inputs(input string path);
        int file, status;
        real level;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "mr_bench: no input file %s", path);
        for (int k = 0; k < 12; k++) begin
            status = $fscanf(file, "%f\n", level);
            if (status != 1) $fatal(1, "mr_bench: input %0d missing in %s", k, path);
            model.vin[k] = level;
        end
        $fclose(file);
    endtask

    task automatic wait_idle(input int limit);
        int cycles;
        cycles = 0;
        @(posedge clk);
        while (busy && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
        if (busy) $fatal(1, "mr_bench: still busy after %0d cycles", limit);
    endtask

    // the controller's calibration on the model, from pd low
    real cal_start, cal_end;

    task automatic calibrate;
        pd = 1'b0;
        #(200.0);
        @(negedge clk) cal = 1'b1;
        cal_start = $realtime;
        @(negedge clk) cal = 1'b0;
        while (!cal_done && !cal_fail) begin
            @(posedge clk);
            if ($realtime - cal_start > CAL_LIMIT * 20.0) $fatal(1, "mr_bench: calibration did not end");
        end
        cal_end = $realtime;
        $display("cal_us = %0.4f", (cal_end - cal_start) / 1000.0);
        $display("cal_done = %0d", cal_done);
        $display("trim = %0d", trim);
        $display("offset = %0d", offset);
        wait_idle(100);
    endtask

    string params, inputs, events_path, mode;
    real release_at;
    int first, last;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "mr_bench: +params= missing");
        if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "mr_bench: +inputs= missing");
        if (!$value$plusargs("events=%s", events_path)) $fatal(1, "mr_bench: +events= missing");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "mr_bench: +mode= missing");
        if (!$value$plusargs("chan_en=%h", chan_en)) chan_en = 12'hc03;
        model.load(params);
        read_inputs(inputs);
        events = $fopen(events_path, "w");

        #100 rst_n = 1'b1;
        calibrate;

        if (mode == "cal") begin
            // power-down, codes loaded, wake and capture on the transistor bench's timeline
            pd = 1'b1;
            trim_in = trim;
            offset_in = offset;
            #(1000.0);
            @(negedge clk) cal_load = 1'b1;
            @(negedge clk) cal_load = 1'b0;
            // release 5 ns before a clock edge, as at RELEASE_NS
            release_at = 20.0 * $ceil(($realtime + 1000.0) / 20.0);
            #(release_at - $realtime);
            $fdisplay(events, "%0.3f release", $realtime);
            pd = 1'b0;
            #(CAPTURE_NS - RELEASE_NS) capture = 1'b1;
            #40 capture = 1'b0;
            wait_idle(20000);
        end else if (mode == "sweep") begin
            // in[1] from below 0.2 V to above 0.8 V, four steps per LSB
            first = -8;
            last = 1032;
            chan_en = 12'h002;
            for (int step = first; step <= last; step++) begin
                model.vin[1] = 0.2 + step * SWEEP_STEP;
                $fdisplay(events, "%0.3f input %0d", $realtime, $rtoi(model.vin[1] * 1e9 + 0.5));
                @(negedge clk) capture = 1'b1;
                @(negedge clk) capture = 1'b0;
                wait_idle(2000);
            end
        end else $fatal(1, "mr_bench: unknown mode %s", mode);

        $fclose(events);
        $finish;
    end

endmodule
