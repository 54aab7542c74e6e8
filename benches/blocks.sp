modramp block runs: mr_top in open loop
${includes}
.options ${options}

* supplies
vdda vdda 0 {vdd}
vccd vccd 0 {vddd}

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

* The clock runs only at the edges whose decisions are read: with the clock
* running throughout, the block run took 242,667 time points against 42,720,
* and the slope runs 405,350 against 23,319 (tt, extracted core).
vclk clk_src 0 ${clock}
rclk clk_src clk 200

* controller outputs as the run schedules them
${schedule}

* controller outputs reach the interface drivers through 500 ohm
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
r_len len_o len_i 500

xtop in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi clk a_en_i wr_i rd0_i rd1_i
+ rd2_i rd3_i rd4_i rd5_i rd6_i rd7_i rd8_i rd9_i rd10_i rd11_i pre_i go_i len_i
+ trim_dac0_i trim_dac1_i trim_dac2_i trim_dac3_i trim_dac4_i trim_dac5_i trim_dac6_i
+ trim_dac7_i cmp vdda 0 vccd 0 mr_top

.control
set num_threads=1
save ${probes}
tran 0.5n ${stop_ns}n 0 5n
rusage tranpoints traniter trantime
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ${name}.txt ${probes}
.endc
.end
