* PlesioWake TEST edges with no carrier: TEST rises at 20 us and falls at 270 us

.include ../build/plesiowake_probed.spice
* Gear integration, because trapezoidal steps ring point to point by up to 4 % in the P mirror
* currents while the buffer is on, which would hide the recovery that this bench measures.
.options method=gear
.param test=0
.include pins.inc
vdd vdd 0 {vdd}
rsource rfin 0 1k

* TEST PIN
* The pin gets its own source with 1 ns edges, a register output on a short wire. The one in pins.inc
* stays on an idle net.
vtest_pin test_pin 0 pwl(0 0 20u 0 20.001u {vdd} 270u {vdd} 270.001u 0)
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test_pin testout plesiowake_probed

.control
save v(test_pin) v(dout) v(xdut.bb)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
tran 20n 520u
wrdata test_step.dat v(test_pin) v(dout) v(xdut.bb) i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy)
.endc
.end
