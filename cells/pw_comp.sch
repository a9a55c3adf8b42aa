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
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M45 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l39 lab=holdb}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=holdo}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M46 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l43 lab=holdb}
C {lab_pin.sym} 880 250 0 0 {name=l44 lab=holdo}
C {lab_pin.sym} 920 280 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M47 L=20 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l47 lab=coupled}
C {lab_pin.sym} 1180 250 0 0 {name=l48 lab=rest}
C {lab_pin.sym} 1220 220 0 1 {name=l49 lab=vthb}
C {lab_pin.sym} 1220 250 0 1 {name=l50 lab=vthb}
T {2.7 pA, about 10 GOhm near zero} 1140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M48 L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l51 lab=rest}
C {lab_pin.sym} 1480 250 0 0 {name=l52 lab=rest}
C {lab_pin.sym} 1520 220 0 1 {name=l53 lab=vthb}
C {lab_pin.sym} 1520 250 0 1 {name=l54 lab=vthb}
T {3800 times M47} 1440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M49 L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l55 lab=rest}
C {lab_pin.sym} 1780 250 0 0 {name=l56 lab=ico}
C {lab_pin.sym} 1820 280 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l58 lab=VSS}
T {ico / 2.4, also what lets the operating point converge at ss_cold} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M7 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l59 lab=mir}
C {lab_pin.sym} 2080 250 0 0 {name=l60 lab=outa}
C {lab_pin.sym} 2120 280 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l62 lab=VSS}
T {half the diode, 67 nA, sets the stage2 slew} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M8 L=8 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=stage2}
C {lab_pin.sym} -20 500 0 0 {name=l64 lab=outb}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l67 lab=mir}
C {lab_pin.sym} 280 500 0 0 {name=l68 lab=mir}
C {lab_pin.sym} 320 470 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l70 lab=VDD}
T {mirror, low leakage} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l71 lab=stage2}
C {lab_pin.sym} 580 500 0 0 {name=l72 lab=mir}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l75 lab=nor}
C {lab_pin.sym} 880 500 0 0 {name=l76 lab=holdo}
C {lab_pin.sym} 920 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 920 500 0 1 {name=l78 lab=VDD}
T {NOR of stage2 and holdo} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l79 lab=on}
C {lab_pin.sym} 1180 500 0 0 {name=l80 lab=stage2}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=nor}
C {lab_pin.sym} 1220 500 0 1 {name=l82 lab=VDD}
T {at 18x ico it trips near V(mir)} 1140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l83 lab=on}
C {lab_pin.sym} 1480 500 0 0 {name=l84 lab=stage2}
C {lab_pin.sym} 1520 530 0 1 {name=l85 lab=limit}
C {lab_pin.sym} 1520 500 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l87 lab=on}
C {lab_pin.sym} 1780 500 0 0 {name=l88 lab=holdo}
C {lab_pin.sym} 1820 530 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M15 L=8 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l91 lab=limit}
C {lab_pin.sym} 2080 500 0 0 {name=l92 lab=ico}
C {lab_pin.sym} 2120 530 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l94 lab=VSS}
T {18x ico, only while stage2 is mid-rail} 2040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M16 L=8 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l95 lab=ico}
C {lab_pin.sym} -20 750 0 0 {name=l96 lab=ico}
C {lab_pin.sym} 20 780 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l99 lab=ico}
C {lab_pin.sym} 300 780 0 0 {name=l100 lab=VSS}
T {0.5 pF, keeps the holdo edge off the ico line} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l101 lab=onb}
C {lab_pin.sym} 580 750 0 0 {name=l102 lab=on}
C {lab_pin.sym} 620 720 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l104 lab=VDD}
T {inverters} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l105 lab=onb}
C {lab_pin.sym} 880 750 0 0 {name=l106 lab=on}
C {lab_pin.sym} 920 780 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l109 lab=DOUT}
C {lab_pin.sym} 1180 750 0 0 {name=l110 lab=onb}
C {lab_pin.sym} 1220 720 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l112 lab=VDD}
T {drives 0.1 pF} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l113 lab=DOUT}
C {lab_pin.sym} 1480 750 0 0 {name=l114 lab=onb}
C {lab_pin.sym} 1520 780 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=C5 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l117 lab=onb}
C {lab_pin.sym} 1800 780 0 0 {name=l118 lab=VDD}
T {lifts onb with VDD, so DOUT starts low} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 750 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l119 lab=vtop}
C {lab_pin.sym} 2080 750 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 2120 720 0 1 {name=l121 lab=id0}
C {lab_pin.sym} 2120 750 0 1 {name=l122 lab=id0}
T {DAC steering switches} 2040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=vtop}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=th0_n}
C {lab_pin.sym} 20 970 0 1 {name=l125 lab=id1}
C {lab_pin.sym} 20 1000 0 1 {name=l126 lab=id1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l127 lab=vthb}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=th0_p}
C {lab_pin.sym} 320 970 0 1 {name=l129 lab=id1}
C {lab_pin.sym} 320 1000 0 1 {name=l130 lab=id1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=M24 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l131 lab=vtop}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=th1_n}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=id2}
C {lab_pin.sym} 620 1000 0 1 {name=l134 lab=id2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=M25 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l135 lab=vthb}
C {lab_pin.sym} 880 1000 0 0 {name=l136 lab=th1_p}
C {lab_pin.sym} 920 970 0 1 {name=l137 lab=id2}
C {lab_pin.sym} 920 1000 0 1 {name=l138 lab=id2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l139 lab=vtop}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=th2_n}
C {lab_pin.sym} 1220 970 0 1 {name=l141 lab=id4}
C {lab_pin.sym} 1220 1000 0 1 {name=l142 lab=id4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l143 lab=vthb}
C {lab_pin.sym} 1480 1000 0 0 {name=l144 lab=th2_p}
C {lab_pin.sym} 1520 970 0 1 {name=l145 lab=id4}
C {lab_pin.sym} 1520 1000 0 1 {name=l146 lab=id4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l147 lab=th0_n}
C {lab_pin.sym} 1780 1000 0 0 {name=l148 lab=TH0}
C {lab_pin.sym} 1820 970 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 1000 0 1 {name=l150 lab=VDD}
T {bit inverters} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l151 lab=th0_n}
C {lab_pin.sym} 2080 1000 0 0 {name=l152 lab=TH0}
C {lab_pin.sym} 2120 1030 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l155 lab=th0_p}
C {lab_pin.sym} -20 1250 0 0 {name=l156 lab=th0_n}
C {lab_pin.sym} 20 1220 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l159 lab=th0_p}
C {lab_pin.sym} 280 1250 0 0 {name=l160 lab=th0_n}
C {lab_pin.sym} 320 1280 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l163 lab=th1_n}
C {lab_pin.sym} 580 1250 0 0 {name=l164 lab=TH1}
C {lab_pin.sym} 620 1220 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 620 1250 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l167 lab=th1_n}
C {lab_pin.sym} 880 1250 0 0 {name=l168 lab=TH1}
C {lab_pin.sym} 920 1280 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l171 lab=th1_p}
C {lab_pin.sym} 1180 1250 0 0 {name=l172 lab=th1_n}
C {lab_pin.sym} 1220 1220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1220 1250 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l175 lab=th1_p}
C {lab_pin.sym} 1480 1250 0 0 {name=l176 lab=th1_n}
C {lab_pin.sym} 1520 1280 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l179 lab=th2_n}
C {lab_pin.sym} 1780 1250 0 0 {name=l180 lab=TH2}
C {lab_pin.sym} 1820 1220 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1820 1250 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l183 lab=th2_n}
C {lab_pin.sym} 2080 1250 0 0 {name=l184 lab=TH2}
C {lab_pin.sym} 2120 1280 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l187 lab=th2_p}
C {lab_pin.sym} -20 1500 0 0 {name=l188 lab=th2_n}
C {lab_pin.sym} 20 1470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l191 lab=th2_p}
C {lab_pin.sym} 280 1500 0 0 {name=l192 lab=th2_n}
C {lab_pin.sym} 320 1530 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=M40 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l195 lab=vtop}
C {lab_pin.sym} 580 1500 0 0 {name=l196 lab=on}
C {lab_pin.sym} 620 1470 0 1 {name=l197 lab=ihy}
C {lab_pin.sym} 620 1500 0 1 {name=l198 lab=ihy}
T {hysteresis steering} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=M41 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l199 lab=tap}
C {lab_pin.sym} 880 1500 0 0 {name=l200 lab=onb}
C {lab_pin.sym} 920 1470 0 1 {name=l201 lab=ihy}
C {lab_pin.sym} 920 1500 0 1 {name=l202 lab=ihy}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1500 0 0 {name=R1 W=0.35 L=126 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l203 lab=vtop}
C {lab_pin.sym} 1200 1530 0 0 {name=l204 lab=tap}
C {lab_pin.sym} 1180 1500 0 0 {name=l205 lab=VSS}
T {1.24 MOhm, 4 mV per 3.1 nA unit at bb after the 3 % loss in C4} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 1500 0 0 {name=R2 W=0.35 L=42 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l206 lab=tap}
C {lab_pin.sym} 1500 1530 0 0 {name=l207 lab=vthb}
C {lab_pin.sym} 1480 1500 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1500 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l209 lab=vtop}
C {lab_pin.sym} 1800 1530 0 0 {name=l210 lab=vthb}
T {1 pF, slows a code step below the amplifier's recovery} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1500 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l211 lab=tap}
C {lab_pin.sym} 2100 1530 0 0 {name=l212 lab=vthb}
T {0.1 pF, damps the tap against the steering edges} 2040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1750 0 0 {name=D1 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 0 1780 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 0 1720 0 0 {name=l214 lab=vtop}
T {minimum n+ junctions} -60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 1750 0 0 {name=D2 model=diode_pw2nd_05v5 area=0.2025 perim=1.8 spiceprefix=X}
C {lab_pin.sym} 300 1780 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 300 1720 0 0 {name=l216 lab=tap}
