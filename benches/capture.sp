modramp capture: codes from the model, wake and capture
${includes}
.options ${options}

* supplies
vdda vdda 0 ${vdda}
vccd vccd 0 ${vccd}

* rails
v_in0 in0_src 0 0.8
r_in0 in0_src in0 1k
v_in1 in1_src 0 0.5
r_in1 in1_src in1 1k
v_in2 in2_src 0 0.25
r_in2 in2_src in2 1k
v_in3 in3_src 0 0.3214
r_in3 in3_src in3 1k
v_in4 in4_src 0 0.3929
r_in4 in4_src in4 1k
v_in5 in5_src 0 0.4643
r_in5 in5_src in5 1k
v_in6 in6_src 0 0.5357
r_in6 in6_src in6 1k
v_in7 in7_src 0 0.6071
r_in7 in7_src in7 1k
v_in8 in8_src 0 0.6786
r_in8 in8_src in8 1k
v_in9 in9_src 0 0.75
r_in9 in9_src in9 1k

* references
v_vref_lo vref_lo_src 0 0.2
r_vref_lo vref_lo_src vref_lo ${reference_ohm}
${decoupling_lo}
v_vref_hi vref_hi_src 0 0.8
r_vref_hi vref_hi_src vref_hi ${reference_ohm}
${decoupling_hi}

* clock
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 200

* storage nodes and bus as power-down holds them
${held_levels}

* controller inputs
vhigh high 0 {vddd}
vlow low 0 0
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vddd})
vpd pd 0 pwl(0 {vddd} ${release_ns}n {vddd} ${release_end_ns}n 0)
vload cal_load 0 pwl(0 0 210n 0 210.1n {vddd} 250n {vddd} 250.1n 0)
vcap capture 0 pwl(0 0 ${capture_ns}n 0 ${capture_rise_ns}n {vddd} ${capture_fall_ns}n {vddd} ${capture_end_ns}n 0)

* codes that the model's calibration found
v_trim_in0 trim_in0 0 ${trim_in0}
v_trim_in1 trim_in1 0 ${trim_in1}
v_trim_in2 trim_in2 0 ${trim_in2}
v_trim_in3 trim_in3 0 ${trim_in3}
v_trim_in4 trim_in4 0 ${trim_in4}
v_trim_in5 trim_in5 0 ${trim_in5}
v_trim_in6 trim_in6 0 ${trim_in6}
v_trim_in7 trim_in7 0 ${trim_in7}
v_offset_in0 offset_in0 0 ${offset_in0}
v_offset_in1 offset_in1 0 ${offset_in1}
v_offset_in2 offset_in2 0 ${offset_in2}
v_offset_in3 offset_in3 0 ${offset_in3}
v_offset_in4 offset_in4 0 ${offset_in4}
v_offset_in5 offset_in5 0 ${offset_in5}
v_offset_in6 offset_in6 0 ${offset_in6}
v_offset_in7 offset_in7 0 ${offset_in7}

* One threshold, so that the bridge never passes an unknown level: Verilog
* takes a step from 0 through x to 1 as two rising edges.
aadc [clk rst_n pd capture low cal_load cmp ${chan_en11} ${chan_en10} ${chan_en9}
+ ${chan_en8} ${chan_en7} ${chan_en6} ${chan_en5} ${chan_en4} ${chan_en3} ${chan_en2}
+ ${chan_en1} ${chan_en0} trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1
+ trim_in0 offset_in7 offset_in6 offset_in5 offset_in4 offset_in3 offset_in2 offset_in1
+ offset_in0] [d_clk d_rst_n d_pd d_capture d_cal d_cal_load d_cmp d_chan_en11 d_chan_en10
+ d_chan_en9 d_chan_en8 d_chan_en7 d_chan_en6 d_chan_en5 d_chan_en4 d_chan_en3 d_chan_en2
+ d_chan_en1 d_chan_en0 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2
+ d_trim_in1 d_trim_in0 d_offset_in7 d_offset_in6 d_offset_in5 d_offset_in4 d_offset_in3
+ d_offset_in2 d_offset_in1 d_offset_in0] adc
.model adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p)

* controller
actrl [d_clk d_rst_n d_pd d_capture d_cal d_cal_load d_cmp d_chan_en11 d_chan_en10
+ d_chan_en9 d_chan_en8 d_chan_en7 d_chan_en6 d_chan_en5 d_chan_en4 d_chan_en3 d_chan_en2
+ d_chan_en1 d_chan_en0 d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2
+ d_trim_in1 d_trim_in0 d_offset_in7 d_offset_in6 d_offset_in5 d_offset_in4 d_offset_in3
+ d_offset_in2 d_offset_in1 d_offset_in0] [d_a_en d_wr d_pre d_go d_rd11 d_rd10 d_rd9
+ d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_trim_dac7 d_trim_dac6
+ d_trim_dac5 d_trim_dac4 d_trim_dac3 d_trim_dac2 d_trim_dac1 d_trim_dac0 d_code_valid
+ d_busy d_cal_done d_cal_fail d_code_chan3 d_code_chan2 d_code_chan1 d_code_chan0 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_trim7 d_trim6 d_trim5
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_offset7 d_offset6 d_offset5 d_offset4
+ d_offset3 d_offset2 d_offset1 d_offset0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["mr_ctrl_cosim.vvp"]

adac [d_a_en d_wr d_pre d_go d_rd0 d_rd1 d_rd2 d_rd3 d_rd4 d_rd5 d_rd6 d_rd7 d_rd8 d_rd9
+ d_rd10 d_rd11 d_trim_dac0 d_trim_dac1 d_trim_dac2 d_trim_dac3 d_trim_dac4 d_trim_dac5
+ d_trim_dac6 d_trim_dac7] [a_en_o wr_o pre_o go_o rd0_o rd1_o rd2_o rd3_o rd4_o rd5_o
+ rd6_o rd7_o rd8_o rd9_o rd10_o rd11_o trim_dac0_o trim_dac1_o trim_dac2_o trim_dac3_o
+ trim_dac4_o trim_dac5_o trim_dac6_o trim_dac7_o] dac
.model dac dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* controller outputs reach the interface drivers through 500 ohm, and ramp_go enables the latch clock
r_a_en a_en_o a_en_i 500
r_wr wr_o wr_i 500
r_pre pre_o pre_i 500
r_go go_o go_i 500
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
r_len go_o len_i 500

xtop in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi clk a_en_i wr_i rd0_i rd1_i
+ rd2_i rd3_i rd4_i rd5_i rd6_i rd7_i rd8_i rd9_i rd10_i rd11_i pre_i go_i len_i
+ trim_dac0_i trim_dac1_i trim_dac2_i trim_dac3_i trim_dac4_i trim_dac5_i trim_dac6_i
+ trim_dac7_i cmp vdda 0 vccd 0 mr_top

.control
set num_threads=1
save ${saved}
${temperature}
tran 0.5n ${stop_ns}n 0 5n
rusage tranpoints traniter trantime
let ibias = ${bias_current}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata capture.txt ${written}
.endc
.end
