v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mr_cell: voltage-mode memory cell, storage node s} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 40 0 0 {name=p2 lab=bus}
C {iopin.sym} -400 80 0 0 {name=p3 lab=wr}
C {iopin.sym} -400 120 0 0 {name=p4 lab=wr_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=rd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=rd_b}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MW W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=wr}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {W/L 2/0.15: recovers 100 mV to 1/4 LSB in 380 ns at 0.8 V and ss_cold, within T_TRACK} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=wr_b}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: half-width dummy takes back the channel charge MW gives s} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSA model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
T {15.5 x 15.5: one 0.5 pF half, drawn opposite CSB about the array centre} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSB model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 30 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {15.5 x 15.5: second 0.5 pF half} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 30 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {9 x 9 (0.17 pF): holds in firm while wr falls, so MW splits its charge alike on every cell (vref_lo also carries the bus) and close to the half MD takes back} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=bus}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: read half of the gate, small so twelve cells add little to the bus} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MRP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 sig_type=std_logic lab=bus}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=rd_b}
C {lab_pin.sym} 320 330 0 1 {name=l19 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 300 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {W/L 1/0.15: pfet half carries the read near 0.8 V where MRN fades} 340 340 0 0 0.2 0.2 {}
