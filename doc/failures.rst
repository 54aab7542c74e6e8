Design failures
===============

Each entry is a failure met while building modramp, with its cause and the fix.
Every figure is from the schematic unless the entry names an extraction, which
is used for the drawn blocks. The run that made it is named in brackets: a bench run
with ``signoff sim signoff/modramp.toml BENCH --corner C`` is given as the
bench and corner, a scratch deck is a throw-away copy of a bench or a
one-block deck that was not kept, and "CI 353d4e3" is the CI run of that
commit.

Buffer (mr_buf)
---------------

Cascode bias in triode
   The pfet cascode bias vbpc sat too high, because the pfet threshold is near
   1.03 V at ss_cold [scratch deck of mr_buf, not kept]. The bias device MPC became 2/2,
   so vbpc leaves about 0.25 V across MP7 and MP8.

Tail in triode at ss_cold
   With the input near 0.72 V the common source of the lvt pair rose far enough
   to push the tail out of saturation [scratch deck of mr_buf, not kept]. The ib diode became
   a 40/1 device at low overdrive and the tail 120/1.

Gain stall
   The DC gain stalled well short of its target, limited by the conductance at
   the folding nodes [scratch deck of mr_buf, not kept]. The pair went to L = 1, the sinks to
   180/3 and the cascodes to L = 1.5. Longer cascodes then cost phase margin,
   so they were not lengthened further.

Gain and offset near 0.2 V
   The DC loop gain at 0.2 V was 39 dB at tt, 50 dB at ss_cold and 28 dB at
   ff_hot, against 61 to 64 dB at 0.45 and 0.70 V [stability, CI 353d4e3],
   and at ff_hot the buffer's offset was 1.78 mV at 0.2 V against 0.34 mV at
   0.45 V [buffer, ff_hot]. With 0.2 V out, the NMOS sink and its cascode
   share 0.2 V, and the cascode's fixed bias left it in triode at ff_hot.
   That was the main part of the 0.443 %FS NL at ff_hot [CI cbb1a68]. The
   cascode bias now comes from a replica of the stack (MNR2 over MNR1 in
   triode), which leaves the folding nodes near 3.7 thermal voltages at every
   corner. Three attempts are recorded below. NL is now 0.047, 0.035 and
   0.125 %FS at tt, ss_cold and ff_hot [linearity, each corner], but the
   buffer's bend at 0.2 V is still 0.294 mV at ff_hot against 0.15 mV
   [buffer, ff_hot], and the gain from 0.3 to 0.7 V is 55 to 62 dB against
   66 dB [stability, each corner]. Both stay open in signoff/pending
   (buffer_bend, mr_buf_gain). A bend of 0.141 mV at ff_hot was reached with
   a 360/1.5 pair and a 240/3 cascode, at about 2 degrees of phase margin
   [scratch decks of mr_buf]. Meeting both would take another gain
   mechanism, such as a gain-boosted cascode.

Tail above the sinks (attempt 1)
   With a 20 uA tail over 18 uA sinks, f1 rose after the pd release, cs went
   to vdda and the pair conducted with its gate high. vbuf sat at 1.15 V
   0.5 us after the release, ref_lo was disturbed at the sample, and NL was
   1.90 %FS at ss_cold [linearity, ss_cold]. The sinks now carry at least
   1.15 times the tail current (28 against 24 uA).

Slow wake (attempt 2)
   About 2100 um2 of gate on vbn (480/1.5 sinks) charged from about 7.5 uA at
   ss_cold, so vbuf took about 1 us to settle [scratch copy of the linearity
   bench, ss_cold]. The sinks and their mirrors went to L = 1.

Precharge recovery with a large pair (attempt 2)
   After a high cell, vbuf was 1.6 to 3.9 mV off the bus when the next read
   began, and the 240/1.5 pair's gate charge moved onto the floating bus as cs
   settled. Cells read after the 0.69 and 0.75 V cells came out 0.3 to 0.5 mV
   low, and NL was 0.231 %FS at ss_cold [linearity, ss_cold]. The pair went
   back to 120/1 with more current (attempt 3, the present design).

Memory array (mr_cell, mr_core, mr_ctrl)
----------------------------------------

First read after a wake corrupted
   The bus was precharged only during the precharge phase, so it floated through
   the wake, drifted to about 1.9 V and pulled the buffer up to 1.5 V. The
   buffer then slewed its 2 pF while the first cell was read and pulled charge
   back through its input pair, so cell 0 read 6.6 to 15.6 mV low [linearity,
   all three corners]. The controller now holds pre whenever no cell is read.

Short precharge at ss_cold
   After a 0.64 V read vbuf was still 13 mV high at the end of a 3-cycle
   precharge, and the next cell read 1.1 mV low [linearity, ss_cold]. T_PRE
   went from 3 to 5 cycles.

Level-dependent write pedestal
   The write pedestal fell from 1.66 to 0.16 mV across 0.25 to 0.8 V at tt and
   from 2.36 to 0.57 mV at ff_hot, because the switch's channel charge follows
   its body-effected threshold. With a 4/0.15 write switch the write alone gave
   0.13 % NL at tt and 0.19 % at ff_hot [scratch deck of the linearity bench],
   and cell and buffer together 0.20 % at tt [linearity, tt]. A CMOS write
   switch with a pfet dummy was no better [scratch deck]. The switch was halved
   to 2/0.15 with a 1/0.15 dummy, which gives 0.150 % at tt and 0.043 % at
   ss_cold through cell and buffer [CI 353d4e3], and still tracks 100 mV to
   1/4 LSB in 377 ns at ss_cold [track, ss_cold], inside the 500 ns of
   T_TRACK. At ff_hot NL is 0.443 % [CI 353d4e3].

ref_lo pedestal off the other cells
   The vref_lo pin also carries the bus through the precharge switch while wr
   falls, so the ref_lo cell's write switch split its channel charge
   differently from the other cells, whose input node is the 1 kOhm source
   alone. That cell sat 0.2 mV (tt) to 0.4 mV (ff_hot) off the other cells'
   pedestal curve and set most of the cell's own NL. A larger dummy moved the
   pedestal but not the NL, and a slower wr edge made it worse [scratch decks
   of the cell]. Each cell now has a 0.17 pF MIM (CIN) on its input, which
   takes the cell's own NL from 0.057 to 0.005 %FS at tt and from 0.079 to
   0.011 %FS at ff_hot [scratch decks of the cell].

Power-down leakage of the core drivers
   The read, precharge and write drivers in mr_core used pfet_01v8 at
   L = 0.15, which leaks about 52 nA per um at ff_hot. They drew 0.87 uA of
   1.25 uA in power-down [powerdown, ff_hot, and scratch decks]. Every driver
   pfet is now pfet_01v8_hvt, and the macro draws 0.38 uA at ff_hot
   [CI 353d4e3].

Ramp (mr_ramp)
--------------

Untrimmed slope spread wider than the trim range
   res_high_po rises further at -40 C than its process corner alone suggests,
   so the untrimmed slope spans 0.73 to 1.35 of typical, a ratio of 1.86,
   against a trim ratio of 1.85 [ramp, all three corners]. The fixed share of
   the DAC was cut to give a ratio near 2.1. The price is a coarser trim step.

