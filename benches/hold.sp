modramp array hold: every cell held 100 us against inputs and bus at the far end of the range

.include "$ROOT/spice/mr_core.sp"

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* inputs, sampled at 1.1 us and moved to the far end of the range at 1.2 us
vup up 0 pwl(0 0.2 1.2u 0.2 1.201u 0.8)
vdown down 0 pwl(0 0.8 1.2u 0.8 1.201u 0.2)

* controls: pd released at 0.1 us, wr falls at 1.1 us, every read switch off
* Precharge stays on, so each bus follows its vref_lo pin to the far level.
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 1k
vwr wr_src 0 pwl(0 {vdd} 1.1u {vdd} 1.1002u 0)
rwr wr_src wr_in 1k
vpre pre_src 0 {vdd}
rpre pre_src pre_in 1k
vrd rd_src 0 0
rrd rd_src rd_off 1k

* core a: even cells start at 0.2 V, bus ends at 0.8 V
ra0 up in0_a 1k
ra1 down in1_a 1k
ra2 up in2_a 1k
ra3 down in3_a 1k
ra4 up in4_a 1k
ra5 down in5_a 1k
ra6 up in6_a 1k
ra7 down in7_a 1k
ra8 up in8_a 1k
ra9 down in9_a 1k
ra10 up vref_lo_a 1k
ra11 down vref_hi_a 1k
xbiasa pd ib_buf_a ib_comp_a vdda vdda vssa mr_bias
xcorea in0_a in1_a in2_a in3_a in4_a in5_a in6_a in7_a in8_a in9_a vref_lo_a vref_hi_a wr_in
+ rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off
+ pre_in pd ib_buf_a vbuf_a bus_a vdda vssa mr_core
xcvbufa vbuf_a vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xcompa ramp vbuf_a clk cmp_a ib_comp_a pd vdda vssa mr_comp
cw_vbuf_a vbuf_a vssa 20f
cw_cmp_a cmp_a vssa 5f

* core b: even cells start at 0.8 V, bus ends at 0.2 V
rb0 down in0_b 1k
rb1 up in1_b 1k
rb2 down in2_b 1k
rb3 up in3_b 1k
rb4 down in4_b 1k
rb5 up in5_b 1k
rb6 down in6_b 1k
rb7 up in7_b 1k
rb8 down in8_b 1k
rb9 up in9_b 1k
rb10 down vref_lo_b 1k
rb11 up vref_hi_b 1k
xbiasb pd ib_buf_b ib_comp_b vdda vdda vssa mr_bias
xcoreb in0_b in1_b in2_b in3_b in4_b in5_b in6_b in7_b in8_b in9_b vref_lo_b vref_hi_b wr_in
+ rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off rd_off
+ pre_in pd ib_buf_b vbuf_b bus_b vdda vssa mr_core
xcvbufb vbuf_b vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
xcompb ramp vbuf_b clk cmp_b ib_comp_b pd vdda vssa mr_comp
cw_vbuf_b vbuf_b vssa 20f
cw_cmp_b cmp_b vssa 5f

* ramp held below the buffer outputs, latch clock low
vramp ramp_src 0 0.18
rramp ramp_src ramp 1k
xcramp ramp vssa sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vclk clk_src 0 0
rclk clk_src clk 1k
cw_ramp ramp vssa 20f
cw_clk clk vssa 10f

.control
set num_threads=1
save xcorea.xc0.s xcorea.xc1.s xcorea.xc2.s xcorea.xc3.s xcorea.xc4.s xcorea.xc5.s xcorea.xc6.s xcorea.xc7.s xcorea.xc8.s xcorea.xc9.s xcorea.xc10.s xcorea.xc11.s xcoreb.xc0.s xcoreb.xc1.s xcoreb.xc2.s xcoreb.xc3.s xcoreb.xc4.s xcoreb.xc5.s xcoreb.xc6.s xcoreb.xc7.s xcoreb.xc8.s xcoreb.xc9.s xcoreb.xc10.s xcoreb.xc11.s
tran 10n 101.6u

* storage nodes by name once, so that the extracted core's names are found too
let s_a0 = v(xcorea.xc0.s)
let s_a1 = v(xcorea.xc1.s)
let s_a2 = v(xcorea.xc2.s)
let s_a3 = v(xcorea.xc3.s)
let s_a4 = v(xcorea.xc4.s)
let s_a5 = v(xcorea.xc5.s)
let s_a6 = v(xcorea.xc6.s)
let s_a7 = v(xcorea.xc7.s)
let s_a8 = v(xcorea.xc8.s)
let s_a9 = v(xcorea.xc9.s)
let s_a10 = v(xcorea.xc10.s)
let s_a11 = v(xcorea.xc11.s)
let s_b0 = v(xcoreb.xc0.s)
let s_b1 = v(xcoreb.xc1.s)
let s_b2 = v(xcoreb.xc2.s)
let s_b3 = v(xcoreb.xc3.s)
let s_b4 = v(xcoreb.xc4.s)
let s_b5 = v(xcoreb.xc5.s)
let s_b6 = v(xcoreb.xc6.s)
let s_b7 = v(xcoreb.xc7.s)
let s_b8 = v(xcoreb.xc8.s)
let s_b9 = v(xcoreb.xc9.s)
let s_b10 = v(xcoreb.xc10.s)
let s_b11 = v(xcoreb.xc11.s)

* droop from 0.3 us after the inputs moved, the step they couple in taken apart
let lsb = 0.6 / 256
let droop = 0
let droop60 = 0
let feed = 0
foreach core a b
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran held find s_{$core}{$k} at=1.15u
    meas tran start find s_{$core}{$k} at=1.5u
    meas tran at60 find s_{$core}{$k} at=61.5u
    meas tran at100 find s_{$core}{$k} at=101.5u
    let step = abs(start - held) / lsb
    let d60 = abs(at60 - start) / lsb
    let d100 = abs(at100 - start) / lsb
    if step > feed
      let feed = step
    end
    if d60 > droop60
      let droop60 = d60
    end
    if d100 > droop
      let droop = d100
    end
  end
end
echo droop_lsb = $&droop
echo droop_60us_lsb = $&droop60
echo feedthrough_lsb = $&feed
.endc
.end
