mr_ramp slope, trim range, start level, linearity, wake, reset charge, supply and temperature rejection

.param code_b0=0 code_b1=0 code_b2=0 code_b3=0 code_b4=0 code_b5=0 code_b6=0 code_b7=1
.param wake=0
* go falls and pre rises here, after the ramp has passed full scale (wake run only)
.param t_reset=100u
* Trapezoidal integration stalled at the pd edge of the wake run at ff, 1.62 V
* and 85 C (timestep too small), so the deck integrates with gear.
.options reltol=1e-5 method=gear

* supplies, each stepped alone by 150 mV towards the middle of 1.62 to 1.98 V
.param dvdda=0 dvccd=0
.param away={vdd < 1.7 ? -1 : 1}
vdda vdda 0 {vdd-away*dvdda}
vssa vssa 0 0
vccd vccd 0 {vddd-away*dvccd}

* references through their source impedance
vlo ref_lo_src 0 0.2
rlo ref_lo_src vref_lo 1k
vhi ref_hi_src 0 0.8
rhi ref_hi_src vref_hi 1k

* bias on its own supply, so that i(vdda) is the ramp alone
vddb vddb 0 {vdd-away*dvdda}
xbias pd ib_buf ib_comp ib vddb vssa mr_bias

* next stages of the other two bias outputs: the mr_buf and mr_comp input diodes
xload_buf ib_buf ib_buf vddb vddb sky130_fd_pr__pfet_01v8 l=1 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_comp ib_comp ib_comp vddb vddb sky130_fd_pr__pfet_01v8 l=0.5 w=12.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* power-down, ramp release and trim through the interface drivers of mr_top
.param high={vddd-away*dvccd}
vaen aen_src 0 pwl(0 {high*(1-wake)} 1u {high*(1-wake)} 1.0002u {high})
raen aen_src aen 1k
xdpd aen vssa vssa vccd vccd pd sky130_fd_sc_hd__inv_2
cwpd pd vssa 5f

* ramp release 1.38 us after pd falls, and the reset with its next release
vgo go_src 0 pwl(0 0 2.38u 0 2.3802u {high} {t_reset} {high} {t_reset+0.2n} 0 {t_reset+420n} 0 {t_reset+420.2n} {high})
rgo go_src go_in 1k
xdgo go_in vssa vssa vccd vccd go sky130_fd_sc_hd__buf_2
cwgo go vssa 5f

* precharge as the controller gives it: high through the wake and for six
* cycles after a ramp, low for the 15 cycles before each release
vpre pre_src 0 pwl(0 {high} 2.08u {high} 2.0802u 0 {t_reset} 0 {t_reset+0.2n} {high} {t_reset+120n} {high} {t_reset+120.2n} 0)
rpre pre_src pre_in 1k
xdpre pre_in vssa vssa vccd vccd pre sky130_fd_sc_hd__buf_2
cwpre pre vssa 5f

vt0 t0_src 0 {high*code_b0}
vt1 t1_src 0 {high*code_b1}
vt2 t2_src 0 {high*code_b2}
vt3 t3_src 0 {high*code_b3}
vt4 t4_src 0 {high*code_b4}
vt5 t5_src 0 {high*code_b5}
vt6 t6_src 0 {high*code_b6}
vt7 t7_src 0 {high*code_b7}
rt0 t0_src t0_in 1k
rt1 t1_src t1_in 1k
rt2 t2_src t2_in 1k
rt3 t3_src t3_in 1k
rt4 t4_src t4_in 1k
rt5 t5_src t5_in 1k
rt6 t6_src t6_in 1k
rt7 t7_src t7_in 1k
xdt0 t0_in vssa vssa vccd vccd t0 sky130_fd_sc_hd__buf_2
xdt1 t1_in vssa vssa vccd vccd t1 sky130_fd_sc_hd__buf_2
xdt2 t2_in vssa vssa vccd vccd t2 sky130_fd_sc_hd__buf_2
xdt3 t3_in vssa vssa vccd vccd t3 sky130_fd_sc_hd__buf_2
xdt4 t4_in vssa vssa vccd vccd t4 sky130_fd_sc_hd__buf_2
xdt5 t5_in vssa vssa vccd vccd t5 sky130_fd_sc_hd__buf_2
xdt6 t6_in vssa vssa vccd vccd t6 sky130_fd_sc_hd__buf_2
xdt7 t7_in vssa vssa vccd vccd t7 sky130_fd_sc_hd__buf_2
cwt0 t0 vssa 5f
cwt1 t1 vssa 5f
cwt2 t2 vssa 5f
cwt3 t3 vssa 5f
cwt4 t4 vssa 5f
cwt5 t5 vssa 5f
cwt6 t6 vssa 5f
cwt7 t7 vssa 5f