Fingered devices abort the transient
   With nf above 1 the kit's BSIM4 model fails its parameter check on the first
   transient ("Vsat at current temperature is not positive") and the analysis is
   aborted [ramp, tt, and the capture deck]. Later alterparam runs in the same
   deck went through, so the ramp bench still printed figures. Every device now
   has nf = 1 with its total width.

Output mirror in two width bins
   With nf = 1 the 26 um diode and the 1 um output device of the PMOS mirror
   fell into different model width bins, and the narrow device carried about
   twice its share, which doubled the slope to 2.14 of nominal [ramp, tt]. The
   output device is now 7/2 and the diode 210/2, in the same bin.

Bit weights off the width ratio
   One device per bit loses a roughly fixed width to the narrow-width effect,
   about 0.4 um at ss_cold and the other way at ff, so a step at code 128 was
   3.1 times the mean step at ss_cold [DC sweep of the DAC, scratch deck]. The
   diode, the fixed share and bits 3 to 7 are now repeated 8/1 units. Bits 0
   to 2 stay single narrow devices, because stacks of units woke too slowly
   (0.48 % current error at the first ramp at ss_cold [ramp, ss_cold]), so
   steps of up to 1.66 times the mean remain at ss_cold [scratch deck]. Open,
   in signoff/pending as ramp_trim_step.

Slope that followed vdda
   Calibrated at tt and 1.8 V, with both supplies stepped to 1.65 V in
   power-down, the capture read 261 for 0.8 V [scratch copy of the capture
   deck with stepped supplies, tt]. The DAC units' drains sat on vp, a gate-source voltage below
   vdda, so every unit's current moved with vdda: 2.28 % at tt, 3.09 % at
   ss_cold and 1.85 % at ff_hot for 150 mV, while vccd moved it 0.03 % [ramp,
   each corner]. An lvt NMOS cascode (MNK) now holds the units' drains at the
   level of the reference diodes, and the output mirror is lvt 350/4 and 14/4.
   The slope moves 0.017, 0.038 and 0.008 % for a 150 mV step of vdda [ramp,
   each corner].

First cascode gate not stiff
   The DAC cascode's gate was first fed from a PMOS mirror of the bias, so it
   moved 3.7 mV with vdda and the slope still moved 0.25 % [DC scratch deck of
   the ramp, tt]. It is now fed from a degenerated copy of the loop
   transistor (MCK) through a matched diode stack.

Output mirror drain and loop copies
   The output mirror's cascode bias came from a current source near triode
   and moved MPO's drain with vdda (0.24 %), and the two copies of the loop
   transistor sat at different drain voltages (0.14 %) [DC scratch decks of
   the ramp, tt]. The cascode bias is now an lvt MPC against a weak-inversion
   MPCB fed from vn, and the loop copies MP and MC are 4/4.

Ramp start that followed vdda
   The kick capacitor was driven by the reset gate's full vdda swing, so the
   ramp start moved 1.07 counts for 150 mV [ramp, tt]. CK (0.45 pF) is now
   switched from vref_lo to vssa after the reset switch opens, with a
   half-size dummy on the reset switch, and moves 0.05 counts. Cr went to
   3.55 pF, so the total stays 4 pF.

Ramp power-down leakage
   The new kick inverter and the pd inverter used minimum-length pfets and
   drew 0.108 uA at ff_hot in power-down [ramp, ff_hot]. With longer channels
   the ramp draws 0.0035 uA.

Nets merged in a schematic
   A new device was placed on another device's pin, which merged two nets and
   made xschem exit 10 [make netlists]. Pin coordinates are now scanned for
   duplicates after each edit.

Copy of vref_lo that settled too slowly
   A first local copy of vref_lo for the two-step ramp reset had a
   pfet_01v8 8/1 pair on a 2.5 uA tail (MCT 2/1), nfet 2/1 mirror loads, an
   nfet 16/1 output with a 10 uA pfet 8/1 pull-up, about 1 pF of Miller
   capacitance (MIM 22 x 22) with about 5 kOhm (res_high_po 0.69/10) and a
   1/0.15 switch to the ramp. Its margin was 64.8 degrees at 3.5 MHz with
   the ramp on it, but after a full-scale ramp it undershot to 0.164 V and
   was still 14 mV low when pre fell, so vref_lo gave 46.6 fC [ramp, tt]. A
   5 uA tail with 0.6 pF (MIM 17 x 17) and 4/0.5 mirrors gave 47 to 51
   degrees and rang, ending 10 to 18 mV high (43 to 70 fC) [scratch copies
   of the ramp and stability benches, tt]. About 20 kOhm (0.69/41) puts the
   zero near the output pole with the ramp on the copy, and a 4/0.15 switch
   shortens the step that the first stage integrates, which gives 67.8
   degrees and 1.2 mV (7 fC) [ramp and stability, tt].

Copy connected to the pin at the wake
   With the first reset step enabled by pre and pd alone, scopy rose before
   spin fell at the pd release, and the copy (held low in power-down)
   pulled vref_lo 24 mV down through 1 kOhm [ramp, tt]. An inverter after
   yc and weak pfet 0.42/1 pull-ups on scopy, with a 1/0.15 pull-down on
   spin, open the pin switch first. What remains is a spike from the
   channel charge of MRS and MKH, 17 fC in all.

First reset step only after a ramp
   A set-reset latch (set by go and cleared by pd, NOR gates of pfet 1/0.5
   and nfet 0.5/0.5) kept the ramp on the pin through the wake. In mr_top
   the comparator's start-up charge on the ramp then flowed into vref_lo
   (about 200 fC, as with the old reset), and the drift capture read a pin
   error of 0.560 LSB [capture_drift, tt; scratch wake deck of mr_top, tt].
   With the ramp on the copy through the wake, mr_ramp gives 14.5 fC and
   the pin error is 0.206 LSB. The latch was dropped.

Copy output held on in power-down
   A pfet 0.5/0.5 pulling the copy's output gate to vdda in power-down made
   the copy start low at the wake. The ramp fell to 0 V and overshot to
   0.299 V at 1.2 us [scratch copy of the ramp bench, tt], so it still
   crossed 0.25 V during the wake. Dropped.

Wake kick on vref_lo from the core
   With both references through 10 kOhm and 100 pF, vref_lo jumps about 5 mV
   at the pd release and is still 0.2 LSB high at the cells' sampling edge.
   With each block's vref_lo on an ideal source in turn, mr_core alone
   lifts the pin by 7.3 mV at its peak and 0.87 mV (0.37 LSB) at the sample,
   and mr_ramp with the two-step reset by 0.16 mV and 0.05 mV [scratch wake
   decks of mr_top, schematic core, tt]. The core pushes 777 fC into the pin
   through the bus precharge as the buffer powers up and takes 497 fC back.
   Open, in signoff/pending as pin_err_drift.

Drawn core (mr_core)
--------------------

Inputs shorted to the substrate
   The guard-ring via of each device sat at the gate's x, 0.22 um from the
   drain and source straps on metal2, so every input was shorted to vssa
   [signoff extract of mr_core]. Each group of neighbouring devices now has
   one ring via at its left end.

