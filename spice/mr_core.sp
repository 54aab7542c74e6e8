* modramp core: twelve memory cells on one bus, precharge, buffer and their drivers

* read driver: rd_b for the cell's pfet, rd for its nfet
.subckt mr_rdrv rd_in rd rd_b vdda vssa
xmap rd_b rd_in vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xman rd_b rd_in vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp rd rd_b vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn rd rd_b vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mr_rdrv

.subckt mr_core in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi wr_in rd_in0 rd_in1 rd_in2 rd_in3 rd_in4 rd_in5 rd_in6 rd_in7 rd_in8 rd_in9 rd_in10 rd_in11 pre_in pd ib vbuf bus vdda vssa

* cells 0 to 9 hold the rails, 10 and 11 the references
xc0 in0 bus wr wr_b rd0 rd_b0 vdda vssa mr_cell
xc1 in1 bus wr wr_b rd1 rd_b1 vdda vssa mr_cell
xc2 in2 bus wr wr_b rd2 rd_b2 vdda vssa mr_cell
xc3 in3 bus wr wr_b rd3 rd_b3 vdda vssa mr_cell
xc4 in4 bus wr wr_b rd4 rd_b4 vdda vssa mr_cell
xc5 in5 bus wr wr_b rd5 rd_b5 vdda vssa mr_cell
xc6 in6 bus wr wr_b rd6 rd_b6 vdda vssa mr_cell
xc7 in7 bus wr wr_b rd7 rd_b7 vdda vssa mr_cell
xc8 in8 bus wr wr_b rd8 rd_b8 vdda vssa mr_cell
xc9 in9 bus wr wr_b rd9 rd_b9 vdda vssa mr_cell
xc10 vref_lo bus wr wr_b rd10 rd_b10 vdda vssa mr_cell
xc11 vref_hi bus wr wr_b rd11 rd_b11 vdda vssa mr_cell

* drivers use hvt pfets, because pfet_01v8 at L = 0.15 leaks most of the power-down current at ff_hot

* shared write driver
* wr_b is taken from the driven wr line, so each dummy turns on just after its switch turns off
xmwap wr_n wr_in vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwan wr_n wr_in vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwbp wr wr_n vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwbn wr wr_n vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwcp wr_b wr vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwcn wr_b wr vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read drivers, one beside each cell
xr0 rd_in0 rd0 rd_b0 vdda vssa mr_rdrv
xr1 rd_in1 rd1 rd_b1 vdda vssa mr_rdrv
xr2 rd_in2 rd2 rd_b2 vdda vssa mr_rdrv
xr3 rd_in3 rd3 rd_b3 vdda vssa mr_rdrv
xr4 rd_in4 rd4 rd_b4 vdda vssa mr_rdrv
xr5 rd_in5 rd5 rd_b5 vdda vssa mr_rdrv
xr6 rd_in6 rd6 rd_b6 vdda vssa mr_rdrv
xr7 rd_in7 rd7 rd_b7 vdda vssa mr_rdrv
xr8 rd_in8 rd8 rd_b8 vdda vssa mr_rdrv
xr9 rd_in9 rd9 rd_b9 vdda vssa mr_rdrv
xr10 rd_in10 rd10 rd_b10 vdda vssa mr_rdrv
xr11 rd_in11 rd11 rd_b11 vdda vssa mr_rdrv

* bus precharge to vref_lo
xmpap pre_n pre_in vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpan pre_n pre_in vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpbp pre pre_n vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbn pre pre_n vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre bus pre vref_lo vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bus capacitor, sets Cb near 0.2 pF with the switch junctions and the buffer input
xcbus bus vssa sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1

* buffer in unity feedback
xbuf bus vbuf vbuf ib pd vdda vssa mr_buf

* estimated wire loads
cw_bus bus vssa 40f
cw_wr wr vssa 30f
cw_wr_b wr_b vssa 30f
cw_rd0 rd0 vssa 5f
cw_rd_b0 rd_b0 vssa 5f
cw_rd1 rd1 vssa 5f
cw_rd_b1 rd_b1 vssa 5f
cw_rd2 rd2 vssa 5f
cw_rd_b2 rd_b2 vssa 5f
cw_rd3 rd3 vssa 5f
cw_rd_b3 rd_b3 vssa 5f
cw_rd4 rd4 vssa 5f
cw_rd_b4 rd_b4 vssa 5f
cw_rd5 rd5 vssa 5f
cw_rd_b5 rd_b5 vssa 5f
cw_rd6 rd6 vssa 5f
cw_rd_b6 rd_b6 vssa 5f
cw_rd7 rd7 vssa 5f
cw_rd_b7 rd_b7 vssa 5f
cw_rd8 rd8 vssa 5f
cw_rd_b8 rd_b8 vssa 5f
cw_rd9 rd9 vssa 5f
cw_rd_b9 rd_b9 vssa 5f
cw_rd10 rd10 vssa 5f
cw_rd_b10 rd_b10 vssa 5f
cw_rd11 rd11 vssa 5f
cw_rd_b11 rd_b11 vssa 5f
cw_pre pre vssa 10f
cw_vbuf vbuf vssa 20f
.ends mr_core
