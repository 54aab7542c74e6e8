v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {W/L 1/0.15: pd inverter, light load} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNI1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 230 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {W/L 0.5/0.15: pd inverter} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPI2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=gob}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=go}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {W/L 2/0.15: drives reset, steering and kick} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNI2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=gob}
C {lab_pin.sym} 320 230 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 200 0 0 {name=l15 sig_type=std_logic lab=go}
C {lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: fast falling gob for the kick} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {W/L 8/1: 10 uA diode, low overdrive} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPBU W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 230 0 1 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 200 0 0 {name=l23 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {W/L 0.5/0.15: ib to vdda in power-down} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPT W=3.2 L=1 nf=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 30 0 1 {name=l26 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 880 0 0 0 {name=l27 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {W/L 3.2/1: 4 uA, ratio 0.4 to MPB} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 920 230 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 200 0 0 {name=l31 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {W/L 2/1: 4 uA diode for tail and cascode bias} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNBD W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l33 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 920 430 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 400 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {W/L 0.5/0.15: tail off in power-down} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNT1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 sig_type=std_logic lab=vs1}
C {lab_pin.sym} 1220 430 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 400 0 0 {name=l39 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {W/L 1/1: 2 uA half tail, copy of MNB} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNT2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l41 sig_type=std_logic lab=vs2}
C {lab_pin.sym} 1520 430 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 400 0 0 {name=l43 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1520 400 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {W/L 1/1: 2 uA half tail, copy of MNB} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 600 0 0 {name=RD W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 570 0 1 {name=l45 sig_type=std_logic lab=vs1}
C {lab_pin.sym} 1350 630 0 1 {name=l46 sig_type=std_logic lab=vs2}
C {lab_pin.sym} 1330 600 0 0 {name=l47 sig_type=std_logic lab=vssa}
T {about 500 kOhm: degenerates the pair to about 4 uS} 1390 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l48 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 230 0 1 {name=l49 sig_type=std_logic lab=vs1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 200 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {W/L 4/1: input pair, weak inversion, low Vgs at 0.8 V} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l52 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 1520 230 0 1 {name=l53 sig_type=std_logic lab=vs2}
C {lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=vref_hi}
C {lab_pin.sym} 1520 200 0 1 {name=l55 sig_type=std_logic lab=vssa}
T {W/L 4/1: input pair, gate only on vref_hi} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 0 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {W/L 2/1: mirror load} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 30 0 1 {name=l61 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 0 0 1 {name=l63 sig_type=std_logic lab=vdda}
T {W/L 2/1: mirror load} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPOU W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 30 0 1 {name=l65 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1820 0 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {W/L 0.5/0.15: loop off in power-down} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CC model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l68 sig_type=std_logic lab=vi_o}
C {lab_pin.sym} 1800 330 0 1 {name=l69 sig_type=std_logic lab=vdda}
T {dominant pole on vi_o, large against the gates on vi_g} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -300 0 0 {name=RSP W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 -270 0 1 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2080 -300 0 0 {name=l72 sig_type=std_logic lab=vssa}
T {about 25 kOhm: lowers the gain of MP} 2140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MP W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l73 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 30 0 1 {name=l74 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2080 0 0 0 {name=l75 sig_type=std_logic lab=vi_g}
C {lab_pin.sym} 2120 0 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {W/L 2/2 lvt: 3.5 uA, vi_g stays above the pair at ss_cold} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 300 0 0 {name=R W=0.69 L=472 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 1 {name=l77 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2300 330 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2280 300 0 0 {name=l79 sig_type=std_logic lab=vssa}
T {about 230 kOhm: 3.5 uA at 0.8 V, slope follows 1/(R Cr)} 2340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=RSC W=0.69 L=52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2400 -270 0 1 {name=l81 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2380 -300 0 0 {name=l82 sig_type=std_logic lab=vssa}
T {about 25 kOhm: same as RSP} 2440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MC W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l83 sig_type=std_logic lab=sc}
C {lab_pin.sym} 2420 30 0 1 {name=l84 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2380 0 0 0 {name=l85 sig_type=std_logic lab=vi_g}
C {lab_pin.sym} 2420 0 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {W/L 2/2 lvt: 3.5 uA copy of MP} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MNVD W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l559 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2720 430 0 1 {name=l560 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2680 400 0 0 {name=l561 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 400 0 1 {name=l562 sig_type=std_logic lab=vssa}
T {W/L 0.5/0.15: DAC off in power-down} 2740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 7400 0 0 {name=MND W=58.5 L=1 nf=1 mult=1 ad=8.41 as=8.555 pd=91.64 ps=93.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 7370 0 1 {name=l10001 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 7430 0 1 {name=l10002 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 7400 0 0 {name=l10003 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 7400 0 1 {name=l10004 sig_type=std_logic lab=vssa}
T {W/L 58.5/1: diode, 117 times the DAC unit 0.5/1, drawn as fingers} 340 7440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 8600 0 0 {name=MNF W=115 L=1 nf=1 mult=1 ad=16.67 as=16.82 pd=181.7 ps=183.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 8570 0 1 {name=l10005 sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 8630 0 1 {name=l10006 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 8600 0 0 {name=l10007 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 8600 0 1 {name=l10008 sig_type=std_logic lab=vssa}
T {W/L 115/1: fixed 230 units, code 0 at 0.65 and 255 at 1.34 of code 128, reaches nominal at ss_cold and ff_hot} 340 8640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MU0 W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l10009 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 1130 0 1 {name=l10010 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1100 0 0 {name=l10011 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 1100 0 1 {name=l10012 sig_type=std_logic lab=vssa}
T {W/L 0.5/1: bit 0, 1 unit of 0.5/1} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MU1 W=1 L=1 nf=1 mult=1 ad=0.145 as=0.29 pd=1.58 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l10013 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 1730 0 1 {name=l10014 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 1700 0 0 {name=l10015 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 1700 0 1 {name=l10016 sig_type=std_logic lab=vssa}
T {W/L 1/1: bit 1, 2 units of 0.5/1} 340 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2300 0 0 {name=MU2 W=2 L=1 nf=1 mult=1 ad=0.29 as=0.435 pd=3.16 ps=4.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l10017 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 2330 0 1 {name=l10018 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 2300 0 0 {name=l10019 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 2300 0 1 {name=l10020 sig_type=std_logic lab=vssa}
T {W/L 2/1: bit 2, 4 units of 0.5/1} 340 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2900 0 0 {name=MU3 W=4 L=1 nf=1 mult=1 ad=0.58 as=0.725 pd=6.32 ps=7.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2870 0 1 {name=l10021 sig_type=std_logic lab=d3}
C {lab_pin.sym} 320 2930 0 1 {name=l10022 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 2900 0 0 {name=l10023 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 2900 0 1 {name=l10024 sig_type=std_logic lab=vssa}
T {W/L 4/1: bit 3, 8 units of 0.5/1} 340 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3500 0 0 {name=MU4 W=8 L=1 nf=1 mult=1 ad=1.16 as=1.305 pd=12.64 ps=14.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 0 1 {name=l10025 sig_type=std_logic lab=d4}
C {lab_pin.sym} 320 3530 0 1 {name=l10026 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 3500 0 0 {name=l10027 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 3500 0 1 {name=l10028 sig_type=std_logic lab=vssa}
T {W/L 8/1: bit 4, 16 units of 0.5/1} 340 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4100 0 0 {name=MU5 W=16 L=1 nf=1 mult=1 ad=2.32 as=2.465 pd=25.28 ps=26.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4070 0 1 {name=l10029 sig_type=std_logic lab=d5}
C {lab_pin.sym} 320 4130 0 1 {name=l10030 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 4100 0 0 {name=l10031 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 4100 0 1 {name=l10032 sig_type=std_logic lab=vssa}
T {W/L 16/1: bit 5, 32 units of 0.5/1} 340 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4700 0 0 {name=MU6 W=32 L=1 nf=1 mult=1 ad=4.64 as=4.785 pd=50.56 ps=52.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4670 0 1 {name=l10033 sig_type=std_logic lab=d6}
C {lab_pin.sym} 320 4730 0 1 {name=l10034 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 4700 0 0 {name=l10035 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 4700 0 1 {name=l10036 sig_type=std_logic lab=vssa}
T {W/L 32/1: bit 6, 64 units of 0.5/1} 340 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 5300 0 0 {name=MU7 W=64 L=1 nf=1 mult=1 ad=9.28 as=9.425 pd=101.1 ps=102.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5270 0 1 {name=l10037 sig_type=std_logic lab=d7}
C {lab_pin.sym} 320 5330 0 1 {name=l10038 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 5300 0 0 {name=l10039 sig_type=std_logic lab=vn}
C {lab_pin.sym} 320 5300 0 1 {name=l10040 sig_type=std_logic lab=vssa}
T {W/L 64/1: bit 7, 128 units of 0.5/1} 340 5340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 6400 0 0 {name=MPD W=26 L=2 nf=1 mult=1 ad=3.77 as=4.06 pd=33.54 ps=36.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 6370 0 1 {name=l10041 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 6430 0 1 {name=l10042 sig_type=std_logic lab=vp}
C {lab_pin.sym} 280 6400 0 0 {name=l10043 sig_type=std_logic lab=vp}
C {lab_pin.sym} 320 6400 0 1 {name=l10044 sig_type=std_logic lab=vdda}
T {W/L 26/2: diode, 26 times MPO drawn as fingers, code 128 about 1.08 of nominal at tt} 340 6440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l1759 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1030 0 1 {name=l1760 sig_type=std_logic lab=d0}
C {lab_pin.sym} -20 1000 0 0 {name=l1761 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 1000 0 1 {name=l1762 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 0 switch, under 15 mV drop} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l1767 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1630 0 1 {name=l1768 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 1600 0 0 {name=l1769 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 1600 0 1 {name=l1770 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 1 switch, under 15 mV drop} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l1779 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 2230 0 1 {name=l1780 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 2200 0 0 {name=l1781 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 2200 0 1 {name=l1782 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 2 switch, under 15 mV drop} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l1799 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 2830 0 1 {name=l1800 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 2800 0 0 {name=l1801 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 2800 0 1 {name=l1802 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 3 switch, under 15 mV drop} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l1835 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 3430 0 1 {name=l1836 sig_type=std_logic lab=d4}
C {lab_pin.sym} -20 3400 0 0 {name=l1837 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 3400 0 1 {name=l1838 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 4 switch, under 15 mV drop} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l1903 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 4030 0 1 {name=l1904 sig_type=std_logic lab=d5}
C {lab_pin.sym} -20 4000 0 0 {name=l1905 sig_type=std_logic lab=t5}
C {lab_pin.sym} 20 4000 0 1 {name=l1906 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 5 switch, under 15 mV drop} 40 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=MS6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l2035 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 4630 0 1 {name=l2036 sig_type=std_logic lab=d6}
C {lab_pin.sym} -20 4600 0 0 {name=l2037 sig_type=std_logic lab=t6}
C {lab_pin.sym} 20 4600 0 1 {name=l2038 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 6 switch, under 15 mV drop} 40 4640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5200 0 0 {name=MS7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l2295 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 5230 0 1 {name=l2296 sig_type=std_logic lab=d7}
C {lab_pin.sym} -20 5200 0 0 {name=l2297 sig_type=std_logic lab=t7}
C {lab_pin.sym} 20 5200 0 1 {name=l2298 sig_type=std_logic lab=vssa}
T {W/L 1/0.15: bit 7 switch, under 15 mV drop} 40 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 200 0 0 {name=MPVU W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l2947 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3320 230 0 1 {name=l2948 sig_type=std_logic lab=vp}
C {lab_pin.sym} 3280 200 0 0 {name=l2949 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3320 200 0 1 {name=l2950 sig_type=std_logic lab=vdda}
T {W/L 0.5/0.15: mirror off in power-down} 3340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPO W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l2951 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3620 30 0 1 {name=l2952 sig_type=std_logic lab=vk0}
C {lab_pin.sym} 3580 0 0 0 {name=l2953 sig_type=std_logic lab=vp}
C {lab_pin.sym} 3620 0 0 1 {name=l2954 sig_type=std_logic lab=vdda}
T {W/L 1/2: about 0.4 uA ramp current} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MPC W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l2955 sig_type=std_logic lab=vk0}
C {lab_pin.sym} 3620 230 0 1 {name=l2956 sig_type=std_logic lab=vk}
C {lab_pin.sym} 3580 200 0 0 {name=l2957 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3620 200 0 1 {name=l2958 sig_type=std_logic lab=vdda}
T {W/L 1/1: cascode for the ramp's linearity} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MPCB W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l2959 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3920 30 0 1 {name=l2960 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3880 0 0 0 {name=l2961 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3920 0 0 1 {name=l2962 sig_type=std_logic lab=vdda}
T {W/L 0.5/4: dense diode, MPO keeps about 0.25 V} 3940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MNCB W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l2963 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3920 230 0 1 {name=l2964 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3880 200 0 0 {name=l2965 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 3920 200 0 1 {name=l2966 sig_type=std_logic lab=vssa}
T {W/L 0.5/1: 1 uA for the cascode bias} 3940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 400 0 0 {name=MPCU W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 370 0 1 {name=l2967 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3920 430 0 1 {name=l2968 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3880 400 0 0 {name=l2969 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 3920 400 0 1 {name=l2970 sig_type=std_logic lab=vdda}
T {W/L 0.5/0.15: cascode off in power-down} 3940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPSO W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l2971 sig_type=std_logic lab=vk}
C {lab_pin.sym} 4220 30 0 1 {name=l2972 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 4180 0 0 0 {name=l2973 sig_type=std_logic lab=gob}
C {lab_pin.sym} 4220 0 0 1 {name=l2974 sig_type=std_logic lab=vdda}
T {W/L 1/0.15: current into Cr while go is high} 4240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=MPSD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l2975 sig_type=std_logic lab=vk}
C {lab_pin.sym} 4220 230 0 1 {name=l2976 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4180 200 0 0 {name=l2977 sig_type=std_logic lab=go}
C {lab_pin.sym} 4220 200 0 1 {name=l2978 sig_type=std_logic lab=vdda}
T {W/L 1/0.15: current dumped while go is low} 4240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=MRS W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l2979 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 4520 230 0 1 {name=l2980 sig_type=std_logic lab=vref_lo}
C {lab_pin.sym} 4480 200 0 0 {name=l2981 sig_type=std_logic lab=gob}
C {lab_pin.sym} 4520 200 0 1 {name=l2982 sig_type=std_logic lab=vssa}
T {W/L 4/0.15: reset to vref_lo within 3 cycles} 4540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 200 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 170 0 1 {name=l2983 sig_type=std_logic lab=gob}
C {lab_pin.sym} 4800 230 0 1 {name=l2984 sig_type=std_logic lab=ramp}
T {about 50 fF: kick on release, start about 12 LSB below vref_lo} 4840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 200 0 0 {name=CR model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 170 0 1 {name=l2985 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 5100 230 0 1 {name=l2986 sig_type=std_logic lab=vssa}
T {4 pF ramp capacitor} 5140 240 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vref_lo}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vref_hi}
C {iopin.sym} -600 80 0 0 {name=p3 lab=go}
C {iopin.sym} -600 120 0 0 {name=p4 lab=t0}
C {iopin.sym} -600 160 0 0 {name=p5 lab=t1}
C {iopin.sym} -600 200 0 0 {name=p6 lab=t2}
C {iopin.sym} -600 240 0 0 {name=p7 lab=t3}
C {iopin.sym} -600 280 0 0 {name=p8 lab=t4}
C {iopin.sym} -600 320 0 0 {name=p9 lab=t5}
C {iopin.sym} -600 360 0 0 {name=p10 lab=t6}
C {iopin.sym} -600 400 0 0 {name=p11 lab=t7}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vi_o}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vi_g}
C {iopin.sym} -600 520 0 0 {name=p14 lab=ramp}
C {iopin.sym} -600 560 0 0 {name=p15 lab=ib}
C {iopin.sym} -600 600 0 0 {name=p16 lab=pd}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vdda}
C {iopin.sym} -600 680 0 0 {name=p18 lab=vssa}
