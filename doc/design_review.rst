Design review
=============

The plan was reviewed before design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the controller's
sequences and the CPU time of the longest run. Each finding below was fixed in
the plan. A second reading of the plan found cases D1 to D4, which are handled
as listed. The figures in the case and fix columns are hand figures of the
review, worked from the plan and the kit's model files, except where a bench
is named. The last column names the test or run that covers each case; a row
marked pending is printed by CI from ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A ramp current taken from the beta multiplier gives an untrimmed slope of
       0.55 to 0.63 of nominal at ss_cold and 1.5 to 1.7 at ff_hot, outside a
       0.7 to 1.3 trim range, so the search saturates and 0.8 V reads 511.
     - A small loop forces a reference of at least 0.4 V across a res_high_po
       and the DAC mirrors that current, so the slope follows 1/(R Cr).
     - stability (vi_pm_deg), ramp (slope_share per corner), capture
       (slope_untrimmed_share)
   * - R2
     - high
     - A bias that settles in 2 us misses the 1 us wake window, and the first
       ramp, released at 1.38 us on a rising current, reads full scale high.
     - The bias settles within 5 % in 0.7 us from pd release, and the ramp
       current is within 0.05 % at the first release.
     - startup (pd_settle_us), ramp (wake_err_pct), capture (bias_up_us,
       ramp_wake_err_pct, err_full_lsb on the first channel)
   * - R3
     - high
     - At ss_cold a ref_hi read puts 0.75 V on the bus, which pushes the tail of
       the lvt pair (threshold near 0.69 V) into triode.
     - A MIM on the bus sets Cb near 0.2 pF and the read gain near 0.83, so full
       scale reaches the buffer at 0.70 V.
     - linearity (a1, nl_pct), stability at ss_cold, capture
   * - R4
     - medium
     - A 1/0.15 write switch barely conducts at 0.8 V and ss_cold, so ref_hi
       needs about 490 ns to recover from a read.
     - T_TRACK of 25 cycles between calibration steps, a 2/0.15 write switch that
       recovers a read in 377 ns at ss_cold (track bench, schematic), and a
       transmission-gate read switch.
     - capture at ss_cold (calibration on transistors), track (track_ns), linearity
   * - R5
     - medium
     - The search worked in the committed trim, so pd in a step left a
       half-searched trim with cal_done high, a search from 0x7F could not reach
       0xFE, and cal_load changed the slope during a count.
     - The search runs in a working register from zero, trim and offset are
       committed together, cal_done falls at the start, pd aborts and keeps the
       committed codes, and cal_load is ignored while busy.
     - tests/logic (pd in each step, cal_load in a count, 0x7F to 0xFE)
   * - R6
     - medium
     - A comparator stuck low or high still commits codes, and every later code
       reads 0 or garbage with code_valid.
     - Commit only a plausible result: mean raw_lo 4 to 32, final span within
       256 ± 3, no over-range in the last step, trim neither 0 nor 255.
       Otherwise cal_fail rises.
     - tests/logic (stuck high, stuck low, saturated trim, span limits)
   * - R7
     - medium
     - The droop of the last of ten rails, read about 60 us after sampling, is
       0.3 LSB at ff_hot with 10 pA of leakage, and the error budget tops 1 LSB.
     - Storage-node leakage of at most 4 pA at ff_hot, and a droop line of
       0.15 LSB.
     - hold (droop_lsb, droop_60us_lsb)
   * - R8
     - medium
     - A single-stage buffer into 0.1 pF has at least 0.1 LSB of kT/C noise at
       85 C, and the one ref_lo conversion behind the offset adds its own.
     - 2 pF on vbuf, a band-limited preamp, and the offset from the rounded
       mean of four ref_lo conversions.
     - noise (vn_lsb, an estimate from .noise), tests/logic (offset rounding)
   * - R9
     - low
     - With clk straight into the latch, 20 fF toggling at 50 MHz draws 2 uA in
       power-down.
     - The latch clock passes an and2 gated by a_en.
     - powerdown (ipd_ua with clk running)
   * - D1
     - high
     - A capture pulsed while awake, right after the previous one, let wr fall
       about one cycle after tracking resumed, so a cell that gave charge to the
       bus read some 35 LSB low.
     - Every capture tracks for T_WAKE = 50 cycles before wr falls, whether or
       not it starts from power-down.
     - tests/logic (back-to-back captures hold wr high for 50 cycles)
   * - D2
     - medium
     - Trim and offset rounded ref_lo differently, so noise could leave the
       committed span at 255 while the search saw 256, and 0.8 V read 2 LSB low.
     - After the offset reads, ref_hi is converted once more at the final trim
       and the trim moves one step towards a span of 256 before the commit.
     - tests/logic (final span check, step direction)
   * - D3
     - medium
     - Each cell's 1 pF drawn as one capacitor on a 4 x 4 grid puts no cell at
       the centre, so an oxide gradient gives every cell its own read gain.
     - Each cell's capacitor is two 0.5 pF halves (CSA, CSB in mr_cell), to be
       placed point-symmetrically about the array centre with dummies around.
     - schematic only; the drawn core is pending (mr_core_layout)
   * - D4
     - medium
     - Whether capture overrides pd, and what pd does to a running capture, was
       open, so a controller could ignore capture in power-down or finish a
       capture under pd.
     - pd has priority: while high it aborts a capture or calibration and
       blocks new ones. capture and cal need pd low.
     - tests/logic (pd during the third of ten conversions, capture under pd)

