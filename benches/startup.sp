* PlesioWake start-up: 10 us ramp from zero with the pattern 200 us later, reference held off at full supply, 1 ms ramp

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param ramp=10u start=0 clamp=0 amp_mv=20 carrier_hz=1.356e6

* SUPPLY
vdd vdd 0 pwl(0 {start*vdd} {ramp} {vdd})

* CARRIER
* The decision bench's pattern and carrier, 0xCA71 at 20 kb/s from 210 us, 200 us after the ramp ends.
* Only the first start carries it.
venv env 0 pwl(0 0 210u 0 211u 1 310u 1 311u 0 410u 0 411u 1 460u 1 461u 0 510u 0 511u 1 560u 1 561u 0
+ 660u 0 661u 1 810u 1 811u 0 960u 0 961u 1 1010u 1 1011u 0)
brf source 0 v = {amp_mv*1m} * v(env) * sin(2*3.14159265358979*carrier_hz*time)
rsource source rfin 1k

* INTEGRATION
* Gear integration, because the trapezoidal rule rings in the capacitor currents that the 0 V current
* probes carry. At tt the ring moved the mean of igen's probe 2 % away from its real value.
.options method=gear

* INITIAL STATE
* Every transient here starts with uic, so a reference that cannot start stays dead in the record and
* fails there. The operating point taken first is only the reference of the gate and vbase rows; the post
* reads the settling figures before it looks at that operating point. The final currents are the end of
* the 10 us ramp's record. The four bias lines are set to zero like every other node.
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

* OPERATING POINT
* The detector's gates and vbase at full supply, against which the start is judged.
alterparam start=1
reset
op
.include bias_op.inc
let gate_s = v(xdut.xdet.gs)
let gate_r = v(xdut.xdet.gr)
let gate_t = v(xdut.xdet.gt)
let base = v(xdut.vbase)
print gate_s gate_r gate_t base > startup_op.txt
alterparam start=0
reset

* START WITH THE PATTERN
* Fixed 100 ns steps for the carrier, as in the decision bench.
tran 50n 1065u 0 100n uic
wrdata startup_nodes.dat v(xdut.bb) v(xdut.vbase) v(dout) v(xdut.hold) v(xdut.holdo)
wrdata startup_gates.dat v(xdut.xdet.gs) v(xdut.xdet.gr) v(xdut.xdet.gt) v(xdut.busy)
wrdata startup_ramp.dat i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
alterparam start=1
alterparam clamp=1
alterparam amp_mv=0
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
