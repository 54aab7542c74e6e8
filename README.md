# modramp

modramp is a self-calibrating, duty-cycled telemetry digitiser for a
power-management chip on SKY130. It samples ten rails at one instant into twelve
voltage-mode memory cells, two of which hold the 0.2 V and 0.8 V references, and
converts them one at a time with an 8-bit single-slope ADC. Between captures the
analog blocks are powered down and the controller keeps its trim and offset
codes. One LSB is 0.6 V / 256 = 2.34 mV, and 0.2, 0.5 and 0.8 V read 0, 128 and
256. The datasheet for users of the macro is
[doc/datasheet.rst](doc/datasheet.rst).

```
 in[9:0], vref_lo, vref_hi
      |
 +----v------------------ mr_core (drawn) ---------------+
 | 12 x mr_cell: 2/0.15 write switch + 1/0.15 dummy,     |
 |   2 x 0.5 pF MIM, 0.17 pF on the input,               |
 |   transmission-gate read --> bus                      |
 |   bus MIM (Cb about 0.2 pF), precharge to vref_lo     |
 |                     mr_buf (unity, folded cascode)    |
 +---------------------------|---------------------------+
                             v vbuf (2 pF MIM)
 +-- mr_ramp (drawn) -----------------+   +-- mr_comp (drawn) ------+
 | V-to-I loop over res_high_po,      |   | followers, preamp,      |
 | 8-bit trim DAC --> Cr (35 MIM      |-->| latch, SR latch --> cmp |
 | units), reset to a local copy of   |   +-------------------------+
 | vref_lo, then to the pin           |
 +------------------------------------+
 +-- mr_bias (drawn) -----------------+
 | beta multiplier, three 10 uA sinks |
 +------------------------------------+
 mr_ctrl: wake, sample, precharge, read, count, calibrate
 mr_model: real-number model of the analog path around mr_ctrl
```

## Results

The figures below come from the CI run of commit ba69546 on a clean clone
(`.ci/run`, which runs `signoff run` on each configuration with 8 jobs; 33 min
29 s of wall time and 189.1 min of user CPU). The CI run of 7990d87, which put
the comparator bench on KLU, gave the same figures in 38 min 6 s and 199.3 min
on the same machine. Every analog block is now drawn
(mr_core, mr_ramp, mr_comp and mr_bias), and every bench simulates the C
extraction of each drawn block that it holds, with the wiring between blocks
still estimated in spice/mr_top.sp. Only mr_buf and mr_cell appear as
schematics, in the benches that hold them on their own. The capture's trim and
offset come from the model's calibration at the same corner and seed. Every
miss is listed in `signoff/pending`, and CI's CPU time is one of them (150 min
allowed, pending ci_cost). The worst value over tt, ss_cold and ff_hot (and five mismatch seeds
at tt where the row asks for them) is given.