Review of the first cut
-----------------------

After the first cut was built, the revised plan was read again against the
first-cut netlists, and the first cut was measured on cases that its benches
did not use: a DC sweep of mr_buf in unity feedback at three corners, a
clean-clone CI run with an empty HOME on another machine, and captures with
supplies stepped during power-down. Findings M1 to M7 came out of it. No
limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - NL through cell and buffer is 0.443 %FS at ff_hot. With 0.2 V on the bus
       the output cascode of mr_buf leaves triode only just, and the buffer's
       error bends from 0.77 mV at 0.25 V to 1.78 mV at 0.2 V.
     - The NMOS cascode is biased from a replica of the sink and cascode
       stack, so each keeps about half of the 0.2 V. The buffer's error at
       0.2 V stays within 0.15 mV of the line through its errors at 0.3 and
       0.7 V.
     - buffer (row buffer_bend, pending at ff_hot), linearity (nl_pct) at every
       corner and in the crossings
   * - M2
     - high
     - A clean-clone CI run on a slower 8-core machine stopped every capture
       at its 45-minute time-out, and ``make`` failed the same way.
     - The capture prints its transient time points, simulator settings are
       kept only where codes and figures do not move, and time-outs are sized
       for a machine four times slower per core. The capture only becomes
       short once its codes come from the model.
     - capture (tranpoints and the block runs' block_tranpoints,
       locate_tranpoints and slope_tranpoints, codes loaded from the model);
       CI on a clean clone of bcb49be took 24 min 33 s and 128.4 min of CPU
       on 8 cores, within the 150 min that a two-core machine needs
   * - M3
     - high
     - With trim and offset taken from a model, every model error lands on
       every transistor code, and one count already fails a wake row at
       ff_hot.
     - The model takes every parameter that places the reference crossings,
       from block runs that share the capture's mismatch draw. Full ramps are
       measured at every trim code that the model's calibration leans on.
     - capture (model_agree_lsb; own rows model_raw_counts and same_draw) at
       every corner and seed
   * - M4
     - medium
     - Point-symmetric halves force storage wires across the array. A few fF
       more on one storage node changes that cell's read gain, which the
       references cannot calibrate out, and a parallel run couples a
       neighbour's read into it.
     - Storage nets between grounded shields, matched within 1 fF, with their
       extracted capacitance and coupling printed against limits.
     - linearity (gain_err_lsb), storage_match and storage_coupling rows of
       signoff/mr_core.toml on the extraction
   * - M5
     - medium
     - The drawn core had no configuration of its own, and its LVS and
       linearity bench need the subcircuits of its cells and its bias.
     - signoff/mr_core.toml of kind analog lists mr_cell, mr_buf and mr_bias
       without layout, beside the drawn mr_core.
     - signoff run of signoff/mr_core.toml (drc, lvs and pex pass, and
       cell_linearity is met on the extraction of the core with the drawn
       mr_bias and mr_comp)
   * - M6
     - medium
     - The stability bench loaded mr_buf with 30 fF for the comparator, while
       the preamp's input device alone has several times that.
     - The stability bench loads mr_buf with mr_comp itself, biased by
       mr_bias, with its ramp input in range.
     - stability (pm_deg) at every corner
   * - M7
     - high
     - Calibrated at 1.8 V, then with both supplies stepped to 1.65 V in
       power-down, the capture read 261 for 0.8 V: the ramp's slope fell by
       about 2 % for 150 mV.
     - The ramp current, its trim DAC and the comparator reject both
       supplies, so a 150 mV step of either moves full scale by at most 0.3
       count.
     - ramp and comp (rows ramp_supply_vdda, ramp_supply_vccd,
       full_scale_supply_vdda, full_scale_supply_vccd, comp_supply_vdda), and
       capture_step (own rows step_err_mid, step_err_ref_lo, step_err_full)

