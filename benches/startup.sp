* PlesioWake start-up: 10 us ramp from zero, reference held off at full supply, 1 ms ramp

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param ramp=10u start=0 clamp=0

* SUPPLY
vdd vdd 0 pwl(0 {start*vdd} {ramp} {vdd})
rsource rfin 0 1k

* INTEGRATION
* Gear integration, because the trapezoidal rule rings in the capacitor currents that the 0 V current
* probes carry. At tt the ring moved the mean of igen's probe 2 % away from its real value.
.options method=gear

* INITIAL STATE
* Every transient here starts with uic, and the deck takes no operating point: a reference that cannot
* start must stay dead in the record and fail there. The final currents are the end of the 10 us ramp's
* record. The four bias lines are set to zero like every other node.
.ic v(xdut.xbias.ng)=0 v(xdut.xbias.pg)=0 v(xdut.xbias.vcn)=0 v(xdut.xbias.vcp)=0

* OFF-STATE CLAMPS
* For the second start, bench switches hold the reference's four gate lines at their zero-current
* levels, with the supply at full value, until 5 us.
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15
vclamp control 0 pwl(0 {clamp} 5u {clamp} 5.01u 0)
sng xdut.xbias.ng 0 control 0 clamp
svcn xdut.xbias.vcn 0 control 0 clamp
spg xdut.xbias.pg vdd control 0 clamp
svcp xdut.xbias.vcp vdd control 0 clamp

.control
tran 50n 150u uic
wrdata startup_nodes.dat v(xdut.bb) v(xdut.vbase) v(dout) v(xdut.hold) v(xdut.holdo)
wrdata startup_ramp.dat i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
alterparam start=1
alterparam clamp=1
reset
tran 50n 100u uic
wrdata startup_off_nodes.dat v(dout) v(xdut.holdo) v(xdut.bb) v(xdut.vbase)
wrdata startup_off.dat i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
alterparam start=0
alterparam clamp=0
alterparam ramp=1m
reset
tran 500n 1.1m uic
wrdata startup_slow_nodes.dat v(dout) v(xdut.holdo) v(xdut.bb) v(xdut.vbase)
wrdata startup_slow.dat i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
.endc
.end
