v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/pw_det.py; edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=RFIN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=igen}
C {opin.sym} -400 -300 0 0 {name=p5 lab=vdet}
C {opin.sym} -400 -280 0 0 {name=p6 lab=vbase}
C {opin.sym} -400 -260 0 0 {name=p7 lab=vthb}
C {opin.sym} -400 -240 0 0 {name=p8 lab=busy}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gs}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdet}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {100 um2, 200 nA for a 3 us pole at tt, near moderate inversion} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MR L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gr}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vbase}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {matches MS, at 200 nA} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=gt}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vthb}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {matches MS, at 100 nA} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MG1 L=10 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=igen}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=igen}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vmid}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {replica of MS} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MG2 L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vmid}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vmid}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {sets vbase near 0.42 V} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=PAS L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=ms}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ms}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=igen}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=ms}
T {pseudo-resistor, zero-bias wells} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=PBS L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=ms}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ms}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=gs}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=ms}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=PAR L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=mr}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=mr}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=igen}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=mr}
T {matches PAS} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=PBR L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l33 lab=mr}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=mr}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=gr}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=mr}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=PAT L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l37 lab=mt}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=mt}
C {lab_pin.sym} 320 220 0 1 {name=l39 lab=igen}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=mt}
T {matches PAS} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=PBT L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l41 lab=mt}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=mt}
C {lab_pin.sym} 620 220 0 1 {name=l43 lab=gt}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=mt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CS model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l45 lab=gs}
C {lab_pin.sym} 900 280 0 0 {name=l46 lab=RFIN}
T {4.7 pF, 22x gate node} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=CR model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l47 lab=gr}
C {lab_pin.sym} 1200 280 0 0 {name=l48 lab=VSS}
T {matches CS} 1140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=CT model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 0 {name=l49 lab=gt}
C {lab_pin.sym} 1500 280 0 0 {name=l50 lab=VSS}
T {matches CS} 1440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=CLS model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l51 lab=vdet}
C {lab_pin.sym} 1800 280 0 0 {name=l52 lab=VSS}
T {carrier filter, 40 kHz pole} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 250 0 0 {name=CLR model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 220 0 0 {name=l53 lab=vbase}
C {lab_pin.sym} 2100 280 0 0 {name=l54 lab=VSS}
T {matches CLS} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CLT model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l55 lab=vthb}
C {lab_pin.sym} 0 530 0 0 {name=l56 lab=VSS}
T {matches CLS} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l57 lab=holdb}
C {lab_pin.sym} 280 500 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 320 470 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l60 lab=VDD}
T {switches, minimum size} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=holdb}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 620 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=PHS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l65 lab=gs}
C {lab_pin.sym} 880 500 0 0 {name=l66 lab=holdb}
C {lab_pin.sym} 920 470 0 1 {name=l67 lab=vfast}
C {lab_pin.sym} 920 500 0 1 {name=l68 lab=vfast}
T {low threshold, so igen leaves overdrive at 1.62 V} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=PHR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l69 lab=gr}
C {lab_pin.sym} 1180 500 0 0 {name=l70 lab=holdb}
C {lab_pin.sym} 1220 470 0 1 {name=l71 lab=vfast}
C {lab_pin.sym} 1220 500 0 1 {name=l72 lab=vfast}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=PHT L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l73 lab=gt}
C {lab_pin.sym} 1480 500 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} 1520 470 0 1 {name=l75 lab=vfast}
C {lab_pin.sym} 1520 500 0 1 {name=l76 lab=vfast}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=PK L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l77 lab=vfast}
C {lab_pin.sym} 1780 500 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 1820 470 0 1 {name=l79 lab=igen}
C {lab_pin.sym} 1820 500 0 1 {name=l80 lab=igen}
T {parks vfast on igen} 1740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MDP L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l81 lab=holdd}
C {lab_pin.sym} 2080 500 0 0 {name=l82 lab=holdb}
C {lab_pin.sym} 2120 470 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2120 500 0 1 {name=l84 lab=VDD}
T {delayed hold, slow fall} 2040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MDN L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l85 lab=holdd}
C {lab_pin.sym} -20 750 0 0 {name=l86 lab=holdb}
C {lab_pin.sym} 20 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MA1 L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l89 lab=n1}
C {lab_pin.sym} 280 750 0 0 {name=l90 lab=igen}
C {lab_pin.sym} 320 780 0 1 {name=l91 lab=cs}
C {lab_pin.sym} 320 750 0 1 {name=l92 lab=VSS}
T {buffer pair, 40 um2} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=MC1 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l93 lab=oa}
C {lab_pin.sym} 580 750 0 0 {name=l94 lab=igen}
C {lab_pin.sym} 620 780 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 620 750 0 1 {name=l96 lab=VSS}
T {cascode, gate on igen} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MA2 L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l97 lab=n2}
C {lab_pin.sym} 880 750 0 0 {name=l98 lab=vout}
C {lab_pin.sym} 920 780 0 1 {name=l99 lab=cs}
C {lab_pin.sym} 920 750 0 1 {name=l100 lab=VSS}
T {matches MA1} 840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=MC2 L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l101 lab=vout}
C {lab_pin.sym} 1180 750 0 0 {name=l102 lab=igen}
C {lab_pin.sym} 1220 780 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 1220 750 0 1 {name=l104 lab=VSS}
T {matches MC1} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 750 0 0 {name=PL1 L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 780 0 1 {name=l105 lab=p1}
C {lab_pin.sym} 1480 750 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 1520 720 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1520 750 0 1 {name=l108 lab=VDD}
T {self-cascode load, long} 1440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=PC1 L=0.5 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l109 lab=oa}
C {lab_pin.sym} 1780 750 0 0 {name=l110 lab=oa}
C {lab_pin.sym} 1820 720 0 1 {name=l111 lab=p1}
C {lab_pin.sym} 1820 750 0 1 {name=l112 lab=VDD}
T {self-cascode, wide} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 750 0 0 {name=PL2 L=8 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l113 lab=p2}
C {lab_pin.sym} 2080 750 0 0 {name=l114 lab=oa}
C {lab_pin.sym} 2120 720 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2120 750 0 1 {name=l116 lab=VDD}
T {matches PL1} 2040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=PC2 L=0.5 W=80 nf=1 mult=1 ad=23.2 pd=160.58 as=23.2 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l117 lab=vout}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=oa}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=p2}
C {lab_pin.sym} 20 1000 0 1 {name=l120 lab=VDD}
T {matches PC1} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=PSO L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l121 lab=vfast}
C {lab_pin.sym} 280 1000 0 0 {name=l122 lab=holdb}
C {lab_pin.sym} 320 970 0 1 {name=l123 lab=vout}
C {lab_pin.sym} 320 1000 0 1 {name=l124 lab=vfast}
T {disconnects the idle buffer} 240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSO L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l125 lab=vout}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=holdb}
C {lab_pin.sym} 620 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l128 lab=VSS}
T {parks the idle output at VSS} 540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=PU L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l129 lab=oa}
C {lab_pin.sym} 880 1000 0 0 {name=l130 lab=holdd}
C {lab_pin.sym} 920 970 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 920 1000 0 1 {name=l132 lab=VDD}
T {turns mirror off} 840 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MH L=8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=cs}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=holdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=VSS}
T {tail and switch, 2 to 4 uA} 1140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=PHX L=2 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l137 lab=gx}
C {lab_pin.sym} 1480 1000 0 0 {name=l138 lab=holdb}
C {lab_pin.sym} 1520 970 0 1 {name=l139 lab=vfast}
C {lab_pin.sym} 1520 1000 0 1 {name=l140 lab=vfast}
T {four times PHS} 1440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CX model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l141 lab=gx}
C {lab_pin.sym} 1800 1030 0 0 {name=l142 lab=VSS}
T {a quarter of CS, same RC} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=PXR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l143 lab=gx}
C {lab_pin.sym} 2080 1000 0 0 {name=l144 lab=hold}
C {lab_pin.sym} 2120 970 0 1 {name=l145 lab=vfast}
C {lab_pin.sym} 2120 1000 0 1 {name=l146 lab=vfast}
T {parks the replica on vfast once released} 2040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MW1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l147 lab=wa}
C {lab_pin.sym} -20 1250 0 0 {name=l148 lab=igen}
C {lab_pin.sym} 20 1280 0 1 {name=l149 lab=wt}
C {lab_pin.sym} 20 1250 0 1 {name=l150 lab=VSS}
T {one unit} -60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MW2_0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l151 lab=wb}
C {lab_pin.sym} 280 1250 0 0 {name=l152 lab=gx}
C {lab_pin.sym} 320 1280 0 1 {name=l153 lab=wt}
C {lab_pin.sym} 320 1250 0 1 {name=l154 lab=VSS}
T {four units, 47 mV of built-in offset} 240 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MW2_1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l155 lab=wb}
C {lab_pin.sym} 580 1250 0 0 {name=l156 lab=gx}
C {lab_pin.sym} 620 1280 0 1 {name=l157 lab=wt}
C {lab_pin.sym} 620 1250 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MW2_2 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l159 lab=wb}
C {lab_pin.sym} 880 1250 0 0 {name=l160 lab=gx}
C {lab_pin.sym} 920 1280 0 1 {name=l161 lab=wt}
C {lab_pin.sym} 920 1250 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MW2_3 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l163 lab=wb}
C {lab_pin.sym} 1180 1250 0 0 {name=l164 lab=gx}
C {lab_pin.sym} 1220 1280 0 1 {name=l165 lab=wt}
C {lab_pin.sym} 1220 1250 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1250 0 0 {name=PW1 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 1 {name=l167 lab=wb}
C {lab_pin.sym} 1480 1250 0 0 {name=l168 lab=wb}
C {lab_pin.sym} 1520 1220 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1520 1250 0 1 {name=l170 lab=VDD}
T {mirror load} 1440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=PW2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l171 lab=wa}
C {lab_pin.sym} 1780 1250 0 0 {name=l172 lab=wb}
C {lab_pin.sym} 1820 1220 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1820 1250 0 1 {name=l174 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MWT L=4 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l175 lab=wt}
C {lab_pin.sym} 2080 1250 0 0 {name=l176 lab=vmid}
C {lab_pin.sym} 2120 1280 0 1 {name=l177 lab=ws}
C {lab_pin.sym} 2120 1250 0 1 {name=l178 lab=VSS}
T {copy of MG2, 100 nA} 2040 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MWS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l179 lab=ws}
C {lab_pin.sym} -20 1500 0 0 {name=l180 lab=holdd}
C {lab_pin.sym} 20 1530 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l182 lab=VSS}
T {off once released} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=PWR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l183 lab=wa}
C {lab_pin.sym} 280 1500 0 0 {name=l184 lab=holdd}
C {lab_pin.sym} 320 1470 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 320 1500 0 1 {name=l186 lab=VDD}
T {clears busy once released} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=PWI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l187 lab=busy}
C {lab_pin.sym} 580 1500 0 0 {name=l188 lab=wa}
C {lab_pin.sym} 620 1470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=l190 lab=VDD}
T {inverter} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MWI L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l191 lab=busy}
C {lab_pin.sym} 880 1500 0 0 {name=l192 lab=wa}
C {lab_pin.sym} 920 1530 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l194 lab=VSS}