| Bench | Extracted | Schematic |
|---|---|---|
| capture, capture_step, capture_drift, cal, powerdown | mr_core, mr_ramp, mr_comp, mr_bias | |
| linearity, hold, noise | mr_core, mr_comp, mr_bias | |
| stability | mr_ramp, mr_comp, mr_bias | mr_buf |
| buffer | mr_comp, mr_bias | mr_buf |
| ramp | mr_ramp, mr_bias | |
| comp | mr_comp, mr_bias | |
| startup | mr_bias | |
| track | | mr_cell |
| logic, flow | RTL and model, routed mr_ctrl | |

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| 0.5 V cell after calibration (wake_err_mid) | 1.5 LSB | 1 LSB | ss_cold | met |
| 0.2 V reference (wake_err_ref_lo) | 1.5 LSB | 0 LSB | all corners | met |
| First valid code after pd release (wake_first_code) | 8 us | 6.91 us | ss_cold | met |
| Cells sampled (wake_sampled) | 10 | 10 | all | met |
| Trim held through power-down (wake_trim_held) | 1 | 1 | all | met |
| Bias within 5 % after pd release (wake_bias_up) | 1 us | 0.128 us | ss_cold | met |
| Worst of 0.2, 0.5, 0.8 V at typical (convert_tt) | 1.5 LSB | 1 LSB | tt | met |
| Same with mismatch, five seeds (convert_mismatch) | 1.5 LSB | 1 LSB | seeds 1, 2 | met |
| 0.8 V at typical (full_scale) | 1.5 LSB | 1 LSB | tt | met |
| Model against transistors, 0.2/0.5/0.8 V (model_agreement) | 1 LSB | 0 LSB | tt | met |
| Raw counts of ref_lo and ref_hi, model against transistors (model_raw_counts, own row) | 1 count | 0 counts | all | met |
| Same mismatch draw, block runs against capture (same_draw, own row) | 100 uV | 4.25 uV | ff_hot | met |
| Reference pins at the sample, through 1 kOhm (pin_err, own row) | 0.1 LSB | 0.010 LSB | ff_hot | met |
| Calibration time (cal_time) | 80 us | 68.8 us | ss_cold | met |
| INL over a full sweep (cal_inl) | 1 LSB | 0.24 LSB | ff_hot | met |
| Trim codes that do not rise (trim_monotonic, own row) | 0 | 0 | all corners | met |
| Controller bench failures (logic_bench) | 0 | 0 | | met |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | met |
| Slack at the slow and fast corners (flow_slack_slow, flow_slack_fast) | 0 ns | 0.817, 0.233 ns | | met |
| Routing violations (flow_violations) | 0 | 0 | | met |
| Pedestal of the 0.5 V cell (pedestal, reported) | none | -0.121 mV | ff_hot | reported |
| Pattern read-back (array_pattern) | 12 cells | 12 | all | met |
| NL through cell and buffer (cell_linearity) | 0.195 %FS | 0.076 %FS | ff_hot | met (tt 0.015, ss_cold 0.022) |
| Droop over 100 us (hold_droop) | 1 LSB | 0.29 LSB | ff_hot | met |
| Buffer phase margin, mr_comp as load (buffer_phase_margin) | 60 deg | 71.8 deg | ss_cold | met |
| Ramp loop phase margin (ramp_loop_phase_margin) | 60 deg | 93.5 deg | ff_hot | met |
| Bias start-up (bias_startup) | 2 us | 1.06 us | ss_cold | met |
| Analog current while converting (active_current) | 600 uA | 312 uA | tt | met |
| Power-down current, clk running, vccd at vdda (powerdown_current, stretch) | 1 uA | 0.230 uA | ff_hot | met |
| Noise of buffer and preamp, .noise estimate (input_noise, stretch) | 0.25 LSB | 0.159 LSB | ff_hot | met |
| Comparator's load on the ramp per volt of compared level (comp_ramp_load, own row) | 0.25 %/V | 0.0052 %/V | tt | met |
| First decision after a release from the compared level (comp_kick_first, own row) | 0.2 V | 0.0075 V | ss_cold | met |
| Comparator decision, vdda step (comp_supply_vdda, own row) | 0.05 LSB | 0.037 LSB | ff_hot | met |
| Ramp slope, 150 mV step of vdda or vccd (ramp_supply_*, own rows) | 0.117 % | 0.035 % | tt | met |
| Full-scale move, vdda or vccd step (full_scale_supply_*, own rows) | 0.3 count | 0.138 count | tt | met |
| Full-scale move over temperature at trim 0x80 (ramp_temperature, own row) | 0.3 count | 10.9 counts | ff_hot | missed (tt 5.9, ss_cold 8.1) |
| Charge from vref_lo at the ramp reset after full scale (ramp_reset_charge, own row) | -30 to 30 fC | -11.2 fC | tt | met |
| Phase margin of the local copy of vref_lo (copy_phase_margin, own row) | 60 deg | 61.5 deg | ss_cold | met |
| Buffer bend at 0.2 V (buffer_bend, own row) | 0.15 mV | 0.318 mV | ff_hot | missed (tt 0.132, ss_cold 0.078) |
| All ten rails at tt (rails_err, own row) | 1.5 LSB | 1 LSB | tt | met |
| Supplies stepped 150 mV in power-down (step_err_*, pin_err_step, own rows) | 1.5 LSB, 0.1 LSB | 1 LSB, 0.0086 LSB | tt | met |
| Calibrated at one end of the range, captured at the other (drift_err_mid, drift_err_full, own rows) | 1.5 LSB | 5, 9 LSB | ss_cold | missed |
| Same for ref_lo (drift_err_ref_lo, own row) | 1.5 LSB | 1 LSB | tt, ss_cold | met |
| Reference pins at the sample, through 10 kOhm and 100 pF (pin_err_drift, own row) | 0.1 LSB | 0.28 LSB | ss_cold | missed |

