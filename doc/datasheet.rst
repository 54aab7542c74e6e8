modramp datasheet
=================

modramp digitises ten analog rails of a power-management chip on SKY130. On a
capture request it samples all ten rails at one instant into voltage-mode
memory cells, then converts the enabled cells one at a time with an 8-bit
single-slope ADC running from the 50 MHz clock. Two more cells hold the 0.2 V
and 0.8 V references, and the macro calibrates its own ramp against them, so
gain and offset of the cells, the bus and the buffer are taken out together.
The input range is 0.2 to 0.8 V, one LSB is 0.6 V / 256 = 2.34 mV, and 0.2,
0.5 and 0.8 V read 0, 128 and 256. Between captures the analog blocks are
powered down while the controller keeps its trim and offset codes. README.md
describes the circuit.

Operation
---------

Every request (``cal``, ``capture``, ``cal_load``) is a pulse of one clock
cycle, sampled on the rising edge of ``clk``. ``busy`` is high from the cycle
after ``cal`` or ``capture`` until the sequence ends, and a new request is
ignored until then.

Power-down
   While ``pd`` is high every analog block is off, and the cells track their
   inputs so that a wake starts from settled cells. The committed trim and
   offset codes stay in the controller. ``pd`` has priority over everything
   else: a capture or calibration in progress is dropped, and no new one
   starts. ``rst_n`` clears the controller to trim 0x80 and offset 0, which
   are not calibrated values.

Calibration
   With ``pd`` low, a ``cal`` pulse starts a calibration. It searches the ramp
   trim bit by bit (bit 7 first) until the two reference cells lie 256 counts
   apart, then takes the offset as the rounded mean of four ref_lo
   conversions and makes a last span check. If the result is plausible, trim
   and offset are committed together and ``cal_done`` rises. Otherwise
   ``cal_fail`` rises and the previous codes stay in force. ``cal_done`` falls
   when a calibration starts.

Stored codes
   Codes from an earlier calibration (kept by the host, for example) can be
   loaded instead. Put them on ``trim_in`` and ``offset_in`` and pulse
   ``cal_load``. This works in power-down too, which is the usual way: load
   the codes while ``pd`` is high, then release ``pd`` and capture. ``cal_done``
   rises and ``cal_fail`` falls. ``cal_load`` is ignored while busy.

Capture
   Release ``pd``, then pulse ``capture`` with the cells to convert set in
   ``chan_en`` (bit k for in[k], bit 10 for ref_lo, bit 11 for ref_hi). The
   cells track for 50 cycles, which also covers the bias start-up after a
   wake, and then all twelve are sampled together. The enabled cells are then
   read and converted in order of their index. Raise ``pd`` again once
   ``busy`` has fallen.

Codes
   Each conversion ends with ``code`` and ``code_chan`` valid for the one
   cycle in which ``code_valid`` is high. The code is the ramp's count less
   the offset, clamped at 0, so an ideal input V reads (V - 0.2 V) / LSB
   rounded. Codes 0 to 255 are the 8-bit range and 256 is full scale. A
   conversion that reaches 300 counts without a decision gives 511
   (over-range).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Dir
     - Description
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vccd, vssd
     - supply
     - controller and interface drivers, 1.62 to 1.98 V. The power-down
       current is given with vccd at vdda. It rises steeply when vccd sits
       below vdda, because the drivers on vccd then leave pfets on vdda
       partly on.
   * - in[9:0]
     - in
     - rails to be converted, 0.2 to 0.8 V
   * - vref_lo, vref_hi
     - in
     - 0.2 V and 0.8 V references, sampled into cells 10 and 11
   * - clk
     - in
     - 50 MHz clock
   * - rst_n
     - in
     - asynchronous reset of the controller, active low
   * - pd
     - in
     - power-down, has priority over capture and calibration
   * - capture
     - in
     - starts a capture, with pd low
   * - cal
     - in
     - starts a calibration, with pd low
   * - chan_en[11:0]
     - in
     - cells converted in a capture
   * - cal_load, trim_in[7:0], offset_in[7:0]
     - in
     - loads stored calibration codes, also in power-down, ignored while busy
   * - code[8:0], code_chan[3:0], code_valid
     - out
     - result, its cell and a one-cycle strobe
   * - busy, cal_done, cal_fail
     - out
     - status
   * - trim[7:0], offset[7:0]
     - out
     - committed calibration codes

