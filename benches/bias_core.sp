* PlesioWake bias core alone into its loads, supply stepped 1.62 to 1.98 V

* LOADS
* Each output drives the devices it meets in the receiver, at their own voltages. The three detector
* sinks take followers whose gates sit on the gate generator's diodes, the DAC units flow into vthb as
* they always do, and the tails feed input pairs whose gates sit at vbase and vthb. The detector's release
* check is not here, so busy is low.
.subckt bias_core VDD VSS
xbias VDD VSS hold holdo VSS probe_isig probe_irep probe_ithr probe_iocp probe_ico probe_igen probe_iota
+ probe_iocn probe_ict probe_id0 probe_id1 probe_id2 probe_id4 probe_ihy probe_ibt probe_ibo pw_bias
vprobe_isig probe_isig vdet 0
vprobe_irep probe_irep vbase 0
vprobe_ithr probe_ithr vthb 0
vprobe_iocp probe_iocp iocp 0
vprobe_ico probe_ico ico 0
vprobe_igen probe_igen igen 0
vprobe_iota probe_iota iota 0
vprobe_iocn probe_iocn iocn 0
vprobe_ict probe_ict ict 0
vprobe_id0 probe_id0 vthb 0
vprobe_id1 probe_id1 vthb 0
vprobe_id2 probe_id2 vthb 0
vprobe_id4 probe_id4 vthb 0
vprobe_ihy probe_ihy vthb 0
vprobe_ibt probe_ibt ibt 0
vprobe_ibo probe_ibo ibo 0

* detector generator and followers
xmg1 igen igen vmid VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmg2 vmid vmid VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms VDD igen vdet VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr VDD igen vbase VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt VDD igen vthb VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier tail, N and P cascode stacks
xota1 VSS vbase iota iota sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xota2 VSS vbase iota iota sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xocn iocn iocn VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xocp1 iocp iocp pcas1 VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xocp2 pcas1 iocp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator tail and output-stage diode
xcmp1 VSS vthb ict ict sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp2 VSS vthb ict ict sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xco ico ico VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer tail and output stage, enabled
xbt VSS vbase ibt ibt sky130_fd_pr__pfet_01v8_lvt W=32 L=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbo ibo ibo VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends

xdut vdd 0 bias_core

* SUPPLY STEPS
* The same steps as the receiver's bias_supply bench: 100 us a level, read at the end of each.
vdd vdd 0 pwl(0u 1.80 100u 1.80 105u 1.76 205u 1.76 210u 1.72 310u 1.72 315u 1.68 415u 1.68
+ 420u 1.64 520u 1.64 525u 1.62 625u 1.62 630u 1.66 730u 1.66 735u 1.70 835u 1.70 840u 1.74
+ 940u 1.74 945u 1.78 1045u 1.78 1050u 1.82 1150u 1.82 1155u 1.86 1255u 1.86 1260u 1.90 1360u 1.90
+ 1365u 1.94 1465u 1.94 1470u 1.98 1570u 1.98)

.nodeset v(xdut.xbias.ng)=0.44 v(xdut.xbias.pg)={vdd-0.96} v(xdut.xbias.vcn)=0.62 v(xdut.xbias.vcp)={vdd-1.05}

.control
op
.include bias_op.inc
tran 0.5u 1575u
wrdata bias_supply.dat v(vdd) i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
.endc
.end