First DRC run
   The first full DRC found 264 licon.2 errors where abutted generator rings
   overlapped, m1.6 on the generator's bottom gate pads, m3.6 on short
   one-terminal tracks, via3 without metal4 enclosure on 0.3 um shields, a
   0.2 um metal3 sliver between plane holes, and m4.5ab between a wide dummy
   plate and a lane [signoff run of mr_core, drc]. Devices are now 0.45 um
   apart with a metal1 bar joining their rings, the gate pads are longer,
   tracks are at least 0.8 um long, shield vias have 0.34 um pads on a 1.4 um
   lane pitch, the plane holes are smaller and the dummy plate keeps 0.4 um.

Top plates coupled across row gaps
   Vertically adjacent top plates coupled 1.1 fF (xc0 to xc5, xc7 to the bus)
   [signoff extract of mr_core]. Grounded metal4 now runs between rows, and
   storage-to-storage coupling fell to about 0.1 fF.

Read lines beside the bus
   Track packing put rd0 to rd4 beside the bus, 2.1 fF against 0.66 fF on the
   other cells. Cells 0 to 4 read 1.6 to 2.7 mV high, NL on the extraction
   was 0.57, 0.83 and 0.14 %FS at tt, ss_cold and ff_hot, and the worst
   cell's gain error reached 35 LSB [linearity on the extracted core, scratch
   runs of signoff/mr_core.toml]. The bus now has its own row between vssa
   rows.

Storage wiring spread
   The storage nodes of cells 0 to 4 carried 2.04 fF less wiring than the
   others [storage figures of the extraction]. A shield left of the first
   lane in the join channel and a wider bottom dummy plate brought that to
   1.27 fF, against the 1 fF of the storage_match row. The cause was the first
   lane, which carries the lower halves of cells 0 to 4 and had no shield on
   its left, where every other lane has one. That lane now gets a regular
   shield, broken at each stub, and the spread is 0.07 fF [storage figures of
   the extraction, signoff run of signoff/mr_core.toml].

Shields too close to a wide plate
   The first full shield beside that lane stood 0.315 um from a 15 um top
   plate, and the shield ends 0.3 um from the plate's stubs, while wide
   metal4 needs 0.4 um (58 m4.5ab errors in KLayout, met4.5a and met4.5b in
   Magic) [signoff run of signoff/mr_core.toml, drc]. The lanes moved 0.45 um
   right and every shield ends 0.6 um below its stub.

Drawn bias, ramp and comparator (mr_bias, mr_ramp, mr_comp)
-------------------------------------------------------------

Resistor widths the kit does not draw
   The kit's generator draws res_high_po in widths of 0.35, 0.69, 1.41, 2.85
   and 5.73 um only, and Magic extracts them as res_high_po_0p69 and so on.
   mr_bias's R1 (W=1 L=62) became res_high_po_0p69, and the comparator's R1
   and R2 (W=1 L=16) became 1.41/23.02, 5454.4 against 5453.8 ohm [scratch
   decks, tt]. A first length of 40 um for the bias, matched with the kit's
   plain ngspice models, read 19.39 kOhm in the combined models that signoff
   uses and raised the output current 9.4 % (10.02 to 10.96 uA) [startup, tt].

Bias units against one wide device
   mr_bias was drawn with its pair, mirror and sinks as W=2 L=2 units in
   common centroid, while the schematic still held M2 as one 8/2 device and
   M3 to M7 as 4/2 devices. LVS merges parallel devices, so it passed, but
   the kit's continuous models give a 2 um device less current a micron: an
   nfet_01v8 at L=2, 1 V and 0.8 V on the gate gave 32.2 uA as W=8, 31.0 uA
   as W=8 nf=4 and 27.7 uA as four W=2 devices [scratch deck, tt]. Each
   output gave 7.93 uA on the extraction against 10.02 uA on the schematic
   (5.31 against 7.64 at ss_cold, 11.44 against 13.17 at ff_hot). The
   schematic now holds every drawn unit as its own instance, and R1 went to
   36.5 um for 10.0 uA at tt. Schematic and extraction agree within 0.3 %
   at every corner (10.007 and 9.983 uA at tt). The spread over corners is
   wider than before (6.6 to 14.7 uA against 7.6 to 13.2), which costs the
   local copy of vref_lo 3.4 degrees at ss_cold (67.35 to 63.92 degrees,
   stability, schematic).

Generated cells with one name
   Magic named nfet_01v8 w 4.0 l 0.5 nf 1 and w 8.0 l 0.5 nf 2 the same
   generated cell, and pfet_01v8 w 4.0 l 0.3 nf 1 and w 8.0 l 0.3 nf 2 too,
   so the second replaced the first. LVS of mr_ramp found 46 nfets against
   44, and LVS of mr_comp found vdda shorted into the latch [signoff extract
   of each]. Widths are now passed as %g, and device_cell in
   layout/common.tcl stops on a name that comes back for another device.

Resistor segments against one body
   Long resistors in mr_ramp (R, RD, RSK) are drawn as series segments. With
   segments shortened to account for the model's head resistance, LVS failed
   by 1.5 to 1.7 % in length [signoff run of signoff/mr_ramp.toml, lvs]. The
   schematic now holds the segments themselves (XR1 to XR8 and XRD1 to XRD9
   at 58.01 um, XRSK1 to XRSK4 at 51.15 um), which equals the single body
   within 0.01 % at 27 C, 0.17 % at -40 C and 0.02 % at 85 C, since the heads
   have a temperature coefficient of their own [scratch decks].

MIM units
   The kit's MIM generator draws plates up to 30 um, so Cr (42.1 um) and the
   comparator's C1 and C2 (34 um) were split. Units of 7.41 um left Cr 0.48 %
   low after the model's edge correction, and 7.43 um gives Cr +0.05 % and
   CK +0.28 %. The 35 units first stood closer than capm.11 allows to
   unrelated metal3 (600 errors), and now stand on a 10.5 um pitch with
   holes in the vssa plane around CK [signoff run of signoff/mr_ramp.toml,
   drc].

Metal under the MIM top plates
   Magic extracts metal4-to-metal3 capacitance under each MIM's own top
   plate, about 0.09 fF/um^2, which puts about 167 fF (4.7 % of Cr) on the
   ramp [build/extracted/mr_ramp.spice]. With the rest of the wiring, the
   ramp is 6.6 % slower on the extraction (slope_share 0.973 against 1.042,
   ramp bench at tt), which the trim takes up (trim 111 against 89 at tt).

Copy loop opened by name
   The stability bench opened the local copy's loop by altering the
   resistance of the metal1 strap RCF, which the extraction renames. RCF is
   now drawn as the kit's res_generic_m1, the macro's only use of that
   model, and the bench opens it with altermod of the model's sheet
   resistance. Every figure of the bench at tt was the same to the last
   digit on the schematic before and after.

Gate contacts of short comparator devices
   M8 (4/0.15, two fingers) had one finger's gate floating, because the
   generator staggers its gate contacts at that length and the gate bar
   reached one finger only. M8 is now two mirrored one-finger halves. The
   0.3 um gates of M9 to M14 failed the metal1 minimum area on their bottom
   gate pads, which are now lengthened below L = 0.5 um in mr_comp.
   [signoff extract and signoff run of signoff/mr_comp.toml]