Inside the macro, mr_ctrl drives the analog part (mr_top) through a_en, wr,
rd[11:0], pre, the ramp release and the eight trim bits, and reads the
comparator output cmp. Each of these passes through a kit standard cell on
vccd. The latch clock goes through an AND gate with a_en and ramp_go, so that
the latch is clocked only while a ramp runs and never in power-down.

Timing
------

All times are at 50 MHz (20 ns a cycle).

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Phase
     - Cycles
     - What happens
   * - wake
     - 50 (1.0 us)
     - every cell tracks its input, the bias starts after pd release
   * - sample
     - 1
     - wr falls on all twelve cells together
   * - precharge
     - 5
     - the bus is held at vref_lo
   * - read
     - 15 (300 ns)
     - the cell's read gate closes and the buffer settles
   * - count
     - offset + code + 1, at most 300
     - the ramp runs until the comparator trips
   * - track in calibration
     - 25 (500 ns)
     - before every search step and every offset read, so that each read is
       the first after a sample

The first code arrives 50 + 1 + 5 + 15 + (offset + code + 1) cycles after the
capture request, plus one cycle for the request itself. For a full-scale input
on the first cell and an offset of 12 that is about 6.8 us, and the largest
offset that calibration accepts (32) gives 7.2 us, inside the 8 us limit. Each
further cell adds 1 + 5 + 15 + (offset + code + 1) cycles, so a capture of all
ten rails at full scale takes about 59 us.

A calibration takes eight search steps of about 350 cycles each and four
offset reads, each with its own track and sample, 67.41 us at tt and at most
67.97 us at ss_cold against a limit of 80 us (cal bench, model, CI run of
ec485e0). The longest calibration that can still be committed takes 3866
cycles (77.3 us, logic bench, RTL and model).

Temperature and reference pins
------------------------------

The codes hold at the temperature of calibration. The ramp current is still a
reference over a res_high_po, whose slope falls 3.4 % from 27 to 85 C, so a
macro calibrated at one temperature and captured at another reads several LSB
off. The ramp bench gives the full-scale move at trim 0x80 from the corner's
temperature to either end of -40 to 85 C as full_scale_temp_count (6.17
counts at tt, ramp bench, schematic, CI run of bcb49be). The macro must be calibrated again
after the temperature has moved. A switched-capacitor ramp that removes this
is not in the macro yet (doc/failures.rst).

The table gives the codes of a macro calibrated at tt and 27 C and then
captured at five temperatures, with both references through 10 kOhm and
100 pF (``make drift-sweep``, extracted core, run on the circuit of
commit bcb49be before it was committed). The plot code_drift.png below shows
the same errors.

.. list-table:: Codes after calibration at 27 C (drift sweep, tt, extracted core)
   :header-rows: 1

   * - Capture at
     - 0.8 V
     - 0.5 V
     - ref_lo
     - vref_lo error at the sample (LSB)
   * - -40 C
     - 252
     - 126
     - 0
     - 0.040
   * - -10 C
     - 253
     - 126
     - 0
     - 0.067
   * - 27 C
     - 256
     - 128
     - 0
     - 0.199
   * - 55 C
     - 259
     - 129
     - 1
     - 0.209
   * - 85 C
     - 262
     - 131
     - 1
     - 0.206

vref_hi takes only the charge of its cell, about 0.04 pC over a capture.
vref_lo feeds the bus precharge, the reference cell and the ramp reset. The
ramp resets in two steps. While pre is high after a ramp (and through the
wake) the ramp and the reset plate of its kick capacitor sit on a local copy
of vref_lo, a small amplifier that takes the ramp's 2.4 pC. For the 15
cycles before the next release they sit on the pin, which then gives only
the copy's error. After a full-scale ramp the reset takes 3 to 10 fC from
vref_lo (lo_reset_charge_fc of the ramp bench, schematic, CI run of
bcb49be), and with the bus
precharge vref_lo gives about 0.1 pC per conversion over a capture
(ref_lo_charge_pc of the drift sweep, extracted core, against 1.1 pC with a
reset straight onto the pin in the CI run of fb4c2b0).

With each reference pin driven through 10 kOhm and 100 pF of decoupling, the
codes at the temperature of calibration are exact (drift sweep at 27 C), so
10 kOhm with at least 100 pF is the largest source impedance that the
datasheet states. The pin's error at the cells' sampling edge is then still
about 0.2 LSB above 27 C (drift sweep, extracted core), because the buffer's power-up at the wake pushes
charge into vref_lo through the bus precharge switch in mr_core. The
project's own row for that error (pin_err_drift, 0.1 LSB) is missed and
stands in signoff/pending. Through 1 kOhm the error is at most 0.011 LSB
(pin_err of the captures, extracted core, CI run of bcb49be).

