* PlesioWake bias currents against supply, 1.62 to 1.98 V

.include ../build/plesiowake_probed.spice
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param test=1

* The buffer is enabled so that its two bias outputs carry current too.
vdd vdd 0 {vdd}
rsource rfin 0 1k

.control
op
.include bias_op.inc
dc vdd 1.62 1.98 0.02
wrdata bias_supply.dat i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
.endc
.end