Latch drawn out of balance
   The first comparator layout ran la and lb on two rows across the latch's
   centre and brought da and db in from one side, so da-la coupled 0.84 fF
   against 0.06 fF for db-lb, la-qb 1.38 against 0.81 fF and xa carried
   12.1 against 11.6 fF. The comparator decided one clock early (offset
   -2.27 to -0.59 mV against 1.09 to 1.61 mV on the schematic, delay 1.73
   to 2.34 ns against 0.90 to 0.94 ns; comp, tt). In a capture on the
   extractions ref_lo read raw 0 where the model read 12, since the first
   evaluation after the release, 5 ns after the ramp's 21 mV kick, saw da
   4.6 mV above db and la still won [capture_step, tt, probe copy of the
   capture deck]. Three other track orders moved the offset between -4.73
   and -0.59 mV. The latch and SR latch are now mirror images with crossed
   routes at the centre, da and db come down onto the latch from tracks
   above it, and the offset is 1.09 to 1.61 mV, delay 1.52 to 1.66 ns
   [comp, tt, extraction]. A first guard case, with the first clock falling
   10 ns after the release, did not catch the old layout (da-db had reached
   15.3 mV), so comp_kick_first falls 5 ns after the release, as in mr_top.

comp_load short at ss_cold
   The comparator's load bench ended its run at 4.6 us, before the slower
   ramp crossed 0.45 V at 4.80 us at ss_cold, so it printed nothing there.
   The transient is now 6 us.

Controller in co-simulation
---------------------------

Enum assigned from a conditional
   Icarus refused the controller, because an enum register was assigned from a
   ?: expression. It is now an if.

Offset check on a truncated mean
   The mean of the four ref_lo reads was cut to 8 bits before the 4 to 32
   plausibility test, so a mean of 256 to 288 passed [tests/logic]. The test
   now uses 9 bits.

Negative span taken as a long span
   raw_hi - raw_lo wrapped in 10 bits. The comparison is now raw_hi < raw_lo +
   256, and the final span is held at 0 when it would go negative.

Latch not seen by the synthesis check
   read_slang turns an incomplete always_comb into a logic loop, not a latch
   cell, so a plain latch count missed it. The logic test adds check -assert.

Vectors over 32 bits dropped
   ngspice's Icarus bridge passed nothing through a 35-bit input vector or a
   57-bit output vector, without a message [scratch decks of 3 to 35 bits]. The
   wrapper now packs the ports into five vectors of at most 24 bits, in
   declaration order.

Two clock edges a cycle
   In co-simulation the controller ran twice as fast as the clock: a 50-cycle
   wake lasted 26 cycles [scratch deck of the controller alone]. The
   adc_bridge reports an unknown level while its input lies between in_low and
   in_high, Icarus sees it as x, and a step from 0 through x to 1 is two rising
   edges in Verilog. The capture bench's bridge now has one threshold at half
   the supply, so no input passes through x.

Slow failure path
   With a comparator stuck low every conversion runs to N_MAX, so a failing
   calibration takes about 140 us before cal_fail rises [tests/logic]. The
   result is right, and the path was left as it is.

Benches
-------

Ideal current sources standing in for the bias
   The buffer and ramp benches fed ib from an ideal current source in place of
   mr_bias. Both now take their bias from mr_bias, and the buffer is loaded by
   mr_comp and the 2 pF MIM as in mr_top.

Noise analysis with floating storage nodes
   With the unselected cells' storage nodes floating, every .noise after the
   first found no operating point and ngspice fell back to a transient one,
   which moved the buffer noise from 248 to 194 uV [noise, tt]. The noise bench
   holds each storage node through 1 GOhm.

Measures on unsaved nodes
   The capture deck saved only the nodes it plotted, so every measure of the
   source voltages failed on a short copy of the run [scratch deck]. The
   sources are now saved too.

Ramp current at the first release compared across unlike ramps
   The capture bench first compared the first ramp after the wake (in[0],
   which ends near 0.70 V) with the second (in[1], which ends near 0.45 V)
   between 0.25 and 0.40 V. It read 0.28 % at tt and -1.02 % at ff_hot
   [CI 353d4e3] while the first channel's code was exact. It then compared the
   first ramp with the last ramp of the calibration from 0.25 to 0.60 V, which
   read 0.012 % at tt but up to 0.43 % over the seeds [CI db898be]: the final
   check converts ref_hi before it moves the trim one step, and the trim had
   moved in exactly those runs. The capture now converts ref_hi last, at the
   committed trim, and compares in[0]'s ramp with it. That reads -0.071 % at
   ss_cold, -0.014 % at ff_hot, -0.010 % at tt and -0.058 to 0.055 % over the
   five seeds [CI cbb1a68], against 0.05 %. Open for ss_cold and one seed, in
   signoff/pending as ramp_wake_capture.

Slow capture runs
   The capture run, then 86 us of transient with the controller in the loop,
   took 23 minutes at tt on its own [capture, tt], and the sign-off run with
   eight such runs side by side also took 23 minutes, which left little of the
   30 minutes for CI. Each 8 us of transient took about 25,800 time points and
   117,000 Newton iterations on 2,194 equations [scratch deck with rusage]. KLU
   and device bypass cut the CPU time by about a third with the same raw
   counts over the first 8 us at tt [scratch decks], and CI 353d4e3 took 862 s
   in all.

Simulator tolerance that moves raw counts
   ngspice lowers trtol to 1 when XSPICE devices are present. With
   xtrtol=7 the capture at tt took 244,570 time points in place of 384,829,
   but the calibration ended at trim 106 instead of 107, and 0.5 V, ref_lo and
   ref_hi read 129, 1 and 257 instead of 128, 0 and 255 [scratch copies of the
   capture deck, tt]. With xtrtol=2 single raw counts of the search already
   moved at tt, ss_cold and ff_hot. The raw counts sit within a fraction of a
   count of a decision, so any tolerance change moves some of them, and the
   deck keeps ngspice's setting.

Ramp bench stalled at a crossing
   At ff, 1.62 V and 85 C the wake run of the ramp bench stopped at the pd
   edge with "timestep too small" on the vccd source, and the whole run gave
   no figures [make crossings, ff_low_hot]. The same run with a 100 ps edge or
   with gear integration went through and gave a wake error of 0.00025 % and
   0.00005 %, so the circuit wakes as it should. The deck now integrates with
   gear, which moved the ramp's rows at tt, ss_cold and ff_hot by less than
   0.1 % of their values [ramp, each corner].

Calibration at risk of a pd abort
   pd was first raised at a fixed 69 us. Calibration ended between 64.8 and
   66.9 us at every corner and seed [CI 353d4e3], but the longest plausible
   calibration takes 3784 cycles (75.7 us), and a slower one would have been
   aborted by pd. pd now rises at 76.5 us.

Operating point of the drift capture at -40 C
   At ff_hot and -40 C the capture's first solve failed, dynamic gmin stepping
   failed and true gmin stepping ended with every input about half way to its
   source (in0 0.41 V, vref_lo 0.074 V, vref_hi 0.097 V) [scratch operating
   point decks from the capture deck, ff_hot]. A .nodeset of the pins,
   storage nodes, bus and ramp left it failing. With gminsteps=0 ngspice goes
   to source stepping, which finds the pins at 0.2 and 0.8 V. At tt the first
   solve converges, so the setting changes nothing there.