Specification
-------------

Every row of signoff/modramp.limits.toml, signoff/modramp.toml,
signoff/mr_core.limits.toml and signoff/mr_core.toml is listed below with the
bench that gives its figure and the circuit that bench simulates:

- model: the real-number model (model/mr_model.sv) around the RTL of mr_ctrl,
  with its parameters from block runs of mr_top at the same corner,
- schematic: the blocks as transistors from their xschem netlists,
- extracted: a drawn block from its C extraction.

Every analog block is drawn now, so every bench simulates the extraction of
each drawn block that it holds. The table gives, for each row, its bench and
the blocks that are extracted there. mr_buf appears as a schematic only in
the benches that hold it on its own. The figures are those of the CI run of
commit ba69546 on a clean clone, copied from the values.csv of each
configuration's signoff run, with the five mismatch seeds listed in the tt
column where a row has them. A dash marks a corner at which the row is not
run. The status follows signoff/pending.

.. list-table:: Sign-off figures (CI of ba69546, every drawn block extracted)
   :header-rows: 1
   :widths: 24 12 26 10 10 10 8

   * - Row
     - Limit
     - Bench, extracted blocks
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - wake_err_mid
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - 1
     - 0
     - met
   * - wake_err_ref_lo
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - 0
     - 0
     - met
   * - wake_first_code
     - <= 8 us
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 6.87
     - 6.91
     - 6.89
     - met
   * - wake_sampled
     - >= 10 cells
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 10
     - 10
     - 10
     - met
   * - wake_trim_held
     - >= 1
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - 1
     - 1
     - met
   * - wake_bias_up
     - <= 1 us
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0.104
     - 0.128
     - 0.0903
     - met
   * - convert_tt
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - \-
     - \-
     - met
   * - convert_mismatch
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1, 1, 0, 0, 0
     - \-
     - \-
     - met
   * - full_scale
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - \-
     - \-
     - met
   * - pedestal
     - reported mV
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - -0.0305
     - 0.0207
     - -0.121
     - reported
   * - array_pattern
     - >= 12 cells
     - linearity, mr_core, mr_comp, mr_bias
     - 12
     - 12
     - 12
     - met
   * - cell_linearity
     - <= 0.195 %FS
     - linearity, mr_core, mr_comp, mr_bias
     - 0.0149
     - 0.0215
     - 0.076
     - met
   * - hold_droop
     - <= 1 LSB
     - hold, mr_core, mr_comp, mr_bias
     - \-
     - \-
     - 0.293
     - met
   * - buffer_phase_margin
     - >= 60 deg
     - stability, mr_ramp, mr_comp, mr_bias; mr_buf schematic
     - 71.8
     - 71.8
     - 73.6
     - met
   * - ramp_loop_phase_margin
     - >= 60 deg
     - stability, mr_ramp, mr_comp, mr_bias; mr_buf schematic
     - 94.8
     - 93.6
     - 93.5
     - met
   * - bias_startup
     - <= 2 us
     - startup, mr_bias
     - 0.887
     - 1.06
     - 0.81
     - met
   * - active_current
     - <= 600 uA
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 311
     - \-
     - \-
     - met
   * - cal_time
     - <= 80 us
     - cal, model; block runs on every drawn block
     - 68
     - 68.8
     - 65.5
     - met
   * - cal_inl
     - <= 1 LSB
     - cal, model; block runs on every drawn block
     - 0.189
     - 0
     - 0.238
     - met
   * - model_agreement
     - <= 1 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - \-
     - \-
     - met
   * - logic_bench
     - <= 0
     - logic, RTL and model
     - 0
     - \-
     - \-
     - met
   * - logic_reset
     - <= 0
     - logic, RTL and model
     - 0
     - \-
     - \-
     - met
   * - flow_slack_slow
     - >= 0 ns
     - flow, routed mr_ctrl
     - 0.817
     - \-
     - \-
     - met
   * - flow_slack_fast
     - >= 0 ns
     - flow, routed mr_ctrl
     - 0.233
     - \-
     - \-
     - met
   * - flow_violations
     - <= 0
     - flow, routed mr_ctrl
     - 0
     - \-
     - \-
     - met
   * - powerdown_current
     - <= 1 uA
     - powerdown, mr_core, mr_ramp, mr_comp, mr_bias
     - \-
     - \-
     - 0.23
     - met
   * - input_noise
     - <= 0.25 LSB
     - noise, mr_core, mr_comp, mr_bias
     - 0.136
     - 0.112
     - 0.159
     - met
   * - buffer_bend
     - <= 0.15 mV
     - buffer, mr_comp, mr_bias; mr_buf schematic
     - 0.132
     - 0.0777
     - 0.318
     - pending
   * - ramp_supply_vdda
     - <= 0.117 %
     - ramp, mr_ramp, mr_bias
     - 0.0352
     - 0.0276
     - 0.022
     - met
   * - ramp_supply_vccd
     - <= 0.117 %
     - ramp, mr_ramp, mr_bias
     - 0.00186
     - 0.0042
     - 0.000686
     - met
   * - full_scale_supply_vdda
     - <= 0.3 count
     - ramp, mr_ramp, mr_bias
     - 0.138
     - 0.106
     - 0.114
     - met
   * - full_scale_supply_vccd
     - <= 0.3 count
     - ramp, mr_ramp, mr_bias
     - 0.0142
     - 0.0231
     - 0.0088
     - met
   * - comp_supply_vdda
     - <= 0.05 LSB
     - comp, mr_comp, mr_bias
     - 0.0109
     - 0.0221
     - 0.0368
     - met
   * - ramp_temperature
     - <= 0.3 count
     - ramp, mr_ramp, mr_bias
     - 5.92
     - 8.1
     - 10.9
     - pending
   * - comp_ramp_load
     - <= 0.25 %/V
     - comp, mr_comp, mr_bias
     - 0.00517
     - 0.00372
     - 0.00358
     - met
   * - comp_kick_first
     - <= 0.2 V
     - comp, mr_comp, mr_bias
     - 0.00035
     - 0.00748
     - 0.000331
     - met
   * - ramp_reset_charge
     - >= -30 <= 30 fC
     - ramp, mr_ramp, mr_bias
     - -11.2
     - 2.69
     - -2.06
     - met
   * - copy_phase_margin
     - >= 60 deg
     - stability, mr_ramp, mr_comp, mr_bias; mr_buf schematic
     - 65
     - 61.5
     - 67.2
     - met
   * - trim_monotonic
     - <= 0 codes
     - cal, model; block runs on every drawn block
     - 0
     - 0
     - 0
     - met
   * - model_raw_counts
     - <= 1 count
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - 0
     - 0
     - met
   * - same_draw
     - <= 100 uV
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1.2
     - 2.57
     - 4.25
     - met
   * - rails_err
     - <= 1.5 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - \-
     - \-
     - met
   * - step_err_mid
     - <= 1.5 LSB
     - capture_step, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - \-
     - \-
     - met
   * - step_err_ref_lo
     - <= 1.5 LSB
     - capture_step, mr_core, mr_ramp, mr_comp, mr_bias
     - 0
     - \-
     - \-
     - met
   * - step_err_full
     - <= 1.5 LSB
     - capture_step, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - \-
     - \-
     - met
   * - drift_err_mid
     - <= 1.5 LSB
     - capture_drift, mr_core, mr_ramp, mr_comp, mr_bias
     - 3
     - 5
     - 5
     - pending
   * - drift_err_full
     - <= 1.5 LSB
     - capture_drift, mr_core, mr_ramp, mr_comp, mr_bias
     - 6
     - 9
     - 9
     - pending
   * - drift_err_ref_lo
     - <= 1.5 LSB
     - capture_drift, mr_core, mr_ramp, mr_comp, mr_bias
     - 1
     - 1
     - 0
     - met
   * - pin_err
     - <= 0.1 LSB
     - capture, mr_core, mr_ramp, mr_comp, mr_bias
     - 0.00935
     - 0.00612
     - 0.0104
     - pending
   * - pin_err_step
     - <= 0.1 LSB
     - capture_step, mr_core, mr_ramp, mr_comp, mr_bias
     - 0.00857
     - \-
     - \-
     - met
   * - pin_err_drift
     - <= 0.1 LSB
     - capture_drift, mr_core, mr_ramp, mr_comp, mr_bias
     - 0.238
     - 0.282
     - 0.187
     - pending
   * - cell_linearity (mr_core)
     - <= 0.195 %FS
     - linearity, mr_core, mr_comp, mr_bias
     - 0.0179
     - 0.0211
     - 0.0805
     - met
   * - storage_match (mr_core)
     - <= 1 fF
     - storage, mr_core
     - 0.0696
     - \-
     - \-
     - met
   * - storage_coupling (mr_core)
     - <= 0.5 fF
     - storage, mr_core
     - 0
     - \-
     - \-
     - met
   * - ramp_loop_phase_margin (mr_ramp)
     - >= 60 deg
     - stability (benches/ramp_stability.sp), mr_ramp, mr_bias
     - 94.8
     - 93.6
     - 93.5
     - met
   * - copy_loop_phase_margin (mr_ramp)
     - >= 60 deg
     - stability (benches/ramp_stability.sp), mr_ramp, mr_bias
     - 65
     - 61.5
     - 67.2
     - met
   * - comp_ramp_load (mr_comp)
     - <= 0.25 %/V
     - comp_load, mr_comp
     - 0.00517
     - 0.00335
     - 0.00668
     - met
   * - bias_startup (mr_bias)
     - <= 2 us
     - startup, mr_bias
     - 0.887
     - 1.06
     - 0.81
     - met