Review of the built macro
-------------------------

With every locked row built, the macro was read again and captured under
conditions that no bench used: codes calibrated at one temperature loaded into
a capture at another, references behind a resistive tap, and inputs at other
levels. Findings N1 to N5 came out of it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - Calibrated at 27 C and captured at 85 C, 0.8 V read 265 and 0.5 V
       132, because the ramp current is a reference over a res_high_po,
       whose slope falls 3.4 % from 27 to 85 C.
     - A switched-capacitor resistor in the V-to-I loop, so that the slope
       per clock period is a ratio of MIM capacitors. Its three cuts missed
       their own figures and are not in the macro.
     - capture_drift at every corner (own rows drift_err_mid and
       drift_err_full, pending; drift_err_ref_lo, met), ramp (own row
       ramp_temperature, pending), make drift-sweep (datasheet)
   * - N2
     - medium
     - The comparator's ramp-side gate loaded the ramp by the compared level,
       -0.7 to +4.7 % of slope per volt.
     - Matched followers and diode shifters in front of both gates of the
       pair, sized for matching, so that their offset spread stays below
       the single pair's.
     - comp (own row comp_ramp_load, load_pct_per_v at every corner),
       capture at every corner and seed
   * - N3
     - medium
     - The four offset reads followed one sample, and each read leaves the
       cell about 0.6 mV low, so ref_lo read 1 in the capture.
     - Every offset read follows its own track and sample.
     - tests/logic (a monitor on every calibration read,
       cal_offset_first_reads, cal_time_longest), cal (cal_us), capture
       (err_ref_lo_lsb)
   * - N4
     - high
     - Through 10 kOhm and 100 pF the ramp reset after a 0.8 V conversion
       lifts vref_lo and the next conversion reads low.
     - The ramp resets in two steps, first to a local copy of vref_lo, which
       takes its charge, then to the pin, which gives only the copy's error
       (3 to 10 fC after a full-scale ramp, ramp bench, schematic, CI run of
       bcb49be, against about 1.1 pC). The core's bus precharge still lifts
       the pin at the wake, by 0.15 to 0.25 LSB at the sample (capture_drift,
       extracted core, same run).
     - ramp (own row ramp_reset_charge), stability (own row
       copy_phase_margin), capture_drift (references through 10 kOhm and 100
       pF, ref_lo_charge_pc, drift_err_ref_lo met), pending pin_err_drift
   * - N5
     - low
     - Only 0.5 V tests the transfer between the references at every corner.
     - No change to the benches. A code more than 1 LSB off between the
       references is recorded as a design failure.
     - capture at tt converts all ten rails (rails_err), capture at every
       corner and seed

Review of the first temperature work
------------------------------------

