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
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=vn}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M2_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 520 0 0 1 {name=l10 lab=vn}
C {lab_pin.sym} 560 30 0 0 {name=l11 lab=vr}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=M2_3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=vn}
C {lab_pin.sym} 760 30 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M2_4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=vn}
C {lab_pin.sym} 960 30 0 0 {name=l19 lab=vr}
C {lab_pin.sym} 960 0 0 0 {name=l20 lab=vssa}
T {4 x W/L 2/2: K = 4 against M1.
Each drawn unit is its own instance, because the kit gives a W=2 device
less current a micron than a W=8 one.} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 0 0 0 {name=R1 L=36.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 lab=vr}
C {lab_pin.sym} 1280 30 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 1260 0 0 1 {name=l23 lab=vssa}
T {W/L 0.69/36.5: about 17.7 kOhm sets 5 uA in M1
and 10 uA at each output at tt. The length
is set on the W=2 units, which need
less resistance than W=8 devices for the same current.} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=M3_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 1600 0 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1640 30 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 1640 0 0 0 {name=l27 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M3_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} 1800 0 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1840 30 0 0 {name=l30 lab=vn}
C {lab_pin.sym} 1840 0 0 0 {name=l31 lab=vdda}
T {2 x W/L 2/2: 1:1 mirror into M1} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M4_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 2140 0 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 2180 30 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 2180 0 0 0 {name=l35 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2360 0 0 0 {name=M4_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -30 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 2340 0 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 2380 30 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 2380 0 0 0 {name=l39 lab=vdda}
T {2 x W/L 2/2: PMOS diode of the loop} 2200 40 0 0 0.2 0.2 {}
T {outputs} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M5_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l40 lab=ib_buf}
C {lab_pin.sym} -20 380 0 1 {name=l41 lab=vn}
C {lab_pin.sym} 20 410 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 20 380 0 0 {name=l43 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M5_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l44 lab=ib_buf}
C {lab_pin.sym} 180 380 0 1 {name=l45 lab=vn}
C {lab_pin.sym} 220 410 0 0 {name=l46 lab=vssa}
C {lab_pin.sym} 220 380 0 0 {name=l47 lab=vssa}
T {2 x W/L 2/2: 2 x M1, 10 uA sink} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 380 0 0 {name=M6_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 350 0 0 {name=l48 lab=ib_comp}
C {lab_pin.sym} 520 380 0 1 {name=l49 lab=vn}
C {lab_pin.sym} 560 410 0 0 {name=l50 lab=vssa}
C {lab_pin.sym} 560 380 0 0 {name=l51 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 740 380 0 0 {name=M6_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 350 0 0 {name=l52 lab=ib_comp}
C {lab_pin.sym} 720 380 0 1 {name=l53 lab=vn}
C {lab_pin.sym} 760 410 0 0 {name=l54 lab=vssa}
C {lab_pin.sym} 760 380 0 0 {name=l55 lab=vssa}
T {2 x W/L 2/2: 2 x M1, 10 uA sink} 580 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 380 0 0 {name=M7_1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l56 lab=ib_ramp}
C {lab_pin.sym} 1060 380 0 1 {name=l57 lab=vn}
C {lab_pin.sym} 1100 410 0 0 {name=l58 lab=vssa}
C {lab_pin.sym} 1100 380 0 0 {name=l59 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1280 380 0 0 {name=M7_2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 0 {name=l60 lab=ib_ramp}
C {lab_pin.sym} 1260 380 0 1 {name=l61 lab=vn}
C {lab_pin.sym} 1300 410 0 0 {name=l62 lab=vssa}
C {lab_pin.sym} 1300 380 0 0 {name=l63 lab=vssa}
T {2 x W/L 2/2: 2 x M1, 10 uA sink} 1120 420 0 0 0.2 0.2 {}
T {start-up} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} -20 760 0 1 {name=l65 lab=kick}
C {lab_pin.sym} 20 790 0 0 {name=l66 lab=vssa}
C {lab_pin.sym} 20 760 0 0 {name=l67 lab=vssa}
T {W/L 0.42/1: pulls vbp down until vn is up} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M9 L=6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 790 0 0 {name=l68 lab=kick}
C {lab_pin.sym} 320 760 0 1 {name=l69 lab=pd}
C {lab_pin.sym} 360 730 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 360 760 0 0 {name=l71 lab=vdda}
T {W/L 0.42/6: weak pull-up, about 1 uA} 380 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 760 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 730 0 0 {name=l72 lab=kick}
C {lab_pin.sym} 660 760 0 1 {name=l73 lab=vn}
C {lab_pin.sym} 700 790 0 0 {name=l74 lab=vssa}
C {lab_pin.sym} 700 760 0 0 {name=l75 lab=vssa}
T {W/L 2/1: senses vn, overrides M9 once running} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 760 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 730 0 0 {name=l76 lab=kick}
C {lab_pin.sym} 1000 760 0 1 {name=l77 lab=pd}
C {lab_pin.sym} 1040 790 0 0 {name=l78 lab=vssa}
C {lab_pin.sym} 1040 760 0 0 {name=l79 lab=vssa}
T {W/L 0.42/0.15: holds kick low in power-down} 1060 800 0 0 0.2 0.2 {}
T {power-down} 0 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l80 lab=pd_b}
C {lab_pin.sym} -20 1140 0 1 {name=l81 lab=pd}
C {lab_pin.sym} 20 1110 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 20 1140 0 0 {name=l83 lab=vdda}
T {W/L 0.84/0.15: pd inverter} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1140 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1110 0 0 {name=l84 lab=pd_b}
C {lab_pin.sym} 320 1140 0 1 {name=l85 lab=pd}
C {lab_pin.sym} 360 1170 0 0 {name=l86 lab=vssa}
C {lab_pin.sym} 360 1140 0 0 {name=l87 lab=vssa}
T {W/L 0.42/0.15: pd inverter} 380 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1140 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 660 1140 0 1 {name=l89 lab=pd_b}
C {lab_pin.sym} 700 1110 0 0 {name=l90 lab=vdda}
C {lab_pin.sym} 700 1140 0 0 {name=l91 lab=vdda}
T {W/L 1/0.15: parks vbp at vdda} 720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1140 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1110 0 0 {name=l92 lab=vn}
C {lab_pin.sym} 1000 1140 0 1 {name=l93 lab=pd}
C {lab_pin.sym} 1040 1170 0 0 {name=l94 lab=vssa}
C {lab_pin.sym} 1040 1140 0 0 {name=l95 lab=vssa}
T {W/L 1/0.15: parks vn at vssa} 1060 1180 0 0 0.2 0.2 {}
