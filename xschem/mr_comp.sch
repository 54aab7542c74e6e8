v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 120 0 0 {name=p4 lab=out}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 200 0 0 {name=p6 lab=pd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vssa}
T {bias and power-down} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=12.5 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {W/L 12.5/0.5: 10 uA diode, low overdrive for tail headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2 L=0.5 W=112.5 nf=1 mult=1 ad=32.625 as=32.625 pd=225.58 ps=225.58 nrd=0.00258 nrs=0.00258 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdda}
T {W/L 112.5/0.5: 9 x M1, 90 uA tail, keeps the block near 150 uA} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=pd_b}
C {lab_pin.sym} 700 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vdda}
T {W/L 1/0.15: parks ib at vdda in power-down} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l13 lab=pd_b}
C {lab_pin.sym} 1000 0 0 1 {name=l14 lab=pd}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 1040 0 0 0 {name=l16 lab=vdda}
T {W/L 0.84/0.15: pd inverter} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l17 lab=pd_b}
C {lab_pin.sym} 1340 0 0 1 {name=l18 lab=pd}
C {lab_pin.sym} 1380 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=vssa}
T {W/L 0.42/0.15: pd inverter} 1400 40 0 0 0.2 0.2 {}
T {preamp} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=M6 L=0.5 W=120 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0.00242 nrs=0.00242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=da}
C {lab_pin.sym} -20 380 0 1 {name=l22 lab=ga}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 380 0 0 {name=l24 lab=tail}
T {W/L 120/0.5: weak inversion, tail keeps 0.25 V at 0.75 V in at ss_cold, gate on the shifted ramp} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 380 0 0 {name=M7 L=0.5 W=120 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0.00242 nrs=0.00242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l25 lab=db}
C {lab_pin.sym} 320 380 0 1 {name=l26 lab=gb}
C {lab_pin.sym} 360 350 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 360 380 0 0 {name=l28 lab=tail}
T {W/L 120/0.5: matched to M6, well on the common source} 380 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 380 0 0 {name=R1 W=1.41 L=23.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 350 0 0 {name=l29 lab=da}
C {lab_pin.sym} 680 410 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 660 380 0 1 {name=l31 lab=vssa}
T {W/L 1.41/23.02: about 5.45 kOhm, keeps the pair saturated at 0.15 V in at ff_hot. The kit draws no W=1, so W/L 1/16 became 1.41/23.02 with the same resistance} 720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 380 0 0 {name=R2 W=1.41 L=23.02 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 350 0 0 {name=l32 lab=db}
C {lab_pin.sym} 1020 410 0 0 {name=l33 lab=vssa}
C {lab_pin.sym} 1000 380 0 1 {name=l34 lab=vssa}
T {W/L 1.41/23.02: matched to R1} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 380 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=19.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 1360 350 0 0 {name=l35 lab=da}
C {lab_pin.sym} 1360 410 0 0 {name=l36 lab=vssa}
T {2 x W/L 30/19.18: about 2.3 pF, pole near 13 MHz, sets the noise bandwidth of the followers. The kit draws a MIM of 30 um at most, so 34/34 became two units with the same capacitance} 1400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 380 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=19.18 MF=2 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l37 lab=db}
C {lab_pin.sym} 1700 410 0 0 {name=l38 lab=vssa}
T {2 x W/L 30/19.18: matched to C1} 1740 420 0 0 0.2 0.2 {}
T {regenerative latch} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l39 lab=lt}
C {lab_pin.sym} -20 760 0 1 {name=l40 lab=clk}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 20 760 0 0 {name=l42 lab=vdda}
T {W/L 4/0.15: latch tail, on while clk is low} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M9 L=0.3 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 790 0 0 {name=l43 lab=xa}
C {lab_pin.sym} 320 760 0 1 {name=l44 lab=da}
C {lab_pin.sym} 360 730 0 0 {name=l45 lab=lt}
C {lab_pin.sym} 360 760 0 0 {name=l46 lab=vdda}
T {W/L 16/0.3: latch input, sized for its offset behind a preamp gain near 3} 380 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 760 0 0 {name=M10 L=0.3 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 790 0 0 {name=l47 lab=xb}
C {lab_pin.sym} 660 760 0 1 {name=l48 lab=db}
C {lab_pin.sym} 700 730 0 0 {name=l49 lab=lt}
C {lab_pin.sym} 700 760 0 0 {name=l50 lab=vdda}
T {W/L 16/0.3: latch input, matched to M9} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 0 0 {name=M11 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 790 0 0 {name=l51 lab=la}
C {lab_pin.sym} 1000 760 0 1 {name=l52 lab=lb}
C {lab_pin.sym} 1040 730 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 1040 760 0 0 {name=l54 lab=vdda}
T {W/L 4/0.3: cross-coupled pair, large for matching} 1060 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 760 0 0 {name=M12 L=0.3 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 790 0 0 {name=l55 lab=lb}
C {lab_pin.sym} 1340 760 0 1 {name=l56 lab=la}
C {lab_pin.sym} 1380 730 0 0 {name=l57 lab=xb}
C {lab_pin.sym} 1380 760 0 0 {name=l58 lab=vdda}
T {W/L 4/0.3: cross-coupled pair} 1400 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=M13 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 0 {name=l59 lab=la}
C {lab_pin.sym} 1680 760 0 1 {name=l60 lab=lb}
C {lab_pin.sym} 1720 790 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 1720 760 0 0 {name=l62 lab=vssa}
T {W/L 2/0.3: cross-coupled pair} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M14 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l63 lab=lb}
C {lab_pin.sym} -20 980 0 1 {name=l64 lab=la}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 20 980 0 0 {name=l66 lab=vssa}
T {W/L 2/0.3: cross-coupled pair} 40 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 980 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 950 0 0 {name=l67 lab=la}
C {lab_pin.sym} 320 980 0 1 {name=l68 lab=clk}
C {lab_pin.sym} 360 1010 0 0 {name=l69 lab=vssa}
C {lab_pin.sym} 360 980 0 0 {name=l70 lab=vssa}
T {W/L 0.5/0.15: reset while clk is high} 380 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 980 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 950 0 0 {name=l71 lab=lb}
C {lab_pin.sym} 660 980 0 1 {name=l72 lab=clk}
C {lab_pin.sym} 700 1010 0 0 {name=l73 lab=vssa}
C {lab_pin.sym} 700 980 0 0 {name=l74 lab=vssa}
T {W/L 0.5/0.15: reset while clk is high} 720 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 980 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 950 0 0 {name=l75 lab=xa}
C {lab_pin.sym} 1000 980 0 1 {name=l76 lab=clk}
C {lab_pin.sym} 1040 1010 0 0 {name=l77 lab=vssa}
C {lab_pin.sym} 1040 980 0 0 {name=l78 lab=vssa}
T {W/L 0.5/0.15: clears xa so no memory is left} 1060 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 980 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 950 0 0 {name=l79 lab=xb}
C {lab_pin.sym} 1340 980 0 1 {name=l80 lab=clk}
C {lab_pin.sym} 1380 1010 0 0 {name=l81 lab=vssa}
C {lab_pin.sym} 1380 980 0 0 {name=l82 lab=vssa}
T {W/L 0.5/0.15: clears xb so no memory is left} 1400 1020 0 0 0.2 0.2 {}
T {output latch} 0 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l83 lab=na}
C {lab_pin.sym} -20 1360 0 1 {name=l84 lab=lb}
C {lab_pin.sym} 20 1330 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 20 1360 0 0 {name=l86 lab=vdda}
T {W/L 2/0.15: NOR pull-up} 40 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1360 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1390 0 0 {name=l87 lab=q}
C {lab_pin.sym} 320 1360 0 1 {name=l88 lab=qb}
C {lab_pin.sym} 360 1330 0 0 {name=l89 lab=na}
C {lab_pin.sym} 360 1360 0 0 {name=l90 lab=vdda}
T {W/L 2/0.15: NOR pull-up} 380 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1360 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1330 0 0 {name=l91 lab=q}
C {lab_pin.sym} 660 1360 0 1 {name=l92 lab=lb}
C {lab_pin.sym} 700 1390 0 0 {name=l93 lab=vssa}
C {lab_pin.sym} 700 1360 0 0 {name=l94 lab=vssa}
T {W/L 0.5/0.15: NOR pull-down} 720 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1360 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1000 1360 0 1 {name=l96 lab=qb}
C {lab_pin.sym} 1040 1390 0 0 {name=l97 lab=vssa}
C {lab_pin.sym} 1040 1360 0 0 {name=l98 lab=vssa}
T {W/L 0.5/0.15: NOR pull-down} 1060 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1360 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1390 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 1340 1360 0 1 {name=l100 lab=la}
C {lab_pin.sym} 1380 1330 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 1380 1360 0 0 {name=l102 lab=vdda}
T {W/L 2/0.15: NOR pull-up} 1400 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1360 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1390 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 1680 1360 0 1 {name=l104 lab=q}
C {lab_pin.sym} 1720 1330 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 1720 1360 0 0 {name=l106 lab=vdda}
T {W/L 2/0.15: NOR pull-up} 1740 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l107 lab=qb}
C {lab_pin.sym} -20 1580 0 1 {name=l108 lab=la}
C {lab_pin.sym} 20 1610 0 0 {name=l109 lab=vssa}
C {lab_pin.sym} 20 1580 0 0 {name=l110 lab=vssa}
T {W/L 0.5/0.15: NOR pull-down} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1580 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1550 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 320 1580 0 1 {name=l112 lab=q}
C {lab_pin.sym} 360 1610 0 0 {name=l113 lab=vssa}
C {lab_pin.sym} 360 1580 0 0 {name=l114 lab=vssa}
T {W/L 0.5/0.15: NOR pull-down} 380 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1580 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1610 0 0 {name=l115 lab=out}
C {lab_pin.sym} 660 1580 0 1 {name=l116 lab=qb}
C {lab_pin.sym} 700 1550 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 700 1580 0 0 {name=l118 lab=vdda}
T {W/L 2/0.15: output inverter} 720 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1580 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1550 0 0 {name=l119 lab=out}
C {lab_pin.sym} 1000 1580 0 1 {name=l120 lab=qb}
C {lab_pin.sym} 1040 1610 0 0 {name=l121 lab=vssa}
C {lab_pin.sym} 1040 1580 0 0 {name=l122 lab=vssa}
T {W/L 1/0.15: output inverter} 1060 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1580 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 0 {name=l123 lab=qd}
C {lab_pin.sym} 1340 1580 0 1 {name=l124 lab=q}
C {lab_pin.sym} 1380 1550 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 1380 1580 0 0 {name=l126 lab=vdda}
T {W/L 2/0.15: dummy inverter, balances q against qb} 1400 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1580 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1550 0 0 {name=l127 lab=qd}
C {lab_pin.sym} 1680 1580 0 1 {name=l128 lab=q}
C {lab_pin.sym} 1720 1610 0 0 {name=l129 lab=vssa}
C {lab_pin.sym} 1720 1580 0 0 {name=l130 lab=vssa}
T {W/L 1/0.15: dummy inverter} 1740 1620 0 0 0.2 0.2 {}
T {input followers and shifters} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=M31 L=2 W=260 nf=1 mult=1 ad=75.4 as=75.4 pd=520.58 ps=520.58 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l131 lab=fa}
C {lab_pin.sym} -20 1960 0 1 {name=l132 lab=ib}
C {lab_pin.sym} 20 1930 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 20 1960 0 0 {name=l134 lab=vdda}
T {W/L 260/2: about 20 uA for follower and shifter, long for matching} 40 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1960 0 0 {name=M32 L=1 W=160 nf=1 mult=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 1990 0 0 {name=l135 lab=vssa}
C {lab_pin.sym} 320 1960 0 1 {name=l136 lab=inp}
C {lab_pin.sym} 360 1930 0 0 {name=l137 lab=fa}
C {lab_pin.sym} 360 1960 0 0 {name=l138 lab=fa}
T {W/L 160/1: ramp follower at constant current, large for matching} 380 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1960 0 0 {name=M33 L=1 W=160 nf=1 mult=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1990 0 0 {name=l139 lab=ga}
C {lab_pin.sym} 660 1960 0 1 {name=l140 lab=ga}
C {lab_pin.sym} 700 1930 0 0 {name=l141 lab=fa}
C {lab_pin.sym} 700 1960 0 0 {name=l142 lab=fa}
T {W/L 160/1: as M32, takes the follower's shift back off} 720 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1960 0 0 {name=M34 L=4 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1990 0 0 {name=l143 lab=vssa}
C {lab_pin.sym} 1000 1960 0 1 {name=l144 lab=nbias}
C {lab_pin.sym} 1040 1930 0 0 {name=l145 lab=ga}
C {lab_pin.sym} 1040 1960 0 0 {name=l146 lab=vssa}
T {W/L 32/4: 10 uA sink, saturated at 0.15 V, long for matching} 1060 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1960 0 0 {name=M35 L=0.5 W=12.5 nf=1 mult=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1990 0 0 {name=l147 lab=nbias}
C {lab_pin.sym} 1340 1960 0 1 {name=l148 lab=ib}
C {lab_pin.sym} 1380 1930 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 1380 1960 0 0 {name=l150 lab=vdda}
T {W/L 12.5/0.5: copy of M1 for the sinks} 1400 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1960 0 0 {name=M36 L=4 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 0 {name=l151 lab=vssa}
C {lab_pin.sym} 1680 1960 0 1 {name=l152 lab=nbias}
C {lab_pin.sym} 1720 1930 0 0 {name=l153 lab=nbias}
C {lab_pin.sym} 1720 1960 0 0 {name=l154 lab=vssa}
T {W/L 32/4: sink diode, matched to M34 and M39} 1740 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2180 0 0 {name=M37 L=2 W=260 nf=1 mult=1 ad=75.4 as=75.4 pd=520.58 ps=520.58 nrd=0.00112 nrs=0.00112 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l155 lab=fb}
C {lab_pin.sym} -20 2180 0 1 {name=l156 lab=ib}
C {lab_pin.sym} 20 2150 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 20 2180 0 0 {name=l158 lab=vdda}
T {W/L 260/2: matched to M31} 40 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2180 0 0 {name=M38 L=1 W=160 nf=1 mult=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 2210 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 320 2180 0 1 {name=l160 lab=inn}
C {lab_pin.sym} 360 2150 0 0 {name=l161 lab=fb}
C {lab_pin.sym} 360 2180 0 0 {name=l162 lab=fb}
T {W/L 160/1: matched to M32, keeps kickback off vbuf} 380 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2180 0 0 {name=M39 L=4 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2210 0 0 {name=l163 lab=vssa}
C {lab_pin.sym} 660 2180 0 1 {name=l164 lab=nbias}
C {lab_pin.sym} 700 2150 0 0 {name=l165 lab=gb}
C {lab_pin.sym} 700 2180 0 0 {name=l166 lab=vssa}
T {W/L 32/4: matched to M34} 720 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 2180 0 0 {name=M40 L=1 W=160 nf=1 mult=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nrd=0.00181 nrs=0.00181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 2210 0 0 {name=l167 lab=gb}
C {lab_pin.sym} 1000 2180 0 1 {name=l168 lab=gb}
C {lab_pin.sym} 1040 2150 0 0 {name=l169 lab=fb}
C {lab_pin.sym} 1040 2180 0 0 {name=l170 lab=fb}
T {W/L 160/1: matched to M33} 1060 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2180 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2210 0 0 {name=l171 lab=vssa}
C {lab_pin.sym} 1340 2180 0 1 {name=l172 lab=pd}
C {lab_pin.sym} 1380 2150 0 0 {name=l173 lab=nbias}
C {lab_pin.sym} 1380 2180 0 0 {name=l174 lab=vssa}
T {W/L 0.42/0.15: holds the sinks off in power-down} 1400 2220 0 0 0.2 0.2 {}