The two tables after it are those of earlier runs, kept for comparison: the
CI run of fb32cab and that of bcb49be, in which only mr_core was drawn and
the other blocks were simulated as schematics with estimated wire loads.

.. note::

   The figures of the next table are those of the CI run of commit fb32cab on
   a clean clone, copied from the values.csv of each configuration's signoff
   run (the worst value over the samples where a row has them).

.. list-table:: Sign-off figures (CI of fb32cab)
   :header-rows: 1
   :widths: 28 12 22 10 10 10 8

   * - Row
     - Limit
     - Bench, circuit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - wake_err_mid
     - 1.5 LSB
     - capture, extracted
     - 1
     - 0
     - 0
     - met
   * - wake_err_ref_lo
     - 1.5 LSB
     - capture, extracted
     - 1
     - 0
     - 1
     - met
   * - wake_first_code
     - 8 us
     - capture, extracted
     - 6.865
     - 6.885
     - 6.885
     - met
   * - wake_sampled
     - 10 cells min
     - capture, extracted
     - 10
     - 10
     - 10
     - met
   * - wake_trim_held
     - 1 min
     - capture, extracted
     - 1
     - 1
     - 1
     - met
   * - wake_bias_up
     - 1 us
     - capture, extracted
     - 0.05857
     - 0.06308
     - 0.05686
     - met
   * - convert_tt
     - 1.5 LSB
     - capture, extracted
     - 1
     - \-
     - \-
     - met
   * - convert_mismatch
     - 1.5 LSB
     - capture, extracted
     - seeds below
     - \-
     - \-
     - met
   * - full_scale
     - 1.5 LSB
     - capture, extracted
     - 5.684e-14
     - \-
     - \-
     - met
   * - pedestal (reported)
     - none
     - capture, extracted
     - -0.03027
     - 0.01839
     - -0.1272
     - reported
   * - active_current
     - 600 uA
     - capture, extracted
     - 244
     - \-
     - \-
     - met
   * - model_agreement
     - 1 LSB
     - capture, model and extracted
     - 1
     - \-
     - \-
     - met
   * - model_raw_counts
     - 1 count
     - capture, model and extracted
     - 0
     - 0
     - 1
     - met
   * - same_draw
     - 100 uV
     - capture, extracted
     - 1.928
     - 2.463
     - 7.561
     - met
   * - rails_err
     - 1.5 LSB
     - capture_rails, extracted
     - 1
     - \-
     - \-
     - met
   * - step_err_mid
     - 1.5 LSB
     - capture_step, extracted
     - 0
     - \-
     - \-
     - met
   * - step_err_ref_lo
     - 1.5 LSB
     - capture_step, extracted
     - 1
     - \-
     - \-
     - met
   * - step_err_full
     - 1.5 LSB
     - capture_step, extracted
     - 5.684e-14
     - \-
     - \-
     - met
   * - array_pattern
     - 12 cells min
     - linearity, extracted
     - 12
     - 12
     - 12
     - met
   * - cell_linearity
     - 0.195 %FS
     - linearity, extracted
     - 0.01987
     - 0.01733
     - 0.06472
     - met
   * - cell_linearity (mr_core)
     - 0.195 %FS
     - linearity, extracted
     - 0.01866
     - 0.01697
     - 0.06809
     - open (pending)
   * - storage_match (mr_core)
     - 1 fF
     - storage, extracted
     - 0.06961
     - \-
     - \-
     - met
   * - storage_coupling (mr_core)
     - 0.5 fF
     - storage, extracted
     - 0
     - \-
     - \-
     - met
   * - hold_droop
     - 1 LSB
     - hold, extracted
     - \-
     - \-
     - 0.2932
     - met
   * - buffer_phase_margin
     - 60 deg min
     - stability, schematic
     - 73.21
     - 72.42
     - 75.07
     - met
   * - ramp_loop_phase_margin
     - 60 deg min
     - stability, schematic
     - 97.32
     - 94.68
     - 99
     - met
   * - buffer_bend
     - 0.15 mV
     - buffer, schematic
     - 0.1323
     - 0.07718
     - 0.2942
     - open (pending)
   * - bias_startup
     - 2 us
     - startup, schematic
     - 0.8735
     - 1.022
     - 0.8245
     - met
   * - ramp_supply_vdda
     - 0.117 %
     - ramp, schematic
     - 0.01761
     - 0.03799
     - 0.008515
     - met
   * - ramp_supply_vccd
     - 0.117 %
     - ramp, schematic
     - 0.001874
     - 0.004244
     - 0.0007399
     - met
   * - full_scale_supply_vdda
     - 0.3 count
     - ramp, schematic
     - 0.09728
     - 0.1457
     - 0.07981
     - met
   * - full_scale_supply_vccd
     - 0.3 count
     - ramp, schematic
     - 0.009093
     - 0.01525
     - 0.005373
     - met
   * - comp_supply_vdda
     - 0.05 LSB
     - comp, schematic
     - 0.003582
     - 0.007014
     - 0.004775
     - met
   * - cal_time
     - 80 us
     - cal, model
     - 65.79
     - 66.41
     - 62.51
     - met
   * - cal_inl
     - 1 LSB
     - cal, model
     - 0.3176
     - 0.25
     - 0.412
     - met
   * - trim_monotonic
     - 0 codes
     - cal block runs, schematic of mr_ramp
     - 0
     - 0
     - 0
     - met
   * - logic_bench
     - 0 failures
     - logic, RTL and model
     - 0
     - \-
     - \-
     - met
   * - logic_reset
     - 0 outputs
     - logic, RTL in Icarus
     - 0
     - \-
     - \-
     - met
   * - flow_slack_slow
     - 0 ns min
     - flow, routed mr_ctrl
     - 0.7952
     - \-
     - \-
     - met
   * - flow_slack_fast
     - 0 ns min
     - flow, routed mr_ctrl
     - 0.2386
     - \-
     - \-
     - met
   * - flow_violations
     - 0
     - flow, routed mr_ctrl
     - 0
     - \-
     - \-
     - met
   * - powerdown_current (stretch)
     - 1 uA
     - powerdown, schematic
     - \-
     - \-
     - 0.3239 (CI of ec485e0)
     - met (stretch)
   * - input_noise (stretch, .noise estimate)
     - 0.25 LSB
     - noise, extracted
     - 0.1067
     - 0.08531
     - 0.1286
     - met (stretch)