Floating cells at the start of the capture
   The controller's outputs start low in d_cosim, so at t = 0 wr and pre are
   open, and the storage nodes and the bus sat near 0.27 V. When wr closed,
   ref_hi's cell pulled its pin 2.2 LSB low behind 10 kOhm and 100 pF, still
   0.31 LSB at the sample [capture_drift, ff_hot]. A .ic (without uic) on the
   twelve storage nodes and the bus holds them at their power-down levels,
   and ref_hi then reads -0.005 LSB at the sample with the tt codes unchanged
   [scratch capture decks, tt and ff_hot].

Clocked window fixed in advance
   The short ramps were clocked over counts 3 to 31, so a comparator whose
   offset put ref_lo's decision later stopped the block runs. Every short
   ramp is now clocked over counts 1 to 70, which covers offset codes of 4 to
   32 at any trim from 1 to 254 with two counts of margin, and the decisions
   are read from two counts before to three after each ramp's own preamp
   zero crossing. Spans sized for each code (422 clocked counts against 630)
   were tried and dropped, so that every ramp whose slope is compared sees
   the same latch activity. The span of 1 to 70 counts was itself replaced
   later (Block runs clocked over every accepted offset).

Model and its block runs
------------------------

Ramp crossings moved by the simulator's tolerance
   With ngspice's default reltol of 1e-3, one block run put a ramp's crossing
   of 0.65 V at 4,638.9 ns with 5 ns steps and at 4,660.3 ns with 0.5 ns steps
   (1.1 counts apart), and the clocked run at 4,648.9 ns [scratch block decks,
   tt]. The Newton tolerance lets the ramp current be off by up to 0.1 % at
   every time point, so the error grows with the number of points. At reltol
   1e-4 the same crossings agreed within 0.2 ns whatever the step, and at 1e-5
   they did not move further. The block runs and the capture now run at 1e-4.
   The old capture, at 1e-3, therefore carried up to a count of simulator error
   in its raw counts, which is also why xtrtol seemed to move them.

Block runs with the latch clock running
   A block run with the clock running took 64,500 time points for 26.8 us,
   against 6,300 with the clock held low, and moved the ramp's crossings by at
   most 2.4 ns and the buffer output by about 50 uV at reltol 1e-4 [scratch
   block decks, tt]. The block runs hold the clock low except on nine short
   ramps.

Ramp start not a parabola
   The first fit took the ramp as a line bent by its level, and put the
   decisions of the block runs up to 0.28 count away from the preamp's zero
   crossings [blocks, tt]. The ramp current settles over about 1 us after the
   release, so the ramp lags a line by about 25 ns. The fit now has that lag
   and its time constant, and the decisions lie within 0.013 count.

Latch aperture
   The first model-calibrated capture read 267, 12 and 267 raw counts for
   0.8 V, ref_lo and ref_hi where the model said 268, 13 and 268, and 0.8 V
   read 255 [capture, tt, command bench]. The model decided at the first clock
   edge after the preamp's zero crossing, but the latch keeps integrating the
   preamp for about 10 ns after its edge, so it decides a cycle early whenever
   the crossing falls in that window. The block runs now clock the latch on
   nine short ramps released at nine phases of the clock, and bound the
   aperture by the edges at which each one decided (10.3 +- 2.1 ns at tt). The
   next capture read 268, 140, 12 and 268 at tt and ss_cold, as the model did.

Capture stopped at its start at ff_hot
   With pd high from the start, the capture at ff_hot stopped 1.5 ns in with
   "timestep too small" on vccd, as the controller's first outputs reached the
   drivers [capture, ff_hot]. The capture and block runs now integrate with
   gear, as the ramp bench already did.

Ramp loaded by the comparator's input
   At ff_hot the capture's ramps at trim 17 ran 1 % slower than the slope
   runs' ramps at the same code, and ref_hi read 270 where the model said 267
   [capture, ff_hot, extracted core]. The DAC's bias nodes did not move over
   40 us, but ramp after ramp on ref_hi ran faster, because each read leaves
   ref_hi at the bus level and the comparator's input loads the ramp by the
   level it is compared with. Over the same 2 us, in[1]'s ramp (0.44 V at the
   buffer) ran 1.24 % faster than in[0]'s (0.68 V) at ff_hot, and 0.17 % and
   0.28 % slower at tt and ss_cold [capture, each corner, schematic core]. This
   bows the transfer by about a count at ff_hot. The model now scales the slope
   by the compared level (ramp_load, from an in[1] ramp in the block runs), and
   the slope runs sample ref_hi again before each ramp. The circuit is not
   mended: the preamp's input device would have to load the ramp by the same
   charge at every level.

Offset from four drifting reads
   Each read of a cell leaves it at the bus level less 0.6 mV, which the read
   switch takes with it [blocks, tt]. The four ref_lo conversions behind the
   offset therefore fall by about a third of a count each, and their rounded
   mean can be one count below the single ref_lo read of a capture. The model
   has this charge (read_kick), so its offset is the one that the transistors'
   own calibration would give. On the extracted core at tt ref_lo then read 1
   [capture, tt, extracted]. It is not mended.

Hold bench on the extracted core
   Once the configuration simulated the drawn core, the hold bench gave no
   figure: its measures built each storage node's name in a loop, and signoff
   renames only the names that a deck spells out, to the extraction's flat
   xc0_s [CI of f1d0dea]. The deck now names each node once. Droop at ff_hot
   is 0.293 LSB on the extraction against 0.21 on the schematic [hold, ff_hot].

Planted trim fault lost in a failed sweep
   Under the planted trim-DAC fault the cal bench at ff_hot stopped in its
   sweep (code 252 never reached) and printed nothing, so the fault's row had
   no value and the fault did not count as caught [CI of f1d0dea]. The bench
   now prints the block runs' figures whatever the model's calibration and
   sweep do, and leaves out only the figures that failed.

Ten-rail capture cut short
   The ten-rail capture stopped its transient 39 us after the release, before
   ref_hi, the last of twelve conversions, had its code (at 42.6 us), and gave
   no figure [capture_rails, tt]. It now runs to 45 us.

Controller bench on the model
   The first run of the controller bench around the model failed 24 of 32
   cases, because the model's cells now lose charge on every read and the
   cases had assumed fixed levels [tests/logic/run]. Each case now clears the
   read charge, drift and ramp lag, and sets the bus transfer so that a read of
   ref_lo leaves it where it was. A clock edge while rst_n is unknown runs the
   default branch of the state case in Icarus and hid an unreset register, so
   the reset test sends no clock edge before the reset.

Flow
----

Routing violations at the core edge
   With the flow's 1 um core margin the first run needed 26 detailed-routing
   iterations and 4 minutes, and left met3 spacing violations between the
   ports rst_n, code[0] and code[5] and the power grid's via stacks at the
   right edge [flow/run.sh, first run]. A 4 um core margin routed clean in 5
   iterations.

Controller (mr_ctrl)
--------------------

Offset from reads without their own track
   ref_lo read 1 in the capture at tt and ff_hot [capture, CI of fb32cab],
   because the last three of the four offset reads followed the first
   without tracking, and each read leaves the cell about 0.6 mV low. Each
   offset read now follows its own T_TRACK and sample, which adds 78 cycles
   (1.56 us) to every calibration. With tests/cases/model_logic.txt and
   read_kick set to -0.6 mV, the old controller committed offset 12 and the
   capture read ref_lo 1, and the new one commits 13 and reads 0
   [model/mr_bench.sv, mode cal]. The logic bench checks that every ref_lo
   read of a calibration is the first after a sample that followed at least
   T_TRACK cycles of tracking.

