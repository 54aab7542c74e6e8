Crossings
=========

The three sign-off corners pair slow devices with low supply, cold and high
passives, and fast devices with high supply, hot and low passives. A real part
can sit anywhere in between, so each block's shortest bench was also run once
at the crossings that the ranges allow. The passive corners were run against
the transistors, because the ramp's slope follows res_high_po and the MIM
capacitors while the buffer and comparator follow the devices.

``make crossings`` runs ``signoff run crossings/crossings.toml``, a
configuration that CI does not run. Its rows repeat the limits of the rows
that these benches hold in signoff/modramp.toml, and add three figures of the
plan (track time, trim coverage and the ramp's wake error). Every figure below
comes from one run of ``make crossings`` on the schematic, on the commit that
added this page, and its verdict was SIGNOFF PASS.

.. list-table:: Corners
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_low_hot
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_high_cold
     - ff
     - 1.98 V
     - -40 C
     - typical
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
   * - ss_rc_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_rc_high
     - ff
     - 1.8 V
     - 27 C
     - high

Results
-------

.. list-table:: Figures per crossing (schematic)
   :header-rows: 1

   * - Figure (limit)
     - ss_low_hot
     - ff_low_hot
     - ff_high_cold
     - tt_rc_high
     - tt_rc_low
     - ss_rc_low
     - ff_rc_high
   * - linearity nl_pct (0.195 %FS)
     - 0.084
     - 0.076
     - 0.045
     - 0.046
     - 0.056
     - 0.069
     - 0.058
   * - linearity cells_read (12)
     - 12
     - 12
     - 12
     - 12
     - 12
     - 12
     - 12
   * - linearity gain_err_lsb (printed)
     - 1.11
     - 1.15
     - 0.66
     - 0.66
     - 0.83
     - 0.90
     - 0.71
   * - stability pm_deg, worst level (60 deg)
     - 70.5
     - 72.4
     - 71.4
     - 73.5
     - 69.2
     - 68.3
     - 74.4
   * - stability gain_db at 0.2 / 0.45 V (66 dB plan)
     - 41.1 / 59.8
     - 41.7 / 59.2
     - 51.3 / 59.1
     - 47.4 / 59.1
     - 46.0 / 59.9
     - 45.5 / 60.2
     - 47.4 / 58.8
   * - stability vi_pm_deg (60 deg)
     - 95.7
     - 99.7
     - 98.0
     - 96.8
     - 96.9
     - 93.9
     - 98.1
   * - startup settle_us, supply ramp (2 us)
     - 0.93
     - 0.90
     - 0.87
     - 0.89
     - 0.88
     - 0.89
     - 0.89
   * - track track_ns (500 ns)
     - 71
     - 29
     - 8
     - 16
     - 12
     - 15
     - 13
   * - ramp slope_share, trim 0x80
     - 1.009
     - 1.025
     - 1.066
     - 0.818
     - 1.374
     - 1.364
     - 0.824
   * - ramp slope_lo_share (at most 1)
     - 0.647
     - 0.659
     - 0.683
     - 0.524
     - 0.880
     - 0.873
     - 0.528
   * - ramp slope_hi_share (at least 1)
     - 1.362
     - 1.385
     - 1.445
     - 1.107
     - 1.860
     - 1.844
     - 1.115
   * - ramp slope_vdda_pct (0.117 %)
     - 0.036
     - 0.073
     - 0.023
     - 0.012
     - 0.023
     - 0.001
     - 0.022
   * - ramp full_scale_vdda_count (0.3)
     - 0.145
     - 0.246
     - 0.118
     - 0.078
     - 0.118
     - 0.058
     - 0.106
   * - ramp slope_vccd_pct (0.117 %)
     - 0.0023
     - 0.0012
     - 0.0007
     - 0.0016
     - 0.0025
     - 0.0031
     - 0.0012
   * - ramp wake_err_pct (0.05 %)
     - 0.00005
     - 0.00005
     - 0.00024
     - 0.00000
     - 0.00019
     - 0.00000
     - 0.00000
   * - comp decision_vdda_lsb (0.05 LSB)
     - 0.035
     - 0.003
     - 0.002
     - 0.002
     - 0.002
     - 0.027
     - 0.012

Every row holds at every crossing. The tightest cases are these:

- The full-scale move for a vdda step is 0.246 count at ff_low_hot, against
  0.3. At 1.62 V the step goes up to 1.77 V, and the fast devices at 85 C
  leave the DAC cascode the least headroom.
- With both passives high (tt_rc_high, ff_rc_high) the untrimmed slope is
  0.82 of nominal and trim 255 reaches only 1.11, so the search keeps about
  10 % of range above it. With both low the slope is 1.37 and trim 0
  reaches 0.88.
- The comparator's decision delay was 3.3 ns at one of its three levels at
  tt_rc_high against 0.4 to 0.6 ns at the others (comp bench). A decision
  still lands well inside the 20 ns cycle, so the count does not change.

One case failed on the way. At ff_low_hot the wake run of the ramp bench
stopped at the pd edge with a time step too small, so that run gave no
figures. The ramp woke correctly in the same run with a faster edge or with
gear integration, and the ramp bench now integrates with gear (see
doc/failures.rst).

The capture, hold and noise benches were not run at the crossings. The
capture takes about 13 minutes a corner and needs its codes from the model
first, and hold is held at ff_hot by its row.
