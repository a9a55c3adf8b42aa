* PlesioWake model record: a 1 V peak burst of 1 ms, then the 20 mV pattern 1 ms after it, 1.356 MHz

xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
vdd vdd 0 {vdd}

* CARRIER
* The burst runs from 20 to 1020 us. The pattern is the decision bench's 0xCA71 moved to 2020 us, on
* the decision bench's carrier at a tenth of 13.56 MHz.
vburst burst 0 pwl(0 0 20u 0 21u 1 1020u 1 1021u 0)
venv env 0 pwl(0 0 2020u 0 2021u 1 2120u 1 2121u 0 2220u 0 2221u 1 2270u 1 2271u 0 2320u 0 2321u 1
+ 2370u 1 2371u 0 2470u 0 2471u 1 2620u 1 2621u 0 2770u 0 2771u 1 2820u 1 2821u 0)
brf source 0 v = (v(burst) + 20m * v(env)) * sin(2*3.14159265358979*1.356e6*time)
rsource source rfin 1k

* Fixed 100 ns steps, as in the decision bench.
.control
save v(dout) v(xdut.bb) v(xdut.vbase) v(xdut.vdet) v(burst) v(env)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
tran 100n 2900u 0 100n
wrdata overload.dat v(dout) v(xdut.bb) v(xdut.vbase) v(xdut.vdet)
.endc
.end
