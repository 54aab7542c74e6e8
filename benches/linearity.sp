modramp array linearity: twelve levels written at once, read back through the buffer

.include "$ROOT/spice/mr_core.sp"

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* twelve levels from 0.2 V to 0.8 V, the rails in a scattered order
.param step={0.6/11}
vs0 src0 0 {0.2 + 1 * step}
vs1 src1 0 {0.2 + 4 * step}
vs2 src2 0 {0.2 + 7 * step}
vs3 src3 0 {0.2 + 10 * step}
vs4 src4 0 {0.2 + 3 * step}
vs5 src5 0 {0.2 + 6 * step}
vs6 src6 0 {0.2 + 9 * step}
vs7 src7 0 {0.2 + 2 * step}
vs8 src8 0 {0.2 + 5 * step}
vs9 src9 0 {0.2 + 8 * step}
vslo srclo 0 0.2
vshi srchi 0 0.8
rs0 src0 in0 1k
rs1 src1 in1 1k
rs2 src2 in2 1k
rs3 src3 in3 1k
rs4 src4 in4 1k
rs5 src5 in5 1k
rs6 src6 in6 1k
rs7 src7 in7 1k
rs8 src8 in8 1k
rs9 src9 in9 1k
rslo srclo vref_lo 1k
rshi srchi vref_hi 1k

* controller timing at 50 MHz
* pd released at 0.1 us, wake for 50 cycles, sample at 1.1 us, then for
* each cell 6 cycles of precharge and 15 of read settle, the first read at 1.22 us.
* The bus is precharged whenever no cell is read.
* Every control input is driven by a kit inverter on vdda, as the controller's
* interface drivers would, so the sources below carry the inverted levels.
vpd pd_src 0 pwl(0 0 100n 0 100.2n {vdd})
vwr wr_src 0 pwl(0 0 1.1u 0 1.1002u {vdd})
vpre pre_src 0 pulse(0 {vdd} 1.22u 200p 200p 299.8n 420n)
vrd0 rd_src0 0 pulse({vdd} 0 1.22u 200p 200p 299.8n)
vrd1 rd_src1 0 pulse({vdd} 0 1.64u 200p 200p 299.8n)
vrd2 rd_src2 0 pulse({vdd} 0 2.06u 200p 200p 299.8n)
vrd3 rd_src3 0 pulse({vdd} 0 2.48u 200p 200p 299.8n)
vrd4 rd_src4 0 pulse({vdd} 0 2.90u 200p 200p 299.8n)
vrd5 rd_src5 0 pulse({vdd} 0 3.32u 200p 200p 299.8n)
vrd6 rd_src6 0 pulse({vdd} 0 3.74u 200p 200p 299.8n)
vrd7 rd_src7 0 pulse({vdd} 0 4.16u 200p 200p 299.8n)
vrd8 rd_src8 0 pulse({vdd} 0 4.58u 200p 200p 299.8n)
vrd9 rd_src9 0 pulse({vdd} 0 5.00u 200p 200p 299.8n)
vrd10 rd_src10 0 pulse({vdd} 0 5.42u 200p 200p 299.8n)
vrd11 rd_src11 0 pulse({vdd} 0 5.84u 200p 200p 299.8n)
rpd pd_src pd_a 1k
rwr wr_src wr_a 1k
rpre pre_src pre_a 1k
rrd0 rd_src0 rd_a0 1k
rrd1 rd_src1 rd_a1 1k
rrd2 rd_src2 rd_a2 1k
rrd3 rd_src3 rd_a3 1k
rrd4 rd_src4 rd_a4 1k
rrd5 rd_src5 rd_a5 1k
rrd6 rd_src6 rd_a6 1k
rrd7 rd_src7 rd_a7 1k
rrd8 rd_src8 rd_a8 1k
rrd9 rd_src9 rd_a9 1k
rrd10 rd_src10 rd_a10 1k
rrd11 rd_src11 rd_a11 1k

