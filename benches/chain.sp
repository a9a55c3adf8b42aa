* PlesioWake chain: 200 us idle, then 0xCA71 at 20 kb/s, OOK at 13.56 MHz

.include ../build/plesiowake_probed.spice
.param test=0
.include pins.inc
xdut vdd 0 rfin dout th0 th1 th2 gain0 gain1 test testout plesiowake_probed
.param amp_mv=20 settled=0 steady=0 offset=0 summing=0 baseline=0 armed=0

vdd vdd 0 {vdd}

* CARRIER
* Envelope of 0xCA71, MSB first, 50 us bits from 200 us, 1 us edges
venv env 0 pwl(0 0 200u 0 201u 1 300u 1 301u 0 400u 0 401u 1 450u 1 451u 0 500u 0 501u 1 550u 1 551u 0
+ 650u 0 651u 1 800u 1 801u 0 950u 0 951u 1 1000u 1 1001u 0)
brf source 0 v = {amp_mv*1m} * (v(env) + {steady}) * sin(2*3.14159265358979*13.56e6*time)
rsource source rfin 1k

* SETTLED BASELINE
* With settled = 1 the pattern starts from the baseline that a repeated DC-balanced pattern settles to,
* where the high-pass has removed the mean and bb sits half the swing below its no-carrier level. A
* first run with a steady carrier gives the swing. The second starts with bb held half of it below its
* operating-point value and the amplifier's summing node held at its own operating-point value, and
* releases both at 1 us, so the feedback capacitor keeps the offset for the high-pass time and the
* amplifier's own offset is not released onto bb. The holds are armed only after the operating point.
vsettled flag 0 {settled}
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
vrelease held 0 pwl(0 {settled*armed} 1u {settled*armed} 1.01u 0)
vtarget target 0 {baseline - offset}
vsumming summing_target 0 {summing}
sbaseline xdut.bb target held 0 release
ssumming xdut.xota.xn summing_target held 0 release

.control
save v(flag) v(dout) i(vdd) v(xdut.xota.xn) v(xdut.bb) v(xdut.vbase) v(xdut.vdet) v(env) v(xdut.xbias.xiota) v(xdut.probe_iota) v(xdut.xbias.xict) v(xdut.probe_ict)
save i(v.xdut.vprobe_isig) i(v.xdut.vprobe_irep) i(v.xdut.vprobe_ithr) i(v.xdut.vprobe_iocp) i(v.xdut.vprobe_ico) i(v.xdut.vprobe_igen) i(v.xdut.vprobe_iota) i(v.xdut.vprobe_iocn) i(v.xdut.vprobe_ict) i(v.xdut.vprobe_id0) i(v.xdut.vprobe_id1) i(v.xdut.vprobe_id2) i(v.xdut.vprobe_id4) i(v.xdut.vprobe_ihy) i(v.xdut.vprobe_ibt) i(v.xdut.vprobe_ibo)
op
.include bias_op.inc
let bb_offset_mv = 1000 * (v(xdut.bb) - v(xdut.vbase))
print bb_offset_mv
if v(flag) > 0.5
  let bb_op = v(xdut.bb)
  let summing_op = v(xdut.xota.xn)
  let op_offset = v(xdut.bb) - v(xdut.vbase)
  set offset_level = $&op_offset
  alterparam baseline = $&bb_op
  alterparam summing = $&summing_op
  alterparam armed = 1
  alterparam steady=1
  reset
  tran 5n 150u 0 7n
  meas tran swing avg v(xdut.bb) from=130u to=150u
  meas tran base avg v(xdut.vbase) from=130u to=150u
  let half = (swing - base - $offset_level) / 2
  print half > settled.txt
  alterparam steady=0
  alterparam offset = $&half
  reset
end
tran 5n 1.1m 0 7n
wrdata chain.dat v(dout) i(vdd) v(xdut.bb) v(xdut.vbase) v(xdut.vdet) v(env)
let tail_vds = v(xdut.xbias.xiota) - v(xdut.probe_iota)
let tail_vds_comp = v(xdut.xbias.xict) - v(xdut.probe_ict)
let tail_vds_mv = 1000 * min(vecmin(tail_vds), vecmin(tail_vds_comp))
print tail_vds_mv
.endc
.end
