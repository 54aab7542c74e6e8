modramp capture after the controller's own calibration on the transistors

* KLU and device bypass cut the CPU time of this run by about a third. Over
* the first 8 us at tt the raw counts matched a run without them.
.options klu bypass=1

* pd rises after the longest plausible calibration, 3866 cycles from cal
.param all_rails=0
.param t_pd=78.5u t_release=79.5u
.param t_stop={t_release + 22u + all_rails*55u}
.csparam t_pd={t_pd}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.csparam half={vdd/2}
.include "$ROOT/spice/mr_core.sp"
.include "$ROOT/spice/mr_top.sp"

vdda vdda 0 {vdd}
vccd vccd 0 {vddd}

* rails and references through their source impedance
vin0 in0_src 0 0.8
rin0 in0_src in0 1k
vin1 in1_src 0 0.5
rin1 in1_src in1 1k
vin2 in2_src 0 0.25
rin2 in2_src in2 1k
vin3 in3_src 0 0.3214
rin3 in3_src in3 1k
vin4 in4_src 0 0.3929
rin4 in4_src in4 1k
vin5 in5_src 0 0.4643
rin5 in5_src in5 1k
vin6 in6_src 0 0.5357
rin6 in6_src in6 1k
vin7 in7_src 0 0.6071
rin7 in7_src in7 1k
vin8 in8_src 0 0.6786
rin8 in8_src in8 1k
vin9 in9_src 0 0.75
rin9 in9_src in9 1k
vlo lo_src 0 0.2
rlo lo_src vref_lo 1k
vhi hi_src 0 0.8
rhi hi_src vref_hi 1k

* 50 MHz clock
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 200

* controller inputs
vhigh high 0 {vddd}
vlow low 0 0
vrails rails 0 {vddd*all_rails}
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vddd})
vcal cal 0 pwl(0 0 205n 0 205.1n {vddd} 245n {vddd} 245.1n 0)
vpd pd 0 pwl(0 0 {t_pd} 0 {t_pd+0.1n} {vddd} {t_release} {vddd} {t_release+0.1n} 0)
vcap capture 0 pwl(0 0 {t_release+25n} 0 {t_release+25.1n} {vddd} {t_release+65n} {vddd} {t_release+65.1n} 0)

* chan_en: in[0], in[1], ref_lo and ref_hi, all ten rails with all_rails=1
* ref_hi is converted last, at the committed trim, as the settled match of in[0]
aadc [clk rst_n pd capture cal low cmp high high rails rails rails rails rails rails rails rails high high low low low low low low low low low low low low low low low low]
+ [d_clk d_rst_n d_pd d_capture d_cal d_cal_load d_cmp d_chan_en11 d_chan_en10 d_chan_en9 d_chan_en8 d_chan_en7 d_chan_en6 d_chan_en5 d_chan_en4 d_chan_en3 d_chan_en2 d_chan_en1 d_chan_en0 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_offset_in7 d_offset_in6 d_offset_in5 d_offset_in4 d_offset_in3 d_offset_in2 d_offset_in1 d_offset_in0] adc
* One threshold, so that the bridge never passes an unknown level: Verilog
* takes a step from 0 through x to 1 as two rising edges.
.model adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)

