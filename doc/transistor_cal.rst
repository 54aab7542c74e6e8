Calibration on the transistors
==============================

The capture bench loads trim and offset from the model's calibration. The
controller's own calibration on the transistors is kept as ``make
transistor-cal``: it runs benches/transistor_cal.sp from
transistor_cal/transistor_cal.toml at tt, where mr_ctrl calibrates through
d_cosim, pd is raised at 76.5 us, and all ten rails are captured after the wake.
It takes about 100 us of transient, too long for CI.

Its last results are those of the same deck when it was the capture bench of
signoff/modramp.toml, in the last signoff run of that configuration on commit
1cad235 (schematic, ngspice's default reltol of 1e-3). The capture then converted
in[0], in[1], ref_lo and ref_hi.

======== ==== ====== ================================
Corner   Trim Offset Codes of 0.8 V, 0.5 V, 0.2 V, 0.8 V
======== ==== ====== ================================
tt       103  12     256, 129, 0, 256
ss_cold  192  12     256, 128, 0, 256
ff_hot   29   12     256, 127, 0, 255
======== ==== ====== ================================

The ten-rail run of ``make`` on 0063918 read every rail within 1 LSB of ideal
(1,393 s of CPU, 599,289 transient time points). These runs predate the block
runs' finding that reltol 1e-3 moves raw counts by up to a count
(doc/failures.rst), and the deck was not run again at 1e-4.