Comparator (mr_comp)
--------------------

Ramp loaded by the compared level
   The comp bench's new load figure read 0.71, 1.10 and 4.13 %/V at tt,
   ss_cold and ff_hot with the pair's gate on the ramp [scratch copy of the
   comp bench on the old mr_comp, each corner]. The 40/0.5 pair steers its
   current over about 200 mV around the crossing, so the ramp-side gate
   charge followed inn well below the decision, and at ff_hot the 130 uA
   tail left the ramp-side device in triode up to about 0.6 V. A matched
   follower and diode shifter now drive each gate of the pair at constant
   current, and the figure reads 0, 0 and 0.0002 %/V [comp, each corner].

Shifter sinks out of headroom
   With 8/2 sinks under the diode shifters, decision_vdda_lsb rose from
   0.005 to 0.019 at ff_hot [scratch copy of the comp bench, ff_hot], because
   at 0.2 V the sinks sat at the edge of saturation and their current moved
   with vdda. 16/2 sinks read 0.002.

Noise of the followers
   The first cut with the shifters read input_noise 0.267 LSB at tt and
   0.311 at ff_hot [noise, tt and ff_hot], with 580 uV of preamp noise at tt
   against 96 before. A sink's noise current passes through the diode and
   the follower in series, so it reaches the pair twice. A 2 pF MIM on each
   shifted node, with larger preamp MIMs, cut the preamp noise by more than
   half, but its lag of about 35 ns followed the bias current and
   decision_vdda_lsb read 0.059 at tt and 0.101 at ss_cold
   [scratch copy of the comp bench]. The preamp's own pole was lowered
   instead, to about 13 MHz with 34/34 MIMs and 1/16 loads, and the row reads
   0.180, 0.148 and 0.211 LSB [noise, each corner]. Doubling the follower
   and sink currents at the expense of the tail, or sinks at a higher
   overdrive, took only 10 to 18 % more off the preamp noise in a scratch
   noise deck and were not kept.

Offset spread of the first level-shifted comparator
   The first cut with 20/0.5 lvt followers and shifters read offsets of
   -12.2 to +19.1 mV over five seeds at three levels (sigma 9.4 mV), against
   4.4 mV for the single pair [scratch copy of the comp bench, tt, seeds 1 to
   5]. Each 20/0.5 lvt device has about 3.4 mV of threshold spread, and four
   of them stand in front of the pair. This is why ref_lo's decision left the
   block runs' window at seeds 2 and 4.

Followers starved by long sources
   With the current sources at 100/2 and 50/1 (followers and shifters lvt
   100/1, pair lvt 80/1, sinks 32/4) the sources gave 7.7 and 10.7 uA
   against 10 uA sinks. The followers carried 0 to 1 uA, the pair's gate sat
   0.13 to 0.7 V below its input, and the comparator compared at 0.7 V
   decided at 0.34 V [comp and scratch DC decks, tt]. The sources are now
   260/2 (19.9 uA).

Latch offset behind the preamp
   With the pair at 80/0.5, followers and shifters at 100/1 and the latch
   inputs left at 4/0.15, the preamp alone read sigma 3.45 mV over 50 draws
   (DC sweep) but the whole comparator about 7 mV [scratch decks, tt]. The
   preamp gain is near 3, so the latch's own offset counts. The latch inputs
   are now 16/0.3 and its cross-coupled pairs 4/0.3 and 2/0.3.

Pair near triode at 0.15 V at ff_hot
   With 1/20 loads and a 120/0.5 pair, 0.105 V lay across the pair at 0.15 V
   in at ff_hot [scratch DC deck]. The loads went back to 1/16, and the tail
   to 112.5/0.5, which also brought the supply from 162 to 153 uA at tt.

Comparator sized for matching
   The comparator in the macro has a pfet_01v8_lvt 120/0.5 pair with its
   well on the common source, followers and shifters lvt 160/1 on their own
   wells, 260/2 sources, 32/4 sinks and 16/0.3 latch inputs. The ramp load
   reads 0.005, 0.003 and 0.007 %/V at tt, ss_cold and ff_hot, and the offset
   sigma over 15 draws at tt is 3.0 mV against 4.4 mV for the old single
   pair [comp, each corner and seeds, schematic]. It draws 153 uA at tt,
   slightly above the 150 uA budget line.

Ramp (mr_ramp) on a switched-capacitor reference
------------------------------------------------

First cut that missed its own figures
   A first cut replaced the res_high_po of the V-to-I loop by a 170 fF MIM
   switched at 50 MHz onto a 2 pF filtered node, with the output mirror
   redrawn as 25 fingers of the output device behind cascodes, a Miller loop
   with a nulling resistor, and a trim step of 0.113 % over 0.874 to 1.167
   of nominal [ramp, tt and ff_hot, schematic]. The ramp bench read a
   full-scale move of 5.8 counts from 27 to -40 and 85 C at tt (5.6 at
   ff_hot) against 0.3, a vdda step of 0.47 % at tt against 0.117 % and a
   first ramp after the wake 0.099 % slow at tt against 0.05 %. With an ideal
   resistor in place of Csc the slope moved by -0.06 and +0.06 % at tt, so
   most of the move comes from the switched capacitor or the bench's
   sequence of reset and temperature, which was not traced. The ramp bench
   also took about 10,000 time points per us with the clock running through
   it, where it took about 2,400 for the whole bench before. A local copy of
   vref_lo for the ramp reset drifted by 4 to 17 mV with temperature and was
   dropped, so the reset still takes about 2 pC from vref_lo a conversion.
   The cut is not in the repository (its branch did not land), and the
   macro keeps the res_high_po ramp.