Rows marked (mr_core) come from signoff/mr_core.toml, which judges the drawn
core on its own. The flow rows are timed at the flow's own slow and fast
library corners, and the logic rows do not depend on an analog corner, so they
stand in the tt column.

The table above is that of fb32cab. The comparator, the ramp reset, the
capture deck's integration setting and the block runs have changed since, so
the rows that they bear on, and the rows added since, are given again here
from the CI run of bcb49be on a clean clone. The capture rows held in every
run of it. cal_inl reads 0.000 at ff_hot because every code transition of
the model's sweep there falls at the same quarter-LSB step, the sweep's
resolution.

.. list-table:: Rows of the CI run of bcb49be
   :header-rows: 1
   :widths: 28 12 22 10 10 10 8

   * - Row
     - Limit
     - Bench, circuit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - wake_err_mid, wake_err_ref_lo
     - 1.5 LSB
     - capture, extracted
     - 0, 0
     - 0, 0
     - 0, 0
     - met
   * - convert_mismatch (five seeds)
     - 1.5 LSB
     - capture, extracted
     - 0, 0, 0, 1, 1
     - \-
     - \-
     - met
   * - model_raw_counts
     - 1 count
     - capture, model and extracted
     - 0
     - 0
     - 1
     - met
   * - same_draw
     - 100 uV
     - capture, extracted
     - 3.0
     - 3.6
     - 8.2
     - met
   * - active_current
     - 600 uA
     - capture, extracted
     - 305
     - \-
     - \-
     - met
   * - pin_err
     - 0.1 LSB
     - capture, extracted
     - 0.0096
     - 0.0063
     - 0.011
     - met
   * - pin_err_drift
     - 0.1 LSB
     - capture_drift, extracted
     - 0.206
     - 0.250
     - 0.152
     - open (pending)
   * - drift_err_mid, drift_err_full
     - 1.5 LSB
     - capture_drift, extracted
     - 3, 6
     - 5, 10
     - 5, 9
     - open (pending)
   * - drift_err_ref_lo
     - 1.5 LSB
     - capture_drift, extracted
     - 1
     - 1
     - 0
     - met
   * - ramp_reset_charge
     - -30 to 30 fC
     - ramp, schematic
     - -7.0
     - -9.8
     - -3.0
     - met
   * - copy_phase_margin
     - 60 deg min
     - stability, schematic
     - 67.8
     - 67.6
     - 67.6
     - met
   * - comp_ramp_load
     - 0.25 %/V
     - comp, schematic
     - 0.0050
     - 0.0030
     - 0.0072
     - met
   * - comp_supply_vdda
     - 0.05 LSB
     - comp, schematic
     - 0.014
     - 0.016
     - 0.026
     - met
   * - buffer_phase_margin
     - 60 deg min
     - stability, schematic
     - 70.4
     - 71.1
     - 68.6
     - met
   * - ramp_loop_phase_margin
     - 60 deg min
     - stability, schematic
     - 97.3
     - 94.7
     - 99.0
     - met
   * - ramp_temperature
     - 0.3 count
     - ramp, schematic
     - 6.17
     - 8.98
     - 11.33
     - open (pending)
   * - cal_time
     - 80 us
     - cal, model
     - 67.39
     - 68.17
     - 64.37
     - met
   * - cal_inl
     - 1 LSB
     - cal, model
     - 0.199
     - 0.163
     - 0.000
     - met
   * - powerdown_current (stretch)
     - 1 uA
     - powerdown, schematic
     - \-
     - \-
     - 0.229
     - met (stretch)
   * - input_noise (stretch, .noise estimate)
     - 0.25 LSB
     - noise, extracted
     - 0.142
     - 0.114
     - 0.169
     - met (stretch)

