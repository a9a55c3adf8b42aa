v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/pw_comp.py; edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=holdo}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=TH0}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=TH1}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=TH2}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=ict}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=ico}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=id0}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=id1}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=id2}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=id4}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=ihy}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=bb}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=vthb}
C {opin.sym} -400 -100 0 0 {name=p15 lab=DOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=10 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=outa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=coupled}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ict}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=ict}
T {120 um2, offset sigma under 2 mV} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=10 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=outb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vtop}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=ict}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=ict}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outa}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=outa}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {64 um2 against load mismatch} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=8 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=outb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=outa}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {B = 0.5, linear to about 25 mV of input, so no side collapses} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=outa}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C4 model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=coupled}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=bb}
T {6 pF, the pair's gate takes 3 % of the swing} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M42 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=restore}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=coupled}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=coupled}
C {lab_pin.sym} 2120 0 0 1 {name=l30 lab=vthb}
T {pseudo-resistor for large steps} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M43 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l31 lab=restore}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=vthb}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=vthb}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=vthb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M44 L=0.35 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l35 lab=vthb}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=holdb}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=coupled}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=vthb}
T {hold short, as in the amplifier} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M45 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l39 lab=holdb}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=holdo}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=VDD}
T {long, with C6 for a slow edge} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M46 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l43 lab=holdb}
C {lab_pin.sym} 880 250 0 0 {name=l44 lab=holdo}
C {lab_pin.sym} 920 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=C6 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l47 lab=holdb}
C {lab_pin.sym} 1200 280 0 0 {name=l48 lab=VSS}
T {0.1 pF, so the switch's charge does not kick the DAC units} 1140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M47 L=20 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l49 lab=coupled}
C {lab_pin.sym} 1480 250 0 0 {name=l50 lab=rest}
C {lab_pin.sym} 1520 280 0 1 {name=l51 lab=vthb}
C {lab_pin.sym} 1520 250 0 1 {name=l52 lab=vthb}
T {about 1 pA, so U_T / I near 20 GOhm; 0.42 um wide gives NaN at zero V_DS at ss} 1440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M48 L=0.5 W=100 nf=1 mult=1 ad=29 pd=200.58 as=29 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l53 lab=rest}
C {lab_pin.sym} 1780 250 0 0 {name=l54 lab=rest}
C {lab_pin.sym} 1820 280 0 1 {name=l55 lab=vthb}
C {lab_pin.sym} 1820 250 0 1 {name=l56 lab=vthb}
T {615 to 757 times M47 as simulated, not its W/L ratio} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M49 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 280 0 1 {name=l57 lab=rest}
C {lab_pin.sym} 2080 250 0 0 {name=l58 lab=rest_mirror}
C {lab_pin.sym} 2120 220 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 2120 250 0 1 {name=l60 lab=VDD}
T {one unit of four} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M50_0 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l61 lab=rest_mirror}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=rest_mirror}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l64 lab=VDD}
T {four units, 4:1} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M50_1 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l65 lab=rest_mirror}
C {lab_pin.sym} 280 500 0 0 {name=l66 lab=rest_mirror}
C {lab_pin.sym} 320 470 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M50_2 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l69 lab=rest_mirror}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=rest_mirror}
C {lab_pin.sym} 620 470 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M50_3 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l73 lab=rest_mirror}
C {lab_pin.sym} 880 500 0 0 {name=l74 lab=rest_mirror}
C {lab_pin.sym} 920 470 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 920 500 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M51 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l77 lab=rest_mirror}
C {lab_pin.sym} 1180 500 0 0 {name=l78 lab=ico}
C {lab_pin.sym} 1220 530 0 1 {name=l79 lab=sink1}
C {lab_pin.sym} 1220 500 0 1 {name=l80 lab=VSS}
T {ico / 7 in series units} 1140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M52 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l81 lab=sink1}
C {lab_pin.sym} 1480 500 0 0 {name=l82 lab=ico}
C {lab_pin.sym} 1520 530 0 1 {name=l83 lab=sink2}
C {lab_pin.sym} 1520 500 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M53 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l85 lab=sink2}
C {lab_pin.sym} 1780 500 0 0 {name=l86 lab=ico}
C {lab_pin.sym} 1820 530 0 1 {name=l87 lab=sink3}
C {lab_pin.sym} 1820 500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M54 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l89 lab=sink3}
C {lab_pin.sym} 2080 500 0 0 {name=l90 lab=ico}
C {lab_pin.sym} 2120 530 0 1 {name=l91 lab=sink4}
C {lab_pin.sym} 2120 500 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M55 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l93 lab=sink4}
C {lab_pin.sym} -20 750 0 0 {name=l94 lab=ico}
C {lab_pin.sym} 20 780 0 1 {name=l95 lab=sink5}
C {lab_pin.sym} 20 750 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M56 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l97 lab=sink5}
C {lab_pin.sym} 280 750 0 0 {name=l98 lab=ico}
C {lab_pin.sym} 320 780 0 1 {name=l99 lab=sink6}
C {lab_pin.sym} 320 750 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M57 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l101 lab=sink6}
C {lab_pin.sym} 580 750 0 0 {name=l102 lab=ico}
C {lab_pin.sym} 620 780 0 1 {name=l103 lab=sink7}
C {lab_pin.sym} 620 750 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M58 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l105 lab=sink7}
C {lab_pin.sym} 880 750 0 0 {name=l106 lab=ico}
C {lab_pin.sym} 920 780 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M7 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l109 lab=mir}
C {lab_pin.sym} 1180 750 0 0 {name=l110 lab=outa}
C {lab_pin.sym} 1220 780 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l112 lab=VSS}
T {half the diode, 67 nA, sets the stage2 slew} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M8 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l113 lab=stage2}
C {lab_pin.sym} 1480 750 0 0 {name=l114 lab=outb}
C {lab_pin.sym} 1520 780 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l117 lab=mir}
C {lab_pin.sym} 1780 750 0 0 {name=l118 lab=mir}
C {lab_pin.sym} 1820 720 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1820 750 0 1 {name=l120 lab=VDD}
T {mirror, low leakage} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l121 lab=stage2}
C {lab_pin.sym} 2080 750 0 0 {name=l122 lab=mir}
C {lab_pin.sym} 2120 720 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 2120 750 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l125 lab=nor}
C {lab_pin.sym} -20 1000 0 0 {name=l126 lab=holdo}
C {lab_pin.sym} 20 970 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l128 lab=VDD}
T {NOR of stage2 and holdo} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l129 lab=on}
C {lab_pin.sym} 280 1000 0 0 {name=l130 lab=stage2}
C {lab_pin.sym} 320 970 0 1 {name=l131 lab=nor}
C {lab_pin.sym} 320 1000 0 1 {name=l132 lab=VDD}
T {at 18x ico it trips near V(mir)} 240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=on}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=stage2}
C {lab_pin.sym} 620 1030 0 1 {name=l135 lab=limit}
C {lab_pin.sym} 620 1000 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l137 lab=on}
C {lab_pin.sym} 880 1000 0 0 {name=l138 lab=holdo}
C {lab_pin.sym} 920 1030 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M15 L=8 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l141 lab=limit}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 lab=ico}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 lab=VSS}
T {18x ico, only while stage2 is mid-rail} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M16 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l145 lab=ico}
C {lab_pin.sym} 1480 1000 0 0 {name=l146 lab=ico}
C {lab_pin.sym} 1520 1030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l149 lab=ico}
C {lab_pin.sym} 1800 1030 0 0 {name=l150 lab=VSS}
T {0.5 pF, keeps the holdo edge off the ico line} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l151 lab=onb}
C {lab_pin.sym} 2080 1000 0 0 {name=l152 lab=on}
C {lab_pin.sym} 2120 970 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2120 1000 0 1 {name=l154 lab=VDD}
T {inverters} 2040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l155 lab=onb}
C {lab_pin.sym} -20 1250 0 0 {name=l156 lab=on}
C {lab_pin.sym} 20 1280 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=l159 lab=DOUT}
C {lab_pin.sym} 280 1250 0 0 {name=l160 lab=onb}
C {lab_pin.sym} 320 1220 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 320 1250 0 1 {name=l162 lab=VDD}
T {drives 0.1 pF} 240 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l163 lab=DOUT}
C {lab_pin.sym} 580 1250 0 0 {name=l164 lab=onb}
C {lab_pin.sym} 620 1280 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 620 1250 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 0 {name=l167 lab=onb}
C {lab_pin.sym} 900 1280 0 0 {name=l168 lab=VDD}
T {lifts onb with VDD, so DOUT starts low} 840 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=M69 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l169 lab=on}
C {lab_pin.sym} 1180 1250 0 0 {name=l170 lab=stage2}
C {lab_pin.sym} 1220 1280 0 1 {name=l171 lab=second}
C {lab_pin.sym} 1220 1250 0 1 {name=l172 lab=VSS}
T {a second M13 while on is low} 1140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M67 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l173 lab=second}
C {lab_pin.sym} 1480 1250 0 0 {name=l174 lab=onb}
C {lab_pin.sym} 1520 1280 0 1 {name=l175 lab=boost}
C {lab_pin.sym} 1520 1250 0 1 {name=l176 lab=VSS}
T {output hysteresis switch} 1440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=M68 L=8 W=9 nf=1 mult=1 ad=2.61 pd=18.58 as=2.61 ps=18.58 nrd=0.0322222 nrs=0.0322222 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 1 {name=l177 lab=boost}
C {lab_pin.sym} 1780 1250 0 0 {name=l178 lab=ico}
C {lab_pin.sym} 1820 1280 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l180 lab=VSS}
T {9x ico, so the limit is 27x ico while on is low} 1740 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1250 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 1 {name=l181 lab=vtop}
C {lab_pin.sym} 2080 1250 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 2120 1220 0 1 {name=l183 lab=id0}
C {lab_pin.sym} 2120 1250 0 1 {name=l184 lab=id0}
T {DAC steering switches} 2040 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l185 lab=vtop}
C {lab_pin.sym} -20 1500 0 0 {name=l186 lab=th0_n}
C {lab_pin.sym} 20 1470 0 1 {name=l187 lab=id1}
C {lab_pin.sym} 20 1500 0 1 {name=l188 lab=id1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l189 lab=vthb}
C {lab_pin.sym} 280 1500 0 0 {name=l190 lab=th0_p}
C {lab_pin.sym} 320 1470 0 1 {name=l191 lab=id1}
C {lab_pin.sym} 320 1500 0 1 {name=l192 lab=id1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=M24 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l193 lab=vtop}
C {lab_pin.sym} 580 1500 0 0 {name=l194 lab=th1_n}
C {lab_pin.sym} 620 1470 0 1 {name=l195 lab=id2}
C {lab_pin.sym} 620 1500 0 1 {name=l196 lab=id2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l197 lab=vthb}
C {lab_pin.sym} 880 1500 0 0 {name=l198 lab=th1_p}
C {lab_pin.sym} 920 1470 0 1 {name=l199 lab=id2}
C {lab_pin.sym} 920 1500 0 1 {name=l200 lab=id2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l201 lab=vtop}
C {lab_pin.sym} 1180 1500 0 0 {name=l202 lab=th2_n}
C {lab_pin.sym} 1220 1470 0 1 {name=l203 lab=id4}
C {lab_pin.sym} 1220 1500 0 1 {name=l204 lab=id4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l205 lab=vthb}
C {lab_pin.sym} 1480 1500 0 0 {name=l206 lab=th2_p}
C {lab_pin.sym} 1520 1470 0 1 {name=l207 lab=id4}
C {lab_pin.sym} 1520 1500 0 1 {name=l208 lab=id4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l209 lab=th0_n}
C {lab_pin.sym} 1780 1500 0 0 {name=l210 lab=TH0}
C {lab_pin.sym} 1820 1470 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1820 1500 0 1 {name=l212 lab=VDD}
T {bit inverters} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l213 lab=th0_n}
C {lab_pin.sym} 2080 1500 0 0 {name=l214 lab=TH0}
C {lab_pin.sym} 2120 1530 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l217 lab=th0_p}
C {lab_pin.sym} -20 1750 0 0 {name=l218 lab=th0_n}
C {lab_pin.sym} 20 1720 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l221 lab=th0_p}
C {lab_pin.sym} 280 1750 0 0 {name=l222 lab=th0_n}
C {lab_pin.sym} 320 1780 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1780 0 1 {name=l225 lab=th1_n}
C {lab_pin.sym} 580 1750 0 0 {name=l226 lab=TH1}
C {lab_pin.sym} 620 1720 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 620 1750 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l229 lab=th1_n}
C {lab_pin.sym} 880 1750 0 0 {name=l230 lab=TH1}
C {lab_pin.sym} 920 1780 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l233 lab=th1_p}
C {lab_pin.sym} 1180 1750 0 0 {name=l234 lab=th1_n}
C {lab_pin.sym} 1220 1720 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1220 1750 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l237 lab=th1_p}
C {lab_pin.sym} 1480 1750 0 0 {name=l238 lab=th1_n}
C {lab_pin.sym} 1520 1780 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1750 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1780 0 1 {name=l241 lab=th2_n}
C {lab_pin.sym} 1780 1750 0 0 {name=l242 lab=TH2}
C {lab_pin.sym} 1820 1720 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1820 1750 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 1 {name=l245 lab=th2_n}
C {lab_pin.sym} 2080 1750 0 0 {name=l246 lab=TH2}
C {lab_pin.sym} 2120 1780 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2120 1750 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l249 lab=th2_p}
C {lab_pin.sym} -20 2000 0 0 {name=l250 lab=th2_n}
C {lab_pin.sym} 20 1970 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l253 lab=th2_p}
C {lab_pin.sym} 280 2000 0 0 {name=l254 lab=th2_n}
C {lab_pin.sym} 320 2030 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=M40 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l257 lab=vtop}
C {lab_pin.sym} 580 2000 0 0 {name=l258 lab=on}
C {lab_pin.sym} 620 1970 0 1 {name=l259 lab=ihy}
C {lab_pin.sym} 620 2000 0 1 {name=l260 lab=ihy}
T {hysteresis steering} 540 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2000 0 0 {name=M41 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2030 0 1 {name=l261 lab=tap}
C {lab_pin.sym} 880 2000 0 0 {name=l262 lab=onb}
C {lab_pin.sym} 920 1970 0 1 {name=l263 lab=ihy}
C {lab_pin.sym} 920 2000 0 1 {name=l264 lab=ihy}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M66 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l265 lab=vtop}
C {lab_pin.sym} 1180 2000 0 0 {name=l266 lab=onb}
C {lab_pin.sym} 1220 2030 0 1 {name=l267 lab=vtop}
C {lab_pin.sym} 1220 2000 0 1 {name=l268 lab=VSS}
T {gate charge, 0.6 to 1.5 mV on vtop; a larger step reaches bb through the pair} 1140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 2000 0 0 {name=R1 W=0.35 L=126 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1970 0 0 {name=l269 lab=vtop}
C {lab_pin.sym} 1500 2030 0 0 {name=l270 lab=tap}
C {lab_pin.sym} 1480 2000 0 0 {name=l271 lab=VSS}
T {1.24 MOhm, 4 mV per 3.1 nA unit at bb after the 3 % loss in C4} 1440 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 2000 0 0 {name=R2 W=0.35 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l272 lab=tap}
C {lab_pin.sym} 1800 2030 0 0 {name=l273 lab=vthb}
C {lab_pin.sym} 1780 2000 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2000 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l275 lab=vtop}
C {lab_pin.sym} 2100 2030 0 0 {name=l276 lab=vthb}
T {1 pF, slows a code step below the amplifier's recovery} 2040 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2250 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l277 lab=tap}
C {lab_pin.sym} 0 2280 0 0 {name=l278 lab=vthb}
T {0.1 pF, damps the tap against the steering edges} -60 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 2250 0 0 {name=D1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 300 2280 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 300 2220 0 0 {name=l280 lab=vtop}
T {minimum n+ junctions} 240 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 2250 0 0 {name=D2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 600 2280 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 600 2220 0 0 {name=l282 lab=tap}
