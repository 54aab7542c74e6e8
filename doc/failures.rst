Design failures
===============

Each entry is a failure met while building modramp, with its cause and the fix.
Every figure here is from the schematic, taken from single-bench runs
(``signoff sim signoff/modramp.toml BENCH --corner C``) or scratch decks of one
block made while the fix was developed, unless the entry names the CI run.

Buffer (mr_buf)
---------------

Cascode bias in triode
   The pfet cascode bias vbpc sat too high, because the pfet threshold is near
   1.03 V at ss_cold. The bias diode was lengthened (2/2), so vbpc leaves about
   0.25 V across the current sources.

Tail in triode at ss_cold
   With the input near 0.72 V the common source of the lvt pair rose far enough
   to push the tail out of saturation. The ib diode became a 40/1 device at low
   overdrive and the tail 120/1.

Gain stall
   The DC gain stalled well short of its target, limited by the conductance
   at the folding nodes. The pair went to L = 1, the sinks to 180/3 and the cascodes to
   L = 1.5. Longer cascodes then cost phase margin, so they were not
   lengthened further.

Gain and linearity near 0.2 V
   The DC loop gain at 0.2 V is 39 dB at tt, 28 dB at ff_hot and 50 dB at
   ss_cold, against 61 to 65 dB at 0.45 and 0.70 V. At ff_hot the buffer's
   offset grows from about 0.3 mV mid-range to 1.86 mV at 0.2 V, and its own NL
   is 0.26 % against 0.07 % at tt. The output stack is the likely cause, as it
   has the least headroom at 0.2 V, but this has not been confirmed. Open.

Memory array (mr_cell, mr_core, mr_ctrl)
----------------------------------------

First read after a wake corrupted
   The bus was precharged only during the precharge phase, so it floated through
   the wake, drifted to about 1.9 V and pulled the buffer up to 1.5 V. The
   buffer then slewed its 2 pF while the first cell was read and pulled charge
   back through its input pair, so cell 0 read 6.6 to 15.6 mV low. The
   controller now holds pre whenever no cell is read.

Short precharge at ss_cold
   After a 0.64 V read vbuf was still 13 mV high at the end of a 3-cycle
   precharge, and the next cell read 1.1 mV low. T_PRE went from 3 to 5 cycles.

Level-dependent write pedestal
   The write pedestal fell from 1.66 to 0.16 mV across 0.25 to 0.8 V at tt and
   from 2.36 to 0.57 mV at ff_hot, because the switch's channel charge follows
   its body-effected threshold. With a 4/0.15 write switch the write alone gave
   0.13 % NL at tt and 0.19 % at ff_hot, and cell and buffer together 0.20 % at
   tt. A CMOS write switch with a pfet dummy was tried and was no better. The
   switch was halved to 2/0.15 with a 1/0.15 dummy, which gives 0.150 % at tt
   and 0.043 % at ss_cold through cell and buffer, and still tracks 100 mV to
   1/4 LSB in 377 ns at ss_cold (track bench), inside the 500 ns of T_TRACK.
   At ff_hot NL is 0.44 %, most of it from the buffer near 0.2 V.

Ramp (mr_ramp)
--------------

Untrimmed slope spread wider than the trim range
   res_high_po rises further at -40 C than its process corner alone suggests,
   so the untrimmed slope spans 0.73 to 1.35 of typical, a ratio of 1.86, against
   a trim ratio of 1.85. The fixed share of the DAC was cut to give a ratio near
   2.1. The price is a coarser trim step.

Fingered devices abort the transient
   With nf above 1 the kit's BSIM4 model fails its parameter check on the first
   transient ("Vsat at current temperature is not positive") and the analysis is
   aborted. Later alterparam runs in the same deck went through, so the bench
   still printed figures. Every device now has nf = 1 with its total width.

Output mirror in two width bins
   With nf = 1 the 26 um diode and the 1 um output device of the PMOS mirror
   fell into different model width bins, and the narrow device carried about
   twice its share, which doubled the slope. The output device is now 7/2 and
   the diode 210/2, in the same bin.

Bit weights off the width ratio
   One device per bit loses a roughly fixed width to the narrow-width effect,
   about 0.4 um at ss_cold and the other way at ff, so a step at code 128 was
   3.1 trim LSB at ss_cold. The diode, the fixed share and bits 3 to 7 are now
   repeated 8/1 units. Bits 0 to 2 stay single narrow devices, because stacks
   of units woke too slowly (0.48 % current error at the first ramp at
   ss_cold), so steps of up to 1.66 trim LSB remain at ss_cold.

Noise analysis with floating storage nodes
   With the unselected cells' storage nodes floating, every .noise after the
   first found no operating point and ngspice fell back to a transient one,
   which moved the buffer noise from 248 to 194 uV. The noise bench holds each
   storage node through 1 GOhm.

Controller in co-simulation
---------------------------

Enum assigned from a conditional
   Icarus refused the controller, because an enum register was assigned from a
   ?: expression. It is now an if.

Offset check on a truncated mean
   The mean of the four ref_lo reads was cut to 8 bits before the 4 to 32
   plausibility test, so a mean of 256 to 288 passed. The test now uses 9 bits.

Negative span taken as a long span
   raw_hi - raw_lo wrapped in 10 bits. The comparison is now raw_hi < raw_lo +
   256, and the final span is held at 0 when it would go negative.

Latch not seen by the synthesis check
   read_slang turns an incomplete always_comb into a logic loop, not a latch
   cell, so a plain latch count missed it. The logic test adds check -assert.

Vectors over 32 bits dropped
   ngspice's Icarus bridge passed nothing through a 35-bit input vector or a
   57-bit output vector, without a message. The wrapper now packs the ports
   into five vectors of at most 24 bits, in declaration order.

Two clock edges a cycle
   In co-simulation the controller ran twice as fast as the clock. The bridge
   passes an input through x between levels, and 0 to x to 1 is two rising
   edges in Verilog. The wrapper reads each input as 1 only when it is exactly 1.

Slow failure path
   With a comparator stuck low every conversion runs to N_MAX, so a failing
   calibration takes about 140 us before cal_fail rises. The result is right,
   and the path was left as it is.

Capture bench
-------------

Slow capture runs
   The capture run, then 86 us of transient with the controller in the loop,
   took 23 minutes at tt on its own, and the sign-off run with eight such runs
   side by side also took 23 minutes, which left little of the 30 minutes for
   CI. Each 8 us of transient took about 25,800 time points and 117,000 Newton
   iterations on 2,194 equations. KLU and device bypass cut the CPU time by
   about a third with the same counts, and the CI run of commit 353d4e3 took
   862 s in all.

Calibration at risk of a pd abort
   pd was first raised at a fixed 69 us. In the CI run of commit 353d4e3
   calibration ended between 64.8 and 66.9 us at every corner and seed, but the longest plausible calibration
   takes 3784 cycles (75.7 us), and a slower one would have been aborted by
   pd. pd now rises at 76.5 us.