.. list-table:: convert_mismatch at tt, five seeds (CI of fb32cab, extracted core)
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Worst of 0.2, 0.5 and 0.8 V (LSB)
     - 1
     - 1
     - 0
     - 0
     - 1

Figures of the plot runs
~~~~~~~~~~~~~~~~~~~~~~~~

The plots below were drawn from single bench runs (``signoff sim
signoff/modramp.toml BENCH --corner C``) on the tree that followed commit
1cad235, with mr_core extracted in signoff/modramp.toml. Their figures are
these.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 12 12 12

   * - Row
     - Limit
     - Bench, circuit
     - tt
     - ss_cold
     - ff_hot
   * - cal_time
     - 80 us
     - cal, model
     - 65.79
     - 66.41
     - 62.59
   * - cal_inl
     - 1 LSB
     - cal, model
     - 0.153
     - 0.250
     - 1.057 (missed)
   * - trim_monotonic
     - 0 codes
     - cal block runs, schematic of mr_ramp
     - 0
     - 0
     - 0
   * - array_pattern
     - 12 cells min
     - linearity, extracted
     - 12
     - 12
     - 12
   * - cell_linearity
     - 0.195 %FS
     - linearity, extracted
     - 0.020
     - 0.017
     - 0.065
   * - buffer_phase_margin
     - 60 deg min
     - stability, schematic
     - 71.6
     - 72.0
     - 70.3
   * - ramp_loop_phase_margin
     - 60 deg min
     - stability, schematic
     - 97.3
     - 94.7
     - 99.0