The switched-capacitor cut, the comparator's load and the capture's cost were
read again with the run folders of a clean-clone CI run, and the
switched-capacitor element was simulated alone. Findings P1 to P5 came out of
it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The first switched-capacitor ramp moved full scale by 5.8 counts over
       the temperature range while the element alone holds 0.03 %, so the
       move is in the loop around it.
     - Swaps before sizes. In the second cut the swaps put the move in the
       output mirror's drain voltage (+1.75 % at ss_cold), which diode-side
       cascodes cut to +0.41 %. That cut and a third attempt on it still
       missed (3.03 counts at ff_hot at best, the wake and the vdda step), so
       the macro keeps the res_high_po ramp.
     - ramp (own row ramp_temperature, full_scale_temp_count at every
       corner, pending), capture_drift (pending), doc/failures.rst
   * - P2
     - medium
     - No integration setting passed a bar that protected the current
       setting's own error.
     - Settings are judged against runs at reltol 1e-5. reltol 5e-5 with
       chgtol 1e-13 agreed with them on 28 of 28 raw counts, against 25 for
       reltol 1e-4, and became the capture's setting. On the circuit without
       the unused and2 clock gate, xtrtol=7 added to it agreed on 27 of 27
       against 25 and halved the time points (scratch copies of the capture
       decks, extracted core), and is now in the capture deck. ff_hot has no reference, since the reference run stopped there
       both times.
     - doc/failures.rst (Reference runs at reltol 1e-5, xtrtol=7 judged
       against reference runs), capture time points in every run
   * - P3
     - high
     - The drift capture at ff_hot started with both pins near 0.1 V after a
       failed operating point, and ref_hi read 210.
     - Every capture prints each pin's error at the sampling edge, the
       capture deck falls back on source stepping (gminsteps=0), and a .ic
       holds the floating cells at their power-down levels.
     - own rows pin_err, pin_err_step and pin_err_drift; capture_drift at
       ff_hot gives its figures
   * - P4
     - medium
     - The block runs clocked the latch over a window fixed in advance, so a
       comparator with another offset stopped them.
     - A locating ramp on ref_lo, which runs past every accepted offset code
       (4 to 32) at any committed trim, finds the decision first, and each
       short ramp is clocked over a window placed from it. The decisions are
       read around each ramp's own preamp zero crossing.
     - tests/scripts/test_clocked_window.py (offset codes 4 and 32 at trims
       1 and 254, slopes 8 % off nominal either way, missing and garbled
       crossings), block runs at every corner and seed (clocked_margin_count)
   * - P5
     - medium
     - Cuts kept on local branches were lost.
     - Every cut that is not kept is written down in doc/failures.rst with
       its devices, sizes and figures, and says that it is not in the
       repository.
     - doc/failures.rst (Second cut at vref_lo, and the cuts before it)

Review of the drawn blocks
--------------------------

Once mr_bias, mr_ramp and mr_comp were drawn, the macro was captured on the
extractions of every drawn block and each extraction was compared with its
schematic, bench by bench at tt. Findings D1 to D5 came out of it, and D6
from the supply ranges of the ports. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The bias was drawn as 2/2 units in common centroid, while its schematic
       held 8/2 and 4/2 devices. LVS merged them, but each output gave
       7.93 uA on the extraction against 10.02 uA on the schematic, since a
       narrow unit carries less current a micron.
     - The schematic holds every drawn unit as its own instance, and R1 is
       36.5 um for 10.0 uA at tt. Schematic and extraction agree within
       0.3 % at every corner.
     - bias_startup on the extraction (signoff/mr_bias.toml), every row of
       signoff/modramp.toml on the extraction
   * - D2
     - high
     - The first comparator layout put up to 0.8 fF more coupling on one
       side of the latch than the other. Its decision moved by one clock
       (offset -2.27 to -0.59 mV against 1.09 to 1.61 mV), the block runs
       read a delay of -21.7 ns, and in a capture ref_lo read raw 0: the
       latch's first evaluation, 5 ns after the ramp's kick, saw da above db
       by 4.6 mV and still decided that the ramp had crossed.
     - The latch and SR latch are drawn as mirror images with crossed routes
       at the centre line, and da and db reach the latch from above it. The
       mirror nets now agree within 0.05 fF and the offset within 0.01 mV of
       the schematic.
     - own row comp_kick_first (a release from the compared level with a
       5 ns first clock), capture model_raw_counts at every corner and seed
   * - D3
     - medium
     - The extraction renames every device, so a bench that altered the
       copy loop's strap RCF, or probed the bias current on XM7, would stop
       or read nothing.
     - RCF is the kit's res_generic_m1, the macro's only use of that model,
       and is opened with altermod. The capture sums the current of every
       device of mr_bias on ib_ramp, found in the netlist that it runs.
     - stability (copy_pm_deg) on the extraction, tests/scripts (bias
       current from a schematic and an extracted netlist, missing devices)
   * - D4
     - medium
     - Magic's generator gave two transistor sizes one cell name, and the
       second replaced the first without a message.
     - device_cell in layout/common.tcl stops on a name that comes back for
       another device.
     - every layout build
   * - D5
     - low
     - Magic puts about 0.09 fF/um^2 of metal4-to-metal3 capacitance under
       each MIM's own top plate, about 167 fF on the ramp, so the drawn ramp
       is 6.6 % slower than the schematic.
     - The trim takes it up (trim 111 against 89 at tt), and the trim range
       still spans 0.64 to 1.36 of the base slope.
     - cal (trim_range_low, trim_range_high), capture at every corner
   * - D6
     - low
     - With vccd below vdda, pfets on vdda gated from vccd drivers stay
       partly on, and power-down current rises steeply.
     - Datasheet and README give it with vccd at vdda.
     - not run; powerdown ties vccd to vdda
