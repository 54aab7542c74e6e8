# Controller tests

mr_ctrl_tb.sv runs mr_ctrl inside the real-number model of the analog path
(model/mr_model.sv) and checks every calibration result, code and flag that a
case must leave, together with the protocol on every cycle (one read switch at a
time, no activity in power-down, 50 cycles of tracking before each sample of a
capture). In every calibration each read of ref_lo, in the search and for the
offset, must be the first read after a sample that followed at least T_TRACK =
25 cycles of tracking, since a read leaves the cell about 0.6 mV away from its
sampled level and a capture makes a first read.
mr_ctrl_reset_tb.sv is the reset test. `tests/logic/run` compiles both with
`iverilog -g2012 -Wall`, runs them, checks that Yosys synthesises mr_ctrl
without latches, and prints

| Figure | Meaning |
|---|---|
| failures | failed cases of the testbench, the synthesis check included |
| unknown_outputs | controller outputs that were ever unknown in the reset test |

The run works in `$SIGNOFF_DIR` when signoff starts it (bench logic, rows
logic_bench and logic_reset) and in build/logic otherwise. It exits non-zero
when a bench stops before its summary (a crash, a time-out or a `$fatal`). Under
signoff a completed run exits 0 whatever its figures, because signoff reads no
figures from a command that fails. From `make logic-test` any failure or unknown
output also gives a non-zero exit.

## Model parameters

tests/cases/model_logic.txt holds a typical parameter set in the order that
`mr_model.load` reads it. The model's reader takes no comment lines, so its
origin is given here. The cell gain is 1, the bus gain 0.81 and the buffer
offset 0.2 mV, the ramp starts at 177.3 mV and its slope is 70,000 + 224 x trim
V/s, and the comparator decides 2.8 ns late. bus_a0 is 0.443 V
(0.81 x 0.5 V + 0.19 x 0.2 V), so that a read of a cell holding 0.2 V leaves both
the cell and the bus, precharged to vref_lo, at 0.2 V. Read kick, read drift,
droop, ramp lag and bend are zero.

With this set the references lie 256 counts apart at trim 0x6f and 255 at 0x70,
and ref_lo converts to 13, so the calibration must commit 0x6f and 13, and a
capture reads 0.8 V, 0.5 V and 0.2 V as 256, 128 and 0 (case model_parameters).

Every other case shapes the model to give a known result. The ramp slope table
is written so that the references lie floor(k / (g + trim)) counts apart, and
the ramp start so that ref_lo converts to a chosen count at the trim where the
search must stop, with both crossings half a period from a clock edge. Droop,
read drift, read kick and ramp lag are cleared for these cases, and the bus
level is set so that repeated reads of ref_lo agree. Rail inputs are placed half
a count inside the wanted code. For example k = 130560 and g = 256 give a span of
256 at 0xfe and 255 at 0xff, which is the recalibration from 0x7f to 0xfe.

## Cases

| Case | What is checked |
|---|---|
| reset_outputs_known | reset values, and a reset during a calibration |
| model_parameters | calibration and capture with the parameter file as read |
| cal_normal | span exactly 256 at 0x90, offset 12, within 4000 cycles (80 us) |
| cal_final_step_up | span 257 where the search stops, the final step gives 0x65 |
| cal_offset_limits_pass | offsets 4 and 32 are accepted |
| cal_offset_rounding | ref_lo moves one count for the last two offset reads, offset rounds up |
| cal_span_window_pass | final span 253 and 259 are accepted, with the step towards 256 |
| cal_span_window_fail | final span 252 and 260 are refused, old codes kept |
| cal_offset_first_reads | each read leaves ref_lo a count lower, and the four offset reads still give the fresh count (12, not 11) |
| pd_abort_bit7 to pd_abort_bit0 | pd in each search step, codes kept, requests in power-down ignored |
| pd_abort_offset_first, pd_abort_offset_third, pd_abort_final_check | pd in the offset reads and the final check |
| pd_abort_offset_track | pd while the cells track before the third offset read |
| cal_after_aborts | a full calibration after the aborts |
| cal_load_ignored_while_busy | cal_load during a count and during a calibration |
| recal_7f_to_fe | recalibration from 0x7f to a correct 0xfe |
| cmp_stuck_high, cmp_stuck_low | comparator forced, cal_fail and old codes |
| cal_fail_trim_255, cal_fail_trim_0 | saturated searches are refused |
| cal_fail_span | no trim gives a span within 256 ± 3 |
| cal_fail_offset_low, cal_fail_offset_high | offsets 3 and 33 are refused |
| cal_fail_over_last_step | comparator silent in the last step's ref_hi conversion only |
| cal_time_longest | ref_lo at 32 and every search step's ref_hi over range, refused within 4000 cycles |
| back_to_back_wake | four captures in a row, codes, order and tracking time |
| pd_during_capture | pd in the third of ten conversions, capture and cal_load in power-down |
| synth_no_latches | Yosys synthesis with no latch and no logic loop |

## Reset test

Four controllers start from power-up, with every register unknown, and see no
clock edge until rst_n falls. Their inputs are all x through reset, all z (with
clk unknown for the first ten cycles), random through reset, or x during a
second reset that lands in a calibration. From three cycles before the release
the inputs are driven with known random values (fixed seeds) for 3000
cycles, which run calibrations and captures against a random comparator. Every
output is checked just after each rising edge and at each falling edge from the
moment rst_n falls. a_en is pd inverted with no register behind it, so it is
held to be known only while pd is known. unknown_outputs counts the outputs that
were unknown at any check in any of the four controllers.

Removing the reset of any register that reaches an output (state, calibrating,
code, code_chan, code_valid, cal_done, cal_fail, trim, offset) makes the test
fail. The other registers are written before they are read, so their reset
does not show at the outputs.
