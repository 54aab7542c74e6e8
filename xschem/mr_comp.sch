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
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M2 L=0.5 W=125 nf=1 mult=1 ad=36.25 as=36.25 pd=250.58 ps=250.58 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdda}
T {W/L 125/0.5: 10 x M1, 100 uA tail} 380 40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=M6 L=0.5 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l21 lab=da}
C {lab_pin.sym} -20 380 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 380 0 0 {name=l24 lab=tail}
T {W/L 40/0.5: near weak inversion, keeps 0.2 V on the tail at 0.75 V in} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 380 0 0 {name=M7 L=0.5 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l25 lab=db}
C {lab_pin.sym} 320 380 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 360 350 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 360 380 0 0 {name=l28 lab=tail}
T {W/L 40/0.5: matched to M6, well on the common source} 380 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 380 0 0 {name=R1 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 350 0 0 {name=l29 lab=da}
C {lab_pin.sym} 680 410 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 660 380 0 1 {name=l31 lab=vssa}
T {W/L 1/24: about 8 kOhm, gain near 8, output near 0.4 V} 720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 380 0 0 {name=R2 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 350 0 0 {name=l32 lab=db}
C {lab_pin.sym} 1020 410 0 0 {name=l33 lab=vssa}
C {lab_pin.sym} 1000 380 0 1 {name=l34 lab=vssa}
T {W/L 1/24: matched to R1} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 380 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 350 0 0 {name=l35 lab=da}
C {lab_pin.sym} 1360 410 0 0 {name=l36 lab=vssa}
T {W/L 14/14: about 0.4 pF, pole near 50 MHz, soaks latch kickback} 1400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 380 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 0 {name=l37 lab=db}
C {lab_pin.sym} 1700 410 0 0 {name=l38 lab=vssa}
T {W/L 14/14: matched to C1} 1740 420 0 0 0.2 0.2 {}
T {regenerative latch} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l39 lab=lt}
C {lab_pin.sym} -20 760 0 1 {name=l40 lab=clk}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 20 760 0 0 {name=l42 lab=vdda}
T {W/L 4/0.15: latch tail, on while clk is low} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 790 0 0 {name=l43 lab=xa}
C {lab_pin.sym} 320 760 0 1 {name=l44 lab=da}
C {lab_pin.sym} 360 730 0 0 {name=l45 lab=lt}
C {lab_pin.sym} 360 760 0 0 {name=l46 lab=vdda}
T {W/L 4/0.15: latch input} 380 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 760 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 790 0 0 {name=l47 lab=xb}
C {lab_pin.sym} 660 760 0 1 {name=l48 lab=db}
C {lab_pin.sym} 700 730 0 0 {name=l49 lab=lt}
C {lab_pin.sym} 700 760 0 0 {name=l50 lab=vdda}
T {W/L 4/0.15: latch input} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 790 0 0 {name=l51 lab=la}
C {lab_pin.sym} 1000 760 0 1 {name=l52 lab=lb}
C {lab_pin.sym} 1040 730 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 1040 760 0 0 {name=l54 lab=vdda}
T {W/L 2/0.15: cross-coupled pair} 1060 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 760 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 790 0 0 {name=l55 lab=lb}
C {lab_pin.sym} 1340 760 0 1 {name=l56 lab=la}
C {lab_pin.sym} 1380 730 0 0 {name=l57 lab=xb}
C {lab_pin.sym} 1380 760 0 0 {name=l58 lab=vdda}
T {W/L 2/0.15: cross-coupled pair} 1400 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 760 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 0 {name=l59 lab=la}
C {lab_pin.sym} 1680 760 0 1 {name=l60 lab=lb}
C {lab_pin.sym} 1720 790 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 1720 760 0 0 {name=l62 lab=vssa}
T {W/L 1/0.15: cross-coupled pair} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l63 lab=lb}
C {lab_pin.sym} -20 980 0 1 {name=l64 lab=la}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 20 980 0 0 {name=l66 lab=vssa}
T {W/L 1/0.15: cross-coupled pair} 40 1020 0 0 0.2 0.2 {}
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