The ten rails (0.8, 0.5, then 0.25 to 0.75 V) read 255, 128, 22, 52, 82, 113,
143, 173, 204 and 234 at tt, and ref_lo and ref_hi read 0 and 255 (trim 113,
offset 13). The drawn ramp is 6.6 % slower than its schematic, mostly because
Magic puts metal capacitance under the MIM units' top plates, so the trim now
sits near 113 where it sat near 89. The trim steps are coarse enough
(pending ramp_trim_step) that the span lands one count short of 256 at tt.

Each drawn block passes DRC in KLayout and Magic, LVS and C extraction in its
own configuration, with the rows on its extraction at every corner:
signoff/mr_core.toml (cell_linearity, met now that mr_bias and mr_comp are
drawn, storage rows and the half-connected cell fault), signoff/mr_ramp.toml
(ramp_loop_phase_margin 93.5 deg and the copy's margin 61.5 deg at worst, with
the drawn mr_bias), signoff/mr_comp.toml (its load on the ramp, and a fault
that puts a dummy's gate on ga, caught by LVS) and signoff/mr_bias.toml
(bias_startup, and the start-up fault drawn into both schematic and layout).
The areas are in the datasheet, and doc/*_layout.png are drawn from
build/layout/ by layout/plot.py. The planted faults of signoff/modramp.toml
(bias start-up, trim unit on the wrong bit, search comparison) now reach the
drawn blocks, since each patch changes the schematic and the layout script
alike, and all were caught.

An 18 us capture took 61,200 to 63,700 transient time points and the ten-rail
capture at tt 154,500 (72,700 to 76,400 and 184,500 in the CI run of bcb49be,
with the other blocks as schematics), but each took about 330 s (5.3 ms a time
point), because the extractions simulate every finger of a device. Each
capture's block runs took 30,000 to 34,100 time points plus 1,500 to 1,600 for
the locating ramp.

## How it works

A capture starts with every cell tracking its input for 50 cycles at 50 MHz.
wr then falls on all twelve cells together and the dummy switches take back the
write switches' channel charge. Each enabled cell is then read in turn: the bus
is held at vref_lo, the cell's read gate closes, the cell shares its charge with
the bus (read gain a1 = Cs / (Cs + Cb), 0.808 at tt in the linearity bench of
the signoff run on 0063918, schematic) and the buffer settles for 15 cycles. The
ramp is then released and the controller counts cycles until the latch reports
the ramp above the buffer output. The latch is clocked only while a ramp runs
(its clock is an AND of clk, a_en and ramp_go). The code is that count less the
offset code, so the 0.2 V reference converts to 0.

The macro is normally calibrated once, and the codes stored by the system are
loaded with cal_load while pd is high, so a wake goes straight to the capture.
In our benches those codes come from the real-number model (model/mr_model.sv),
whose parameters are taken from short block runs of the very mr_top netlist, at
the same corner and mismatch seed, that the capture then simulates. The block
runs (scripts/blocks.py) wake and sample the cells as a capture does, read every
cell, and release full ramps at trim 0x80 and short ones at nine trim codes. They
give the cells' cubic transfer and their own offsets, the bus and buffer
transfer, droop, the charge a read leaves on a cell, the ramp's start (also at
the first release after the wake), its slope at every trim code by superposition
of the nine, the settling and bend of the ramp, and the comparator's delay and
offset. The latch keeps integrating the preamp for some nanoseconds after its
clock edge, so the short ramps are released at nine phases of the clock to find
that aperture. They are clocked over every count at which ref_lo could decide
with an offset code of 4 to 32 at any trim, and the decisions are read around
each ramp's own preamp zero crossing, so a comparator with another offset
needs no change to the bench. The clock and the latch enable run only on those
short ramps, because a running clock costs about 6,000 time points per us. A
ramp of in[1] at 0.5 V is measured too, since the model keeps a term for the
comparator's load on the ramp (now about 0.005 % per volt). After
the model's calibration, full ramps are run at every trim code that it leaned
on (the committed trim, its neighbours and any search step within 3 counts of
256), and the model calibrates again with those slopes.
mr_ctrl then calibrates against the model in Icarus (model/mr_bench.sv), and the
capture bench loads the result into the transistors.

Calibration trims the ramp so that the two reference cells lie 256 counts
apart, searching bit 7 down to bit 0 in a working register, and takes the offset
as the rounded mean of four ref_lo conversions, each after its own track and
sample, so that each is a first read as in a capture. It then converts ref_hi once more
at the final trim and moves the trim one step towards a span of 256. The result
is committed only if it is plausible, otherwise cal_fail rises and the old codes
stay. pd has priority over everything: while it is high the analog blocks are
off, a capture or calibration in progress is dropped and no new one starts.

| Port | Dir | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | controller and interface drivers, 1.62 to 1.98 V |
| in[9:0] | in | rails, 0.2 to 0.8 V |
| vref_lo, vref_hi | in | 0.2 V and 0.8 V references |
| clk | in | 50 MHz |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down, has priority over capture and cal |
| capture | in | start a capture (pd must be low) |
| cal | in | start a calibration (pd must be low) |
| chan_en[11:0] | in | cells converted in a capture (10 is ref_lo, 11 is ref_hi) |
| cal_load, trim_in[7:0], offset_in[7:0] | in | load stored codes, also in power-down, ignored while busy |
| code[8:0], code_chan[3:0], code_valid | out | result, its cell, one-cycle strobe |
| busy, cal_done, cal_fail | out | status |
| trim[7:0], offset[7:0] | out | committed calibration codes |

## Files

| Path | Content |
|---|---|
| xschem/ | leaf cells: mr_cell, mr_buf, mr_comp, mr_ramp, mr_bias |
| spice/ | mr_core (array, bus, buffer, drivers) and mr_top (the analog macro) |
| layout/ | Magic Tcl scripts that draw mr_core, mr_bias, mr_ramp and mr_comp, their shared procedures, and the plot script |
| rtl/ | controller mr_ctrl and its ngspice co-simulation wrapper |
| model/ | real-number model of the analog path, and its Icarus bench around mr_ctrl |
| benches/ | ngspice decks, one per bench; capture.sp and blocks.sp take a few values from scripts/ |
| scripts/ | block runs and decks of the capture and cal benches, post-processing and fits |
| flow/ | mr_ctrl through the stock OpenROAD flow at 50 MHz (slow and fast corners) |
| tests/ | controller bench around the model and reset test, script tests, planted faults and test inputs |
| signoff/ | sign-off configurations (modramp, and mr_core, mr_bias, mr_ramp, mr_comp for the drawn blocks), locked limits and the open items |
| crossings/ | configuration of the crossings run, outside CI |
| transistor_cal/ | configuration of the controller's own calibration on transistors, outside CI |
| doc/ | datasheet and its plots, design review, design failures, crossings and the layout plots |

## Build and test

`make` netlists the cells, compiles the controller for co-simulation, draws
every drawn block into build/layout/ and runs the ten-rail capture at typical, which
prints the codes. `make test` builds everything from source, runs the controller
bench and the script tests, then `signoff run` on each configuration in
signoff/, and prints `signoff/pending`. `.ci/run` installs what the build needs
and calls `make test`. `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature and passive ranges (doc/crossings.rst),
and `make transistor-cal` runs the controller's own calibration on the
transistors followed by a ten-rail capture (doc/transistor_cal.rst). CI runs
neither. doc/plots.py draws the datasheet's plots from the run folders of a
signoff run, with Debian's python3-matplotlib, and `make layout-plots` draws
doc/*_layout.png with KLayout's Python module, both outside CI.

The project needs `signoff`, the sign-off tool of this design flow, together
with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and the
sky130A kit under `$PDK_ROOT`. signoff's last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

The references are F. Vautrin, "Contribution to the optimisation of fast,
low-noise analog memories in submicron technologies" (doctoral thesis,
Université Louis Pasteur, Strasbourg, 2000), for the voltage-mode cell and the
cubic NL measure (chapter I section C.4, chapter II), and H. Athmani, "Design of
analog circuits" (Magister thesis, University of Batna 2), chapter 1, for the
sample-and-hold error sources.
