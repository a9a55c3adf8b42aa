v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/pw_buf.py; edit the script, not this file.} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=TEST}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ibt}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=ibo}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=bb}
C {opin.sym} -400 -280 0 0 {name=p6 lab=TESTOUT}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=fb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.7 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {quarter of side current to load} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.7 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.7 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bb}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=tail}
T {dumped share, sets gm for Cc} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.7 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {mirror load} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=stage1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=1 W=48 nf=1 mult=1 ad=13.92 pd=96.58 as=13.92 ps=96.58 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=TESTOUT}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=stage1}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VSS}
T {12x mirror, weak inversion gm} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l29 lab=stage1}
C {lab_pin.sym} 2100 30 0 0 {name=l30 lab=TESTOUT}
T {1.5 pF, 60 deg into 20 pF} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l31 lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=test_n}
C {lab_pin.sym} 20 220 0 1 {name=l33 lab=ibt}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=ibt}
T {TEST switches, wells on source} -60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l35 lab=TESTOUT}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=test_n}
C {lab_pin.sym} 320 220 0 1 {name=l37 lab=ibo}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=ibo}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 lab=stage1}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=test_n}
C {lab_pin.sym} 620 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l43 lab=test_n}
C {lab_pin.sym} 880 250 0 0 {name=l44 lab=TEST}
C {lab_pin.sym} 920 220 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l47 lab=test_n}
C {lab_pin.sym} 1180 250 0 0 {name=l48 lab=TEST}
C {lab_pin.sym} 1220 280 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l50 lab=VSS}
