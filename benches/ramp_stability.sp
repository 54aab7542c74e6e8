mr_ramp loop stability, with mr_bias

vdda vdda 0 {vdd}
vssa vssa 0 0

.include "$ROOT/benches/ramp_loops.inc"

.control
set num_threads=1
* Open the copy's strap, so that only the injection closes the loop.  The strap
* is reached by its model, the macro's only res_generic_m1, because an
* extraction renames its devices.
altermod sky130_fd_pr__res_generic_m1 rsh=1e12

* the loaded case must have the ramp on the copy
op
let step_gate = v(xcopy_loaded.xramp.scopy)
let step_limit = v(vdda) / 2
set step_on = 1
if step_gate < step_limit
  set step_on = 0
end

save xcopy_loaded.xramp.copy xcopy_loaded.xramp.cfb xcopy_free.xramp.copy xcopy_free.xramp.cfb vi_o vi_g
ac dec 40 10 1e9

* ramp loop, margin against the loop's own phase at 10 Hz
let loop = -v(vi_o) / v(vi_g)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac fu_vi when loop_db=0 fall=1
meas ac ph_vi find loop_deg at=fu_vi
meas ac ph_vi_dc find loop_deg at=10
meas ac a0_vi find loop_db at=10
let vi_pm = 180 + ph_vi - ph_vi_dc
let vi_ugf = fu_vi / 1e6
echo vi_gain_db = $&a0_vi
echo vi_ugf_mhz = $&vi_ugf
echo vi_pm_deg = $&vi_pm

* copy of vref_lo, the smaller margin of the two loads
foreach load loaded free
  let loop = -v(xcopy_{$load}.xramp.copy) / v(xcopy_{$load}.xramp.cfb)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac fu_copy_{$load} when loop_db=0 fall=1
  meas ac ph_copy_{$load} find loop_deg at=fu_copy_{$load}
  meas ac ph_copy_dc_{$load} find loop_deg at=10
  meas ac a0_copy_{$load} find loop_db at=10
  let copy_pm_{$load} = 180 + ph_copy_{$load} - ph_copy_dc_{$load}
end
let copy_pm = copy_pm_loaded
if copy_pm_free < copy_pm_loaded
  let copy_pm = copy_pm_free
end
if $step_on = 0
  echo copy loop: the ramp is not on the copy in the loaded case
  let copy_pm = 0
end
let copy_ugf = fu_copy_loaded / 1e6
echo copy_gain_db = $&a0_copy_loaded
echo copy_ugf_mhz = $&copy_ugf
echo copy_pm_loaded_deg = $&copy_pm_loaded
echo copy_pm_free_deg = $&copy_pm_free
echo copy_pm_deg = $&copy_pm
.endc
.end
