v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/pw_bias.py; edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {opin.sym} -400 -360 0 0 {name=p2 lab=hold}
C {opin.sym} -400 -340 0 0 {name=p3 lab=holdo}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=isig}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=irep}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=ithr}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=iocp}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=ico}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=igen}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=iota}
C {iopin.sym} -400 -180 0 0 {name=p11 lab=iocn}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=ict}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=id0}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=id1}
C {iopin.sym} -400 -100 0 0 {name=p15 lab=id2}
C {iopin.sym} -400 -80 0 0 {name=p16 lab=id4}
C {iopin.sym} -400 -60 0 0 {name=p17 lab=ihy}
C {iopin.sym} -400 -40 0 0 {name=p18 lab=ibt}
C {iopin.sym} -400 -20 0 0 {name=p19 lab=ibo}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 units, 100 nA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=ng}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNC1 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {centre of 3x3 centroid} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPC2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=p2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNC2 L=1 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN2_0 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=rs}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {K = 8} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN2_1 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=n2}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN2_2 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=rs}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN2_3 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=rs}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2_4 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=rs}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN2_5 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=rs}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN2_6 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 1520 280 0 1 {name=l55 lab=rs}
C {lab_pin.sym} 1520 250 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=MN2_7 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 1780 250 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 1820 280 0 1 {name=l59 lab=rs}
C {lab_pin.sym} 1820 250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 250 0 0 {name=RREF W=0.35 L=86 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=l61 lab=rs}
C {lab_pin.sym} 2100 280 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2080 250 0 0 {name=l63 lab=VSS}
T {U_T ln K over 100 nA} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPSN L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l64 lab=vcn}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=VDD}
T {uncascoded feed, 50 nA} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNSD L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l68 lab=vcn}
C {lab_pin.sym} 280 500 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 320 530 0 1 {name=l70 lab=ns}
C {lab_pin.sym} 320 500 0 1 {name=l71 lab=VSS}
T {cascode density} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 500 0 0 {name=RSN W=0.35 L=380 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l72 lab=ns}
C {lab_pin.sym} 600 530 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l74 lab=VSS}
T {5.8 U_T across lower devices} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNSP L=5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 880 500 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 920 530 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l78 lab=VSS}
T {uncascoded feed, 50 nA} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPSD L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l79 lab=vcp}
C {lab_pin.sym} 1180 500 0 0 {name=l80 lab=vcp}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=ps}
C {lab_pin.sym} 1220 500 0 1 {name=l82 lab=VDD}
T {cascode density} 1140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 500 0 0 {name=RSP W=0.35 L=420 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1500 530 0 0 {name=l84 lab=ps}
C {lab_pin.sym} 1480 500 0 0 {name=l85 lab=VSS}
T {P cascodes need more} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MRN L=5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l86 lab=rn}
C {lab_pin.sym} 1780 500 0 0 {name=l87 lab=ng}
C {lab_pin.sym} 1820 530 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l89 lab=VSS}
T {cascoded N copy, 25 nA} 1740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MRNC L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l90 lab=sense}
C {lab_pin.sym} 2080 500 0 0 {name=l91 lab=vcn}
C {lab_pin.sym} 2120 530 0 1 {name=l92 lab=rn}
C {lab_pin.sym} 2120 500 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MRP L=10 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l94 lab=rp}
C {lab_pin.sym} -20 750 0 0 {name=l95 lab=pg}
C {lab_pin.sym} 20 720 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=VDD}
T {cascoded P copy, 12 nA} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MRPC L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 780 0 1 {name=l98 lab=sense}
C {lab_pin.sym} 280 750 0 0 {name=l99 lab=vcp}
C {lab_pin.sym} 320 720 0 1 {name=l100 lab=rp}
C {lab_pin.sym} 320 750 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MLK L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l102 lab=sense}
C {lab_pin.sym} 580 750 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 620 720 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l105 lab=VDD}
T {leakage pull-up, 1 nA at ff_hot} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 750 0 0 {name=CSU model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 900 780 0 0 {name=l107 lab=sense}
T {lifts sense with VDD} 840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MQP L=5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l108 lab=qp}
C {lab_pin.sym} 1180 750 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1220 720 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l111 lab=VDD}
T {cascoded P copy, 25 nA} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MQPC L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 780 0 1 {name=l112 lab=psense}
C {lab_pin.sym} 1480 750 0 0 {name=l113 lab=vcp}
C {lab_pin.sym} 1520 720 0 1 {name=l114 lab=qp}
C {lab_pin.sym} 1520 750 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MQN L=10 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l116 lab=qn}
C {lab_pin.sym} 1780 750 0 0 {name=l117 lab=ng}
C {lab_pin.sym} 1820 780 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1820 750 0 1 {name=l119 lab=VSS}
T {cascoded N copy, 12 nA} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MQNC L=1 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l120 lab=psense}
C {lab_pin.sym} 2080 750 0 0 {name=l121 lab=vcn}
C {lab_pin.sym} 2120 780 0 1 {name=l122 lab=qn}
C {lab_pin.sym} 2120 750 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CSP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l124 lab=psense}
C {lab_pin.sym} 0 1030 0 0 {name=l125 lab=VSS}
T {holds psense low as VDD rises} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MSIP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=kickb}
C {lab_pin.sym} 280 1000 0 0 {name=l127 lab=sense}
C {lab_pin.sym} 320 970 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 320 1000 0 1 {name=l129 lab=VDD}
T {detector inverters} 240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSIN L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l130 lab=kickb}
C {lab_pin.sym} 580 1000 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 620 1030 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPIP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=pkick}
C {lab_pin.sym} 880 1000 0 0 {name=l135 lab=psense}
C {lab_pin.sym} 920 970 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 920 1000 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MPIN L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l138 lab=pkick}
C {lab_pin.sym} 1180 1000 0 0 {name=l139 lab=psense}
C {lab_pin.sym} 1220 1030 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MSUN L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l143 lab=sense}
C {lab_pin.sym} 1520 1030 0 1 {name=l144 lab=ng}
C {lab_pin.sym} 1520 1000 0 1 {name=l145 lab=VSS}
T {kicks N gate line up} 1440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MSUV L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l146 lab=vcn}
C {lab_pin.sym} 1780 1000 0 0 {name=l147 lab=kickb}
C {lab_pin.sym} 1820 970 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l149 lab=VDD}
T {kicks N cascode line up} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MSUP L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l150 lab=pg}
C {lab_pin.sym} 2080 1000 0 0 {name=l151 lab=pkick}
C {lab_pin.sym} 2120 1030 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l153 lab=VSS}
T {kicks P gate line down} 2040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MSUC L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l154 lab=vcp}
C {lab_pin.sym} -20 1250 0 0 {name=l155 lab=pkick}
C {lab_pin.sym} 20 1280 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l157 lab=VSS}
T {kicks P cascode line down} -60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MHP L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=l158 lab=hc}
C {lab_pin.sym} 280 1250 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 320 1220 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 320 1250 0 1 {name=l161 lab=VDD}
T {about 4 nA into 0.15 pF, 20 to 30 us} 240 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MHPC L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l162 lab=charge}
C {lab_pin.sym} 580 1250 0 0 {name=l163 lab=vcp}
C {lab_pin.sym} 620 1220 0 1 {name=l164 lab=hc}
C {lab_pin.sym} 620 1250 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MHR L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l166 lab=charge}
C {lab_pin.sym} 880 1250 0 0 {name=l167 lab=sense}
C {lab_pin.sym} 920 1280 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l169 lab=VSS}
T {reset while kicking} 840 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MHQ L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l170 lab=charge}
C {lab_pin.sym} 1180 1250 0 0 {name=l171 lab=pkick}
C {lab_pin.sym} 1220 1280 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=CH model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l174 lab=charge}
C {lab_pin.sym} 1500 1280 0 0 {name=l175 lab=VSS}
T {hold delay, 0.15 pF, falls before 50 us at ss_hot} 1440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MHIP0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l176 lab=h1}
C {lab_pin.sym} 1780 1250 0 0 {name=l177 lab=charge}
C {lab_pin.sym} 1820 1220 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1820 1250 0 1 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MHIN0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l180 lab=h1}
C {lab_pin.sym} 2080 1250 0 0 {name=l181 lab=charge}
C {lab_pin.sym} 2120 1280 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MHIP1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l184 lab=h2}
C {lab_pin.sym} -20 1500 0 0 {name=l185 lab=h1}
C {lab_pin.sym} 20 1470 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MHIN1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l188 lab=h2}
C {lab_pin.sym} 280 1500 0 0 {name=l189 lab=h1}
C {lab_pin.sym} 320 1530 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MHIP2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l192 lab=hold}
C {lab_pin.sym} 580 1500 0 0 {name=l193 lab=h2}
C {lab_pin.sym} 620 1470 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=l195 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MHIN2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l196 lab=hold}
C {lab_pin.sym} 880 1500 0 0 {name=l197 lab=h2}
C {lab_pin.sym} 920 1530 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MOP L=20 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l200 lab=oc}
C {lab_pin.sym} 1180 1500 0 0 {name=l201 lab=pg}
C {lab_pin.sym} 1220 1470 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1220 1500 0 1 {name=l203 lab=VDD}
T {same charging current as MHP} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MOPC L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l204 lab=ocharge}
C {lab_pin.sym} 1480 1500 0 0 {name=l205 lab=vcp}
C {lab_pin.sym} 1520 1470 0 1 {name=l206 lab=oc}
C {lab_pin.sym} 1520 1500 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MOR L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l208 lab=ocharge}
C {lab_pin.sym} 1780 1500 0 0 {name=l209 lab=hold}
C {lab_pin.sym} 1820 1530 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l211 lab=VSS}
T {reset while hold is high} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=CO model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l212 lab=ocharge}
C {lab_pin.sym} 2100 1530 0 0 {name=l213 lab=VSS}
T {0.3 pF, holdo falls 30 to 55 us after hold} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MOIP0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l214 lab=o1}
C {lab_pin.sym} -20 1750 0 0 {name=l215 lab=ocharge}
C {lab_pin.sym} 20 1720 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l217 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MOIN0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l218 lab=o1}
C {lab_pin.sym} 280 1750 0 0 {name=l219 lab=ocharge}
C {lab_pin.sym} 320 1780 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MOIP1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1780 0 1 {name=l222 lab=o2}
C {lab_pin.sym} 580 1750 0 0 {name=l223 lab=o1}
C {lab_pin.sym} 620 1720 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 620 1750 0 1 {name=l225 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MOIN1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l226 lab=o2}
C {lab_pin.sym} 880 1750 0 0 {name=l227 lab=o1}
C {lab_pin.sym} 920 1780 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MOIP2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l230 lab=holdo}
C {lab_pin.sym} 1180 1750 0 0 {name=l231 lab=o2}
C {lab_pin.sym} 1220 1720 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l233 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MOIN2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l234 lab=holdo}
C {lab_pin.sym} 1480 1750 0 0 {name=l235 lab=o2}
C {lab_pin.sym} 1520 1780 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=MOisig L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l238 lab=xisig}
C {lab_pin.sym} 1780 1750 0 0 {name=l239 lab=ng}
C {lab_pin.sym} 1820 1780 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 1820 1750 0 1 {name=l241 lab=VSS}
T {signal follower sink, 100 nA, 100 um2} 1740 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=MCisig L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 1 {name=l242 lab=isig}
C {lab_pin.sym} 2080 1750 0 0 {name=l243 lab=vcn}
C {lab_pin.sym} 2120 1780 0 1 {name=l244 lab=xisig}
C {lab_pin.sym} 2120 1750 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MOirep L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l246 lab=xirep}
C {lab_pin.sym} -20 2000 0 0 {name=l247 lab=ng}
C {lab_pin.sym} 20 2030 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l249 lab=VSS}
T {replica sink, 100 um2} -60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MCirep L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l250 lab=irep}
C {lab_pin.sym} 280 2000 0 0 {name=l251 lab=vcn}
C {lab_pin.sym} 320 2030 0 1 {name=l252 lab=xirep}
C {lab_pin.sym} 320 2000 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MOithr L=5 W=25.625 nf=1 mult=1 ad=7.43125 pd=51.83 as=7.43125 ps=51.83 nrd=0.0113171 nrs=0.0113171 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l254 lab=xithr}
C {lab_pin.sym} 580 2000 0 0 {name=l255 lab=ng}
C {lab_pin.sym} 620 2030 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l257 lab=VSS}
T {threshold sink, 100 nA plus DAC and hysteresis} 540 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MCithr L=0.5 W=12.812 nf=1 mult=1 ad=3.71548 pd=26.204 as=3.71548 ps=26.204 nrd=0.022635 nrs=0.022635 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l258 lab=ithr}
C {lab_pin.sym} 880 2000 0 0 {name=l259 lab=vcn}
C {lab_pin.sym} 920 2030 0 1 {name=l260 lab=xithr}
C {lab_pin.sym} 920 2000 0 1 {name=l261 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MOiocp L=5 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l262 lab=xiocp}
C {lab_pin.sym} 1180 2000 0 0 {name=l263 lab=ng}
C {lab_pin.sym} 1220 2030 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l265 lab=VSS}
T {OTA P cascode stack} 1140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MCiocp L=1 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l266 lab=iocp}
C {lab_pin.sym} 1480 2000 0 0 {name=l267 lab=vcn}
C {lab_pin.sym} 1520 2030 0 1 {name=l268 lab=xiocp}
C {lab_pin.sym} 1520 2000 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MOico L=6.6 W=5.016 nf=1 mult=1 ad=1.45464 pd=10.612 as=1.45464 ps=10.612 nrd=0.057815 nrs=0.057815 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l270 lab=xico}
C {lab_pin.sym} 1780 2000 0 0 {name=l271 lab=pg}
C {lab_pin.sym} 1820 1970 0 1 {name=l272 lab=VDD}
C {lab_pin.sym} 1820 2000 0 1 {name=l273 lab=VDD}
T {comparator output stage} 1740 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=MCico L=1 W=3.8 nf=1 mult=1 ad=1.102 pd=8.18 as=1.102 ps=8.18 nrd=0.0763158 nrs=0.0763158 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2030 0 1 {name=l274 lab=ico}
C {lab_pin.sym} 2080 2000 0 0 {name=l275 lab=vcp}
C {lab_pin.sym} 2120 1970 0 1 {name=l276 lab=xico}
C {lab_pin.sym} 2120 2000 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MOigen L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2280 0 1 {name=l278 lab=xigen}
C {lab_pin.sym} -20 2250 0 0 {name=l279 lab=pg}
C {lab_pin.sym} 20 2220 0 1 {name=l280 lab=VDD}
C {lab_pin.sym} 20 2250 0 1 {name=l281 lab=VDD}
T {detector gate generator, 100 nA} -60 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2250 0 0 {name=MCigen L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2280 0 1 {name=l282 lab=igen}
C {lab_pin.sym} 280 2250 0 0 {name=l283 lab=vcp}
C {lab_pin.sym} 320 2220 0 1 {name=l284 lab=xigen}
C {lab_pin.sym} 320 2250 0 1 {name=l285 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MOiota L=2 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2280 0 1 {name=l286 lab=xiota}
C {lab_pin.sym} 580 2250 0 0 {name=l287 lab=pg}
C {lab_pin.sym} 620 2220 0 1 {name=l288 lab=VDD}
C {lab_pin.sym} 620 2250 0 1 {name=l289 lab=VDD}
T {OTA tail, 400 nA, short for a light pg} 540 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2250 0 0 {name=MCiota L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2280 0 1 {name=l290 lab=iota}
C {lab_pin.sym} 880 2250 0 0 {name=l291 lab=vcp}
C {lab_pin.sym} 920 2220 0 1 {name=l292 lab=xiota}
C {lab_pin.sym} 920 2250 0 1 {name=l293 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2250 0 0 {name=MOiocn L=6.6 W=5.016 nf=1 mult=1 ad=1.45464 pd=10.612 as=1.45464 ps=10.612 nrd=0.057815 nrs=0.057815 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2280 0 1 {name=l294 lab=xiocn}
C {lab_pin.sym} 1180 2250 0 0 {name=l295 lab=pg}
C {lab_pin.sym} 1220 2220 0 1 {name=l296 lab=VDD}
C {lab_pin.sym} 1220 2250 0 1 {name=l297 lab=VDD}
T {OTA N cascode stack, narrow runs 1.3x} 1140 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2250 0 0 {name=MCiocn L=1 W=3.8 nf=1 mult=1 ad=1.102 pd=8.18 as=1.102 ps=8.18 nrd=0.0763158 nrs=0.0763158 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2280 0 1 {name=l298 lab=iocn}
C {lab_pin.sym} 1480 2250 0 0 {name=l299 lab=vcp}
C {lab_pin.sym} 1520 2220 0 1 {name=l300 lab=xiocn}
C {lab_pin.sym} 1520 2250 0 1 {name=l301 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2250 0 0 {name=MOict L=2 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2280 0 1 {name=l302 lab=xict}
C {lab_pin.sym} 1780 2250 0 0 {name=l303 lab=pg}
C {lab_pin.sym} 1820 2220 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 1820 2250 0 1 {name=l305 lab=VDD}
T {comparator tail, 400 nA} 1740 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2250 0 0 {name=MCict L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2280 0 1 {name=l306 lab=ict}
C {lab_pin.sym} 2080 2250 0 0 {name=l307 lab=vcp}
C {lab_pin.sym} 2120 2220 0 1 {name=l308 lab=xict}
C {lab_pin.sym} 2120 2250 0 1 {name=l309 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MSid0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l310 lab=yid0}
C {lab_pin.sym} -20 2500 0 0 {name=l311 lab=pg}
C {lab_pin.sym} 20 2470 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 20 2500 0 1 {name=l313 lab=VDD}
T {pair in series, 2.5 nA, tracks to 9 %} -60 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=MOid0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2530 0 1 {name=l314 lab=xid0}
C {lab_pin.sym} 280 2500 0 0 {name=l315 lab=pg}
C {lab_pin.sym} 320 2470 0 1 {name=l316 lab=yid0}
C {lab_pin.sym} 320 2500 0 1 {name=l317 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MCid0 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 0 1 {name=l318 lab=id0}
C {lab_pin.sym} 580 2500 0 0 {name=l319 lab=vcp}
C {lab_pin.sym} 620 2470 0 1 {name=l320 lab=xid0}
C {lab_pin.sym} 620 2500 0 1 {name=l321 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2500 0 0 {name=MSid1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2530 0 1 {name=l322 lab=yid1}
C {lab_pin.sym} 880 2500 0 0 {name=l323 lab=pg}
C {lab_pin.sym} 920 2470 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 920 2500 0 1 {name=l325 lab=VDD}
T {pair in series, 2.5 nA, tracks to 9 %} 840 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=MOid1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 1 {name=l326 lab=xid1}
C {lab_pin.sym} 1180 2500 0 0 {name=l327 lab=pg}
C {lab_pin.sym} 1220 2470 0 1 {name=l328 lab=yid1}
C {lab_pin.sym} 1220 2500 0 1 {name=l329 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2500 0 0 {name=MCid1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2530 0 1 {name=l330 lab=id1}
C {lab_pin.sym} 1480 2500 0 0 {name=l331 lab=vcp}
C {lab_pin.sym} 1520 2470 0 1 {name=l332 lab=xid1}
C {lab_pin.sym} 1520 2500 0 1 {name=l333 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2500 0 0 {name=MSid2_0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 1 {name=l334 lab=yid2_0}
C {lab_pin.sym} 1780 2500 0 0 {name=l335 lab=pg}
C {lab_pin.sym} 1820 2470 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 1820 2500 0 1 {name=l337 lab=VDD}
T {pair in series, 2.5 nA, tracks to 9 %} 1740 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2500 0 0 {name=MOid2_0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2530 0 1 {name=l338 lab=xid2_0}
C {lab_pin.sym} 2080 2500 0 0 {name=l339 lab=pg}
C {lab_pin.sym} 2120 2470 0 1 {name=l340 lab=yid2_0}
C {lab_pin.sym} 2120 2500 0 1 {name=l341 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2750 0 0 {name=MCid2_0 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2780 0 1 {name=l342 lab=id2}
C {lab_pin.sym} -20 2750 0 0 {name=l343 lab=vcp}
C {lab_pin.sym} 20 2720 0 1 {name=l344 lab=xid2_0}
C {lab_pin.sym} 20 2750 0 1 {name=l345 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2750 0 0 {name=MSid2_1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2780 0 1 {name=l346 lab=yid2_1}
C {lab_pin.sym} 280 2750 0 0 {name=l347 lab=pg}
C {lab_pin.sym} 320 2720 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 320 2750 0 1 {name=l349 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2750 0 0 {name=MOid2_1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2780 0 1 {name=l350 lab=xid2_1}
C {lab_pin.sym} 580 2750 0 0 {name=l351 lab=pg}
C {lab_pin.sym} 620 2720 0 1 {name=l352 lab=yid2_1}
C {lab_pin.sym} 620 2750 0 1 {name=l353 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2750 0 0 {name=MCid2_1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2780 0 1 {name=l354 lab=id2}
C {lab_pin.sym} 880 2750 0 0 {name=l355 lab=vcp}
C {lab_pin.sym} 920 2720 0 1 {name=l356 lab=xid2_1}
C {lab_pin.sym} 920 2750 0 1 {name=l357 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2750 0 0 {name=MSid4_0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2780 0 1 {name=l358 lab=yid4_0}
C {lab_pin.sym} 1180 2750 0 0 {name=l359 lab=pg}
C {lab_pin.sym} 1220 2720 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 1220 2750 0 1 {name=l361 lab=VDD}
T {pair in series, 2.5 nA, tracks to 9 %} 1140 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2750 0 0 {name=MOid4_0 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2780 0 1 {name=l362 lab=xid4_0}
C {lab_pin.sym} 1480 2750 0 0 {name=l363 lab=pg}
C {lab_pin.sym} 1520 2720 0 1 {name=l364 lab=yid4_0}
C {lab_pin.sym} 1520 2750 0 1 {name=l365 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2750 0 0 {name=MCid4_0 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2780 0 1 {name=l366 lab=id4}
C {lab_pin.sym} 1780 2750 0 0 {name=l367 lab=vcp}
C {lab_pin.sym} 1820 2720 0 1 {name=l368 lab=xid4_0}
C {lab_pin.sym} 1820 2750 0 1 {name=l369 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2750 0 0 {name=MSid4_1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2780 0 1 {name=l370 lab=yid4_1}
C {lab_pin.sym} 2080 2750 0 0 {name=l371 lab=pg}
C {lab_pin.sym} 2120 2720 0 1 {name=l372 lab=VDD}
C {lab_pin.sym} 2120 2750 0 1 {name=l373 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MOid4_1 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l374 lab=xid4_1}
C {lab_pin.sym} -20 3000 0 0 {name=l375 lab=pg}
C {lab_pin.sym} 20 2970 0 1 {name=l376 lab=yid4_1}
C {lab_pin.sym} 20 3000 0 1 {name=l377 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=MCid4_1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3030 0 1 {name=l378 lab=id4}
C {lab_pin.sym} 280 3000 0 0 {name=l379 lab=vcp}
C {lab_pin.sym} 320 2970 0 1 {name=l380 lab=xid4_1}
C {lab_pin.sym} 320 3000 0 1 {name=l381 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=MSid4_2 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3030 0 1 {name=l382 lab=yid4_2}
C {lab_pin.sym} 580 3000 0 0 {name=l383 lab=pg}
C {lab_pin.sym} 620 2970 0 1 {name=l384 lab=VDD}
C {lab_pin.sym} 620 3000 0 1 {name=l385 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3000 0 0 {name=MOid4_2 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3030 0 1 {name=l386 lab=xid4_2}
C {lab_pin.sym} 880 3000 0 0 {name=l387 lab=pg}
C {lab_pin.sym} 920 2970 0 1 {name=l388 lab=yid4_2}
C {lab_pin.sym} 920 3000 0 1 {name=l389 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MCid4_2 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=l390 lab=id4}
C {lab_pin.sym} 1180 3000 0 0 {name=l391 lab=vcp}
C {lab_pin.sym} 1220 2970 0 1 {name=l392 lab=xid4_2}
C {lab_pin.sym} 1220 3000 0 1 {name=l393 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=MSid4_3 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 1 {name=l394 lab=yid4_3}
C {lab_pin.sym} 1480 3000 0 0 {name=l395 lab=pg}
C {lab_pin.sym} 1520 2970 0 1 {name=l396 lab=VDD}
C {lab_pin.sym} 1520 3000 0 1 {name=l397 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3000 0 0 {name=MOid4_3 L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 1 {name=l398 lab=xid4_3}
C {lab_pin.sym} 1780 3000 0 0 {name=l399 lab=pg}
C {lab_pin.sym} 1820 2970 0 1 {name=l400 lab=yid4_3}
C {lab_pin.sym} 1820 3000 0 1 {name=l401 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=MCid4_3 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l402 lab=id4}
C {lab_pin.sym} 2080 3000 0 0 {name=l403 lab=vcp}
C {lab_pin.sym} 2120 2970 0 1 {name=l404 lab=xid4_3}
C {lab_pin.sym} 2120 3000 0 1 {name=l405 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=MSihy L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3280 0 1 {name=l406 lab=yihy}
C {lab_pin.sym} -20 3250 0 0 {name=l407 lab=pg}
C {lab_pin.sym} 20 3220 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 20 3250 0 1 {name=l409 lab=VDD}
T {pair in series, 2.5 nA, tracks to 9 %} -60 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3250 0 0 {name=MOihy L=20 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3280 0 1 {name=l410 lab=xihy}
C {lab_pin.sym} 280 3250 0 0 {name=l411 lab=pg}
C {lab_pin.sym} 320 3220 0 1 {name=l412 lab=yihy}
C {lab_pin.sym} 320 3250 0 1 {name=l413 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 3250 0 0 {name=MCihy L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3280 0 1 {name=l414 lab=ihy}
C {lab_pin.sym} 580 3250 0 0 {name=l415 lab=vcp}
C {lab_pin.sym} 620 3220 0 1 {name=l416 lab=xihy}
C {lab_pin.sym} 620 3250 0 1 {name=l417 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3250 0 0 {name=MOibt L=1 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3280 0 1 {name=l418 lab=xibt}
C {lab_pin.sym} 880 3250 0 0 {name=l419 lab=pg}
C {lab_pin.sym} 920 3220 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 920 3250 0 1 {name=l421 lab=VDD}
T {buffer tail, 1 uA, short L runs 1.7x} 840 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3250 0 0 {name=MCibt L=0.5 W=60 nf=1 mult=1 ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3280 0 1 {name=l422 lab=ibt}
C {lab_pin.sym} 1180 3250 0 0 {name=l423 lab=vcp}
C {lab_pin.sym} 1220 3220 0 1 {name=l424 lab=xibt}
C {lab_pin.sym} 1220 3250 0 1 {name=l425 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3250 0 0 {name=MOibo L=1 W=36 nf=1 mult=1 ad=10.44 pd=72.58 as=10.44 ps=72.58 nrd=0.00805556 nrs=0.00805556 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3280 0 1 {name=l426 lab=xibo}
C {lab_pin.sym} 1480 3250 0 0 {name=l427 lab=pg}
C {lab_pin.sym} 1520 3220 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 1520 3250 0 1 {name=l429 lab=VDD}
T {buffer output stage, 1.5 uA} 1440 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3250 0 0 {name=MCibo L=0.5 W=90 nf=1 mult=1 ad=26.1 pd=180.58 as=26.1 ps=180.58 nrd=0.00322222 nrs=0.00322222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3280 0 1 {name=l430 lab=ibo}
C {lab_pin.sym} 1780 3250 0 0 {name=l431 lab=vcp}
C {lab_pin.sym} 1820 3220 0 1 {name=l432 lab=xibo}
C {lab_pin.sym} 1820 3250 0 1 {name=l433 lab=VDD}