* control drivers
xdpd pd_a vssa vssa vdda vdda pd sky130_fd_sc_hd__inv_2
xdwr wr_a vssa vssa vdda vdda wr_in sky130_fd_sc_hd__inv_2
xdpre pre_a vssa vssa vdda vdda pre_in sky130_fd_sc_hd__inv_2
xdrd0 rd_a0 vssa vssa vdda vdda rd_in0 sky130_fd_sc_hd__inv_2
xdrd1 rd_a1 vssa vssa vdda vdda rd_in1 sky130_fd_sc_hd__inv_2
xdrd2 rd_a2 vssa vssa vdda vdda rd_in2 sky130_fd_sc_hd__inv_2
xdrd3 rd_a3 vssa vssa vdda vdda rd_in3 sky130_fd_sc_hd__inv_2
xdrd4 rd_a4 vssa vssa vdda vdda rd_in4 sky130_fd_sc_hd__inv_2
xdrd5 rd_a5 vssa vssa vdda vdda rd_in5 sky130_fd_sc_hd__inv_2
xdrd6 rd_a6 vssa vssa vdda vdda rd_in6 sky130_fd_sc_hd__inv_2
xdrd7 rd_a7 vssa vssa vdda vdda rd_in7 sky130_fd_sc_hd__inv_2
xdrd8 rd_a8 vssa vssa vdda vdda rd_in8 sky130_fd_sc_hd__inv_2
xdrd9 rd_a9 vssa vssa vdda vdda rd_in9 sky130_fd_sc_hd__inv_2
xdrd10 rd_a10 vssa vssa vdda vdda rd_in10 sky130_fd_sc_hd__inv_2
xdrd11 rd_a11 vssa vssa vdda vdda rd_in11 sky130_fd_sc_hd__inv_2

* array, bias and buffer
* the ramp's bias output sinks into vdda, where mr_ramp's mirror would sit
xbias pd ib_buf ib_comp vdda vdda vssa mr_bias
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi wr_in
+ rd_in0 rd_in1 rd_in2 rd_in3 rd_in4 rd_in5 rd_in6 rd_in7 rd_in8 rd_in9 rd_in10 rd_in11
+ pre_in pd ib_buf vbuf bus vdda vssa mr_core

* vbuf load as in mr_top: hold capacitor and comparator
* The ramp waits below the buffer output, as it does before each count, and
* the latch clock is held low.
xcvbuf vbuf vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vramp ramp_src 0 0.18
rramp ramp_src ramp 1k
xcramp ramp vssa sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vclk clk_src 0 0
rclk clk_src clk 1k
xcomp ramp vbuf clk cmp ib_comp pd vdda vssa mr_comp

* estimated wire loads
cw_vbuf vbuf vssa 20f
cw_ramp ramp vssa 20f
cw_clk clk vssa 10f
cw_cmp cmp vssa 5f

.control
set num_threads=1
save vbuf in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi
tran 0.5n 6.30u

* applied level at the sample, buffer output at the end of each read settle
* The read value is taken as rd starts to fall, the instant the counter
* would release the ramp.
let t_sample = 1.1u
let slot = 420n
let t_read = 1.22u + 300n
let settle = 0
let cell = 0
echo "cell applied_v read_v" > linearity_pairs.txt
foreach node in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi
  meas tran applied find v($node) at=$&t_sample
  meas tran read find v(vbuf) at=$&t_read
  let t_early = t_read - 60n
  meas tran early find v(vbuf) at=$&t_early
  let drift = abs(read - early) * 1e3
  if drift > settle
    let settle = drift
  end
  echo "$&cell $&applied $&read" >> linearity_pairs.txt
  let cell = cell + 1
  let t_read = t_read + slot
end

* buffer movement over the last 3 cycles of each read settle
echo settle_drift_mv = $&settle
.endc
.end
