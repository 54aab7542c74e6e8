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
 +----v------------------ mr_core -----------------------+
 | 12 x mr_cell: 2/0.15 write switch + 1/0.15 dummy,     |
 |   2 x 0.5 pF MIM, 0.17 pF on the input,               |
 |   transmission-gate read --> bus                      |
 |   bus MIM (Cb about 0.2 pF), precharge to vref_lo     |
 |                     mr_buf (unity, folded cascode)    |
 +---------------------------|---------------------------+
                             v vbuf (2 pF MIM)
 mr_ramp: V-to-I loop over res_high_po, 8-bit trim DAC --> Cr
          ramp --> mr_comp (preamp + latch) --> cmp
 mr_bias: beta multiplier with start-up and power-down
 mr_ctrl: wake, sample, precharge, read, count, calibrate
 mr_model: real-number model of the analog path around mr_ctrl
```

## Results

The figures of signoff/modramp.toml below come from `signoff run
signoff/modramp.toml -j 8` on commit 0063918, and every one of them is from the
schematic: each block is simulated as transistors from its xschem netlist with
estimated wire loads. The worst value over the corners tt, ss_cold and ff_hot
(and five mismatch seeds at tt where the row asks for them) is given. The
verdict of that run was SIGNOFF OPEN, with every miss listed in
`signoff/pending`. The drawn core is judged on its own extraction in
signoff/mr_core.toml (second table).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| 0.5 V cell after calibration (wake_err_mid) | 1.5 LSB | 1 LSB | tt, ff_hot | met |
| 0.2 V reference (wake_err_ref_lo) | 1.5 LSB | 0 LSB | all | met |
| First valid code after pd release (wake_first_code) | 8 us | 6.85 us | all | met |
| Cells sampled (wake_sampled) | 10 | 10 | all | met |
| Trim held through power-down (wake_trim_held) | 1 | 1 | all | met |
| Bias within 5 % after pd release (wake_bias_up) | 1 us | 0.061 us | ss_cold | met |
| Worst of 0.2, 0.5, 0.8 V at typical (convert_tt) | 1.5 LSB | 1 LSB | tt | met |
| Same with mismatch, five seeds (convert_mismatch) | 1.5 LSB | 1 LSB | tt seeds 1, 4, 5 | met |
| 0.8 V at typical (full_scale) | 1.5 LSB | 0 LSB | tt | met |
| Pedestal of the 0.5 V cell (pedestal, reported) | none | -0.16 mV | ff_hot | reported |
| Pattern read-back (array_pattern) | 12 cells | 12 | all | met |
| NL through cell and buffer (cell_linearity) | 0.195 %FS | 0.125 %FS | ff_hot | met (tt 0.047, ss_cold 0.035) |
| Droop over 100 us (hold_droop) | 1 LSB | 0.21 LSB | ff_hot | met |
| Buffer phase margin, mr_comp as load (buffer_phase_margin) | 60 deg | 70.3 deg | ff_hot | met |
| Ramp loop phase margin (ramp_loop_phase_margin) | 60 deg | 94.7 deg | ss_cold | met |
| Bias start-up, supply ramp and pd (bias_startup) | 2 us | 1.02 us | ss_cold | met |
| Analog current while converting (active_current) | 600 uA | 244 uA | tt | met |
| Power-down current, clk running (powerdown_current, stretch) | 1 uA | 0.32 uA | ff_hot | met |
| Noise of buffer and preamp, .noise estimate (input_noise, stretch) | 0.25 LSB | 0.130 LSB | ff_hot | met |
| Buffer bend at 0.2 V (buffer_bend, own row) | 0.15 mV | 0.294 mV | ff_hot | missed (tt 0.132, ss_cold 0.077) |
| Ramp slope, 150 mV step of vdda (ramp_supply_vdda, own row) | 0.117 % | 0.038 % | ss_cold | met |
| Ramp slope, 150 mV step of vccd (ramp_supply_vccd, own row) | 0.117 % | 0.0043 % | ss_cold | met |
| Full-scale move, vdda step (full_scale_supply_vdda, own row) | 0.3 count | 0.146 count | ss_cold | met |
| Full-scale move, vccd step (full_scale_supply_vccd, own row) | 0.3 count | 0.016 count | ss_cold | met |
| Comparator decision, vdda step (comp_supply_vdda, own row) | 0.05 LSB | 0.007 LSB | ss_cold | met |
| cal_time, cal_inl, model_agreement, logic_bench, logic_reset, flow_* | | | | not built |

The drawn core (mr_core, 486 x 189 um, drawn by layout/mr_core.tcl) passes DRC
in KLayout and Magic, LVS and C extraction in `signoff run signoff/mr_core.toml`
on this commit's layout, and its planted fault (one capacitor half of cell 11
left off its storage node) is caught by LVS. doc/mr_core_layout.png is drawn
from build/layout/mr_core.gds by layout/plot.py. The figures below are from that
run, on the extracted core with mr_bias and mr_comp as schematics.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| NL through cell and buffer (cell_linearity) | 0.195 %FS | 0.019 | 0.017 | 0.068 | open: mr_bias and mr_comp not drawn |
| Storage wiring spread (storage_match, own row) | 1 fF | 0.07 | | | met |
| Storage-to-storage coupling (storage_coupling, own row) | 0.5 fF | 0 | | | met |

Each storage node carries 165.0 fF of extracted wiring, and 1.2 fF of it couples
to the bus, equally on every cell. The read gain a1 is 0.777 at tt on the
extraction against 0.808 on the schematic.

The supply steps go down by 150 mV at tt and ff_hot, and up at ss_cold, whose
1.62 V is the bottom of the range.

The codes of that run for 0.8 V, 0.5 V, ref_lo and ref_hi (converted last)
were 256, 129, 0 and 256 at tt, 256, 128, 0 and 256 at ss_cold, and 256, 127, 0
and 255 at ff_hot. The untrimmed ramp slope (trim 0x80) was 0.83, 1.05 and 1.34
of nominal at ss_cold, tt and ff_hot, inside the trim range. The worst cell's
gain against the line through the references, as its error at full scale, was
0.71, 0.41 and 1.91 LSB at tt, ss_cold and ff_hot (linearity bench,
gain_err_lsb). A cell near 0.2 V magnifies any error by 0.6 V / (V - 0.2 V) in
that figure, so on the schematic it mostly shows the buffer's bend. The capture
took 384,867, 413,526 and 362,216 transient time points at tt, ss_cold and
ff_hot. The planted start-up fault was caught.

## How it works

A capture starts with every cell tracking its input for 50 cycles at 50 MHz.
wr then falls on all twelve cells together and the dummy switches take back the
write switches' channel charge. Each enabled cell is then read in turn: the bus
is held at vref_lo, the cell's read gate closes, the cell shares its charge with
the bus (read gain a1 = Cs / (Cs + Cb), 0.808 at tt in the linearity bench of
the signoff run on 0063918, schematic) and the buffer settles for 15 cycles. The
ramp is then released and the controller counts cycles until the latch reports
the ramp above the buffer output. The code is that count less the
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
offset. The latch keeps integrating the preamp for about 10 ns after its clock
edge, so the short ramps are clocked at nine phases to find that aperture. The
comparator's input also loads the ramp by the level it is compared with (up to
4.7 % per volt at ff_hot), so a ramp of in[1] at 0.5 V is measured too. After
the model's calibration, full ramps are run at every trim code that it leaned
on (the committed trim, its neighbours and any search step within 3 counts of
256), and the model calibrates again with those slopes.
mr_ctrl then calibrates against the model in Icarus (model/mr_bench.sv), and the
capture bench loads the result into the transistors.

Calibration trims the ramp so that the two reference cells lie 256 counts
apart, searching bit 7 down to bit 0 in a working register, and takes the offset
as the rounded mean of four ref_lo conversions. It then converts ref_hi once more
at the final trim and moves the trim one step towards a span of 256. The result
is committed only if it is plausible, otherwise cal_fail rises and the old codes
stay. pd has priority over everything: while it is high the analog blocks are
off, a capture or calibration in progress is dropped and no new one starts.

| Port | Dir | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vccd, vssd | supply | controller and interface drivers |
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
| layout/ | Magic Tcl script that draws mr_core, and its plot script |
| rtl/ | controller mr_ctrl and its ngspice co-simulation wrapper |
| model/ | real-number model of the analog path, and its Icarus bench around mr_ctrl |
| benches/ | ngspice decks, one per bench |
| scripts/ | block runs and decks of the capture and cal benches, post-processing and fits |
| flow/ | mr_ctrl through the stock OpenROAD flow at 50 MHz (slow and fast corners) |
| tests/ | controller bench around the model and reset test, script tests, planted faults and test inputs |
| signoff/ | sign-off configurations (modramp, mr_core), locked limits and the open items |
| crossings/ | configuration of the crossings run, outside CI |
| transistor_cal/ | configuration of the controller's own calibration on transistors, outside CI |
| doc/ | datasheet and its plots, design review, design failures, crossings and the layout plot |

## Build and test

`make` netlists the cells, compiles the controller for co-simulation, draws
mr_core into build/layout/ and runs the ten-rail capture at typical, which
prints the codes. `make test` builds everything from source, runs the controller
bench and the script tests, then `signoff run` on each configuration in
signoff/, and prints `signoff/pending`. `.ci/run` installs what the build needs
and calls `make test`. `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature and passive ranges (doc/crossings.rst),
and `make transistor-cal` runs the controller's own calibration on the
transistors followed by a ten-rail capture (doc/transistor_cal.rst). CI runs
neither. doc/plots.py draws the datasheet's plots from the run folders of a
signoff run, with Debian's python3-matplotlib, outside CI.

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