Calibration in those runs committed trim 91, 177 and 17 with offset 12, 13
and 12 at tt, ss_cold and ff_hot.

Area and layout
---------------

Every analog block is drawn by its own Magic script on the kit's device
generators (layout/), and each passes DRC in KLayout and Magic, LVS and C
extraction in its own configuration (signoff/mr_core.toml, mr_bias.toml,
mr_ramp.toml and mr_comp.toml). The areas are the bounding boxes of the
drawn cells as signoff reports them.

.. list-table:: Drawn blocks (signoff runs of the CI run of ba69546)
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um^2)
     - Extracted wiring (fF)
   * - mr_core (twelve cells, bus, buffer, drivers)
     - 486 x 189
     - 91,878
     - 3,674
   * - mr_ramp
     - 572 x 113
     - 64,427
     - 2,257
   * - mr_comp
     - 257 x 82
     - 21,036
     - 1,378
   * - mr_bias
     - 98 x 18
     - 1,777
     - 150
   * - Drawn blocks together
     -
     - 179,118
     -

The macro is not assembled yet. Its other parts are the 2 pF vbuf capacitor
(a 31 um MIM, about 1,100 um^2 with its margin), 26 interface drivers and an
AND gate from sky130_fd_sc_hd, the wiring between blocks (simulated as
estimated loads in spice/mr_top.sp), and the controller mr_ctrl, which the
stock flow places and routes on a die of 146 x 146 um (21,309 um^2, 9,153
um^2 of cells at 49 % utilisation, flow bench of the same run). The drawn
blocks and the controller come to about 200,400 um^2 before the assembly
adds its wiring.