Second cut at vref_lo
   A second cut was drawn from scratch, not in the repository. Two
   non-overlapping phases came from clk on vdda (inverters 1/0.15 and
   0.5/0.15, a cross-coupled pair of NOR gates with 2/0.15 pull-ups and
   0.5/0.15 pull-downs, 1/0.5 and 0.5/0.5 inverters setting the gap). Csc was
   a 144 fF MIM (8.45 um square) switched by nfet_01v8 1/0.15 devices with
   0.5/0.15 dummies between vr and ground, at vref_lo (0.2 V), because a
   transmission gate of nfet 2/0.15 and pfet 4/0.15 conducts like 136 kOhm at
   0.8 V at ss, -40 C and 1.62 V and like 455 Ohm at 0.2 V [scratch deck].
   vr carried a 7.2 pF MIM (60 um square, 50 Csc) and a 1/0.15 switch to
   vref_lo in power-down. The loop had a pfet_01v8_lvt 4/1 pair, each in its
   own well, degenerated by 100 kOhm res_high_po (W 0.35, L 213) a side, a
   3.2/1 tail of 4 uA, lvt 4/2 mirror loads, a 200 kOhm and 2 pF zero and
   integrator on the first stage's output, and a second stage (lvt 2.9/2)
   into an lvt 2/4 diode behind 100 kOhm, mirrored to MP, MC and the
   cascode-gate copy (lvt 2/4 each behind 100 kOhm). The DAC had 8 reference
   diodes, 45 fixed units and bits 7 to 4 as 8, 4, 2 and 1 units of nfet 8/1,
   bits 3 to 0 as single 8/2, 8/4, 8/8 and 8/16 devices, a 0.118 % step
   and a range of 0.86 to 1.18 of nominal. The output mirror was 25 copies
   of lvt 14/4 against one, with 2/2 cascodes on both sides. The ramp reset
   went first to a copy of vref_lo (an lvt 4/1 pair with 4/2 diodes, eight
   lvt 4/2 sinks, seven 2/2 pull-ups and a 2 pF MIM) for eight clock cycles
   counted by kit dfrtp cells, then to the pin. The swaps located the
   temperature move: with an ideal 139 kOhm in place of Csc and its switches
   the slope moved +3.37 % from -40 to 85 C at ss_cold, with the element
   +2.66 %, and the output mirror alone moved +2.26 % (350/4 against 14/4),
   then +1.75 % as 25 copies of 14/4, because its drain sat 0.2 V below the
   diode's; diode-side cascodes brought the slope to +0.41 % [scratch swap
   decks, ss_cold]. The amplifier's offset moved vr by 0.11 mV (+0.06 %).
   Its figures missed: full-scale move over temperature 1.14 counts at
   ss_cold and 18.9 at ff_hot (slope -7.07 % from 85 to -40 C, the diode-side
   cascodes probably out of headroom at ff, not traced) and about 5 at tt
   before the cascodes, the first ramp after a wake 49.8 % slow (the loop,
   with its crossover at 0.64 MHz, had not settled 1.38 us after pd), a
   vdda step of 0.275 % (most likely the switches' charge injection, whose
   share of Csc x 0.2 V is four times that at 0.8 V), 61.5 uA of ramp
   current, and a loop margin of 70.4 degrees from a five-tone transient at
   tt [ramp and stability, tt, ss_cold and ff_hot, schematic]. The macro
   keeps the res_high_po ramp.

Third attempt on the second cut
   Operating-point probes of the second cut at code 128 located three
   shares of its move at ff_hot: vr itself rose 5.7 % from -40 to 85 C,
   because the loop pair's gain was only about 14 and its balance moved
   with the switched-capacitor current in the second stage; the diode-side
   cascodes sat in triode (the mirror ratio moved from 1.0011 to 1.0147);
   and at ss_cold four shares of about 0.1 % each came from drain mismatch
   of the loop copies, of the DAC units and of the output mirror [scratch
   probe decks, ff_hot and ss_cold]. The revision kept on the second cut
   moved the pair's wells to vdda, took the loop tail from pfet_01v8_lvt
   2/4 copies of MP behind 100 kOhm (plus a 0.42/1 share from ib), made the
   second stage lvt 3.4/2, the cascode-gate diode lvt 0.42/8, the output
   mirror and its diodes lvt 4/4 with 2/2 cascodes, and the DAC cascode's
   diode lvt 3/2 over eight 8/1 units. It moved full scale by 1.02 counts at
   tt and 3.03 at ff_hot (slope -1.12 % from 85 to -40 C) against 0.3, and
   the vdda step by 0.163 % against 0.117 %. Its wake failed outright (the
   tail follows MP, so after power-down only the 0.5 uA share from ib starts
   the loop, and the ramp had not risen by 3.19 us), and it drew 61.1 uA.
   With the switches as ideal resistors the current over vr still rose 0.94
   % at ff from -40 to 85 C, so the last share is neither switch leakage nor
   injection, and it was not located. With the phase generator on an
   unstepped supply the vdda step moved the current by 0.120 % against
   0.162 %, so the gate swing is about 0.04 % of it and the loop the rest
   [ramp bench runs split into single transients, tt and ff_hot, schematic].
   ss_cold and the loop's margin were not run on this revision. It is not
   in the repository, and the macro keeps the res_high_po ramp.

Block runs for a clocked ramp
   A switched-capacitor ramp needs the clock in the block runs too. With the
   clock running throughout, the block run took 242,667 time points against
   42,720 and the slope runs 405,350 against 23,319, with about 80 % of the
   points within 0.5 ns of a clock edge, so one capture bench went from
   about 266,000 to about 847,000 [capture, tt, extracted core]. It also
   moved the block figures: trim_step_max from 1.13 to 2.61 and the latch
   aperture from 9.6 to 12.0 ns. The block runs clock only their short
   ramps again, which a switched-capacitor ramp cannot do.

Cost of the capture
-------------------

Where the capture's time points go
   The capture at tt took 200,227 time points for its 18 us (extracted core,
   reltol 1e-4, gear), and about 80 % of the accepted points lay within 1 ns
   after a clock edge [capture, tt, time points of capture.txt]. Over the
   first 5 us of the same deck, 48,211 time points fell to 11,001 with the
   latch's clock input tied low, so the regenerative latch, which decides at
   every clock cycle, costs about three quarters of the run [scratch copies of
   the capture deck, tt].

reltol 1e-3 with chgtol 1e-16
   287,160 and 284,336 time points at seeds 1 and 4 against 201,743 and
   203,142 [scratch copy of the capture bench, tt, seeds]. ngspice takes a
   capacitor's charge tolerance as reltol times the larger of its charge and
   chgtol, so the latch's femtocoulomb nodes got ten times tighter. Not kept.

xtrtol=7 in the capture deck
   105,636 time points in place of 200,227 at tt and 103,334 to 107,470 over
   the five seeds, with the block runs untouched and the same trim and
   offset. Four of the 24 raw counts moved by one (in[1] at tt, 141 to 140,
   in[0] and ref_hi at seed 4, 266 to 265, in[1] at seed 5, 136 to 135) and
   the ramp's wake error at seed 1 went from 0.003 to 0.049 % [scratch copy
   of the capture bench, tt and seeds 1 to 5]. Not kept.

chgtol=1e-13
   Ten times ngspice's chgtol leaves the picocoulombs of the ramp and the
   cells under reltol and loosens only the small nodes. In every deck the
   capture took 93,559 to 96,435 time points and the block runs 24,955 to
   25,781 in place of about 200,000 and 43,000, but the trim moved by one at
   tt and seed 1 and the codes with it (0.8 V read 257 at tt). In the capture
   deck alone, with the block runs and codes untouched, the same three
   conversions as with xtrtol=7 moved, and the wake error at tt read 0.045 %
   [scratch copies of the capture bench, tt and seeds 1 to 5]. Not kept.

chgtol=1e-13 with reltol 5e-5 in the capture deck
   122,593 to 125,279 time points (38 % fewer) and a ramp more accurate than
   before (wake error within 0.0034 % at every draw, against up to 0.0084 %),
   but the same three conversions moved by one count as with the looser
   settings [scratch copy of the capture bench, tt and seeds 1 to 5]. Those
   three crossings lie within a fraction of a count of a clock edge, and runs
   both looser and tighter than ngspice's setting put them on the other
   side. Not kept.

A tighter reference run
   With reltol 1e-5 in the capture deck (421,055 time points) in[1] at tt
   read raw 140 like the runs with the looser and the cheaper settings, and
   the ramp's wake error was 0.0001 % [scratch copy of the capture bench,
   tt]. ngspice's setting itself puts that crossing a count late, so no
   setting that changes the accuracy either way keeps every raw count of it.

Latch clock held while no conversion counts
   With the latch's clock gated by go (an o21a cell, latch held in reset
   between conversions), the first 5 us of the capture took 40,622 time
   points in place of 48,211 [scratch copy of the capture deck, tt]. Over a
   whole capture that is about a tenth. It was not put into mr_top, since a
   capture with it was not run.

