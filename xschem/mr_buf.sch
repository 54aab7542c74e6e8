v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mr_buf: folded cascode bus buffer, pfet_01v8_lvt pair with its n-well on the common source, NMOS cascodes biased from a replica stack} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {W/L 40/1: ib diode, 10 uA at low overdrive so the tail stays saturated} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 400 0 0 {name=l6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 400 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {pd inverter, minimum size} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} -20 600 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 600 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {pd inverter, minimum size} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPS1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 280 370 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 400 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {minimum size: ib to vdda in power-down} 300 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPS2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 400 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 370 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 400 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {minimum size: mirror gate to vdda in power-down} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MPS3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 760 400 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 800 370 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 400 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {minimum size: vbpc to vdda in power-down} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNS1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 600 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 630 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 600 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {minimum size: vbn to vssa in power-down} 300 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNS2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l29 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 600 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 630 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 600 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {minimum size: vbnc to vssa in power-down} 560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPN W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 0 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 280 -30 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {W/L 40/1: 10 uA copy of ib into the vbn diode} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MNB W=114 L=1 nf=1 mult=1 ad=33.06 as=33.06 pd=228.58 ps=228.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 200 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 230 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {W/L 114/1: 10 uA diode at the sinks' current density} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPNC W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 0 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 -30 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {W/L 40/1: 10 uA copy of ib into the vbnc replica} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MNR2 W=125 L=1 nf=1 mult=1 ad=36.25 as=36.25 pd=250.58 ps=250.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 200 0 0 {name=l46 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 230 0 1 {name=l47 sig_type=std_logic lab=rx}
C {lab_pin.sym} 540 200 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {W/L 125/1: cascode replica at MN6's current density (10 uA against 16 uA)} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNR1 W=24 L=3 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 sig_type=std_logic lab=rx}
C {lab_pin.sym} 500 800 0 0 {name=l102 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 830 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 800 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {W/L 24/3: sink replica in triode under MNR2, puts rx (and so f1, f2) near 0.1 V, rising with temperature} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPC W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 -30 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 0 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {W/L 2/2: vbpc low enough for 0.25 V across MP7 and MP8} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MNP W=114 L=1 nf=1 mult=1 ad=33.06 as=33.06 pd=228.58 ps=228.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 760 200 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 200 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {W/L 114/1: 10 uA copy of vbn for vbpc} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPT W=96 L=1 nf=1 mult=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l57 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1280 0 0 0 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1320 -30 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 0 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {W/L 96/1: 24 uA tail, below the 28 uA sinks so a slewing pair cannot starve a cascode; 0.25 V across it at 0.72 V in, ss_cold} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MP1 W=120 L=1 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l61 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1280 200 0 0 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 170 0 1 {name=l63 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1320 200 0 1 {name=l64 sig_type=std_logic lab=cs}
T {W/L 120/1 lvt: gate area kept small, its charge moves onto the floating bus as cs settles; n-well on cs} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 200 0 0 {name=MP2 W=120 L=1 nf=1 mult=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l65 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1540 200 0 0 {name=l66 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1580 170 0 1 {name=l67 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1580 200 0 1 {name=l68 sig_type=std_logic lab=cs}
T {W/L 120/1 lvt: matches MP1; n-well on cs} 1600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MP7 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l69 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2060 0 0 0 {name=l70 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2100 -30 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2100 0 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {W/L 20/1: 16 uA mirror, small so its pole stays well above the UGF} 2120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MP8 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 30 0 1 {name=l73 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2320 0 0 0 {name=l74 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2360 -30 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 0 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {W/L 20/1: matches MP7} 2380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=MP9 W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l77 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2060 200 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2100 170 0 1 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2100 200 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {W/L 32/0.5: PMOS cascode, short for a high pole at y1} 2120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=MP10 W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 230 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 200 0 0 {name=l82 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2360 170 0 1 {name=l83 sig_type=std_logic lab=y2}
C {lab_pin.sym} 2360 200 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {W/L 32/0.5: PMOS cascode, short for a high pole at y2} 2380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MN5 W=200 L=1 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l85 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2060 400 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2100 430 0 1 {name=l87 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2100 400 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {W/L 200/1: 16 uA cascode near weak inversion; longer costs phase margin at f1 and f2} 2120 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 400 0 0 {name=MN6 W=200 L=1 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 370 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 2320 400 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2360 430 0 1 {name=l91 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2360 400 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {W/L 200/1: matches MN5} 2380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MN3 W=320 L=1 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l93 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2060 600 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 630 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2100 600 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {W/L 320/1: 28 uA sink near weak inversion, saturated with 0.1 V across it; L = 1 keeps vbn quick at a wake} 2120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MN4 W=320 L=1 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 570 0 1 {name=l97 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2320 600 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2360 630 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2360 600 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {W/L 320/1: matches MN3} 2380 640 0 0 0.2 0.2 {}
