* PlesioWake bias currents against supply, 1.62 to 1.98 V

.param test=1
.include ../build/plesiowake_probed.spice
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
rsource rfin 0 1k

* SUPPLY STEPS
* The supply steps from 1.8 V down to 1.62 V and up to 1.98 V, 100 us a level with 5 us ramps, and the
* currents are read at the end of each level. A DC sweep is not used because its points can fall back
* to a transient operating point. The buffer is enabled so that its two bias outputs carry current too.
vdd vdd 0 pwl(0u 1.80 100u 1.80 105u 1.76 205u 1.76 210u 1.72 310u 1.72 315u 1.68 415u 1.68 
+ 420u 1.64 520u 1.64 525u 1.62 625u 1.62 630u 1.66 730u 1.66 735u 1.70 835u 1.70 840u 1.74 
+ 940u 1.74 945u 1.78 1045u 1.78 1050u 1.82 1150u 1.82 1155u 1.86 1255u 1.86 1260u 1.90 1360u 1.90 
+ 1365u 1.94 1465u 1.94 1470u 1.98 1570u 1.98)

* OPERATING POINT
* With the extracted pw_bias at ss_cold, ngspice's first direct Newton step threw a resistor body's
* voltage out of range and logged an error before gmin stepping converged. The operating point now
* starts with gmin stepping.
.options noopiter

.control
op
.include bias_op.inc
tran 0.5u 1575u
wrdata bias_supply.dat v(vdd) i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
.endc
.end
