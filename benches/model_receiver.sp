* PlesioWake model comparison: the whole receiver with a steady 20 mV carrier at 13.56 MHz

xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
vdd vdd 0 {vdd}

* CARRIER
* 5 us idle, then a steady carrier with a 1 us edge, as the chain's marks start. bb is within 0.3 % of
* its plateau 40 us after the edge.
venv env 0 pwl(0 0 5u 0 6u 1)
brf source 0 v = 20m * v(env) * sin(2*3.14159265358979*13.56e6*time)
rsource source rfin 1k

* Fixed 7 ns steps, as in the chain bench.
.control
save v(xdut.bb) v(xdut.vbase)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
tran 7n 65u 0 7n
wrdata receiver.dat v(xdut.bb) v(xdut.vbase)
.endc
.end
