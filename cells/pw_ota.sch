v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/pw_ota.py; edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=GAIN0}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=GAIN1}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=iota}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=iocn}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=iocp}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=vdet}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=vbase}
C {opin.sym} -400 -200 0 0 {name=p10 lab=bb}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=fb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=50 nf=1 mult=1 ad=14.5 pd=100.58 as=14.5 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=xp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=iota}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=iota}
T {lvt, weak inversion, 50 um2} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=1 W=50 nf=1 mult=1 ad=14.5 pd=100.58 as=14.5 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=xn}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=iota}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=iota}
T {lvt, weak inversion, 50 um2} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=da}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {100 um2, flicker} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=da}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=iocn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=sa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {wide, weak inversion cascode} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=so}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=da}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {100 um2, flicker} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=bb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=iocn}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=so}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {wide, weak inversion cascode} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=db}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {100 um2, flicker} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=db}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=iocn}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=sb}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {wide, weak inversion cascode} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l33 lab=sc}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=db}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=VSS}
T {100 um2, flicker} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M10 L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=iocn}
C {lab_pin.sym} 2720 30 0 1 {name=l39 lab=sc}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=VSS}
T {wide, weak inversion cascode} 2640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M11 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l41 lab=sp}
C {lab_pin.sym} -20 250 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 20 220 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l44 lab=VDD}
T {100 um2, flicker} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M12 L=0.5 W=30 nf=1 mult=1 ad=8.7 pd=60.58 as=8.7 ps=60.58 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l45 lab=gp}
C {lab_pin.sym} 280 250 0 0 {name=l46 lab=iocp}
C {lab_pin.sym} 320 220 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 320 250 0 1 {name=l48 lab=VDD}
T {wide, weak inversion cascode} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M13 L=5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l49 lab=sq}
C {lab_pin.sym} 580 250 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 620 220 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l52 lab=VDD}
T {100 um2, flicker} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M14 L=0.5 W=30 nf=1 mult=1 ad=8.7 pd=60.58 as=8.7 ps=60.58 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l53 lab=bb}
C {lab_pin.sym} 880 250 0 0 {name=l54 lab=iocp}
C {lab_pin.sym} 920 220 0 1 {name=l55 lab=sq}
C {lab_pin.sym} 920 250 0 1 {name=l56 lab=VDD}
T {wide, weak inversion cascode} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M15 L=20 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l57 lab=iocn}
C {lab_pin.sym} 1180 250 0 0 {name=l58 lab=iocn}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l60 lab=VSS}
T {long L, mirror VDS 0.15 V} 1140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M16 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l61 lab=iocp}
C {lab_pin.sym} 1480 250 0 0 {name=l62 lab=iocp}
C {lab_pin.sym} 1520 220 0 1 {name=l63 lab=pcas1}
C {lab_pin.sym} 1520 250 0 1 {name=l64 lab=VDD}
T {long L, mirror VSD 0.2 V} 1440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M17 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 280 0 1 {name=l65 lab=pcas1}
C {lab_pin.sym} 1780 250 0 0 {name=l66 lab=iocp}
C {lab_pin.sym} 1820 220 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1820 250 0 1 {name=l68 lab=VDD}
T {long L, mirror VSD 0.2 V} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 280 0 1 {name=l69 lab=rn}
C {lab_pin.sym} 2080 250 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 2120 220 0 1 {name=l71 lab=xn}
C {lab_pin.sym} 2120 250 0 1 {name=l72 lab=xn}
T {pseudo-resistor, gate to own end} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=M19 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 280 0 1 {name=l73 lab=rn}
C {lab_pin.sym} 2380 250 0 0 {name=l74 lab=fb}
C {lab_pin.sym} 2420 220 0 1 {name=l75 lab=fb}
C {lab_pin.sym} 2420 250 0 1 {name=l76 lab=fb}
T {pseudo-resistor, gate to own end} 2340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 250 0 0 {name=M20 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 280 0 1 {name=l77 lab=rp}
C {lab_pin.sym} 2680 250 0 0 {name=l78 lab=xp}
C {lab_pin.sym} 2720 220 0 1 {name=l79 lab=xp}
C {lab_pin.sym} 2720 250 0 1 {name=l80 lab=xp}
T {pseudo-resistor, gate to own end} 2640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M21 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l81 lab=rp}
C {lab_pin.sym} -20 500 0 0 {name=l82 lab=vbase}
C {lab_pin.sym} 20 470 0 1 {name=l83 lab=vbase}
C {lab_pin.sym} 20 500 0 1 {name=l84 lab=vbase}
T {pseudo-resistor, gate to own end} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l85 lab=fb}
C {lab_pin.sym} 280 500 0 0 {name=l86 lab=holdb}
C {lab_pin.sym} 320 470 0 1 {name=l87 lab=xn}
C {lab_pin.sym} 320 500 0 1 {name=l88 lab=xn}
T {1 um, low charge injection} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M23 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l89 lab=vbase}
C {lab_pin.sym} 580 500 0 0 {name=l90 lab=holdb}
C {lab_pin.sym} 620 470 0 1 {name=l91 lab=xp}
C {lab_pin.sym} 620 500 0 1 {name=l92 lab=xp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=M24 L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l93 lab=xn}
C {lab_pin.sym} 880 500 0 0 {name=l94 lab=holdd}
C {lab_pin.sym} 920 470 0 1 {name=l95 lab=xn}
C {lab_pin.sym} 920 500 0 1 {name=l96 lab=xn}
T {half-size charge dummy} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=M25 L=0.35 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 1180 500 0 0 {name=l98 lab=holdd}
C {lab_pin.sym} 1220 470 0 1 {name=l99 lab=xp}
C {lab_pin.sym} 1220 500 0 1 {name=l100 lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l101 lab=fb}
C {lab_pin.sym} 1480 500 0 0 {name=l102 lab=g0n}
C {lab_pin.sym} 1520 530 0 1 {name=l103 lab=f0}
C {lab_pin.sym} 1520 500 0 1 {name=l104 lab=VSS}
T {Cf plate switches} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l105 lab=vbase}
C {lab_pin.sym} 1780 500 0 0 {name=l106 lab=g0p}
C {lab_pin.sym} 1820 530 0 1 {name=l107 lab=f0}
C {lab_pin.sym} 1820 500 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l109 lab=fb}
C {lab_pin.sym} 2080 500 0 0 {name=l110 lab=g1n}
C {lab_pin.sym} 2120 530 0 1 {name=l111 lab=f1}
C {lab_pin.sym} 2120 500 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l113 lab=vbase}
C {lab_pin.sym} 2380 500 0 0 {name=l114 lab=g1p}
C {lab_pin.sym} 2420 530 0 1 {name=l115 lab=f1}
C {lab_pin.sym} 2420 500 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=M30 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l117 lab=holdb}
C {lab_pin.sym} 2680 500 0 0 {name=l118 lab=hold}
C {lab_pin.sym} 2720 530 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2720 500 0 1 {name=l120 lab=VSS}
T {slow pin drivers} 2640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M31 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l121 lab=holdb}
C {lab_pin.sym} -20 750 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 20 720 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M32 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l125 lab=holdd}
C {lab_pin.sym} 280 750 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 320 780 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M33 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l129 lab=holdd}
C {lab_pin.sym} 580 750 0 0 {name=l130 lab=holdb}
C {lab_pin.sym} 620 720 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M34 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l133 lab=g0n}
C {lab_pin.sym} 880 750 0 0 {name=l134 lab=GAIN0}
C {lab_pin.sym} 920 780 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M35 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l137 lab=g0n}
C {lab_pin.sym} 1180 750 0 0 {name=l138 lab=GAIN0}
C {lab_pin.sym} 1220 720 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M36 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l141 lab=g0p}
C {lab_pin.sym} 1480 750 0 0 {name=l142 lab=g0n}
C {lab_pin.sym} 1520 780 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=M37 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l145 lab=g0p}
C {lab_pin.sym} 1780 750 0 0 {name=l146 lab=g0n}
C {lab_pin.sym} 1820 720 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1820 750 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=M38 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l149 lab=g1n}
C {lab_pin.sym} 2080 750 0 0 {name=l150 lab=GAIN1}
C {lab_pin.sym} 2120 780 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 750 0 0 {name=M39 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 780 0 1 {name=l153 lab=g1n}
C {lab_pin.sym} 2380 750 0 0 {name=l154 lab=GAIN1}
C {lab_pin.sym} 2420 720 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2420 750 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 750 0 0 {name=M40 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 720 0 1 {name=l157 lab=g1p}
C {lab_pin.sym} 2680 750 0 0 {name=l158 lab=g1n}
C {lab_pin.sym} 2720 780 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2720 750 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M41 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l161 lab=g1p}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=g1n}
C {lab_pin.sym} 20 970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=Cinp1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l165 lab=xp}
C {lab_pin.sym} 300 1030 0 0 {name=l166 lab=vdet}
T {66 units of 0.1 pF} 240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=Cinp2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l167 lab=xp}
C {lab_pin.sym} 600 1030 0 0 {name=l168 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=Cinp3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l169 lab=xp}
C {lab_pin.sym} 900 1030 0 0 {name=l170 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=Cinp4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l171 lab=xp}
C {lab_pin.sym} 1200 1030 0 0 {name=l172 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=Cinp5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l173 lab=xp}
C {lab_pin.sym} 1500 1030 0 0 {name=l174 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=Cinp6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l175 lab=xp}
C {lab_pin.sym} 1800 1030 0 0 {name=l176 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1000 0 0 {name=Cinp7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l177 lab=xp}
C {lab_pin.sym} 2100 1030 0 0 {name=l178 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=Cinp8 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l179 lab=xp}
C {lab_pin.sym} 2400 1030 0 0 {name=l180 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1000 0 0 {name=Cinp9 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 970 0 0 {name=l181 lab=xp}
C {lab_pin.sym} 2700 1030 0 0 {name=l182 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=Cinp10 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l183 lab=xp}
C {lab_pin.sym} 0 1280 0 0 {name=l184 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1250 0 0 {name=Cinp11 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l185 lab=xp}
C {lab_pin.sym} 300 1280 0 0 {name=l186 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=Cinp12 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l187 lab=xp}
C {lab_pin.sym} 600 1280 0 0 {name=l188 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=Cinp13 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l189 lab=xp}
C {lab_pin.sym} 900 1280 0 0 {name=l190 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1250 0 0 {name=Cinp14 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l191 lab=xp}
C {lab_pin.sym} 1200 1280 0 0 {name=l192 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1250 0 0 {name=Cinp15 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 0 {name=l193 lab=xp}
C {lab_pin.sym} 1500 1280 0 0 {name=l194 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1250 0 0 {name=Cinp16 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l195 lab=xp}
C {lab_pin.sym} 1800 1280 0 0 {name=l196 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1250 0 0 {name=Cinp17 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 0 {name=l197 lab=xp}
C {lab_pin.sym} 2100 1280 0 0 {name=l198 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1250 0 0 {name=Cinp18 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1220 0 0 {name=l199 lab=xp}
C {lab_pin.sym} 2400 1280 0 0 {name=l200 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1250 0 0 {name=Cinp19 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1220 0 0 {name=l201 lab=xp}
C {lab_pin.sym} 2700 1280 0 0 {name=l202 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=Cinp20 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l203 lab=xp}
C {lab_pin.sym} 0 1530 0 0 {name=l204 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=Cinp21 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l205 lab=xp}
C {lab_pin.sym} 300 1530 0 0 {name=l206 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1500 0 0 {name=Cinp22 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l207 lab=xp}
C {lab_pin.sym} 600 1530 0 0 {name=l208 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=Cinp23 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l209 lab=xp}
C {lab_pin.sym} 900 1530 0 0 {name=l210 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=Cinp24 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l211 lab=xp}
C {lab_pin.sym} 1200 1530 0 0 {name=l212 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=Cinp25 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l213 lab=xp}
C {lab_pin.sym} 1500 1530 0 0 {name=l214 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=Cinp26 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l215 lab=xp}
C {lab_pin.sym} 1800 1530 0 0 {name=l216 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=Cinp27 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l217 lab=xp}
C {lab_pin.sym} 2100 1530 0 0 {name=l218 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1500 0 0 {name=Cinp28 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l219 lab=xp}
C {lab_pin.sym} 2400 1530 0 0 {name=l220 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1500 0 0 {name=Cinp29 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 0 {name=l221 lab=xp}
C {lab_pin.sym} 2700 1530 0 0 {name=l222 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1750 0 0 {name=Cinp30 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l223 lab=xp}
C {lab_pin.sym} 0 1780 0 0 {name=l224 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1750 0 0 {name=Cinp31 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1720 0 0 {name=l225 lab=xp}
C {lab_pin.sym} 300 1780 0 0 {name=l226 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1750 0 0 {name=Cinp32 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1720 0 0 {name=l227 lab=xp}
C {lab_pin.sym} 600 1780 0 0 {name=l228 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1750 0 0 {name=Cinp33 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=l229 lab=xp}
C {lab_pin.sym} 900 1780 0 0 {name=l230 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1750 0 0 {name=Cinp34 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l231 lab=xp}
C {lab_pin.sym} 1200 1780 0 0 {name=l232 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1750 0 0 {name=Cinp35 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l233 lab=xp}
C {lab_pin.sym} 1500 1780 0 0 {name=l234 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1750 0 0 {name=Cinp36 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1720 0 0 {name=l235 lab=xp}
C {lab_pin.sym} 1800 1780 0 0 {name=l236 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1750 0 0 {name=Cinp37 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1720 0 0 {name=l237 lab=xp}
C {lab_pin.sym} 2100 1780 0 0 {name=l238 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1750 0 0 {name=Cinp38 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1720 0 0 {name=l239 lab=xp}
C {lab_pin.sym} 2400 1780 0 0 {name=l240 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1750 0 0 {name=Cinp39 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1720 0 0 {name=l241 lab=xp}
C {lab_pin.sym} 2700 1780 0 0 {name=l242 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Cinp40 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l243 lab=xp}
C {lab_pin.sym} 0 2030 0 0 {name=l244 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 0 0 {name=Cinp41 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l245 lab=xp}
C {lab_pin.sym} 300 2030 0 0 {name=l246 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2000 0 0 {name=Cinp42 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l247 lab=xp}
C {lab_pin.sym} 600 2030 0 0 {name=l248 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2000 0 0 {name=Cinp43 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l249 lab=xp}
C {lab_pin.sym} 900 2030 0 0 {name=l250 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=Cinp44 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l251 lab=xp}
C {lab_pin.sym} 1200 2030 0 0 {name=l252 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=Cinp45 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l253 lab=xp}
C {lab_pin.sym} 1500 2030 0 0 {name=l254 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2000 0 0 {name=Cinp46 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l255 lab=xp}
C {lab_pin.sym} 1800 2030 0 0 {name=l256 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=Cinp47 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l257 lab=xp}
C {lab_pin.sym} 2100 2030 0 0 {name=l258 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2000 0 0 {name=Cinp48 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l259 lab=xp}
C {lab_pin.sym} 2400 2030 0 0 {name=l260 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2000 0 0 {name=Cinp49 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1970 0 0 {name=l261 lab=xp}
C {lab_pin.sym} 2700 2030 0 0 {name=l262 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=Cinp50 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l263 lab=xp}
C {lab_pin.sym} 0 2280 0 0 {name=l264 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2250 0 0 {name=Cinp51 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2220 0 0 {name=l265 lab=xp}
C {lab_pin.sym} 300 2280 0 0 {name=l266 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2250 0 0 {name=Cinp52 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2220 0 0 {name=l267 lab=xp}
C {lab_pin.sym} 600 2280 0 0 {name=l268 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2250 0 0 {name=Cinp53 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2220 0 0 {name=l269 lab=xp}
C {lab_pin.sym} 900 2280 0 0 {name=l270 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2250 0 0 {name=Cinp54 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2220 0 0 {name=l271 lab=xp}
C {lab_pin.sym} 1200 2280 0 0 {name=l272 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2250 0 0 {name=Cinp55 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2220 0 0 {name=l273 lab=xp}
C {lab_pin.sym} 1500 2280 0 0 {name=l274 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2250 0 0 {name=Cinp56 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2220 0 0 {name=l275 lab=xp}
C {lab_pin.sym} 1800 2280 0 0 {name=l276 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2250 0 0 {name=Cinp57 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2220 0 0 {name=l277 lab=xp}
C {lab_pin.sym} 2100 2280 0 0 {name=l278 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2250 0 0 {name=Cinp58 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2220 0 0 {name=l279 lab=xp}
C {lab_pin.sym} 2400 2280 0 0 {name=l280 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2250 0 0 {name=Cinp59 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 2220 0 0 {name=l281 lab=xp}
C {lab_pin.sym} 2700 2280 0 0 {name=l282 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=Cinp60 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l283 lab=xp}
C {lab_pin.sym} 0 2530 0 0 {name=l284 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=Cinp61 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l285 lab=xp}
C {lab_pin.sym} 300 2530 0 0 {name=l286 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2500 0 0 {name=Cinp62 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l287 lab=xp}
C {lab_pin.sym} 600 2530 0 0 {name=l288 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2500 0 0 {name=Cinp63 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l289 lab=xp}
C {lab_pin.sym} 900 2530 0 0 {name=l290 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2500 0 0 {name=Cinp64 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l291 lab=xp}
C {lab_pin.sym} 1200 2530 0 0 {name=l292 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2500 0 0 {name=Cinp65 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 0 {name=l293 lab=xp}
C {lab_pin.sym} 1500 2530 0 0 {name=l294 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2500 0 0 {name=Cinp66 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2470 0 0 {name=l295 lab=xp}
C {lab_pin.sym} 1800 2530 0 0 {name=l296 lab=vdet}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2500 0 0 {name=Cinn1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 0 {name=l297 lab=xn}
C {lab_pin.sym} 2100 2530 0 0 {name=l298 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2500 0 0 {name=Cinn2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2470 0 0 {name=l299 lab=xn}
C {lab_pin.sym} 2400 2530 0 0 {name=l300 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2500 0 0 {name=Cinn3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 2470 0 0 {name=l301 lab=xn}
C {lab_pin.sym} 2700 2530 0 0 {name=l302 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2750 0 0 {name=Cinn4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2720 0 0 {name=l303 lab=xn}
C {lab_pin.sym} 0 2780 0 0 {name=l304 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2750 0 0 {name=Cinn5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2720 0 0 {name=l305 lab=xn}
C {lab_pin.sym} 300 2780 0 0 {name=l306 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2750 0 0 {name=Cinn6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2720 0 0 {name=l307 lab=xn}
C {lab_pin.sym} 600 2780 0 0 {name=l308 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2750 0 0 {name=Cinn7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2720 0 0 {name=l309 lab=xn}
C {lab_pin.sym} 900 2780 0 0 {name=l310 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2750 0 0 {name=Cinn8 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2720 0 0 {name=l311 lab=xn}
C {lab_pin.sym} 1200 2780 0 0 {name=l312 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2750 0 0 {name=Cinn9 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2720 0 0 {name=l313 lab=xn}
C {lab_pin.sym} 1500 2780 0 0 {name=l314 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2750 0 0 {name=Cinn10 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2720 0 0 {name=l315 lab=xn}
C {lab_pin.sym} 1800 2780 0 0 {name=l316 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2750 0 0 {name=Cinn11 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2720 0 0 {name=l317 lab=xn}
C {lab_pin.sym} 2100 2780 0 0 {name=l318 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2750 0 0 {name=Cinn12 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2720 0 0 {name=l319 lab=xn}
C {lab_pin.sym} 2400 2780 0 0 {name=l320 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 2750 0 0 {name=Cinn13 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 2720 0 0 {name=l321 lab=xn}
C {lab_pin.sym} 2700 2780 0 0 {name=l322 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=Cinn14 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l323 lab=xn}
C {lab_pin.sym} 0 3030 0 0 {name=l324 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=Cinn15 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l325 lab=xn}
C {lab_pin.sym} 300 3030 0 0 {name=l326 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3000 0 0 {name=Cinn16 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l327 lab=xn}
C {lab_pin.sym} 600 3030 0 0 {name=l328 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3000 0 0 {name=Cinn17 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l329 lab=xn}
C {lab_pin.sym} 900 3030 0 0 {name=l330 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=Cinn18 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l331 lab=xn}
C {lab_pin.sym} 1200 3030 0 0 {name=l332 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3000 0 0 {name=Cinn19 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 0 {name=l333 lab=xn}
C {lab_pin.sym} 1500 3030 0 0 {name=l334 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3000 0 0 {name=Cinn20 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2970 0 0 {name=l335 lab=xn}
C {lab_pin.sym} 1800 3030 0 0 {name=l336 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3000 0 0 {name=Cinn21 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 0 {name=l337 lab=xn}
C {lab_pin.sym} 2100 3030 0 0 {name=l338 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3000 0 0 {name=Cinn22 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=l339 lab=xn}
C {lab_pin.sym} 2400 3030 0 0 {name=l340 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3000 0 0 {name=Cinn23 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 2970 0 0 {name=l341 lab=xn}
C {lab_pin.sym} 2700 3030 0 0 {name=l342 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3250 0 0 {name=Cinn24 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3220 0 0 {name=l343 lab=xn}
C {lab_pin.sym} 0 3280 0 0 {name=l344 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3250 0 0 {name=Cinn25 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3220 0 0 {name=l345 lab=xn}
C {lab_pin.sym} 300 3280 0 0 {name=l346 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3250 0 0 {name=Cinn26 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3220 0 0 {name=l347 lab=xn}
C {lab_pin.sym} 600 3280 0 0 {name=l348 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3250 0 0 {name=Cinn27 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3220 0 0 {name=l349 lab=xn}
C {lab_pin.sym} 900 3280 0 0 {name=l350 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3250 0 0 {name=Cinn28 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3220 0 0 {name=l351 lab=xn}
C {lab_pin.sym} 1200 3280 0 0 {name=l352 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3250 0 0 {name=Cinn29 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3220 0 0 {name=l353 lab=xn}
C {lab_pin.sym} 1500 3280 0 0 {name=l354 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3250 0 0 {name=Cinn30 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3220 0 0 {name=l355 lab=xn}
C {lab_pin.sym} 1800 3280 0 0 {name=l356 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3250 0 0 {name=Cinn31 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3220 0 0 {name=l357 lab=xn}
C {lab_pin.sym} 2100 3280 0 0 {name=l358 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3250 0 0 {name=Cinn32 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3220 0 0 {name=l359 lab=xn}
C {lab_pin.sym} 2400 3280 0 0 {name=l360 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3250 0 0 {name=Cinn33 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3220 0 0 {name=l361 lab=xn}
C {lab_pin.sym} 2700 3280 0 0 {name=l362 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3500 0 0 {name=Cinn34 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l363 lab=xn}
C {lab_pin.sym} 0 3530 0 0 {name=l364 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3500 0 0 {name=Cinn35 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3470 0 0 {name=l365 lab=xn}
C {lab_pin.sym} 300 3530 0 0 {name=l366 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3500 0 0 {name=Cinn36 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3470 0 0 {name=l367 lab=xn}
C {lab_pin.sym} 600 3530 0 0 {name=l368 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3500 0 0 {name=Cinn37 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3470 0 0 {name=l369 lab=xn}
C {lab_pin.sym} 900 3530 0 0 {name=l370 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3500 0 0 {name=Cinn38 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3470 0 0 {name=l371 lab=xn}
C {lab_pin.sym} 1200 3530 0 0 {name=l372 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3500 0 0 {name=Cinn39 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3470 0 0 {name=l373 lab=xn}
C {lab_pin.sym} 1500 3530 0 0 {name=l374 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3500 0 0 {name=Cinn40 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3470 0 0 {name=l375 lab=xn}
C {lab_pin.sym} 1800 3530 0 0 {name=l376 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3500 0 0 {name=Cinn41 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3470 0 0 {name=l377 lab=xn}
C {lab_pin.sym} 2100 3530 0 0 {name=l378 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3500 0 0 {name=Cinn42 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3470 0 0 {name=l379 lab=xn}
C {lab_pin.sym} 2400 3530 0 0 {name=l380 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3500 0 0 {name=Cinn43 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3470 0 0 {name=l381 lab=xn}
C {lab_pin.sym} 2700 3530 0 0 {name=l382 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3750 0 0 {name=Cinn44 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3720 0 0 {name=l383 lab=xn}
C {lab_pin.sym} 0 3780 0 0 {name=l384 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3750 0 0 {name=Cinn45 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3720 0 0 {name=l385 lab=xn}
C {lab_pin.sym} 300 3780 0 0 {name=l386 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3750 0 0 {name=Cinn46 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3720 0 0 {name=l387 lab=xn}
C {lab_pin.sym} 600 3780 0 0 {name=l388 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3750 0 0 {name=Cinn47 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3720 0 0 {name=l389 lab=xn}
C {lab_pin.sym} 900 3780 0 0 {name=l390 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3750 0 0 {name=Cinn48 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3720 0 0 {name=l391 lab=xn}
C {lab_pin.sym} 1200 3780 0 0 {name=l392 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3750 0 0 {name=Cinn49 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3720 0 0 {name=l393 lab=xn}
C {lab_pin.sym} 1500 3780 0 0 {name=l394 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3750 0 0 {name=Cinn50 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3720 0 0 {name=l395 lab=xn}
C {lab_pin.sym} 1800 3780 0 0 {name=l396 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3750 0 0 {name=Cinn51 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3720 0 0 {name=l397 lab=xn}
C {lab_pin.sym} 2100 3780 0 0 {name=l398 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3750 0 0 {name=Cinn52 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3720 0 0 {name=l399 lab=xn}
C {lab_pin.sym} 2400 3780 0 0 {name=l400 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 3750 0 0 {name=Cinn53 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3720 0 0 {name=l401 lab=xn}
C {lab_pin.sym} 2700 3780 0 0 {name=l402 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4000 0 0 {name=Cinn54 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l403 lab=xn}
C {lab_pin.sym} 0 4030 0 0 {name=l404 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4000 0 0 {name=Cinn55 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l405 lab=xn}
C {lab_pin.sym} 300 4030 0 0 {name=l406 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4000 0 0 {name=Cinn56 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l407 lab=xn}
C {lab_pin.sym} 600 4030 0 0 {name=l408 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4000 0 0 {name=Cinn57 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l409 lab=xn}
C {lab_pin.sym} 900 4030 0 0 {name=l410 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4000 0 0 {name=Cinn58 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=l411 lab=xn}
C {lab_pin.sym} 1200 4030 0 0 {name=l412 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4000 0 0 {name=Cinn59 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l413 lab=xn}
C {lab_pin.sym} 1500 4030 0 0 {name=l414 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4000 0 0 {name=Cinn60 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 3970 0 0 {name=l415 lab=xn}
C {lab_pin.sym} 1800 4030 0 0 {name=l416 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4000 0 0 {name=Cinn61 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 0 {name=l417 lab=xn}
C {lab_pin.sym} 2100 4030 0 0 {name=l418 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4000 0 0 {name=Cinn62 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 3970 0 0 {name=l419 lab=xn}
C {lab_pin.sym} 2400 4030 0 0 {name=l420 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4000 0 0 {name=Cinn63 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 3970 0 0 {name=l421 lab=xn}
C {lab_pin.sym} 2700 4030 0 0 {name=l422 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4250 0 0 {name=Cinn64 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4220 0 0 {name=l423 lab=xn}
C {lab_pin.sym} 0 4280 0 0 {name=l424 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4250 0 0 {name=Cinn65 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 4220 0 0 {name=l425 lab=xn}
C {lab_pin.sym} 300 4280 0 0 {name=l426 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4250 0 0 {name=Cinn66 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 4220 0 0 {name=l427 lab=xn}
C {lab_pin.sym} 600 4280 0 0 {name=l428 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4250 0 0 {name=Cf1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 4220 0 0 {name=l429 lab=xn}
C {lab_pin.sym} 900 4280 0 0 {name=l430 lab=fb}
T {Cf 0.1 pF units} 840 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4250 0 0 {name=Cf2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4220 0 0 {name=l431 lab=xn}
C {lab_pin.sym} 1200 4280 0 0 {name=l432 lab=f0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4250 0 0 {name=Cf3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 4220 0 0 {name=l433 lab=xn}
C {lab_pin.sym} 1500 4280 0 0 {name=l434 lab=f1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4250 0 0 {name=Cf4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 4220 0 0 {name=l435 lab=xn}
C {lab_pin.sym} 1800 4280 0 0 {name=l436 lab=f1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4250 0 0 {name=Cp1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 4220 0 0 {name=l437 lab=xp}
C {lab_pin.sym} 2100 4280 0 0 {name=l438 lab=vbase}
T {0.4 pF, matches xn side} 2040 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4250 0 0 {name=Cp2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 4220 0 0 {name=l439 lab=xp}
C {lab_pin.sym} 2400 4280 0 0 {name=l440 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4250 0 0 {name=Cp3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 4220 0 0 {name=l441 lab=xp}
C {lab_pin.sym} 2700 4280 0 0 {name=l442 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4500 0 0 {name=Cp4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l443 lab=xp}
C {lab_pin.sym} 0 4530 0 0 {name=l444 lab=vbase}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4500 0 0 {name=Cc1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 4470 0 0 {name=l445 lab=bb}
C {lab_pin.sym} 300 4530 0 0 {name=l446 lab=VSS}
T {0.1 pF, phase margin} 240 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4500 0 0 {name=Ch1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 4470 0 0 {name=l447 lab=holdb}
C {lab_pin.sym} 600 4530 0 0 {name=l448 lab=VSS}
T {0.2 pF on each, slows the switch edges} 540 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4500 0 0 {name=Ch2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 4470 0 0 {name=l449 lab=holdb}
C {lab_pin.sym} 900 4530 0 0 {name=l450 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 4500 0 0 {name=Ch3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 4470 0 0 {name=l451 lab=holdd}
C {lab_pin.sym} 1200 4530 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4500 0 0 {name=Ch4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 4470 0 0 {name=l453 lab=holdd}
C {lab_pin.sym} 1500 4530 0 0 {name=l454 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4500 0 0 {name=Ch5 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 4470 0 0 {name=l455 lab=g0n}
C {lab_pin.sym} 1800 4530 0 0 {name=l456 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4500 0 0 {name=Ch6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 4470 0 0 {name=l457 lab=g0n}
C {lab_pin.sym} 2100 4530 0 0 {name=l458 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 4500 0 0 {name=Ch7 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 4470 0 0 {name=l459 lab=g0p}
C {lab_pin.sym} 2400 4530 0 0 {name=l460 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 4500 0 0 {name=Ch8 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 4470 0 0 {name=l461 lab=g0p}
C {lab_pin.sym} 2700 4530 0 0 {name=l462 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4750 0 0 {name=Ch9 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 4720 0 0 {name=l463 lab=g1n}
C {lab_pin.sym} 0 4780 0 0 {name=l464 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4750 0 0 {name=Ch10 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 4720 0 0 {name=l465 lab=g1n}
C {lab_pin.sym} 300 4780 0 0 {name=l466 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 4750 0 0 {name=Ch11 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 4720 0 0 {name=l467 lab=g1p}
C {lab_pin.sym} 600 4780 0 0 {name=l468 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 4750 0 0 {name=Ch12 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 4720 0 0 {name=l469 lab=g1p}
C {lab_pin.sym} 900 4780 0 0 {name=l470 lab=VSS}