Latch clock gated while no ramp runs
   With the latch clock an and3 of clk, a_en and len, which the controller
   drives from ramp_go, the tt capture took 198,814 time points against
   200,141, with every raw count unchanged [capture, tt, extracted core].
   The clock alone costs about 6,000 points per us and the latch about 2,000
   more while it toggles, so gating it saves little in the capture. The gate
   is kept, because the block runs need it to clock the latch apart from the
   ramp.

Reference runs at reltol 1e-5
   The capture deck of each draw was run again with its codes at reltol
   1e-5 and with reltol 5e-5 and chgtol 1e-13 [scratch copies of the capture
   bench on the circuit of 1ba9eb7, extracted core]. At tt, ss_cold and
   seeds 1 to 3 all three settings gave the same 16 raw counts. At seed 4
   the reference and the cheaper setting read 265 for in[0] and ref_hi where
   reltol 1e-4 read 266, and at seed 5 both read 8 for ref_lo where reltol
   1e-4 read 7. The cheaper setting therefore agreed with the reference on
   28 of 28 raw counts and reltol 1e-4 on 25, with 120,600 to 132,900 time
   points against 195,700 to 211,100 (the reference took 415,900 to
   428,500). At ff_hot the reference stopped with its time step too small
   at 2.2 ns (and at 1.24 us with reltol 2e-5) on the res_high_po ramp's
   cascode node, so ff_hot has no reference, and the cheaper setting moved
   in[0] and ref_hi from 269 to 268 there. The capture deck now runs at
   reltol 5e-5 with chgtol 1e-13. The block and slope runs stay at 1e-4,
   since chgtol 1e-13 there moved the trim.

Level-shifted comparator in the capture
   With the followers and shifters of mr_comp, the captures at tt, ss_cold,
   ff_hot and seeds 1 and 3 read every code exactly (ref_lo 0), but at
   seeds 2 and 4 the block runs stopped with no clocked ramp deciding inside
   its window, and at seed 5 the model's raw counts were 8 off the
   transistors' and 0.8 V read 252 [CI run of fee271e, stopped]. The
   followers and shifters add their own mismatch to the comparator's offset,
   which moves ref_lo's decision out of the block runs' clocked window, and
   the model then places it wrongly. The macro kept the old comparator at
   that time. The clocked window now covers every accepted offset, and the
   comparator with followers and shifters is in the macro again, resized for
   matching (Comparator sized for matching).

Block runs clocked over every accepted offset
   With every short ramp clocked over counts 1 to 70, each block run took
   106,591 to 115,981 time points against about 43,000 before, in fifteen
   capture and cal runs and the trim fault's three, and CI's CPU rose from
   172.5 to 273.6 minutes [CI run of fb4c2b0, extracted core]. It also moved the slope table,
   because the latch's decisions load the ramp: the largest trim step went
   from 1.13 to 1.58 times the mean at tt. A locating ramp now runs first in
   a deck of its own (wake, sample, one unclocked ramp on ref_lo at the base
   code, 1,308 time points), and each short ramp is clocked over a window
   placed from its crossing count, scaled by the nominal slope ratio of its
   code, widened by 10 % and three counts, and stretched to the widest
   window (12 counts at an offset of 13), so that every compared ramp sees
   the same number of decisions. The block run took 29,250 time points at
   tt, with the same trim and offset, the largest step 1.10 times the mean,
   and full ramps that agree with the superposed slopes within 0.031 to
   0.050 % against 0.069 % [cal and capture_step, tt, extracted core]. In
   the CI run of bcb49be, with the two-step ramp reset, the block runs took
   28,341 to 34,679 time points and the locating ramps 1,419 to 1,513, and
   CI took 128.4 minutes of CPU and 24 min 33 s of wall time.

Unused ramp clock gate
   mr_top kept an and2 cell that gated the clock with a_en for the
   switched-capacitor ramp's clock pin, which the macro does not have. It
   toggled at every clock edge and cost 16 % of the capture's time points
   (37,839 against 44,806 over its first 6 us) [scratch copies of the
   capture deck, tt, seed 1, extracted core]. It was removed, and with it the mismatch draw
   of every block after it changed.

xtrtol=7 judged against reference runs
   ngspice lowers trtol to 1 for a deck with XSPICE devices, while the
   block and slope runs, which have none, keep its default of 7. The
   capture decks of the CI run of fb4c2b0 were run again on the circuit
   without the and2 cell, each at reltol 1e-5 (the reference), at the
   setting then in use (reltol 5e-5, chgtol 1e-13) and with xtrtol=7 added
   [scratch copies of the capture decks, extracted core, tt with four
   channels, ss_cold, ff_hot and seeds 1 to 5]. The codes were those of
   the old circuit, whose draw differs, so the seeds' conversions are not
   calibrated ones: at seed 1 in[0] read over range and ref_hi was not
   converted within the 19 us. Of the 27 raw counts that the references
   gave, the setting in use agreed on 25 (at seed 5 it read in[0] and
   ref_hi as 253 where the reference read 252) and xtrtol=7 on all 27. The references took 408,676 to 462,877 time
   points, the setting in use 130,094 to 147,008 and xtrtol=7 70,475 to
   77,864. At ff_hot the reference stopped again, with its time step too
   small on the vccd source at 2.1 ns, and xtrtol=7 read ref_hi one count
   higher than the setting in use (270 against 269). The capture deck now
   runs with xtrtol=7.

Ramp wake figure taken on the copy
   With the ramp resting on the local copy of vref_lo through the wake, the
   ramp rose to 0.344 V about 1.06 us in, while the copy started up, and the
   capture's ramp_wake_err_pct, which took the first 0.25 V crossing after
   the pd release, read -36.35 % [capture_drift, tt, extracted core, codes
   unchanged]. It now takes its levels from the first ramp's release, found
   from that conversion's raw count, and read -0.0019 % on the same run.

CI's CPU time with every block extracted
   With mr_ramp, mr_comp and mr_bias simulated from their extractions, the
   CI run of ba69546 took 189.1 min of user CPU and 33 min 29 s of wall time
   on 8 cores, against 128.4 min and 24 min 33 s for bcb49be. An 18 us
   capture took fewer time points (61,200 to 63,700 against 72,700 to
   76,400) but about 330 s each (5.3 ms a time point), since the extractions
   simulate every finger as a device (mr_ramp 252 devices, mr_comp 124,
   against about 150 and 41 in the schematics), and the comparator bench,
   with eight extracted comparators, took 427 to 464 s a corner. Three
   attempts were made on the cost. Every coupling capacitance of the
   extractions was moved to ground in a scratch copy of the tt block deck,
   which ran in 122 s of transient against 112 s, so the couplings are not
   what costs. The comparator bench on KLU with bypass ran in 234 s at tt
   but read comp_ramp_load 0.78 %/V against 0.0052, so bypass was dropped.
   KLU alone gave every figure of the bench to the last digit in 278 s
   against 352 s, run side by side at tt, and is kept. In the CI run of
   7990d87 the bench took 309 to 325 s a corner against 427 to 464 s, but
   the whole run took 199.3 min of user CPU and 38 min 6 s of wall time with
   the same figures, since the captures ran about 10 % slower on the same
   machine. CI's CPU time stays over 150 min (pending ci_cost).
