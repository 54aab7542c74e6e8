// Real-number model of the modramp analog path around mr_ctrl. Each cell holds
// a cubic of its input, less its droop, and shares its charge with the bus when
// read; the buffer adds its offset at that level. The ramp rises from its start at
// the slope of the trim code, bending with its level, and the latch decides at each
// clock edge whether the ramp, seen through the comparator's delay, is above the
// buffer output plus the comparator's offset. Parameters come from a file of
// "name value" lines that the block runs of the same corner and seed write.

`timescale 1ns / 1ps

module mr_model (
    input  logic        clk,
    input  logic        a_en,
    input  logic        wr,
    input  logic [11:0] rd,
    input  logic        pre,
    input  logic        ramp_go,
    input  logic [7:0]  trim_dac,
    output logic        cmp
);

    localparam int CELLS = 12;
    localparam real CENTRE = 0.5;
    localparam real BUFFER_CENTRE = 0.45;

    // inputs, set by the bench
    real vin [CELLS];

    // cell: held = a0 + a1 S + a2 S^2 + a3 S^3 + cell_offset, S = V - 0.5 V
    real held_a0, held_a1, held_a2, held_a3;
    real cell_offset [CELLS];
    real droop [CELLS];

    // read: bus = bus_a0 + bus_a1 (held - 0.5 V), then the buffer's offset
    real bus_a0, bus_a1;
    real buf_o0, buf_o1, buf_o2, buf_o3;
    real read_drift, read_kick;

    // ramp: v = start + s (t - lag (1 - exp(-t / tau))) - bend s^2 t^2 / 2 from the
    // release, s by trim code
    real ramp_start, ramp_lag, ramp_tau, ramp_bend;

    // the comparator's input loads the ramp by the level it is compared with:
    // slopes are taken at ramp_load_level, and rise by ramp_load per volt below it
    real ramp_load, ramp_load_level;
    real ramp_slope [256];
    real wake_start, wake_ratio;

    // comparator
    real comp_delay, comp_offset;

    // parameters, one "name value" line each, in the order read here
    int parameter_file;

    function automatic real next(input string expected);
        int status;
        string name;
        real value;
        status = $fscanf(parameter_file, "%s %f\n", name, value);
        if (status != 2 || name != expected)
            $fatal(1, "mr_model: parameter %s expected, read '%s'", expected, name);
        return value;
    endfunction

    task automatic load(input string path);
        parameter_file = $fopen(path, "r");
        if (parameter_file == 0) $fatal(1, "mr_model: no parameter file %s", path);

        held_a0 = next("held_a0");
        held_a1 = next("held_a1");
        held_a2 = next("held_a2");
        held_a3 = next("held_a3");
        for (int k = 0; k < CELLS; k++) cell_offset[k] = next($sformatf("cell_offset_%0d", k));
        for (int k = 0; k < CELLS; k++) droop[k] = next($sformatf("droop_%0d", k));
        bus_a0      = next("bus_a0");
        bus_a1      = next("bus_a1");
        buf_o0      = next("buf_o0");
        buf_o1      = next("buf_o1");
        buf_o2      = next("buf_o2");
        buf_o3      = next("buf_o3");
        read_drift  = next("read_drift");
        read_kick   = next("read_kick");
        ramp_start  = next("ramp_start");
        ramp_lag    = next("ramp_lag");
        ramp_tau    = next("ramp_tau");
        ramp_bend   = next("ramp_bend");
        ramp_load   = next("ramp_load");
        ramp_load_level = next("ramp_load_level");
        for (int code = 0; code < 256; code++) ramp_slope[code] = next($sformatf("ramp_slope_%0d", code));
        wake_start  = next("wake_start");
        wake_ratio  = next("wake_ratio");
        comp_delay  = next("comp_delay");
        comp_offset = next("comp_offset");

        if (!$feof(parameter_file)) $fatal(1, "mr_model: lines after the last parameter in %s", path);
        $fclose(parameter_file);
    endtask

    // transfer of each stage
    function automatic real held_level(input int k, input real level);
        real s;
        s = level - CENTRE;
        return held_a0 + held_a1 * s + held_a2 * s * s + held_a3 * s * s * s + cell_offset[k];
    endfunction

    function automatic real buffer_out(input real bus);
        real d;
        d = bus - BUFFER_CENTRE;
        return bus + buf_o0 + buf_o1 * d + buf_o2 * d * d + buf_o3 * d * d * d;
    endfunction

    function automatic real ramp_level(input real slope, input real start, input real t);
        return start + slope * (t - ramp_lag * (1.0 - $exp(-t / ramp_tau)))
               - 0.5 * ramp_bend * slope * slope * t * t;
    endfunction

    // Every fall of wr samples all twelve cells again, which also clears what
    // earlier reads left on them.
    real held [CELLS];
    real held_at [CELLS];

    always @(negedge wr)
        for (int k = 0; k < CELLS; k++) begin
            held[k] = held_level(k, vin[k]);
            held_at[k] = $realtime;
        end

    function automatic real stored(input int k, input real now);
        if (wr) return held_level(k, vin[k]);
        return held[k] - droop[k] * (now - held_at[k]) * 1e-9;
    endfunction

    // read: the cell shares its charge with the bus, precharged to ref_lo, and
    // keeps the bus level, less the read switch's charge, when it is released
    localparam real SETTLE_NS = 300.0;
    int   reading;
    real  read_at;

    function automatic real bus_level(input int k, input real now);
        return bus_a0 + bus_a1 * (stored(k, now) - CENTRE);
    endfunction

    always @(rd) begin
        if (reading >= 0 && !wr) begin
            held[reading] = bus_level(reading, $realtime) + read_kick;
            held_at[reading] = $realtime;
        end
        reading = -1;
        for (int k = 0; k < CELLS; k++) if (rd[k]) reading = k;
        read_at = $realtime;
    end

    function automatic real vbuf(input real now);
        real drift;
        if (reading < 0) return buffer_out(bus_a0 + bus_a1 * (vin[10] - CENTRE));
        drift = now - read_at > SETTLE_NS ? read_drift * (now - read_at - SETTLE_NS) * 1e-9 : 0.0;
        return buffer_out(bus_level(reading, read_at)) + drift;
    endfunction

    // ramp and latch
    real released_at;
    real slope, start;
    logic after_wake;

    always @(posedge a_en) after_wake = 1'b1;

    always @(posedge ramp_go) begin
        released_at = $realtime;
        slope = ramp_slope[trim_dac] * (1.0 + ramp_load * (ramp_load_level - vbuf($realtime)));
        start = ramp_start;
        if (after_wake) begin
            slope = slope * wake_ratio;
            start = wake_start;
        end
        after_wake = 1'b0;
    end

    // time from the release at which the latch would see the ramp cross, for the log
    function automatic real crossing_delay;
        real low, high, middle;
        low = 0.0;
        high = 8e-6;
        for (int n = 0; n < 60; n++) begin
            middle = 0.5 * (low + high);
            if (ramp_level(slope, start, middle) > vbuf(released_at + (middle + comp_delay) * 1e9) + comp_offset)
                high = middle;
            else
                low = middle;
        end
        return middle + comp_delay;
    endfunction

    logic decision;
    real  t_ramp;

    always @(posedge clk) begin
        if (a_en) begin
            decision = 1'b0;
            t_ramp = ($realtime - released_at) * 1e-9 - comp_delay;
            if (ramp_go && $realtime > released_at && t_ramp > 0)
                decision = ramp_level(slope, start, t_ramp) > vbuf($realtime) + comp_offset;
            cmp <= decision;
        end
    end

    initial begin
        cmp = 1'b0;
        reading = -1;
        after_wake = 1'b0;
        released_at = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            vin[k] = 0.0;
            held[k] = 0.0;
            held_at[k] = 0.0;
            cell_offset[k] = 0.0;
            droop[k] = 0.0;
        end
    end

endmodule
