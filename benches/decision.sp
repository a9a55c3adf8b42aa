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

* SETTLED BASELINE
* With settled = 1 the pattern starts from the baseline that a repeated DC-balanced pattern settles to.
* The high-pass removes the pattern's mean there, so bb starts that mean below its no-carrier level.
* bb is held at its own operating-point value less the mean, and the amplifier's summing node at its
* own operating-point value, so the amplifier's offset is not released onto bb. Both holds open at
* 1 us and are armed only after the operating point has been found. The holds close 10 ns into the
* run, at the operating point's own values, and bb's hold then moves to its level in 0.5 us. Holds
* that were closed for the operating point left one sample at ff_hot with only a transient one.
vsettled flag 0 {settled}
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e15
vrelease held 0 pwl(0 0 10n {settled*armed} 1u {settled*armed} 1.01u 0)
vtarget target 0 pwl(0 {baseline} 0.5u {baseline - shift})
vsumming summing_target 0 {summing}
sbaseline xdut.bb target held 0 release
ssumming xdut.xota.xn summing_target held 0 release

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

* SETTLED START
* A repeated pattern settles with the mean of bb - vbase over one period removed. The pre-run takes
* the first run of marks from idle (11 then 00) and reads its whole area, tail included, and the level
* at the end of the run. The pattern has 8 marks in 5 runs (2, 1, 1, 3 and 1), and every run's area is
* that of the 2-bit run plus its extra bits at the plateau level, so the period's area is 5 areas less
* 2 bits of plateau. The main run then starts with bb that mean below its own operating point. The
* holds' levels are set while the operating point is still the current plot.
if v(flag) > 0.5
  let bb_op = v(xdut.bb)
  let summing_op = v(xdut.xota.xn)
  let op_offset = v(xdut.bb) - v(xdut.vbase)
  set offset_level = $&op_offset
  alterparam baseline = $&bb_op
  alterparam summing = $&summing_op
  reset
  tran 100n 220u 0 100n
  meas tran run_bb avg v(xdut.bb) from=20u to=220u
  meas tran run_base avg v(xdut.vbase) from=20u to=220u
  meas tran plateau_bb avg v(xdut.bb) from=110u to=120u
  meas tran plateau_base avg v(xdut.vbase) from=110u to=120u
  let run_area = (run_bb - run_base - $offset_level) * 200u
  let plateau = plateau_bb - plateau_base - $offset_level
  let pattern_mean = (5 * run_area - 100u * plateau) / 800u
  print pattern_mean > settled.txt
  alterparam shift = $&pattern_mean
  alterparam armed = 1
  reset
end
tran 100n 875u 0 100n
wrdata decision.dat v(dout) v(xdut.bb) v(xdut.vbase) v(env)
.endc
.end