x1 vref_lo vref_hi go pre t0 t1 t2 t3 t4 t5 t6 t7 vi vi ramp ib pd vdda vssa mr_ramp

* comparator input and wiring
cload ramp vssa 80f

.control
set num_threads=1
save v(ramp) v(vref_lo) i(vdda) v(x1.copy)

* Each run writes its waveforms for scripts/ramp.py, at full precision since
* the supply figures are changes of a few ppm in the slope.
set wr_singlescale
set wr_vecnames
set numdgt=12

* code 128, settled, at the corner's temperature
echo ramp run 128
tran 1n 16u 0 2n
rusage tranpoints
wrdata ramp_128.txt v(ramp) v(vref_lo) i(vdda)
meas tran t_full when v(ramp)=0.8 rise=1
let t_end = t_full + 0.6u
set reset_at = $&t_full
set end_at = $&t_end

* code 0
alterparam code_b7=0
reset
tran 1n 16u 0 2n
rusage tranpoints
wrdata ramp_0.txt v(ramp) v(vref_lo) i(vdda)

* code 255
alterparam code_b0=1
alterparam code_b1=1
alterparam code_b2=1
alterparam code_b3=1
alterparam code_b4=1
alterparam code_b5=1
alterparam code_b6=1
alterparam code_b7=1
reset
tran 1n 16u 0 2n
rusage tranpoints
wrdata ramp_255.txt v(ramp) v(vref_lo) i(vdda)

* code 128 after a wake
alterparam code_b0=0
alterparam code_b1=0
alterparam code_b2=0
alterparam code_b3=0
alterparam code_b4=0
alterparam code_b5=0
alterparam code_b6=0
alterparam code_b7=1
alterparam wake=1
alterparam t_reset=$reset_at
reset
tran 1n $end_at 0 2n
rusage tranpoints
wrdata ramp_wake.txt v(ramp) v(vref_lo) i(vdda)
wrdata ramp_reset.txt v(ramp) v(vref_lo) v(x1.copy)

* code 128 with each supply stepped alone
alterparam wake=0
alterparam t_reset=100u
alterparam dvdda=0.15
reset
tran 1n 10u 0 2n
rusage tranpoints
wrdata ramp_vdda.txt v(ramp) v(vref_lo) i(vdda)

alterparam dvdda=0
alterparam dvccd=0.15
reset
tran 1n 10u 0 2n
rusage tranpoints
wrdata ramp_vccd.txt v(ramp) v(vref_lo) i(vdda)

* code 128 at each end of the temperature range; scripts/ramp.py checks the
* temperature that each run reports in the log against the one asked here
alterparam dvccd=0
reset
echo ramp run cold at -40
option temp=-40
tran 1n 10u 0 2n
rusage tranpoints
wrdata ramp_cold.txt v(ramp) v(vref_lo) i(vdda)

echo ramp run hot at 85
reset
option temp=85
tran 1n 10u 0 2n
rusage tranpoints
wrdata ramp_hot.txt v(ramp) v(vref_lo) i(vdda)
.endc

.end
