v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=pd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=ib_buf}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ib_comp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ib_ramp}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vssa}
T {beta multiplier} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {W/L 2/2: 5 uA diode, long L for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vn}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vssa}
T {W/L 8/2: K = 4 against M1} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 0 0 0 {name=R1 W=1 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -30 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 680 30 0 0 {name=l10 lab=vssa}
C {lab_pin.sym} 660 0 0 1 {name=l11 lab=vssa}
T {W/L 1/62: about 20 kOhm sets 5 uA} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=vn}
C {lab_pin.sym} 1000 0 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1040 -30 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 1040 0 0 0 {name=l15 lab=vdda}
T {W/L 4/2: 1:1 mirror into M1} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1340 0 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1380 -30 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l19 lab=vdda}
T {W/L 4/2: PMOS diode of the loop} 1400 40 0 0 0.2 0.2 {}
T {outputs} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M5 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l20 lab=ib_buf}
C {lab_pin.sym} -20 380 0 1 {name=l21 lab=vn}
C {lab_pin.sym} 20 410 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 20 380 0 0 {name=l23 lab=vssa}
T {W/L 4/2: 2 x M1, 10 uA sink} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 380 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 350 0 0 {name=l24 lab=ib_comp}
C {lab_pin.sym} 320 380 0 1 {name=l25 lab=vn}
C {lab_pin.sym} 360 410 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 360 380 0 0 {name=l27 lab=vssa}
T {W/L 4/2: 2 x M1, 10 uA sink} 380 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 380 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 350 0 0 {name=l28 lab=ib_ramp}
C {lab_pin.sym} 660 380 0 1 {name=l29 lab=vn}
C {lab_pin.sym} 700 410 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 700 380 0 0 {name=l31 lab=vssa}
T {W/L 4/2: 2 x M1, 10 uA sink} 720 420 0 0 0.2 0.2 {}
T {start-up} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} -20 760 0 1 {name=l33 lab=kick}
C {lab_pin.sym} 20 790 0 0 {name=l34 lab=vssa}
C {lab_pin.sym} 20 760 0 0 {name=l35 lab=vssa}
T {W/L 0.42/1: pulls vbp down until vn is up} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M9 L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 790 0 0 {name=l36 lab=kick}
C {lab_pin.sym} 320 760 0 1 {name=l37 lab=pd}
C {lab_pin.sym} 360 730 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 360 760 0 0 {name=l39 lab=vdda}
T {W/L 0.42/6: weak pull-up, about 1 uA} 380 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 730 0 0 {name=l40 lab=kick}
C {lab_pin.sym} 660 760 0 1 {name=l41 lab=vn}
C {lab_pin.sym} 700 790 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 700 760 0 0 {name=l43 lab=vssa}
T {W/L 2/1: senses vn, overrides M9 once running} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 760 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 730 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 1000 760 0 1 {name=l45 lab=pd}
C {lab_pin.sym} 1040 790 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 1040 760 0 0 {name=l47 lab=vssa}
T {W/L 0.42/0.15: holds kick low in power-down} 1060 800 0 0 0.2 0.2 {}
T {power-down} 0 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l48 lab=pd_b}
C {lab_pin.sym} -20 1140 0 1 {name=l49 lab=pd}
C {lab_pin.sym} 20 1110 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 20 1140 0 0 {name=l51 lab=vdda}
T {W/L 0.84/0.15: pd inverter} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1140 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1110 0 0 {name=l52 lab=pd_b}
C {lab_pin.sym} 320 1140 0 1 {name=l53 lab=pd}
C {lab_pin.sym} 360 1170 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 360 1140 0 0 {name=l55 lab=vssa}
T {W/L 0.42/0.15: pd inverter} 380 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1140 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 660 1140 0 1 {name=l57 lab=pd_b}
C {lab_pin.sym} 700 1110 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 700 1140 0 0 {name=l59 lab=vdda}
T {W/L 1/0.15: parks vbp at vdda} 720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1140 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1110 0 0 {name=l60 lab=vn}
C {lab_pin.sym} 1000 1140 0 1 {name=l61 lab=pd}
C {lab_pin.sym} 1040 1170 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 1040 1140 0 0 {name=l63 lab=vssa}
T {W/L 1/0.15: parks vn at vssa} 1060 1180 0 0 0.2 0.2 {}
