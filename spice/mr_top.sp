* modramp analog top: core, ramp, comparator, bias and the controller interface

.subckt mr_top in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi clk a_en wr rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 pre go len t0 t1 t2 t3 t4 t5 t6 t7 cmp vdda vssa vccd vssd

* interface drivers on the controller supply
xd_wr wr vssd vssd vccd vccd wr_a sky130_fd_sc_hd__buf_2
xd_pre pre vssd vssd vccd vccd pre_a sky130_fd_sc_hd__buf_2
xd_go go vssd vssd vccd vccd go_a sky130_fd_sc_hd__buf_2
xd_rd0 rd0 vssd vssd vccd vccd rd0_a sky130_fd_sc_hd__buf_2
xd_rd1 rd1 vssd vssd vccd vccd rd1_a sky130_fd_sc_hd__buf_2
xd_rd2 rd2 vssd vssd vccd vccd rd2_a sky130_fd_sc_hd__buf_2
xd_rd3 rd3 vssd vssd vccd vccd rd3_a sky130_fd_sc_hd__buf_2
xd_rd4 rd4 vssd vssd vccd vccd rd4_a sky130_fd_sc_hd__buf_2
xd_rd5 rd5 vssd vssd vccd vccd rd5_a sky130_fd_sc_hd__buf_2
xd_rd6 rd6 vssd vssd vccd vccd rd6_a sky130_fd_sc_hd__buf_2
xd_rd7 rd7 vssd vssd vccd vccd rd7_a sky130_fd_sc_hd__buf_2
xd_rd8 rd8 vssd vssd vccd vccd rd8_a sky130_fd_sc_hd__buf_2
xd_rd9 rd9 vssd vssd vccd vccd rd9_a sky130_fd_sc_hd__buf_2
xd_rd10 rd10 vssd vssd vccd vccd rd10_a sky130_fd_sc_hd__buf_2
xd_rd11 rd11 vssd vssd vccd vccd rd11_a sky130_fd_sc_hd__buf_2
xd_t0 t0 vssd vssd vccd vccd t0_a sky130_fd_sc_hd__buf_2
xd_t1 t1 vssd vssd vccd vccd t1_a sky130_fd_sc_hd__buf_2
xd_t2 t2 vssd vssd vccd vccd t2_a sky130_fd_sc_hd__buf_2
xd_t3 t3 vssd vssd vccd vccd t3_a sky130_fd_sc_hd__buf_2
xd_t4 t4 vssd vssd vccd vccd t4_a sky130_fd_sc_hd__buf_2
xd_t5 t5 vssd vssd vccd vccd t5_a sky130_fd_sc_hd__buf_2
xd_t6 t6 vssd vssd vccd vccd t6_a sky130_fd_sc_hd__buf_2
xd_t7 t7 vssd vssd vccd vccd t7_a sky130_fd_sc_hd__buf_2
xd_pd a_en vssd vssd vccd vccd pd_a sky130_fd_sc_hd__inv_2
xd_cmp cmp_a vssd vssd vccd vccd cmp sky130_fd_sc_hd__buf_2

xbias pd_a ib_buf ib_comp ib_ramp vdda vssa mr_bias
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi wr_a rd0_a rd1_a rd2_a rd3_a rd4_a rd5_a rd6_a rd7_a rd8_a rd9_a rd10_a rd11_a pre_a pd_a ib_buf vbuf bus vdda vssa mr_core
xramp vref_lo vref_hi go_a pre_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a vi vi ramp ib_ramp pd_a vdda vssa mr_ramp
xcomp ramp vbuf clk_latch cmp_a ib_comp pd_a vdda vssa mr_comp

* vbuf hold capacitor, limits the buffer's noise bandwidth
xcvbuf vbuf vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

* Latch clock, held low between ramps too, since the regenerating latch costs
* most of a capture's time points. These cells come last, so that the blocks
* above keep their mismatch draws.
xd_len len vssd vssd vccd vccd len_a sky130_fd_sc_hd__buf_2
xd_clk_latch clk a_en len_a vssd vssd vccd vccd clk_latch sky130_fd_sc_hd__and3_2

* estimated wire loads
cw_ramp ramp vssa 20f
cw_vbuf vbuf vssa 20f
cw_clk_latch clk_latch vssa 10f
cw_cmp cmp_a vssa 5f
cw_wr wr_a vssa 5f
cw_pre pre_a vssa 5f
cw_go go_a vssa 5f
cw_len len_a vssa 5f
cw_rd0 rd0_a vssa 5f
cw_rd1 rd1_a vssa 5f
cw_rd2 rd2_a vssa 5f
cw_rd3 rd3_a vssa 5f
cw_rd4 rd4_a vssa 5f
cw_rd5 rd5_a vssa 5f
cw_rd6 rd6_a vssa 5f
cw_rd7 rd7_a vssa 5f
cw_rd8 rd8_a vssa 5f
cw_rd9 rd9_a vssa 5f
cw_rd10 rd10_a vssa 5f
cw_rd11 rd11_a vssa 5f
cw_t0 t0_a vssa 5f
cw_t1 t1_a vssa 5f
cw_t2 t2_a vssa 5f
cw_t3 t3_a vssa 5f
cw_t4 t4_a vssa 5f
cw_t5 t5_a vssa 5f
cw_t6 t6_a vssa 5f
cw_t7 t7_a vssa 5f
cw_pd pd_a vssa 5f
.ends mr_top
