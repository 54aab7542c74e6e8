modramp loop stability

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* mr_buf in unity feedback, loop opened at inn by a series injection
* The comparator loads vbuf as in mr_top, with its clock held low and its ramp
* input held at the bus level, where the preamp is balanced at a decision.
.subckt buf_loop vdda vssa bus=0.45
vbus src vssa {bus}
rbus src inp 1k
cbus inp vssa 0.2p
vpd pd_src vssa 0
rpd pd_src pd 1k
* the ramp's bias output sinks into vdda, where mr_ramp's mirror would sit
xbias pd ib ib_comp vdda vdda vssa mr_bias
x1 inp inn out ib pd vdda vssa mr_buf
vinj inn out dc 0 ac 1

* vbuf load: hold capacitor, comparator and wiring
xvbuf out vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vramp ramp_src vssa {bus}
rramp ramp_src ramp 1k
vclk clk_src vssa 0
rclk clk_src clk 1k
xcomp ramp out clk cmp ib_comp pd vdda vssa mr_comp
cw_vbuf out vssa 20f
cw_ramp ramp vssa 20f
cw_clk clk vssa 10f
cw_cmp cmp vssa 5f
.ends

xbuf020 vdda vssa buf_loop bus=0.2
xbuf030 vdda vssa buf_loop bus=0.3
xbuf045 vdda vssa buf_loop bus=0.45
xbuf070 vdda vssa buf_loop bus=0.70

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

save xcopy_loaded.xramp.copy xcopy_loaded.xramp.cfb xcopy_free.xramp.copy xcopy_free.xramp.cfb
save xbuf020.out xbuf020.inn xbuf030.out xbuf030.inn xbuf045.out xbuf045.inn xbuf070.out xbuf070.inn vi_o vi_g
ac dec 40 10 1e9
set wr_singlescale
set wr_vecnames

foreach level 020 030 045 070
  let loop = -v(xbuf{$level}.out) / v(xbuf{$level}.inn)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac a0_{$level} find loop_db at=10
  meas ac fu_{$level} when loop_db=0 cross=1
  meas ac ph_{$level} find loop_deg when loop_db=0 cross=1
  let gain = a0_{$level}
  let ugf = fu_{$level} / 1e6
  let margin = 180 + ph_{$level}
  echo gain_db = $&gain
  echo ugf_mhz = $&ugf
  echo pm_deg = $&margin

  * loop gain against frequency, at full precision
  set numdgt=12
  wrdata buf_loop_{$level}.txt loop_db loop_deg
  unset numdgt
end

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
