// mr_ctrl for ngspice d_cosim, with its ports packed into vectors, because the
// bridge maps node lists onto vector bits in declaration order and not onto
// names. ngspice's Icarus bridge silently drops a vector of more than 32 bits,
// so the ports are split into five vectors of at most 24. In the node list the
// first node is the left (most significant) bit of the first vector.
// It also logs codes and calibration events to cosim_events.txt in the run folder.

`timescale 1ns / 1ps

module mr_ctrl_cosim (
    input  logic [18:0] control_in,
    input  logic [15:0] codes_in,
    output logic [23:0] analog_out,
    output logic [16:0] result_out,
    output logic [15:0] codes_out
);

    logic        clk, rst_n, pd, capture, cal, cal_load, cmp;
    logic [11:0] chan_en;
    logic [7:0]  trim_in, offset_in;

    assign {clk, rst_n, pd, capture, cal, cal_load, cmp, chan_en} = control_in;
    assign {trim_in, offset_in} = codes_in;

    logic        a_en, wr, pre, ramp_go, code_valid, busy, cal_done, cal_fail;
    logic [11:0] rd;
    logic [7:0]  trim_dac, trim, offset;
    logic [8:0]  code;
    logic [3:0]  code_chan;

    assign analog_out = {a_en, wr, pre, ramp_go, rd, trim_dac};
    assign result_out = {code_valid, busy, cal_done, cal_fail, code_chan, code};
    assign codes_out  = {trim, offset};

    mr_ctrl controller (
        .clk, .rst_n, .pd, .capture, .cal, .chan_en, .cal_load, .trim_in, .offset_in, .cmp,
        .a_en, .wr, .rd, .pre, .ramp_go, .trim_dac,
        .code, .code_chan, .code_valid, .busy, .cal_done, .cal_fail, .trim, .offset
    );

    // event log for the capture bench
    integer log_file;
    logic   cal_done_q, cal_fail_q, wr_q, pd_q;

    initial log_file = $fopen("cosim_events.txt", "w");

    always @(posedge clk) begin
        if (controller.done_now)
            $fdisplay(log_file, "%0.3f raw %0d %0d %0d", $realtime, controller.chan, controller.raw_now, trim_dac);
        if (code_valid)
            $fdisplay(log_file, "%0.3f code %0d %0d %0d %0d", $realtime, code_chan, code, trim, offset);
        if (cal_done && !cal_done_q)
            $fdisplay(log_file, "%0.3f cal_done %0d %0d", $realtime, trim, offset);
        if (cal_fail && !cal_fail_q)
            $fdisplay(log_file, "%0.3f cal_fail %0d %0d", $realtime, trim, offset);
        if (!wr && wr_q)
            $fdisplay(log_file, "%0.3f wr_fall", $realtime);
        if (pd !== pd_q)
            $fdisplay(log_file, "%0.3f pd %0d", $realtime, pd);
        $fflush(log_file);
        cal_done_q <= cal_done;
        cal_fail_q <= cal_fail;
        wr_q       <= wr;
        pd_q       <= pd;
    end

endmodule
