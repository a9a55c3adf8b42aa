* PlesioWake decision path: 20 us idle, then 0xCA71 at 20 kb/s, OOK on a 1.356 MHz carrier, for mismatch samples

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param carrier_hz=1.356e6 amp_mv=20 settled=0 shift=0 summing=0 baseline=0 armed=0

vdd vdd 0 {vdd}

* CARRIER
* The chain's pattern, moved 180 us earlier. The carrier runs at a tenth of 13.56 MHz, so that 30
* samples at two corners fit in CI. The detector's gate divider and its 40 kHz output pole do not
* depend on the carrier frequency, and the ripple left on vdet is still 3 % of the carrier, far below
* n U_T. The chain bench, at 13.56 MHz, stands beside it at every corner.
venv env 0 pwl(0 0 20u 0 21u 1 120u 1 121u 0 220u 0 221u 1 270u 1 271u 0 320u 0 321u 1 370u 1 371u 0
+ 470u 0 471u 1 620u 1 621u 0 770u 0 771u 1 820u 1 821u 0)
brf source 0 v = {amp_mv*1m} * v(env) * sin(2*3.14159265358979*carrier_hz*time)
rsource source rfin 1k

.include settled.inc

* TIME STEP
* Fixed 100 ns steps, 7.4 to a carrier period. Against 35 ns steps bb stays within 0.5 mV over the
* pattern (0.3 mV at 70 ns, 0.8 mV at 140 ns), while steps set by the truncation error let bb drift 1
* to 2 mV high over the spaces.

.control
save v(dout) v(xdut.bb) v(xdut.xota.xn) v(xdut.vbase) v(env) v(flag)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
let bb_offset_mv = 1000 * (v(xdut.bb) - v(xdut.vbase))
print bb_offset_mv
set pattern_start = 20u
set pattern_stop = 820u
set prerun_hz = 1.356e6
set run_hz = 1.356e6
set prerun_step = 100n
.include settled_start.inc
tran 100n 875u 0 100n
wrdata decision.dat v(dout) v(xdut.bb) v(xdut.vbase) v(env)
.endc
.end
