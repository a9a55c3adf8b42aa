* PlesioWake chain: 200 us idle, then 0xCA71 at 20 kb/s, OOK at 13.56 MHz

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param amp_mv=20

vdd vdd 0 {vdd}

* CARRIER
* Envelope of 0xCA71, MSB first, 50 us bits from 200 us, 1 us edges
venv env 0 pwl(0 0 200u 0 201u 1 300u 1 301u 0 400u 0 401u 1 450u 1 451u 0 500u 0 501u 1 550u 1 551u 0
+ 650u 0 651u 1 800u 1 801u 0 950u 0 951u 1 1000u 1 1001u 0)
brf source 0 v = {amp_mv*1m} * v(env) * sin(2*3.14159265358979*13.56e6*time)
rsource source rfin 1k

* TIME STEP
* Fixed 7 ns steps, about ten to a carrier period, keep bb within 0.3 mV of a run with 3.5 ns steps over
* the pattern at ss_cold. Steps set by the truncation error (trtol of 2, or Gear at the default) drifted
* by up to 1.9 mV, which moved the eye by 1 us.

.control
save v(dout) i(vdd) v(xdut.bb) v(xdut.vbase) v(xdut.vdet) v(env) v(xdut.xbias.xiota) v(xdut.probe_iota) v(xdut.xbias.xict) v(xdut.probe_ict)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
let bb_offset_mv = 1000 * (v(xdut.bb) - v(xdut.vbase))
print bb_offset_mv
tran 5n 1.1m 0 7n
wrdata chain.dat v(dout) i(vdd) v(xdut.bb) v(xdut.vbase) v(xdut.vdet) v(env)
let tail_vds = v(xdut.xbias.xiota) - v(xdut.probe_iota)
let tail_vds_comp = v(xdut.xbias.xict) - v(xdut.probe_ict)
let tail_vds_mv = 1000 * min(vecmin(tail_vds), vecmin(tail_vds_comp))
print tail_vds_mv
.endc
.end