* controller
actrl [d_clk d_rst_n d_pd d_capture d_cal d_cal_load d_cmp d_chan_en11 d_chan_en10 d_chan_en9 d_chan_en8 d_chan_en7 d_chan_en6 d_chan_en5 d_chan_en4 d_chan_en3 d_chan_en2 d_chan_en1 d_chan_en0 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_offset_in7 d_offset_in6 d_offset_in5 d_offset_in4 d_offset_in3 d_offset_in2 d_offset_in1 d_offset_in0]
+ [d_a_en d_wr d_pre d_go d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_trim_dac7 d_trim_dac6 d_trim_dac5 d_trim_dac4 d_trim_dac3 d_trim_dac2 d_trim_dac1 d_trim_dac0 d_code_valid d_busy d_cal_done d_cal_fail d_code_chan3 d_code_chan2 d_code_chan1 d_code_chan0 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mr_ctrl_cosim.vvp"]

* controller outputs into the macro's interface drivers
adac [d_a_en d_wr d_pre d_go d_rd0 d_rd1 d_rd2 d_rd3 d_rd4 d_rd5 d_rd6 d_rd7 d_rd8 d_rd9 d_rd10 d_rd11 d_trim_dac0 d_trim_dac1 d_trim_dac2 d_trim_dac3 d_trim_dac4 d_trim_dac5 d_trim_dac6 d_trim_dac7]
+ [a_en_o wr_o pre_o go_o rd0_o rd1_o rd2_o rd3_o rd4_o rd5_o rd6_o rd7_o rd8_o rd9_o rd10_o rd11_o trim_dac0_o trim_dac1_o trim_dac2_o trim_dac3_o trim_dac4_o trim_dac5_o trim_dac6_o trim_dac7_o] dac
.model dac dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
r_a_en a_en_o a_en_i 500
r_wr wr_o wr_i 500
r_pre pre_o pre_i 500
r_go go_o go_i 500
* ramp_go enables the latch clock too
r_len go_o len_i 500
r_rd0 rd0_o rd0_i 500
r_rd1 rd1_o rd1_i 500
r_rd2 rd2_o rd2_i 500
r_rd3 rd3_o rd3_i 500
r_rd4 rd4_o rd4_i 500
r_rd5 rd5_o rd5_i 500
r_rd6 rd6_o rd6_i 500
r_rd7 rd7_o rd7_i 500
r_rd8 rd8_o rd8_i 500
r_rd9 rd9_o rd9_i 500
r_rd10 rd10_o rd10_i 500
r_rd11 rd11_o rd11_i 500
r_trim_dac0 trim_dac0_o trim_dac0_i 500
r_trim_dac1 trim_dac1_o trim_dac1_i 500
r_trim_dac2 trim_dac2_o trim_dac2_i 500
r_trim_dac3 trim_dac3_o trim_dac3_i 500
r_trim_dac4 trim_dac4_o trim_dac4_i 500
r_trim_dac5 trim_dac5_o trim_dac5_i 500
r_trim_dac6 trim_dac6_o trim_dac6_i 500
r_trim_dac7 trim_dac7_o trim_dac7_i 500

* macro
xtop in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi clk a_en_i wr_i rd0_i rd1_i rd2_i rd3_i rd4_i rd5_i rd6_i rd7_i rd8_i rd9_i rd10_i rd11_i pre_i go_i len_i trim_dac0_i trim_dac1_i trim_dac2_i trim_dac3_i trim_dac4_i trim_dac5_i trim_dac6_i trim_dac7_i cmp vdda 0 vccd 0 mr_top

.control
set num_threads=1
save v(xtop.ramp) v(xtop.xcore.wr) i(vdda) v(in0_src) v(in1_src) v(in2_src) v(in3_src) v(in4_src) v(in5_src) v(in6_src) v(in7_src) v(in8_src) v(in9_src) v(lo_src) v(hi_src) @m.xtop.xbias.xm7.msky130_fd_pr__nfet_01v8[id] v(xtop.xcore.xc0.s) v(xtop.xcore.xc1.s) v(xtop.xcore.xc2.s) v(xtop.xcore.xc3.s) v(xtop.xcore.xc4.s) v(xtop.xcore.xc5.s) v(xtop.xcore.xc6.s) v(xtop.xcore.xc7.s) v(xtop.xcore.xc8.s) v(xtop.xcore.xc9.s)
tran 0.5n $&t_stop 0 5n
rusage tranpoints traniter trantime

* sources, for the post script
let lsb = 0.6 / 256
meas tran in_0 avg v(in0_src) from=1u to=2u
meas tran in_1 avg v(in1_src) from=1u to=2u
meas tran in_2 avg v(in2_src) from=1u to=2u
meas tran in_3 avg v(in3_src) from=1u to=2u
meas tran in_4 avg v(in4_src) from=1u to=2u
meas tran in_5 avg v(in5_src) from=1u to=2u
meas tran in_6 avg v(in6_src) from=1u to=2u
meas tran in_7 avg v(in7_src) from=1u to=2u
meas tran in_8 avg v(in8_src) from=1u to=2u
meas tran in_9 avg v(in9_src) from=1u to=2u
meas tran in_10 avg v(lo_src) from=1u to=2u
meas tran in_11 avg v(hi_src) from=1u to=2u
let t_release_us = t_release * 1e6
echo "t_release_us = $&t_release_us"

* held levels just after the capture's sample
meas tran t_sample when v(xtop.xcore.wr)=$&half fall=1 td=$&t_release
let t_held = t_sample + 100n
meas tran held_0 find v(xtop.xcore.xc0.s) at=$&t_held
meas tran held_1 find v(xtop.xcore.xc1.s) at=$&t_held
meas tran held_2 find v(xtop.xcore.xc2.s) at=$&t_held
meas tran held_3 find v(xtop.xcore.xc3.s) at=$&t_held
meas tran held_4 find v(xtop.xcore.xc4.s) at=$&t_held
meas tran held_5 find v(xtop.xcore.xc5.s) at=$&t_held
meas tran held_6 find v(xtop.xcore.xc6.s) at=$&t_held
meas tran held_7 find v(xtop.xcore.xc7.s) at=$&t_held
meas tran held_8 find v(xtop.xcore.xc8.s) at=$&t_held
meas tran held_9 find v(xtop.xcore.xc9.s) at=$&t_held

* bias current within 5% after the release
let ibias = @m.xtop.xbias.xm7.msky130_fd_pr__nfet_01v8[id]
let t_a = t_release + 3u
let t_b = t_release + 4u
meas tran ibias_final avg ibias from=$&t_a to=$&t_b
let late = time * (time lt t_release + 4u)
let outside = late * (abs(ibias - ibias_final) gt 0.05 * abs(ibias_final))
let bias_up_us = (vecmax(outside) - t_release) * 1e6
echo "bias_up_us = $&bias_up_us"

* untrimmed slope, the first long ramp of the calibration at trim 0x80
let nominal = 97.3e3
meas tran t_cal_a when v(xtop.ramp)=0.3 rise=1 td=300n
meas tran t_cal_b when v(xtop.ramp)=0.6 rise=1 td=300n
let slope_untrimmed_share = 0.3 / (t_cal_b - t_cal_a) / nominal
echo "slope_untrimmed_share = $&slope_untrimmed_share"

* ramp current error at the first release after the wake
* The first ramp (in[0], 0.8 V) is timed against the last (ref_hi, 0.8 V) of
* the same capture. Both run at the committed trim and end near 0.70 V, so the
* stretch from 0.25 to 0.60 V lies equally far from both decisions.
meas tran t_settled_a when v(xtop.ramp)=0.25 rise=last
meas tran t_settled_b when v(xtop.ramp)=0.60 rise=last
meas tran t_first_a when v(xtop.ramp)=0.25 rise=1 td=$&t_release
meas tran t_first_b when v(xtop.ramp)=0.60 rise=1 td=$&t_release
let ramp_wake_err_pct = ((t_settled_b - t_settled_a) / (t_first_b - t_first_a) - 1) * 100
echo "ramp_wake_err_pct = $&ramp_wake_err_pct"

* analog supply current while converting
let t_a = t_release + 1.5u
let t_b = t_release + 12u
meas tran iactive avg i(vdda) from=$&t_a to=$&t_b
let iavdd_ua = -iactive * 1e6
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