.. figure:: mr_core_layout.png

   mr_core: the row of cells, bus switch and buffer under the 7 x 7 array of
   storage capacitors.

.. figure:: mr_ramp_layout.png

   mr_ramp: the trim DAC's 74 units in one common-centroid row with the
   loop, the copies and the local copy of vref_lo, Cr as 35 MIM units below,
   and the resistors at the right.

.. figure:: mr_comp_layout.png

   mr_comp: followers and level shifts, the preamp pair between dummies, the
   latch at the right, and C1, C2, R1 and R2 below.

.. figure:: mr_bias_layout.png

   mr_bias: the pair and sinks as 2/2 units in one common-centroid array,
   the pmos mirror, and R1 under the row.

Plots
-----

The plots are drawn by doc/plots.py from the run folders that ``signoff run``
leaves under build/signoff/modramp/spec/, or from folders given on its command
line (``/usr/bin/python3 doc/plots.py FOLDER...``, each holding BENCH/CORNER
run folders). The ones committed here come from the plot runs above.

.. figure:: code_error.png

   Code error after calibration against the input, on the model (cal bench).
   The model converts in[1] at four steps per LSB from 0.195 to 0.805 V, and
   each dot is one conversion less its ideal (V - 0.2 V) / LSB. The line is
   the mean over one LSB, which takes out the quantisation and leaves the
   analog error. That mean lies within -0.125 to 0.625 LSB at tt, -0.625 to
   -0.125 LSB at ss_cold and -0.125 to 1.125 LSB at ff_hot, where the worst
   single conversion is 1.5 LSB off.

.. figure:: nonlinearity.png

   NL of cell and buffer against the applied input, on the extracted core
   (linearity bench). The line is NL(S) = (a2 S^2 + a3 S^3) / (a1 x 0.6 V)
   from the cubic fit of read against applied level over the twelve cells,
   with S = V - 0.5 V, and the circles are each cell's distance from the fit's
   straight part. The read gain a1 was 0.777, 0.783 and 0.770 at tt, ss_cold
   and ff_hot.

.. figure:: ramp_slope.png

   Ramp slope against trim code, as a share of the nominal 97.3 V/ms, from
   the model parameters that the cal bench's block runs give (mr_ramp as a
   schematic). At trim 0x80 the slope is 1.06, 0.84 and 1.37 of nominal at
   tt, ss_cold and ff_hot. Adjacent codes differ by 0.7 to 2.1 times the mean
   step, and the largest step is the carry into bit 7 (0x7F to 0x80) at every
   corner.

.. figure:: code_drift.png

   Code error of 0.8 V, 0.5 V and ref_lo against the temperature of the
   capture, for a macro calibrated at tt and 27 C, with both references
   through 10 kOhm and 100 pF (``make drift-sweep``, extracted core, the run
   in the table above). The error follows the res_high_po ramp's slope.

.. figure:: buffer_loop.png

   Loop gain and phase of mr_buf in unity feedback, loaded by mr_comp, the
   vbuf capacitor and estimated wiring, at bus levels of 0.2, 0.45 and 0.70 V
   (stability bench, schematic). The figures at the unity-gain frequency are
   in the table below.

.. list-table:: mr_buf loop, stability bench, schematic (plot runs)
   :header-rows: 1

   * - Level
     - Corner
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
   * - 0.20 V
     - tt / ss_cold / ff_hot
     - 46.9 / 51.0 / 39.8
     - 11.2 / 9.4 / 13.4
     - 73.2 / 72.4 / 75.1
   * - 0.45 V
     - tt / ss_cold / ff_hot
     - 59.4 / 59.0 / 59.8
     - 11.9 / 9.5 / 15.5
     - 71.6 / 72.2 / 70.3
   * - 0.70 V
     - tt / ss_cold / ff_hot
     - 61.0 / 60.3 / 61.8
     - 11.8 / 9.4 / 15.5
     - 72.0 / 72.8 / 70.5
